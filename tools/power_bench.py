#!/usr/bin/env python3
# ==============================================================================
# power_bench.py : pixel power with the routed logic's idle current
# ==============================================================================

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from kit_cells import CELLS, LIBRARY, PREFIX  # noqa: E402
from model_bench import BenchError, corner_from_environment, netlist_cells, run_deck, write_deck  # noqa: E402

PIXEL_DECK = "bench/power.spice"
IDLE_DECK = "bench/cal_idle.spice"
PIXEL_FIGURES = ["pixel_power_uw", "supply_power_uw", "logic_power_uw", "idle_ua", "idle_drift_ua",
                 "idle_logic_uw", "idle_logic_ua", "energy_pj", "event1_pj", "event2_pj", "calibrated_code"]
IDLE_FIGURES = ["cal_idle_power_uw", "cal_idle_ua", "cal_idle_early_ua", "cal_idle_late_ua"]
# The kit's cells extracted from their layouts by tools/kit_cells.py (make all)
EXTRACTED_CELLS = ROOT / "build" / "cells" / "kit_extracted.spice"
KIT_CELL = re.compile(rf"\b{LIBRARY}__(\w+)")

# The idle current still decays in its window, as the cells' inner nodes leak
# to their final levels over microseconds, so the window's mean overstates the
# settled current. A rise between the window's halves by more than this
# fraction of the mean means that something still switches.
RISE_FRACTION = 0.1


def with_extracted_cells(deck):
    """The pixel deck with every kit cell taken from its extracted layout.

    The pixel deck's 1.8 V cells switch in its windows (the logic's clock
    gate with the free-running clock, the count load with every photon), so
    they need the junction areas and wiring that the kit's netlists lack. A
    kit cell that has no extracted view fails the bench."""
    if not EXTRACTED_CELLS.is_file():
        raise BenchError(f"{EXTRACTED_CELLS} is missing: make all extracts the kit's cells")
    lines = deck.read_text().splitlines()
    library = next((index for index, line in enumerate(lines)
                    if line.startswith(".include") and line.rstrip().endswith(f"{LIBRARY}.spice")), None)
    if library is None:
        raise BenchError(f"{deck.name} does not include the kit's {LIBRARY} netlists")
    missing = sorted({name for line in lines for name in KIT_CELL.findall(line)} - set(CELLS))
    if missing:
        raise BenchError(f"{deck.name} uses kit cells with no extracted view: {', '.join(missing)}")
    lines = [KIT_CELL.sub(lambda match: PREFIX + match.group(1), line) for line in lines]
    lines.insert(library + 1, f".include {EXTRACTED_CELLS}")
    deck.write_text("\n".join(lines) + "\n")
    return deck


def combine(pixel, idle):
    """The bench's figures: the pixel deck's with the routed logic's idle power added."""
    current = idle["cal_idle_ua"]
    if not current > 0 or not idle["cal_idle_power_uw"] > 0:
        raise BenchError(f"the routed logic draws {current!r} uA idle, which no real circuit does")
    drift = idle["cal_idle_late_ua"] - idle["cal_idle_early_ua"]
    if not drift <= RISE_FRACTION * current:
        raise BenchError(f"the routed logic's idle current rises by {drift:.4g} uA within its window "
                         f"of {current:.4g} uA, so it is not idle")

    # The 1.8 V figures take the routed logic too.
    added = idle["cal_idle_power_uw"]
    figures = {
        "power_uw": pixel["pixel_power_uw"] + added,
        "pixel_power_uw": pixel["pixel_power_uw"],
        "cal_idle_power_uw": added,
        "cal_idle_ua": current,
        "cal_idle_drift_ua": drift,
        "supply_power_uw": pixel["supply_power_uw"],
        "logic_power_uw": pixel["logic_power_uw"] + added,
        "idle_ua": pixel["idle_ua"],
        "idle_drift_ua": pixel["idle_drift_ua"],
        "idle_logic_uw": pixel["idle_logic_uw"] + added,
        "idle_logic_ua": pixel["idle_logic_ua"] + current,
        "energy_pj": pixel["energy_pj"],
        "event1_pj": pixel["event1_pj"],
        "event2_pj": pixel["event2_pj"],
        "calibrated_code": pixel["calibrated_code"],
    }
    return figures


def main():
    corner = corner_from_environment()
    folder = Path(corner.folder)
    cells = netlist_cells(corner.netlist)

    runs = [
        (with_extracted_cells(write_deck(PIXEL_DECK, folder, corner, cells)), PIXEL_FIGURES),
        (write_deck(IDLE_DECK, folder, corner, cells), IDLE_FIGURES),
    ]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        pixel, idle = pool.map(lambda run: run_deck(*run), runs)

    for name, value in combine(pixel, idle).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
