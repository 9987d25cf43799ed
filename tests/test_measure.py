import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from records import write  # noqa: E402


# primitives

def test_settle_error_of_known_exponential():
    t = np.linspace(0, 5e-6, 50001)
    tau = 100e-9
    v = 1.0 - 0.7 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    err = measure.settle_error(t, v, 1e-6, 1e-6, 5e-6)
    assert err == pytest.approx(0.7 * math.exp(-10), rel=1e-3)


def test_time_to_stay_of_known_exponential():
    t = np.linspace(0, 2e-6, 200001)
    tau = 50e-9
    i = 5e-6 * (1 - np.exp(-np.clip(t - 0.2e-6, 0, None) / tau))
    expected = tau * math.log(100)
    got = measure.time_to_stay(t, i, 0.2e-6, 2e-6, 0.01)
    assert got == pytest.approx(expected, rel=1e-3)


def test_time_to_stay_sees_overshoot_from_above():
    t = np.linspace(0, 1e-6, 100001)
    i = 1.0 + 0.5 * np.exp(-t / 100e-9)
    assert measure.time_to_stay(t, i, 0.0, 1e-6, 0.01) == pytest.approx(100e-9 * math.log(50), rel=1e-3)


def test_crossing_direction_and_count():
    t = np.linspace(0, 5, 5001)
    y = np.sin(2 * np.pi * t / 2)
    assert measure.crossing(t, y, 0.0, rising=False) == pytest.approx(1.0, abs=1e-3)
    assert measure.crossing(t, y, 0.0, rising=True, after=0.5) == pytest.approx(2.0, abs=1e-3)
    assert measure.crossing(t, y, 0.0, rising=True, after=0.5, nth=2) == pytest.approx(4.0, abs=1e-3)


def test_mean_of_a_pulse():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 4.0])
    y = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.mean(t, y, 0.0, 4.0) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("values", [[0.2, -1.5, 0.9], [0.9, -1.5, 0.2]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == -1.5


@pytest.mark.parametrize("values", [[1.0, 1.02, 0.99], [0.99, 1.02, 1.0]])
def test_spread_in_both_orders(values):
    assert measure.relative_spread(values) == pytest.approx(0.03 / np.mean(values))


def test_time_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_at(t, t, 2.0)


def test_no_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, t, 5.0, rising=True)


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.txt", ["col"])


def test_missing_column_fails(tmp_path):
    write(tmp_path / "a.txt", ["time", "out"], [np.arange(3.0), np.arange(3.0)])
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "a.txt", ["col"])


