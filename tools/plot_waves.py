# ==============================================================================
# plot_waves.py : anode, reset and count waveforms of the function run
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import parse_wrdata  # noqa: E402

TRACES = (("v(anode)", "anode (V)"), ("v(xpixel.rst)", "rst (V)"), ("v(count)", "count (V)"))


def read_waves(path):
    text = Path(path).read_text()
    columns = parse_wrdata(text, [name for name, _ in TRACES])
    time_ns = [value * 1e9 for value in next(iter(columns.values()))]
    return time_ns, {name: columns[name] for name, _ in TRACES}


def plot(path, output, start_ns=110.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns, traces = read_waves(path)
    shown = [index for index, value in enumerate(time_ns) if value >= start_ns]
    if not shown:
        raise ValueError(f"{path}: no samples after {start_ns} ns")

    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6.4, 4.8))
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot([time_ns[i] for i in shown], [traces[name][i] for i in shown], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("24 photons at 150 Mcps after calibration, tt, core extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    parser.add_argument("output")
    arguments = parser.parse_args()
    plot(arguments.waves, arguments.output)


if __name__ == "__main__":
    main()
