# ==============================================================================
# test_phase_counting.py : phase bench counting on synthetic waveforms
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "phase.spice"

# Avalanche onsets of a clean run, by window, and the count pulses they give
ONSETS = [40, 65, 90, 115, 120, 140, 146, 165, 171, 190.9, 208, 241.3]
COUNTS = [(42, 3.5), (67, 3.5), (92, 3.5), (117, 3.5), (122, 3.5), (142, 3.5), (148, 3.5),
          (167, 3.5), (173, 3.5), (243, 10)]
CAL_RISES = [191.1, 243.1]
CAL33_RISES = [191.6, 243.6]
SCH_FALLS = [192.4, 242.8]
# rst high around the second avalanche of the reset-pulse case
RST_PULSES = [(119.5, 1.0)]


def pulses(edges, high, ramp=0.05):
    """PWL text for pulses given as (start, width) in ns."""
    points = ["0 0"]
    for start, width in sorted(edges):
        points += [f"{start}n 0", f"{start + ramp}n {high}", f"{start + width}n {high}", f"{start + width + ramp}n 0"]
    return "PWL(" + " ".join(points) + ")"


def falling(falls, high, width=6, ramp=0.05):
    """PWL text for a signal that is high at rest and low for width ns after each fall."""
    points = [f"0 {high}"]
    for fall in sorted(falls):
        points += [f"{fall}n {high}", f"{fall + ramp}n 0", f"{fall + width}n 0", f"{fall + width + ramp}n {high}"]
    return "PWL(" + " ".join(points) + ")"


def counting_section():
    text = DECK.read_text()
    start = re.search(r"(?m)^tran 10p 268n.*\n", text)
    end = text.index(".endc", start.end())
    return text[start.end():end]


def run(tmp_path, onsets=ONSETS, counts=COUNTS, cal_rises=CAL_RISES, cal33_rises=CAL33_RISES,
        sch_falls=SCH_FALLS, anode=0.0, rst_pulses=RST_PULSES):
    deck = f"""phase counting test
.subckt pixel_signals
Vsch   sch   0 {falling(sch_falls, 3.3)}
Vcal33 cal33 0 {pulses([(rise, 20) for rise in cal33_rises], 3.3)}
Vrst   rst   0 {pulses(rst_pulses, 3.3)}
.ends pixel_signals
Xpixel pixel_signals
Vanode anode     0 {anode}
Vlogic vdd_logic 0 1.8
Viav   iav       0 {pulses([(onset - 0.05, 1.5) for onset in onsets], 800)}
Vcount count     0 {pulses(counts, 1.8)}
Vcal   cal       0 {pulses([(rise - 0.05, 20) for rise in cal_rises], 1.8)}
.control
set half = 1.65
set timing_ok = 1
set photon_a = 190.9e-9
tran 10p 268n 0 25p
{counting_section()}
.endc
.end
"""
    path = tmp_path / "counting.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"(?m)^(phase_\w+)\s*=\s*(\S+)", done.stdout))
    assert "phase_errors" in figures, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_clean_run_has_no_error(tmp_path):
    assert run(tmp_path)["phase_errors"] == 0


def test_missed_count(tmp_path):
    figures = run(tmp_path, counts=[pulse for pulse in COUNTS if pulse[0] != 92])
    assert figures["phase_missed"] == 1 and figures["phase_errors"] == 1


def test_count_at_rest_is_extra(tmp_path):
    figures = run(tmp_path, counts=COUNTS + [(33, 3.5)])
    assert figures["phase_extra"] == 1 and figures["phase_errors"] == 1


def test_count_after_calibration_is_extra(tmp_path):
    figures = run(tmp_path, counts=COUNTS + [(216, 4)])
    assert figures["phase_extra"] == 1 and figures["phase_errors"] == 1


def test_runt_at_calibration_entry(tmp_path):
    counts = [pulse for pulse in COUNTS if pulse[0] != 243] + [(243, 0.5)]
    figures = run(tmp_path, counts=counts)
    assert figures["phase_runts"] == 1 and figures["phase_errors"] == 1


def test_order_of_sch_and_cal33_sets_the_expected_count(tmp_path):
    figures = run(tmp_path, sch_falls=[191.3, 242.8])
    assert figures["phase_missed"] == 1 and figures["phase_errors"] == 1


def test_case_not_at_rest(tmp_path):
    assert run(tmp_path, anode=1.0)["phase_errors"] >= 8


def test_missing_cal_edge_fails(tmp_path):
    assert run(tmp_path, cal_rises=[191.1])["phase_errors"] == 999


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_avalanche_in_a_pair(tmp_path, missing):
    onsets = [onset for onset in ONSETS if onset != (120, 146)[missing]]
    figures = run(tmp_path, onsets=onsets)
    # Without its second avalanche the reset-pulse case also tests nothing
    misplaced = 1 if missing == 0 else 0
    assert figures["phase_extra"] == 1 and figures["phase_errors"] == 1 + misplaced


def test_case_without_avalanche_fails(tmp_path):
    figures = run(tmp_path, onsets=[onset for onset in ONSETS if onset != 65],
                  counts=[pulse for pulse in COUNTS if pulse[0] != 67])
    assert figures["phase_errors"] == 1 and figures["phase_missed"] == 0


def test_reset_case_outside_the_pulse_fails(tmp_path):
    assert run(tmp_path, rst_pulses=[(125, 1.0)])["phase_errors"] == 1