def test_garbled_line_fails(tmp_path):
    (tmp_path / "a.txt").write_text("time col\n0 1\n1 x2\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "a.txt", ["col"])


def test_nan_fails(tmp_path):
    (tmp_path / "a.txt").write_text("time col\n0 1\n1 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "a.txt", ["col"])


# bench figures on synthetic records

def read_record(tmp_path, outs, vddd=1.8):
    """Valid pulses, OUT stepping to each value of outs in turn; the first read is unmeasured."""
    t = np.linspace(0, 40e-6, 40001)
    valid = np.zeros_like(t)
    out = np.full_like(t, outs[0])
    for n, level in enumerate(outs):
        start = (n + 1) * 8e-6
        valid[(t >= start) & (t < start + 200e-9)] = vddd
        out[t >= start - 1e-6] = level
    col = np.ones_like(t)
    shr = np.zeros_like(t)
    for n in range(len(outs)):
        start = (n + 1) * 8e-6
        shr[(t >= start - 3e-6) & (t < start - 2e-6)] = vddd
        col[(t >= start - 1.5e-6) & (t < start + 1e-6)] = 1.0 - 0.1 * n
    write(tmp_path / "read.txt", ["time", "out", "valid", "col", "shr_i"], [t, out, valid, col, shr])


def test_read_swing_known(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    read_record(tmp_path, [1.0, 2.1, 1.5, 2.098])
    figures = measure.figure_read(tmp_path)
    assert figures["swing_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["lag_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["col_step_v"] == pytest.approx(0.2, abs=1e-9)


def test_read_skips_the_first_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    read_record(tmp_path, [1.5, 2.1, 1.5, 2.1])
    figures = measure.figure_read(tmp_path)
    assert figures["swing_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["out_dark_v"] == pytest.approx(2.1, abs=1e-9)


def test_read_swing_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    read_record(tmp_path, [2.1, 1.5, 2.1, 1.5])
    assert measure.figure_read(tmp_path)["swing_v"] == pytest.approx(-0.6, abs=1e-9)


def test_read_without_vddd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    read_record(tmp_path, [2.1, 2.1, 1.5, 2.1])
    with pytest.raises(measure.MeasureError):
        measure.figure_read(tmp_path)


def startup_record(path, first, final, vddd=1.8, outs=(2.28, 2.28)):
    """Two reads: SHS falling at 6 and 16 us with the column current first and final there, and
    valid at 7 and 17 us with OUT at each value of outs."""
    t = np.linspace(0, 20e-6, 20001)
    shs = np.zeros_like(t)
    shs[(t > 4e-6) & (t < 6e-6)] = vddd
    shs[(t > 14e-6) & (t < 16e-6)] = vddd
    valid = np.zeros_like(t)
    valid[((t > 7e-6) & (t < 7.2e-6)) | ((t > 17e-6) & (t < 17.2e-6))] = vddd
    i = np.where(t < 10e-6, first, final)
    out = np.where(t < 10e-6, outs[0], outs[1])
    write(path, ["time", "i_col", "shs_i", "valid", "out"], [t, i, shs, valid, out])


@pytest.mark.parametrize("orders", [(5.1e-6, 5.0e-6), (5.0e-6, 5.1e-6)])
def test_startup_picks_worst_order_in_both_orders(tmp_path, monkeypatch, orders):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    startup_record(tmp_path / "startup_a_first.txt", orders[0], 5.0e-6)
    startup_record(tmp_path / "startup_d_first.txt", orders[1], 5.0e-6)
    assert measure.figure_startup(tmp_path)["err_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("outs", [((2.38, 2.28), (2.29, 2.28)), ((2.29, 2.28), (2.38, 2.28))])
def test_startup_first_out_against_the_second_in_both_orders(tmp_path, monkeypatch, outs):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    startup_record(tmp_path / "startup_a_first.txt", 5.0e-6, 5.0e-6, outs=outs[0])
    startup_record(tmp_path / "startup_d_first.txt", 5.0e-6, 5.0e-6, outs=outs[1])
    figures = measure.figure_startup(tmp_path)
    assert figures["out_first_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-9)


def power_record(path, first, second, vddd=1.8):
    """Two reads: en high for 4 us each, valid in the last 0.2 us, current constant inside."""
    t = np.linspace(0, 12e-6, 120001)
    en = np.zeros_like(t)
    valid = np.zeros_like(t)
    current = np.full_like(t, 1e-9)
    for start, level in ((1e-6, first), (6e-6, second)):
        inside = (t >= start) & (t < start + 4e-6)
        en[inside] = vddd
        valid[(t >= start + 3.8e-6) & (t < start + 4e-6)] = vddd
        current[inside] = level
    write(path, ["time", "i_total", "en_i", "valid"], [t, current, en, valid])


def test_power_takes_the_second_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    power_record(tmp_path / "power.txt", 40e-6, 12e-6)
    assert measure.figure_power(tmp_path)["i_active_ua"] == pytest.approx(12.0, rel=2e-3)


def wake_lane(t, reads, tau, vddd, clamp):
    en = np.zeros_like(t)
    shr = np.zeros_like(t)
    shs = np.zeros_like(t)
    current = np.zeros_like(t)
    vcl = np.full_like(t, 2.27)
    for n in range(reads):
        start = 1e-6 + n * 8e-6
        inside = (t >= start) & (t < start + 3.8e-6)
        en[inside] = vddd
        shr[(t >= start) & (t < start + 1.8e-6)] = vddd
        shs[(t >= start) & (t < start + 3.4e-6)] = vddd
        current[inside] = 5e-6 * (1 - np.exp(-(t[inside] - start) / tau[n]))
        vcl[(t >= start) & (t < start + 2.0e-6)] = clamp[n]
    return en, shr, shs, current, vcl


def wake_record(path, reads, tau, vddd=1.8, clamp=None, op=None):
    """Reads whose column current rises as 1 - exp(-t / tau) after en, SHS falling 3.4 us later,
    and a clamp level (2.272 V unless given per read) 2 mV above its final value where SHR falls
    at 1.8 us.  op, a pair (tau, clamp), adds the second column of wake_leaked."""
    clamp = clamp or [2.272] * reads
    t = np.linspace(0, 20e-6, 200001)
    en, shr, shs, current, vcl = wake_lane(t, reads, tau, vddd, clamp)
    names = ["time", "i_col", "en_i", "shr_i", "shs_i", "vcl"]
    columns = [t, current, en, shr, shs, vcl]
    if op:
        *_, current_op, vcl_op = wake_lane(t, reads, op[0], vddd, op[1])
        names += ["i_col_op", "vcl_op"]
        columns += [current_op, vcl_op]
    write(path, names, columns)


def test_wake_of_known_exponential_takes_the_second_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    wake_record(tmp_path / "wake.txt", 2, [300e-9, 60e-9])
    figures = measure.figure_wake(tmp_path)
    assert figures["t_ns"] == pytest.approx(60 * math.log(100), rel=2e-3)
    assert figures["vcl_clamp_error_mv"] == pytest.approx(2.0, abs=1e-6)


SAME = ([60e-9, 60e-9, 60e-9], [2.272, 2.272, 2.272])


def test_wake_leaked_takes_the_first_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    wake_record(tmp_path / "wake_leaked.txt", 2, [100e-9, 60e-9], op=SAME)
    figures = measure.FIGURES["wake_leaked"](tmp_path)
    assert figures["t_ns"] == pytest.approx(100 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("clamp", [[2.2723, 2.2720, 2.2710], [2.2720, 2.2723, 2.2740]])
def test_wake_leaked_clamp_level_against_the_second_read(tmp_path, monkeypatch, clamp):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    wake_record(tmp_path / "wake_leaked.txt", 3, [100e-9, 60e-9, 60e-9], clamp=clamp, op=SAME)
    figures = measure.FIGURES["wake_leaked"](tmp_path)
    assert figures["vcl_first_mv"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_wake_leaked_takes_the_worse_state_in_both_orders(tmp_path, monkeypatch, swap):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    slow = ([150e-9, 60e-9], [2.2720, 2.2720])
    high = ([50e-9, 60e-9], [2.3500, 2.2720])
    held, op = (high, slow) if swap else (slow, high)
    wake_record(tmp_path / "wake_leaked.txt", 2, held[0], clamp=held[1], op=op)
    figures = measure.FIGURES["wake_leaked"](tmp_path)
    assert figures["t_ns"] == pytest.approx(150 * math.log(100), rel=2e-3)
    assert figures["vcl_first_mv"] == pytest.approx(78.0, abs=1e-6)
    assert figures["op_vcl_first_mv" if not swap else "held_vcl_first_mv"] == pytest.approx(78.0, abs=1e-6)


def test_wake_leaked_without_the_operating_point_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    wake_record(tmp_path / "wake_leaked.txt", 2, [100e-9, 60e-9])
    with pytest.raises(measure.MeasureError):
        measure.FIGURES["wake_leaked"](tmp_path)


def test_wake_leaked_without_a_later_read_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    wake_record(tmp_path / "wake_leaked.txt", 1, [100e-9], op=([60e-9], [2.272]))
    with pytest.raises(measure.MeasureError):
        measure.FIGURES["wake_leaked"](tmp_path)


def test_wake_leaked_without_the_clamp_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    t = np.linspace(0, 10e-6, 1001)
    edges = np.where(((t > 1e-6) & (t < 4e-6)) | ((t > 6e-6) & (t < 9e-6)), 1.8, 0.0)
    write(tmp_path / "wake_leaked.txt", ["time", "i_col", "en_i", "shr_i", "shs_i", "i_col_op"],
          [t, 5e-6 * edges / 1.8, edges, edges, edges, 5e-6 * edges / 1.8])
    with pytest.raises(measure.MeasureError):
        measure.FIGURES["wake_leaked"](tmp_path)


def test_offset_of_both_reads_against_a_fixed_clamp_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    t = np.linspace(0, 5e-6, 5001)
    first = (t > 2e-6) & (t < 2.2e-6)
    valid = np.where(first | ((t > 4e-6) & (t < 4.2e-6)), 1.8, 0.0)
    out = np.where(t < 3e-6, 2.4, 2.275)
    write(tmp_path / "offset.txt", ["time", "out", "valid"], [t, out, valid])
    figures = measure.figure_offset(tmp_path, 2.272)
    assert figures["vos_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["vos_first_mv"] == pytest.approx(128.0, abs=1e-6)


def test_offset_with_one_read_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    t = np.linspace(0, 5e-6, 5001)
    valid = np.where((t > 2e-6) & (t < 2.2e-6), 1.8, 0.0)
    write(tmp_path / "offset.txt", ["time", "out", "valid"], [t, np.full_like(t, 2.275), valid])
    with pytest.raises(measure.MeasureError):
        measure.figure_offset(tmp_path, 2.272)


def record_testgain(path, g_pixel, g_test, vddd=1.8):
    """An unmeasured read, a pixel read and a test read, each with a 0.5 V input step between SHR
    and valid; the first read's gain is 0.5, which neither figure may take."""
    t = np.linspace(0, 15e-6, 150001)
    shr = np.zeros_like(t)
    valid = np.zeros_like(t)
    fd = np.full_like(t, 2.4)
    vtest = np.full_like(t, 2.4)
    out = np.full_like(t, 2.2)
    for start, node, gain in ((0.6e-6, fd, 0.5), (5.4e-6, fd, g_pixel), (10.2e-6, vtest, g_test)):
        shr[(t >= start + 0.6e-6) & (t < start + 1.8e-6)] = vddd
        valid[(t >= start + 3.6e-6) & (t < start + 3.8e-6)] = vddd
        stepped = (t >= start + 2.2e-6) & (t < start + 4.2e-6)
        node[stepped] = 1.9
        out[stepped] = 2.2 - 0.5 * gain
    write(path, ["time", "out", "fd", "vtest", "valid", "shr_i"], [t, out, fd, vtest, valid, shr])


@pytest.mark.parametrize("gains, error", [((0.80, 0.82), 2.5), ((0.82, 0.80), 100 * (1 - 0.80 / 0.82))])
def test_testgain_known_in_both_orders(tmp_path, monkeypatch, gains, error):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    record_testgain(tmp_path / "testgain.txt", *gains)
    figures = measure.figure_testgain(tmp_path)
    assert figures["err_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["g_pixel"] == pytest.approx(gains[0], rel=1e-6)


def settle_record(path, tau, drift, hold=8.0e-6, vddd=1.8):
    """TX high from 1.0 to 1.4 us, the column stepping 0.7 V with a time constant and a drift."""
    t = np.linspace(0, 9e-6, 90001)
    tx = np.where((t > 1e-6) & (t < 1.4e-6), vddd, 0.0)
    shs = np.where(t < hold, vddd, 0.0)
    after = np.clip(t - 1e-6, 0, None)
    col = 1.9 - 0.7 * (1 - np.exp(-after / tau)) + drift * after
    write(path, ["time", "col", "tx_i", "shs_i"], [t, col, tx, shs])


def test_settle_figure_of_known_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    settle_record(tmp_path / "settle.txt", 300e-9, 0.0)
    figures = measure.figure_settle(tmp_path)
    expected = 0.7 * (math.exp(-1.4e-6 / 300e-9) - math.exp(-5.4e-6 / 300e-9)) * 1e3
    assert figures["err_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["step_v"] == pytest.approx(0.7, rel=1e-3)


def test_settle_sees_a_drift_over_four_us(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    settle_record(tmp_path / "settle.txt", 20e-9, -1e3)
    figures = measure.figure_settle(tmp_path)
    assert figures["err_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["drift_mv_per_us"] == pytest.approx(-1.0, rel=1e-3)


def test_settle_fails_when_the_sample_is_held_before_the_final_value(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    settle_record(tmp_path / "settle.txt", 100e-9, 0.0, hold=3.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.figure_settle(tmp_path)


# supply rejection: a rippled lane against a clean one

def psrr_record(path, frequency, amplitude, phase, lanes=("a1m",), reads=4, period=4.2e-6, vddd=1.8):
    """OUT of each lane moves by amplitude * sin(2 pi f t_clamp + phase) from the clean lane's value."""
    t = np.linspace(0, (reads + 1) * period + 1e-6, 200001)
    valid = np.zeros_like(t)
    shr = np.zeros_like(t)
    clean = np.full_like(t, 2.0)
    rippled = np.full_like(t, 2.0)
    for n in range(reads + 1):
        start = 0.6e-6 + n * period
        clamp = start + 1.8e-6
        shr[(t >= start + 0.2e-6) & (t < clamp)] = vddd
        valid[(t >= start + 3.6e-6) & (t < start + 3.8e-6)] = vddd
        inside = t >= start + 3.4e-6
        clean[inside] = 2.0 - 0.01 * n
        rippled[inside] = 2.0 - 0.01 * n + amplitude * np.sin(2 * np.pi * frequency * clamp + phase)
    columns = [t, valid, shr, clean] + [rippled for _ in lanes]
    write(path, ["time", "valid", "shr_i", "out_ref"] + [f"out_{lane}" for lane in lanes], columns)


def scale_lane(path, lane, factor):
    """Multiply one lane's difference from the clean lane by a factor."""
    text = path.read_text().splitlines()
    names = text[0].split()
    rows = [line.split() for line in text[1:]]
    out, ref = names.index(f"out_{lane}"), names.index("out_ref")
    for row in rows:
        row[out] = f"{float(row[ref]) + factor * (float(row[out]) - float(row[ref])):.12e}"
    path.write_text("\n".join([" ".join(names)] + [" ".join(r) for r in rows]) + "\n")


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_psrr_fits_the_ripple_amplitude(tmp_path, monkeypatch, phase):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.5e-3, phase)
    figures = measure.figure_psrr(tmp_path, "psrr", 10e-3, {"a1m": 1e6}, 4)
    assert figures["a1m_vv"] == pytest.approx(0.05, rel=1e-3)


def test_psrr_worst_lane_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.2e-3, 0.3, lanes=("a1m", "d1m"))
    scale_lane(tmp_path / "psrr.txt", "d1m", 2)
    forward = measure.figure_psrr(tmp_path, "psrr", 10e-3, {"a1m": 1e6, "d1m": 1e6}, 4)
    backward = measure.figure_psrr(tmp_path, "psrr", 10e-3, {"d1m": 1e6, "a1m": 1e6}, 4)
    assert forward["worst_vv"] == backward["worst_vv"] == pytest.approx(0.04, rel=1e-3)


def test_psrr_keeps_the_pixel_supply_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.3e-3, 0.7, lanes=("a1m", "p1m"))
    scale_lane(tmp_path / "psrr.txt", "p1m", 3)
    for lanes in ({"a1m": 1e6, "p1m": 1e6}, {"p1m": 1e6, "a1m": 1e6}):
        figures = measure.figure_psrr(tmp_path, "psrr", 10e-3, lanes, 4)
        assert figures["worst_vv"] == pytest.approx(0.03, rel=1e-3)
        assert figures["pixel_vv"] == pytest.approx(0.09, rel=1e-3)


def test_psrr_fails_on_a_lane_without_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.5e-3, 0.0, lanes=("x1m",))
    with pytest.raises(measure.MeasureError):
        measure.figure_psrr(tmp_path, "psrr", 10e-3, {"x1m": 1e6}, 4)


def test_psrr_fails_on_too_few_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.5e-3, 0.0, reads=2)
    with pytest.raises(measure.MeasureError):
        measure.figure_psrr(tmp_path, "psrr", 10e-3, {"a1m": 1e6}, 4)


def test_psrr_fails_when_every_read_sees_one_phase(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.5e-3, 0.0, period=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.figure_psrr(tmp_path, "psrr", 10e-3, {"a1m": 1e6}, 4)


def test_psrr_fails_on_a_missing_lane(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    psrr_record(tmp_path / "psrr.txt", 1e6, 0.5e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.figure_psrr(tmp_path, "psrr", 10e-3, {"a100k": 1e5}, 4)


# photo-response

PHOTO_SHARES = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]
PHOTO_BRIGHT = 6e-15
PHOTO_GAIN = 1e14
PHOTO_KEPT = 0.1e-15
# +1, -2, +1 at 20, 30 and 40% leaves the fitted line where it was
PHOTO_BUMP = {0.2: 2e-3, 0.3: -4e-3, 0.4: 2e-3}
# 1% off the line at 140% and 3% at 160%, so the 2% point is at 150%
PHOTO_BEND = {1.2: 0.005, 1.4: 0.01, 1.6: 0.03, 1.8: 0.08, 2.0: 0.15}


def photo_steps(shares, bend=True):
    steps = []
    for share in shares:
        step = max(PHOTO_GAIN * (share * PHOTO_BRIGHT - PHOTO_KEPT), 0.0) + PHOTO_BUMP.get(share, 0.0)
        steps.append(step * (1 - PHOTO_BEND.get(share, 0.0)) if bend else step)
    return steps


def check_photo_figures(figures):
    assert figures["cg_uv_per_e"] == pytest.approx(16.02, rel=1e-9)
    assert figures["lin_pct"] == pytest.approx(0.4 / 0.59, rel=1e-6)
    assert figures["kept_e"] == pytest.approx(0.1e-15 / 1.602e-19, rel=1e-6)
    assert figures["sat_ke"] == pytest.approx(1.5 * 6e-15 / 1.602e-19 / 1e3, rel=1e-9)
    assert figures["sat_found"] == 1


@pytest.mark.parametrize("order", [1, -1, 7])
def test_photo_response_of_a_known_line(order):
    shares = PHOTO_SHARES[::order] if order in (1, -1) else PHOTO_SHARES[order:] + PHOTO_SHARES[:order]
    charges = [share * PHOTO_BRIGHT for share in shares]
    check_photo_figures(measure.photo_response(charges, photo_steps(shares), PHOTO_BRIGHT))


def test_photo_saturation_beyond_the_sweep_gives_the_largest_charge():
    charges = [share * PHOTO_BRIGHT for share in PHOTO_SHARES]
    figures = measure.photo_response(charges, photo_steps(PHOTO_SHARES, bend=False), PHOTO_BRIGHT)
    assert figures["sat_found"] == 0
    assert figures["sat_ke"] == pytest.approx(2 * 6e-15 / 1.602e-19 / 1e3, rel=1e-9)


def test_photo_fails_when_out_rises_with_charge():
    charges = [share * PHOTO_BRIGHT for share in PHOTO_SHARES]
    with pytest.raises(measure.MeasureError):
        measure.photo_response(charges, [-step for step in photo_steps(PHOTO_SHARES)], PHOTO_BRIGHT)


@pytest.mark.parametrize("shares", [[0.01, 0.05, 0.3, 0.6, 1.0, 2.0], [0.05, 0.2, 0.4, 0.6, 0.8, 0.9, 2.0],
                                    [0.05, 0.2, 0.4, 0.6, 0.8, 1.0]])
def test_photo_fails_on_too_few_points_or_no_bright_read(shares):
    charges = [share * PHOTO_BRIGHT for share in shares]
    with pytest.raises(measure.MeasureError):
        measure.photo_response(charges, photo_steps(shares), PHOTO_BRIGHT)


def photo_record(path, shares, names=("out", "valid", "i_pd", "q_bright"), vddd=1.8):
    """Reads 4 us apart: two dark ones, then each share of the bright charge twice.

    The first read and the first of each pair are 50 mV off, as a lag would leave them, so a
    figure that takes them is wrong.
    """
    charges = [0.0, 0.0] + [share for share in shares for _ in range(2)]
    outs = [2.35, 2.3] + [2.3 - step + lag for step in photo_steps(shares) for lag in (0.05, 0.0)]
    t = np.arange(0, 4e-6 * (len(charges) + 1), 1e-9)
    valid = np.zeros_like(t)
    out = np.full_like(t, outs[0])
    times, currents = [0.0], [0.0]
    for n, (share, level) in enumerate(zip(charges, outs)):
        start = (n + 1) * 4e-6
        valid[(t >= start) & (t < start + 200e-9)] = vddd
        out[t >= start - 1e-6] = level
        pulse = start - 1.6e-6
        height = share * PHOTO_BRIGHT / 300e-9
        times += [pulse, pulse + 2e-9, pulse + 300e-9, pulse + 302e-9]
        currents += [0.0, height, height, 0.0]
    columns = {"out": out, "valid": valid, "i_pd": np.interp(t, times, currents),
               "q_bright": np.full_like(t, PHOTO_BRIGHT)}
    write(path / "photo.txt", ["time", *names], [t] + [columns[name] for name in names])


def test_photo_figures_from_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    photo_record(tmp_path, PHOTO_SHARES)
    check_photo_figures(measure.figure_photo(tmp_path))


def test_photo_record_without_a_dark_read_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    photo_record(tmp_path, PHOTO_SHARES)
    text = (tmp_path / "photo.txt").read_text()
    lines = text.splitlines()
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        row = line.split()
        row[names.index("i_pd")] = f"{float(row[names.index('i_pd')]) + 1e-10:.12e}"
        rows.append(" ".join(row))
    (tmp_path / "photo.txt").write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.figure_photo(tmp_path)


def test_photo_record_without_photocurrent_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    photo_record(tmp_path, PHOTO_SHARES, names=("out", "valid", "q_bright"))
    with pytest.raises(measure.MeasureError):
        measure.figure_photo(tmp_path)
