# ==============================================================================
# delay_tables.py : starved and plain thick-oxide inverter delay tables
# ==============================================================================

import sys

import numpy as np

from spicerun import CORNERS, TABLES, control_block, deck_header, junctions, parse_wrdata, run_ngspice, write_csv

LOADS_FF = (10, 20, 50, 100, 200, 500)
CURRENTS_UA = (0.5, 1, 2, 5, 10, 20)
STARVE_W, STARVE_L = 4.0, 2.0
SWITCH_WN, SWITCH_WP, SWITCH_L = 1.0, 1.0, 0.5
PLAIN_WN, PLAIN_WP, PLAIN_L = 0.42, 0.84, 0.5
GATE_INPUT_LENGTHS = (2, 4, 8, 16)
GATE_INPUT_W = 1.0
EDGE = 100e-12
T_FALL = 2e-9
T_RISE_PLAIN = 60e-9
CORNER_NAMES = ("tt", "ss_cold", "ss_hot", "ff_cold")

STARVED_FIELDS = ["corner", "load_ff", "current_ua", "rise_delay_ns", "rise_slope_ns"]
PLAIN_FIELDS = ["corner", "load_ff", "rise_delay_ns", "fall_delay_ns", "rise_slope_ns", "fall_slope_ns"]
GATE_INPUT_FIELDS = ["corner", "l_um", "w_um", "current_ua"]


# ==============================================================================
# Deck
# ==============================================================================

def stop_time(corner):
    return T_FALL + 3.0 * max(LOADS_FF) * 1e-15 * corner.vdd / min(CURRENTS_UA) / 1e-6


def write_deck(corner):
    """Starved cells take their current from a PMOS mirror fed by an ideal
    reference. Gate-input PMOS rows give the on current of a long starving
    device whose gate is the input itself (Vsg = vdd, Vsd = vdd/2)."""
    vdd = corner.vdd
    lines = [deck_header(f"inverter delay {corner.name}", corner)]
    lines += [
        f"vsup sup 0 {vdd:g}",
        f"vin in 0 pwl(0 {vdd:g} {T_FALL:g} {vdd:g} {T_FALL + EDGE:g} 0)",
        f"vplain inp 0 pwl(0 {vdd:g} {T_FALL:g} {vdd:g} {T_FALL + EDGE:g} 0 "
        f"{T_RISE_PLAIN:g} 0 {T_RISE_PLAIN + EDGE:g} {vdd:g})",
        "",
    ]
    pmos = "sky130_fd_pr__pfet_g5v0d10v5"
    nmos = "sky130_fd_pr__nfet_g5v0d10v5"
    outputs = []
    for i, current in enumerate(CURRENTS_UA):
        lines.append(f"iref{i} b{i} 0 {current:g}u")
        lines.append(f"xmr{i} b{i} b{i} sup sup {pmos} w={STARVE_W:g} l={STARVE_L:g} {junctions(STARVE_W)}")
        for j, load in enumerate(LOADS_FF):
            cell = f"{i}_{j}"
            lines += [
                f"xms{cell} m{cell} b{i} sup sup {pmos} w={STARVE_W:g} l={STARVE_L:g} {junctions(STARVE_W)}",
                f"xmp{cell} s{cell} in m{cell} sup {pmos} w={SWITCH_WP:g} l={SWITCH_L:g} {junctions(SWITCH_WP)}",
                f"xmn{cell} s{cell} in 0 0 {nmos} w={SWITCH_WN:g} l={SWITCH_L:g} {junctions(SWITCH_WN)}",
                f"cl{cell} s{cell} 0 {load:g}f",
            ]
            outputs.append(f"v(s{cell})")
    for j, load in enumerate(LOADS_FF):
        lines += [
            f"xpp{j} p{j} inp sup sup {pmos} w={PLAIN_WP:g} l={PLAIN_L:g} {junctions(PLAIN_WP)}",
            f"xpn{j} p{j} inp 0 0 {nmos} w={PLAIN_WN:g} l={PLAIN_L:g} {junctions(PLAIN_WN)}",
            f"cp{j} p{j} 0 {load:g}f",
        ]
        outputs.append(f"v(p{j})")
    probes = []
    for k, length in enumerate(GATE_INPUT_LENGTHS):
        lines += [
            f"vgi{k} gd{k} 0 {vdd / 2:g}",
            f"xgi{k} gd{k} 0 sup sup {pmos} w={GATE_INPUT_W:g} l={length:g} {junctions(GATE_INPUT_W)}",
        ]
        probes.append(f"i(vgi{k})")
    lines += [
        "",
        *control_block(
            f"tran 20p {stop_time(corner):g} 0 1n",
            f"wrdata tran.txt v(in) v(inp) {' '.join(outputs)} {' '.join(probes)}",
        ),
        "",
    ]
    return "\n".join(lines)


# ==============================================================================
# Figures
# ==============================================================================

