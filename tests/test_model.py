import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from records import write  # noqa: E402
import model  # noqa: E402


def test_pulse_pieces_have_their_edges():
    pieces = model.pulse_pieces([(1e-6, 2e-6)], 3.3, 4e-6)
    assert pieces == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 2e-9, 3.3), (2e-6, 3.3), (2e-6 + 2e-9, 0.0),
                      (4e-6, 0.0)]


def cds_record(path, gain, offset, curve=0.0, clamp=2.27, reads=5):
    """A dark read, then reads whose column steps down 0.4 V more each time."""
    t = np.linspace(0, (reads + 1) * model.PERIOD, 20001)
    col = np.full_like(t, 2.0)
    out = np.full_like(t, clamp + offset)
    for k in range(1, reads + 1):
        step = -0.4 * (k - 1)
        inside = (t > k * model.PERIOD + 2.2e-6) & (t < k * model.PERIOD + 3.9e-6)
        col[inside] = 2.0 + step
        out[inside] = clamp + offset + gain * step + curve * step ** 2
    write(path, ["time", "out", "col", "vcl"], [t, out, col, np.full_like(t, clamp)])


@pytest.mark.parametrize("gain, offset", [(0.8, 1e-3), (0.9, -2e-3)])
def test_cds_parameters_known(tmp_path, gain, offset):
    cds_record(tmp_path / "cds.txt", gain, offset)
    parameters = model.cds_parameters(tmp_path, 5)
    assert parameters["cds_gain"] == pytest.approx(gain, rel=1e-9)
    assert parameters["out_offset"] == pytest.approx(offset, abs=1e-12)
    assert parameters["clamp_level"] == pytest.approx(2.27)
    assert parameters["steps"][4] == pytest.approx((-1.6, -1.6 * gain), rel=1e-9)


def test_cds_steps_keep_their_curvature(tmp_path):
    cds_record(tmp_path / "cds.txt", 0.8, 0.0, curve=0.01)
    steps = model.cds_parameters(tmp_path, 5)["steps"]
    assert steps[4][1] == pytest.approx(-1.6 * 0.8 + 0.01 * 1.6 ** 2, rel=1e-9)


def test_cds_without_a_step_fails(tmp_path):
    t = np.linspace(0, 8e-6, 801)
    flat = np.full_like(t, 1.8)
    write(tmp_path / "cds.txt", ["time", "out", "col", "vcl"], [t, flat, flat, flat])
    with pytest.raises(measure.MeasureError):
        model.cds_parameters(tmp_path, 1)


def test_column_steps_reach_past_the_lowest_level():
    steps = model.column_steps(2.1)
    assert steps[0] == pytest.approx(2.1)
    assert steps[-1] == pytest.approx(model.DEEPEST_COLUMN)
    assert steps[-1] < model.LOWEST_COLUMN


def test_transistor_outputs_skip_the_settling_read(tmp_path):
    t = np.linspace(0, 9 * model.PERIOD, 9001)
    out = 2.0 - 0.01 * np.floor(t / model.PERIOD)
    write(tmp_path / "readpath.txt", ["time", "out"], [t, out])
    values = model.transistor_outputs(tmp_path, 8)
    assert values == pytest.approx([2.0 - 0.01 * k for k in range(1, 9)])


def test_missing_readpath_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.transistor_outputs(tmp_path, 8)


FOLLOWER = [(gate, gate - 0.6) for gate in np.arange(0.5, 3.31, 0.05)]


def test_levels_run_from_the_dark_level_to_a_04_v_column():
    levels = model.signal_levels(2.4, FOLLOWER)
    assert len(levels) == 8
    assert levels[0] == pytest.approx(2.4)
    assert levels[-1] == pytest.approx(1.0)
    assert np.diff(levels) == pytest.approx([-0.2] * 7)


def test_levels_fail_when_the_knots_miss_the_lowest_column():
    with pytest.raises(measure.MeasureError):
        model.signal_levels(2.4, [(gate, gate - 0.6) for gate in np.arange(1.2, 3.31, 0.05)])


def test_levels_fail_below_the_lowest_column():
    with pytest.raises(measure.MeasureError):
        model.signal_levels(0.9, FOLLOWER)


def test_dark_level_taken_after_the_reset(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    fd = np.where(t < 1e-6, 3.3, 2.45)
    write(tmp_path / "dark.txt", ["time", "fd", "col"], [t, fd, fd - 0.6])
    assert model.dark_level(tmp_path) == pytest.approx(2.45)
