# ==============================================================================
# gmid_tables.py : gm/ID tables of the 3.3 V devices
# ==============================================================================

import math
import sys

import numpy as np

from spicerun import CORNERS, TABLES, control_block, deck_header, junctions, parse_wrdata, run_ngspice, write_csv

WIDTH = 5.0
VDS_STEP = 0.05
VGS_START = -0.4
VGS_STEP = 0.01
RAMP_TIME = 1e-6
MIN_ID_PER_W = 1e-11

DEVICES = {
    "nfet_g5v0d10v5": {"pmos": False, "lengths": (0.5, 1.0, 2.0)},
    "pfet_g5v0d10v5": {"pmos": True,  "lengths": (0.5, 1.0, 2.0)},
    "nfet_05v0_nvt":  {"pmos": False, "lengths": (0.9, 2.0, 4.0)},
}

DEVICE_CORNERS = {
    "nfet_g5v0d10v5": ("tt", "ss_cold", "ff_cold"),
    "pfet_g5v0d10v5": ("tt", "ss_cold", "ff_cold"),
    "nfet_05v0_nvt":  ("tt", "ss_cold", "ff_cold", "ff_hot"),
}

FIELDS = ["corner", "l_um", "vgs_v", "vth_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz"]


# ==============================================================================
# Deck
# ==============================================================================

def instances(corner_name):
    """Yield (tag, device, length) for every device measured at a corner."""
    for device, spec in DEVICES.items():
        if corner_name not in DEVICE_CORNERS[device]:
            continue
        for index, length in enumerate(spec["lengths"]):
            yield f"{device[0]}{'v' if 'nvt' in device else ''}{index}", device, length


def write_deck(corner):
    """Each device is repeated at three drain voltages for gds. The middle copy
    has its own gate ammeter, so a slow gate ramp gives Cgg with overlaps."""
    vdd = corner.vdd
    lines = [deck_header(f"gm/ID sweep {corner.name}", corner)]
    lines += [
        f"vsup sup 0 {vdd:g}",
        f"vg gn 0 dc 0 pwl(0 {VGS_START:g} {RAMP_TIME:g} {vdd:g})",
        "egp gp 0 sup gn 1",
        "",
    ]
    probes = []
    for tag, device, length in instances(corner.name):
        pmos = DEVICES[device]["pmos"]
        for k in range(3):
            vds = vdd / 2 + (k - 1) * VDS_STEP
            drain = vdd - vds if pmos else vds
            source = "sup" if pmos else "0"
            gate = f"g_{tag}" if k == 1 else ("gp" if pmos else "gn")
            lines.append(f"vd_{tag}_{k} d_{tag}_{k} 0 {drain:.6g}")
            lines.append(f"x{tag}_{k} d_{tag}_{k} {gate} {source} {source} "
                         f"sky130_fd_pr__{device} w={WIDTH:g} l={length:g} {junctions(WIDTH)}")
        lines.append(f"vgm_{tag} g_{tag} {'gp' if pmos else 'gn'} 0")
        probes.append(tag)

    drains = " ".join(f"i(vd_{tag}_{k})" for tag in probes for k in range(3))
    gates = " ".join(f"i(vgm_{tag})" for tag in probes)
    lines += [
        "",
        *control_block(
            f"dc vg {VGS_START:g} {vdd:g} {VGS_STEP:g}",
            f"wrdata dc.txt {drains}",
            f"tran {RAMP_TIME / 1000:g} {RAMP_TIME:g}",
            f"wrdata tran.txt {gates}",
        ),
        "",
    ]
    return "\n".join(lines)


# ==============================================================================
# Figures
# ==============================================================================

def threshold_estimate(vgs, current):
    """Saturation threshold by extrapolating sqrt(ID) from its steepest point."""
    root = np.sqrt(np.abs(current))
    slope = np.gradient(root, vgs)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise ValueError("sqrt(ID) never rises, no threshold")
    return vgs[peak] - root[peak] / slope[peak]


