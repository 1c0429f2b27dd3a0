# ==============================================================================
# test_plot_waves.py : waveform reader of the function run
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_waves  # noqa: E402

HEADER = "time v(anode) v(xpixel.rst) v(count)\n"


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_columns_keep_their_order(tmp_path):
    path = write(tmp_path, HEADER + "1e-9 0.1 3.3 0.0\n2e-9 2.5 0.0 1.8\n3e-9 0.0 0.0 0.0\n")
    time_ns, traces = plot_waves.read_waves(path)
    assert time_ns == pytest.approx([1.0, 2.0, 3.0])
    assert traces["v(anode)"] == [0.1, 2.5, 0.0]
    assert traces["v(xpixel.rst)"] == [3.3, 0.0, 0.0]
    assert traces["v(count)"] == [0.0, 1.8, 0.0]


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "time v(anode) v(count)\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(ValueError):
        plot_waves.read_waves(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, HEADER + "1e-9 0.1 3.3 0.0\n2e-9 x 0.0 1.8\n3e-9 0 0 0\n")
    with pytest.raises(ValueError):
        plot_waves.read_waves(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_waves.read_waves(tmp_path / "absent.txt")


def test_plot_needs_samples_in_window(tmp_path):
    path = write(tmp_path, HEADER + "1e-9 0.1 3.3 0.0\n2e-9 2.5 0.0 1.8\n3e-9 0.0 0.0 0.0\n")
    with pytest.raises(ValueError):
        plot_waves.plot(path, tmp_path / "out.png", start_ns=10.0)