def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` at which voltage crosses level in the given
    direction, linearly interpolated. Raises if there is none."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level if rising else voltage <= level
    for i in range(1, len(time)):
        if time[i] > after and above[i] and not above[i - 1]:
            t0, t1, v0, v1 = time[i - 1], time[i], voltage[i - 1], voltage[i]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def edge_timing(time, stimulus, output, vdd, output_rising, after=0.0):
    """Delay from the stimulus mid-point to the output mid-point, and the
    output 20-80 % transition time, both in seconds."""
    t_in = crossing(time, stimulus, vdd / 2, not output_rising, after)
    t_out = crossing(time, output, vdd / 2, output_rising, t_in)
    t_20 = crossing(time, output, (0.2 if output_rising else 0.8) * vdd, output_rising, after)
    t_80 = crossing(time, output, (0.8 if output_rising else 0.2) * vdd, output_rising, t_20)
    return t_out - t_in, t_80 - t_20


def corner_rows(corner, text):
    names = [f"v(s{i}_{j})" for i in range(len(CURRENTS_UA)) for j in range(len(LOADS_FF))]
    names += [f"v(p{j})" for j in range(len(LOADS_FF))]
    names += [f"i(vgi{k})" for k in range(len(GATE_INPUT_LENGTHS))]
    data = parse_wrdata(text, ["v(in)", "v(inp)"] + names)
    time = np.array(next(iter(data.values())))
    vdd = corner.vdd
    starved, plain, gate_input = [], [], []
    for i, current in enumerate(CURRENTS_UA):
        for j, load in enumerate(LOADS_FF):
            delay, slope = edge_timing(time, data["v(in)"], data[f"v(s{i}_{j})"], vdd, True)
            starved.append({"corner": corner.name, "load_ff": load, "current_ua": float(current),
                            "rise_delay_ns": delay * 1e9, "rise_slope_ns": slope * 1e9})
    for j, load in enumerate(LOADS_FF):
        rise, rise_slope = edge_timing(time, data["v(inp)"], data[f"v(p{j})"], vdd, True)
        fall, fall_slope = edge_timing(time, data["v(inp)"], data[f"v(p{j})"], vdd, False,
                                       after=T_RISE_PLAIN - EDGE)
        plain.append({"corner": corner.name, "load_ff": load,
                      "rise_delay_ns": rise * 1e9, "fall_delay_ns": fall * 1e9,
                      "rise_slope_ns": rise_slope * 1e9, "fall_slope_ns": fall_slope * 1e9})
    for k, length in enumerate(GATE_INPUT_LENGTHS):
        current = abs(data[f"i(vgi{k})"][0])
        gate_input.append({"corner": corner.name, "l_um": float(length), "w_um": GATE_INPUT_W,
                           "current_ua": current * 1e6})
    return starved, plain, gate_input


# ==============================================================================
# Plot
# ==============================================================================

def plot(starved, plain, path_starved, path_plain):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "ss_cold": "--", "ss_hot": "-.", "ff_cold": ":"}
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner, style in styles.items():
        for i, current in enumerate(CURRENTS_UA):
            part = [r for r in starved if r["corner"] == corner and r["current_ua"] == current]
            axis.loglog([r["load_ff"] for r in part], [r["rise_delay_ns"] for r in part], style,
                        color=f"C{i}", label=f"{current:g} uA" if corner == "tt" else None)
    axis.set_xlabel("load (fF)")
    axis.set_ylabel("rising delay (ns)")
    axis.set_title("starved inverter (tt solid, ss_cold --, ss_hot -., ff_cold :)", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path_starved, dpi=80)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner, style in styles.items():
        part = [r for r in plain if r["corner"] == corner]
        loads = [r["load_ff"] for r in part]
        axis.plot(loads, [r["rise_delay_ns"] for r in part], style, color="C0",
                  label="rise" if corner == "tt" else None)
        axis.plot(loads, [r["fall_delay_ns"] for r in part], style, color="C1",
                  label="fall" if corner == "tt" else None)
    axis.set_xlabel("load (fF)")
    axis.set_ylabel("delay (ns)")
    axis.set_title(f"plain inverter wn={PLAIN_WN:g} wp={PLAIN_WP:g} l={PLAIN_L:g}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path_plain, dpi=80)
    plt.close(figure)


# ==============================================================================
# Main
# ==============================================================================

def run_corner(corner_name):
    corner = CORNERS[corner_name]
    text = run_ngspice(write_deck(corner), f"delay_{corner_name}", ("tran.txt",))["tran.txt"]
    return corner_rows(corner, text)


def build(map_function=map):
    starved, plain, gate_input = [], [], []
    for rows in map_function(run_corner, CORNER_NAMES):
        starved += rows[0]
        plain += rows[1]
        gate_input += rows[2]
    write_csv(TABLES / "delay_starved.csv", STARVED_FIELDS, starved)
    write_csv(TABLES / "delay_plain.csv", PLAIN_FIELDS, plain)
    write_csv(TABLES / "starve_gate_input.csv", GATE_INPUT_FIELDS, gate_input)
    plot(starved, plain, TABLES / "delay_starved.png", TABLES / "delay_plain.png")


if __name__ == "__main__":
    build()
    sys.exit(0)