def gmid_figures(vgs, id_low, id_mid, id_high, cgg, vds_step, width):
    """gm/ID figures from drain currents at three drain voltages.

    Currents are magnitudes in A, cgg in F, width in um. Returns a dict of
    arrays over vgs."""
    vgs = np.asarray(vgs, dtype=float)
    id_mid = np.abs(np.asarray(id_mid, dtype=float))
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must rise monotonically")
    gm = np.gradient(id_mid, vgs)
    gds = (np.abs(np.asarray(id_high)) - np.abs(np.asarray(id_low))) / (2 * vds_step)
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "vgs": vgs,
            "id_per_w": id_mid / width,
            "gm_id": gm / id_mid,
            "gm_gds": gm / gds,
            "ft": gm / (2 * math.pi * np.abs(np.asarray(cgg, dtype=float))),
            "vth": np.full_like(vgs, threshold_estimate(vgs, id_mid)),
        }


def corner_rows(corner, dc_text, tran_text):
    rows = {}
    tags = list(instances(corner.name))
    dc = parse_wrdata(dc_text, [f"i(vd_{tag}_{k})" for tag, _, _ in tags for k in range(3)])
    tran = parse_wrdata(tran_text, [f"i(vgm_{tag})" for tag, _, _ in tags])
    vgs = np.array(next(iter(dc.values())))
    time = np.array(next(iter(tran.values())))
    ramp_rate = (corner.vdd - VGS_START) / RAMP_TIME
    settled = time > 0.01 * RAMP_TIME
    ramp_vgs = VGS_START + ramp_rate * time[settled]
    for tag, device, length in tags:
        cgg = np.abs(np.array(tran[f"i(vgm_{tag})"]))[settled] / ramp_rate
        figures = gmid_figures(
            vgs, *(np.array(dc[f"i(vd_{tag}_{k})"]) for k in range(3)),
            np.interp(vgs, ramp_vgs, cgg), VDS_STEP, WIDTH)
        keep = figures["id_per_w"] >= MIN_ID_PER_W
        keep[np.argmin(np.abs(vgs))] = True
        rows.setdefault(device, [])
        for i in np.flatnonzero(keep):
            rows[device].append({
                "corner": corner.name, "l_um": length,
                "vgs_v": float(np.round(vgs[i], 4)),
                "vth_v": float(figures["vth"][i]),
                "id_per_w_ua_um": float(figures["id_per_w"][i] * 1e6),
                "gm_id_per_v": float(figures["gm_id"][i]),
                "gm_gds": float(figures["gm_gds"][i]),
                "ft_ghz": float(figures["ft"][i] / 1e9),
            })
    return rows


# ==============================================================================
# Plot
# ==============================================================================

def plot(device, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2))
    styles = {"tt": "-", "ss_cold": "--", "ff_cold": ":", "ff_hot": "-."}
    for corner, style in styles.items():
        for index, length in enumerate(DEVICES[device]["lengths"]):
            part = [r for r in rows if r["corner"] == corner and r["l_um"] == length]
            if not part:
                continue
            gm_id = np.array([r["gm_id_per_v"] for r in part])
            ok = gm_id > 0.5
            label = f"{corner} L={length:g}" if index == 0 or corner == "tt" else None
            color = f"C{index}"
            axes[0].semilogy(gm_id[ok], np.array([r["id_per_w_ua_um"] for r in part])[ok],
                             style, color=color, label=label)
            axes[1].plot(gm_id[ok], np.array([r["gm_gds"] for r in part])[ok], style, color=color)
            axes[2].semilogy(gm_id[ok], np.array([r["ft_ghz"] for r in part])[ok], style, color=color)
    for axis, name in zip(axes, ["ID/W (uA/um)", "gm/gds", "fT (GHz)"]):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.3)
    axes[1].set_ylim(bottom=0)
    axes[0].legend(fontsize=6)
    figure.suptitle(f"sky130_fd_pr__{device}, W={WIDTH:g} um, Vds=vdd/2", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ==============================================================================
# Main
# ==============================================================================

def run_corner(corner_name):
    corner = CORNERS[corner_name]
    texts = run_ngspice(write_deck(corner), f"gmid_{corner_name}", ("dc.txt", "tran.txt"))
    return corner_rows(corner, texts["dc.txt"], texts["tran.txt"])


def build(map_function=map):
    corner_names = ["tt", "ss_cold", "ff_cold", "ff_hot"]
    tables = {device: [] for device in DEVICES}
    for rows in map_function(run_corner, corner_names):
        for device, part in rows.items():
            tables[device] += part
    for device, rows in tables.items():
        write_csv(TABLES / f"gmid_{device}.csv", FIELDS, rows)
        plot(device, rows, TABLES / f"gmid_{device}.png")
    return tables


if __name__ == "__main__":
    build()
    sys.exit(0)
