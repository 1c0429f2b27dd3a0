#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py : main curves of the duiq datasheet
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LIMIT_NS = (3.6, 4.4)


class PlotError(RuntimeError):
    pass


def read_rows(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def figure(width=4.6, height=3.0):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Hold-off against code
# ------------------------------------------------------------------------------
def holdoff_code(rows):
    fig, axes = figure()
    for corner in CORNERS:
        own = [row for row in rows if row["corner"] == corner]
        if not own:
            raise PlotError(f"no hold-off points at {corner}")
        axes.plot([int(row["code"]) for row in own], [float(row["holdoff_ns"]) for row in own], label=corner,
                  linewidth=1)
    axes.axhspan(*LIMIT_NS, color="green", alpha=0.12)
    axes.set_xlabel("trim code")
    axes.set_ylabel("hold-off (ns)")
    axes.legend(fontsize=7)
    save(fig, "holdoff_code.png")


# ------------------------------------------------------------------------------
# Count rate under Poisson light
# ------------------------------------------------------------------------------
def count_rate(rows):
    fig, axes = figure()
    for corner in sorted({row["corner"] for row in rows}):
        own = sorted((row for row in rows if row["corner"] == corner), key=lambda row: float(row["incident_mcps"]))
        incident = [float(row["incident_mcps"]) for row in own]
        axes.plot(incident, [float(row["count_mcps"]) for row in own], "o-", markersize=3, linewidth=1,
                  label=f"{corner}, model")
        axes.plot(incident, [float(row["ideal_mcps"]) for row in own], "--", linewidth=0.8,
                  label=f"{corner}, non-paralysable")
    axes.plot([1, 500], [1, 500], ":", color="grey", linewidth=0.8, label="no dead time")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("incident photon rate (Mcps)")
    axes.set_ylabel("count rate (Mcps)")
    axes.legend(fontsize=6)
    save(fig, "count_rate.png")


# ------------------------------------------------------------------------------
# Hold-off after calibration
# ------------------------------------------------------------------------------
def holdoff_calibrated(rows):
    fig, axes = figure()
    for index, corner in enumerate(CORNERS):
        nominal = [float(row["value"]) for row in rows if row["row"] == "holdoff" and row["where"] == corner]
        samples = [float(row["value"]) for row in rows
                   if row["row"] == "holdoff_mismatch" and row["where"].startswith(f"{corner} sample")]
        if not nominal or not samples:
            raise PlotError(f"no calibrated hold-off at {corner}")
        axes.plot([index] * len(samples), samples, "o", markersize=3, color="tab:blue", alpha=0.6,
                  label="mismatch samples" if index == 0 else None)
        axes.plot([index], nominal, "s", markersize=6, color="tab:red", label="nominal" if index == 0 else None)
    for limit in LIMIT_NS:
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(4.0, color="grey", linewidth=0.6)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS, fontsize=8)
    axes.set_ylim(3.5, 4.5)
    axes.set_ylabel("hold-off after calibration (ns)")
    axes.legend(fontsize=7)
    save(fig, "holdoff_calibrated.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default=str(RECORDS / "signoff_values.csv"),
                        help="values.csv of a signoff run of signoff/duiq.toml")
    arguments = parser.parse_args(argv)
    holdoff_code(read_rows(RECORDS / "model_holdoff_code.csv"))
    count_rate(read_rows(RECORDS / "model_count_rate.csv"))
    holdoff_calibrated(read_rows(Path(arguments.values)))


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
