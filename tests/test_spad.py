# ==============================================================================
# test_spad.py : SPAD bench model latches fully or not at all
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import spicerun  # noqa: E402

DECK = ROOT / "tests" / "cases" / "spad_latch.spice"

CATHODE_V = 18.0
BREAKDOWN_V = 15.5
RD_OHM = 3070.0
SOURCE_OHM = 100.0
LATCH_OFF_V = CATHODE_V - BREAKDOWN_V - 100e-6 * RD_OHM

TRIGGER_START_S = 3.0e-9
SETTLED_S = 5.0e-9
OFF_UA = 1.0
FULL_TOLERANCE = 0.01

EDGE_CASES = [f"fast{k}" for k in range(17)] + [f"slow{k}" for k in range(9)]
CASES = ["full", "below", "quench"] + EDGE_CASES


# ==============================================================================
# Simulation
# ==============================================================================

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("spad")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    data_file = folder / "spad_latch.txt"
    assert data_file.exists(), result.stdout[-2000:]
    columns = []
    for case in CASES:
        columns += [f"v(iav_{case})", f"v(anode_{case})"]
    return spicerun.parse_wrdata(data_file.read_text(), columns)


def trace(waves, case):
    time = waves["time"]
    current = waves[f"v(iav_{case})"]
    anode = waves[f"v(anode_{case})"]
    full = [max(CATHODE_V - BREAKDOWN_V - volts, 0.0) / RD_OHM * 1e6 for volts in anode]
    return time, current, anode, full


def state(current, full):
    if current < OFF_UA:
        return "off"
    if abs(current - full) <= FULL_TOLERANCE * full:
        return "full"
    return "between"


# ==============================================================================
# Known answers
# ==============================================================================

def test_full_current_at_known_anode(waves):
    time, current, anode, _ = trace(waves, "full")
    expected = (CATHODE_V - BREAKDOWN_V) / (RD_OHM + SOURCE_OHM) * 1e6
    settled = [value for t, value in zip(time, current) if t > 4e-9]
    assert settled
    assert min(settled) == pytest.approx(expected, rel=0.005)
    assert max(settled) == pytest.approx(expected, rel=0.005)


def test_full_current_builds_within_200_ps(waves):
    time, current, _, full = trace(waves, "full")
    assert max(current[t] for t in range(len(time)) if time[t] < TRIGGER_START_S) < OFF_UA
    rise = next(t for t, value, limit in zip(time, current, full) if value > 0.9 * limit)
    assert TRIGGER_START_S < rise < TRIGGER_START_S + 200e-12


def test_latch_off_at_latch_current(waves):
    time, current, anode, full = trace(waves, "quench")
    index = next(k for k in range(len(time))
                 if time[k] > 4e-9 and current[k] < 0.9 * full[k])
    assert anode[index] == pytest.approx(LATCH_OFF_V, abs=0.02)
    between = [time[k + 1] - time[k] for k in range(len(time) - 1)
               if time[k] > 3.5e-9 and state(current[k], full[k]) == "between"]
    assert sum(between) < 300e-12
    assert all(value < OFF_UA for t, value in zip(time, current) if t > 8.5e-9)


def test_trigger_below_latch_leaves_nothing(waves):
    time, current, _, _ = trace(waves, "below")
    assert 10.0 < max(current) < 100.0
    assert all(value < OFF_UA for t, value in zip(time, current) if t > 4.2e-9)


# ==============================================================================
# Trigger on the latch-off edge
# ==============================================================================

@pytest.mark.parametrize("case", EDGE_CASES)
def test_edge_trigger_never_rests_between(waves, case):
    time, current, _, full = trace(waves, case)
    states = {state(value, limit) for t, value, limit in zip(time, current, full) if t >= SETTLED_S}
    assert len(states) == 1 and states != {"between"}, f"{case} settles {states}"


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_edge_offsets_straddle_the_crossing(waves, ramp):
    outcomes = set()
    for case in EDGE_CASES:
        if case.startswith(ramp):
            time, current, _, full = trace(waves, case)
            outcomes.add(state(current[-1], full[-1]))
    assert outcomes == {"off", "full"}
