"""Figures of the whole-column benches, read from the waveforms that each deck writes.

Each deck writes BENCH.txt in its run folder with `wrdata` (single scale, vector names
on the first line) and runs this script as its post step.  A figure that cannot be
taken raises, so the run fails instead of printing a number.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# waveform file

def load(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {header}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns of two rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    columns = {name: data[:, header.index(name)] for name in names}
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return scale, columns


# waveform primitives

def value_at(t, y, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return float(np.interp(when, t, y))


def crossing(t, y, level, rising, after=0.0, nth=1):
    """Time of the nth crossing of level after a time, by linear interpolation."""
    found = 0
    start = int(np.searchsorted(t, after))
    for k in range(max(start, 1), len(t)):
        y0, y1 = y[k - 1], y[k]
        hit = (y0 < level <= y1) if rising else (y0 > level >= y1)
        if hit and t[k] >= after:
            found += 1
            if found == nth:
                return float(t[k - 1] + (level - y0) * (t[k] - t[k - 1]) / (y1 - y0))
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing {nth} of {level:.4g} after {after:.4g} s")


def mean(t, y, t0, t1):
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is outside the record")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([value_at(t, y, t0)], y[inside], [value_at(t, y, t1)]))
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def settle_error(t, y, t_edge, delay, t_final):
    """Distance from the final value, a delay after an edge."""
    if t_final <= t_edge + delay:
        raise MeasureError("the final value must be taken after the settling instant")
    return abs(value_at(t, y, t_edge + delay) - value_at(t, y, t_final))


def time_to_stay(t, y, t_release, t_final, tolerance):
    """Time from release until y stays within a relative tolerance of its value at t_final."""
    final = value_at(t, y, t_final)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no meaning")
    band = tolerance * abs(final)
    window = (t >= t_release) & (t <= t_final)
    if not np.any(window):
        raise MeasureError("no samples between release and final time")
    tw, yw = t[window], y[window]
    outside = np.abs(yw - final) > band
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(tw):
        raise MeasureError("still outside the band at the final time")
    # interpolate the re-entry into the band
    y0, y1 = yw[last] - final, yw[last + 1] - final
    edge = band if y0 > 0 else -band
    t_in = tw[last] + (edge - y0) * (tw[last + 1] - tw[last]) / (y1 - y0)
    return float(t_in - t_release)


def worst(values):
    """Largest magnitude of a set of figures, any order."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite figure to pick a worst from")
    return max(values, key=abs)


def relative_spread(y):
    y = np.asarray(y, dtype=float)
    if y.size < 2:
        raise MeasureError("a spread needs two points or more")
    average = float(np.mean(y))
    if average == 0:
        raise MeasureError("mean is zero")
    return float((np.max(y) - np.min(y)) / abs(average))


# read-cycle timing, from the bridged sequencer outputs

def vddd_level():
    text = os.environ.get("SIGNOFF_VDDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDDD is not set")
    return float(text)


# bench figures

SETTLE_DELAY = 1e-6
FINAL_DELAY = 5e-6


def figure_settle(folder):
    t, c = load(folder / "settle.txt", ["col", "tx_i", "shs_i"])
    half = 0.5 * vddd_level()
    t_rise = crossing(t, c["tx_i"], half, rising=True)
    t_fall = crossing(t, c["tx_i"], half, rising=False, after=t_rise)
    t_final = t_fall + FINAL_DELAY

    # the final value must come from the same settle phase, before the sample is held
    t_hold = crossing(t, c["shs_i"], half, rising=False, after=t_fall)
    if t_hold < t_final:
        raise MeasureError(f"the sample is held {(t_hold - t_fall) * 1e6:.3g} us after tx falls, "
                           f"before the final value at {FINAL_DELAY * 1e6:.3g} us")
    err = settle_error(t, c["col"], t_fall, SETTLE_DELAY, t_final)
    step = value_at(t, c["col"], t_rise) - value_at(t, c["col"], t_final)
    drift = (value_at(t, c["col"], t_final) - value_at(t, c["col"], t_final - 2e-6)) / 2.0
    return {"err_mv": err * 1e3, "step_v": step, "drift_mv_per_us": drift * 1e3}


def wake_figures(t, c, current, vcl, read, clamp_level=False, later_read=None):
    """Wake-up of a read's column current (waveform current) and, as asked, its clamp level (vcl)."""
    half = 0.5 * vddd_level()
    t_en = crossing(t, c["en_i"], half, rising=True, nth=read)
    t_final = crossing(t, c["shs_i"], half, rising=False, after=t_en)
    t_wake = time_to_stay(t, c[current], t_en, t_final, 0.01)

    figures = {"t_ns": t_wake * 1e9, "i_final_ua": value_at(t, c[current], t_final) * 1e6}

    # the clamp level where SHR falls, against its value at the end of the read
    if clamp_level:
        t_clamp = crossing(t, c["shr_i"], half, rising=False, after=t_en)
        figures["vcl_clamp_error_mv"] = (value_at(t, c[vcl], t_clamp) - value_at(t, c[vcl], t_final)) * 1e3

    # the clamp level where SHR falls, against the same instant of a later read in the record
    if later_read:
        if later_read <= read:
            raise MeasureError(f"read {later_read} does not follow read {read}")
        t_clamp = crossing(t, c["shr_i"], half, rising=False, after=t_en)
        t_later = crossing(t, c["en_i"], half, rising=True, nth=later_read)
        t_later_clamp = crossing(t, c["shr_i"], half, rising=False, after=t_later)
        figures["vcl_first_mv"] = abs(value_at(t, c[vcl], t_clamp) - value_at(t, c[vcl], t_later_clamp)) * 1e3
    return figures


def figure_wake(folder):
    t, c = load(folder / "wake.txt", ["i_col", "vcl", "en_i", "shr_i", "shs_i"])
    return wake_figures(t, c, "i_col", "vcl", 2, clamp_level=True)


def figure_wake_leaked(folder):
    """The first read of two columns, one from held gates set to their rails and one from the DC
    operating point of a power-down; each figure is the worse of the two."""
    t, c = load(folder / "wake_leaked.txt", ["i_col", "vcl", "i_col_op", "vcl_op", "en_i", "shr_i", "shs_i"])
    held = wake_figures(t, c, "i_col", "vcl", 1, later_read=2)
    op = wake_figures(t, c, "i_col_op", "vcl_op", 1, later_read=2)
    figures = {"t_ns": max(held["t_ns"], op["t_ns"]),
               "vcl_first_mv": max(held["vcl_first_mv"], op["vcl_first_mv"])}
    for state, lane in (("held", held), ("op", op)):
        figures.update({f"{state}_{key}": value for key, value in lane.items()})
    return figures


def figure_power(folder):
    t, c = load(folder / "power.txt", ["i_total", "en_i", "valid"])
    vddd = vddd_level()
    t_en = crossing(t, c["en_i"], 0.5 * vddd, rising=True, nth=2)
    t_end = crossing(t, c["valid"], 0.5 * vddd, rising=False, after=t_en)
    return {"i_active_ua": mean(t, c["i_total"], t_en, t_end) * 1e6}


def figure_pd(folder):
    t, c = load(folder / "pd.txt", ["i_total", "iref"])
    t1 = t[-1]
    t0 = t1 - 10e-6
    return {"i_pd_na": mean(t, c["i_total"], t0, t1) * 1e9,
            "v_iref_v": value_at(t, c["iref"], t1)}


def read_outputs(t, c, vddd, reads, skip=0):
    """OUT at the middle of each read's valid cycle, after some unmeasured reads."""
    half = 0.5 * vddd
    values = []
    for n in range(skip + 1, skip + reads + 1):
        rise = crossing(t, c["valid"], half, rising=True, nth=n)
        fall = crossing(t, c["valid"], half, rising=False, after=rise)
        values.append(value_at(t, c["out"], 0.5 * (rise + fall)))
    return values


def figure_read(folder):
    t, c = load(folder / "read.txt", ["out", "valid", "col", "shr_i"])
    vddd = vddd_level()
    half = 0.5 * vddd
    dark, bright, dark_after = read_outputs(t, c, vddd, 3, skip=1)

    # column step of the bright read, from the end of the clamp to its valid cycle
    clamp_end = crossing(t, c["shr_i"], half, rising=False, nth=3)
    valid = crossing(t, c["valid"], half, rising=True, after=clamp_end)
    step = value_at(t, c["col"], clamp_end + 150e-9) - value_at(t, c["col"], valid + 100e-9)
    return {"swing_v": dark - bright, "lag_mv": (dark_after - dark) * 1e3,
            "out_dark_v": dark, "col_step_v": step}


def figure_offset(folder, clamp_level):
    """OUT against a fixed clamp level on a record's second read, and on its first read, which
    starts from the operating point that a power-down of unbounded length leaves."""
    t, c = load(folder / "offset.txt", ["out", "valid"])
    vddd = vddd_level()
    first, second = read_outputs(t, c, vddd, 2)
    return {"vos_mv": (second - clamp_level) * 1e3, "vos_first_mv": (first - clamp_level) * 1e3}


def gain(t, out, node, t_before, t_after):
    d_in = value_at(t, node, t_after) - value_at(t, node, t_before)
    if abs(d_in) < 1e-3:
        raise MeasureError("input step under 1 mV, so no gain can be taken")
    return (value_at(t, out, t_after) - value_at(t, out, t_before)) / d_in


def figure_testgain(folder):
    names = ["out", "fd", "vtest", "valid", "shr_i"]
    t, c = load(folder / "testgain.txt", names)
    vddd = vddd_level()
    half = 0.5 * vddd
    gains = []
    for n, node in ((2, "fd"), (3, "vtest")):
        shr_fall = crossing(t, c["shr_i"], half, rising=False, nth=n)
        valid = crossing(t, c["valid"], half, rising=True, after=shr_fall)
        gains.append(gain(t, c["out"], c[node], shr_fall + 150e-9, valid + 100e-9))
    pixel, test = gains
    return {"err_pct": abs(test / pixel - 1) * 100, "g_pixel": pixel, "g_test": test}


def figure_startup(folder):
    """The first read after the supplies ramp against the second, in each supply order: the column
    current where SHS falls, and the dark OUT of the valid cycle."""
    errors, outs = [], []
    for order in ("a_first", "d_first"):
        t, c = load(folder / f"startup_{order}.txt", ["i_col", "shs_i", "valid", "out"])
        vddd = vddd_level()
        half = 0.5 * vddd
        first = crossing(t, c["shs_i"], half, rising=False, nth=1)
        final = crossing(t, c["shs_i"], half, rising=False, nth=2)
        i_first = value_at(t, c["i_col"], first)
        i_final = value_at(t, c["i_col"], final)
        errors.append(abs(i_first / i_final - 1) * 100)
        out_first, out_second = read_outputs(t, c, vddd, 2)
        outs.append((out_first - out_second) * 1e3)
    return {"err_pct": worst(errors), "err_a_first_pct": errors[0], "err_d_first_pct": errors[1],
            "out_first_mv": worst(outs), "out_a_first_mv": outs[0], "out_d_first_mv": outs[1]}


def ripple_amplitude(phases, deltas):
    """Amplitude of a sinusoid in the ripple's phase fitted to the changes, or the largest change."""
    phases = np.asarray(phases, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    if phases.size < 3:
        raise MeasureError("a ripple fit needs three reads or more")
    basis = np.column_stack([np.sin(phases), np.cos(phases)])
    if np.linalg.svd(basis, compute_uv=False)[-1] < 0.3 * math.sqrt(phases.size / 2):
        raise MeasureError("the reads sample too narrow a range of the ripple's phase")
    (sine, cosine), *_ = np.linalg.lstsq(basis, deltas, rcond=None)
    return max(math.hypot(sine, cosine), float(np.max(np.abs(deltas))))


def figure_psrr(folder, name, ripple, lanes, reads):
    """OUT's change per volt of supply ripple in each lane against the clean lane, worst first.

    A lane's name starts with its supply (a for VDDA, d for VDDD, p for VDDPIX).  worst_vv takes
    VDDA and VDDD, and pixel_vv the pixel supply, which has its own aim.
    """
    unknown = [lane for lane in lanes if lane[0] not in "adp"]
    if unknown:
        raise MeasureError(f"lanes {unknown} name no supply")
    t, c = load(folder / f"{name}.txt", ["valid", "shr_i", "out_ref"] + [f"out_{lane}" for lane in lanes])
    vddd = vddd_level()
    half = 0.5 * vddd
    clean = read_outputs(t, {"valid": c["valid"], "out": c["out_ref"]}, vddd, reads, skip=1)
    clamps = [crossing(t, c["shr_i"], half, rising=False, nth=n) for n in range(2, reads + 2)]
    figures = {}
    for lane, frequency in lanes.items():
        rippled = read_outputs(t, {"valid": c["valid"], "out": c[f"out_{lane}"]}, vddd, reads, skip=1)
        deltas = [a - b for a, b in zip(rippled, clean)]
        phases = [2 * math.pi * frequency * clamp for clamp in clamps]
        figures[f"{lane}_vv"] = ripple_amplitude(phases, deltas) / ripple
    summary = {}
    for figure, supplies in (("worst_vv", "ad"), ("pixel_vv", "p")):
        values = [figures[f"{lane}_vv"] for lane in lanes if lane[0] in supplies]
        if values:
            summary[figure] = max(values)
    return {**summary, **figures}


# photo-response, in the manner of EMVA Standard 1288

ELECTRON = 1.602e-19
PHOTO_FIT = (0.05, 1.0)
PHOTO_FOLLOW = 0.02
SHARE_TOLERANCE = 1e-3


def photo_response(charges, steps, bright):
    """Conversion gain, linearity, kept charge and saturation of a sweep of signal charges.

    steps are OUT's falls from a dark read, in V, for charges in C.  The line, with its offset, goes
    through the reads from 5 to 100% of the bright charge.  Saturation is where the reads above the
    bright one first leave that line by more than 2% of it, interpolated between two reads.
    sat_found is 0 where every read follows the line, and sat_ke is then the largest charge read.
    """
    charges = np.asarray(charges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if charges.ndim != 1 or charges.shape != steps.shape:
        raise MeasureError("charges and steps must be two lists of one length")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(steps))):
        raise MeasureError("non-finite charge or step")
    if not (math.isfinite(bright) and bright > 0):
        raise MeasureError(f"bright charge {bright} is not a positive number")
    order = np.argsort(charges)
    charges, steps = charges[order], steps[order]
    share = charges / bright

    fit = (share > PHOTO_FIT[0] - SHARE_TOLERANCE) & (share < PHOTO_FIT[1] + SHARE_TOLERANCE)
    if np.count_nonzero(fit) < 5:
        raise MeasureError(f"{np.count_nonzero(fit)} reads from 5 to 100% of the bright charge, "
                           "a fit takes 5 or more")
    at_bright = np.nonzero(np.abs(share - 1) < SHARE_TOLERANCE)[0]
    if at_bright.size != 1:
        raise MeasureError(f"{at_bright.size} reads of the bright charge, one needed")
    bright_read = int(at_bright[0])
    if bright_read == charges.size - 1:
        raise MeasureError("no read above the bright charge")

    slope, offset = np.polyfit(charges[fit], steps[fit], 1)
    if slope <= 0:
        raise MeasureError("OUT does not fall as the charge grows")
    line = offset + slope * charges
    if steps[bright_read] <= 0 or line[bright_read] <= 0:
        raise MeasureError("the bright read has no step")
    linearity = float(np.max(np.abs(steps[fit] - line[fit]))) / steps[bright_read] * 100

    # saturation
    above = range(bright_read, charges.size)
    deviation = {k: abs(steps[k] - line[k]) / line[k] for k in above}
    if deviation[bright_read] > PHOTO_FOLLOW:
        raise MeasureError("the bright read is off the line by more than 2%, so OUT saturates below it")
    saturation, found = charges[-1], False
    for k in above[1:]:
        if deviation[k] > PHOTO_FOLLOW:
            d0, d1 = deviation[k - 1], deviation[k]
            saturation = charges[k - 1] + (PHOTO_FOLLOW - d0) * (charges[k] - charges[k - 1]) / (d1 - d0)
            found = True
            break

    return {"cg_uv_per_e": slope * ELECTRON * 1e6, "lin_pct": linearity,
            "kept_e": -offset / slope / ELECTRON, "sat_ke": saturation / ELECTRON / 1e3,
            "sat_found": float(found)}


def rising_edges(t, y, level):
    above = y >= level
    return [crossing(t, y, level, rising=True, after=t[k]) for k in np.nonzero(~above[:-1] & above[1:])[0]]


def photo_points(folder):
    """Charges and OUT's steps of a record of reads, each charge read twice and the first read dark.

    A read's charge is the photocurrent integrated from the previous read's valid cycle to its own.
    A read counts only when the read before it carried the same charge, so that every point has the
    same history, and its step is OUT against the first such dark read.
    """
    t, c = load(folder / "photo.txt", ["out", "valid", "i_pd", "q_bright"])
    vddd = vddd_level()
    bright = float(c["q_bright"][0])
    if np.any(c["q_bright"] != bright):
        raise MeasureError("the bright charge changes within the record")
    starts = rising_edges(t, c["valid"], 0.5 * vddd)
    outs = read_outputs(t, c, vddd, len(starts))
    bounds = [float(t[0])] + starts
    charges = [mean(t, c["i_pd"], t0, t1) * (t1 - t0) for t0, t1 in zip(bounds, bounds[1:])]

    settled = [k for k in range(1, len(charges))
               if abs(charges[k] - charges[k - 1]) <= SHARE_TOLERANCE * bright]
    dark = [k for k in settled if abs(charges[k]) <= SHARE_TOLERANCE * bright]
    if not dark:
        raise MeasureError("no dark read after a dark read")
    lit = [k for k in settled if k not in dark]
    return [charges[k] for k in lit], [outs[dark[0]] - outs[k] for k in lit], bright


def figure_photo(folder):
    return photo_response(*photo_points(folder))


FIGURES = {
    "settle": figure_settle,
    "wake": figure_wake,
    "wake_leaked": figure_wake_leaked,
    "power": figure_power,
    "pd": figure_pd,
    "read": figure_read,
    "testgain": figure_testgain,
    "startup": figure_startup,
    "photo": figure_photo,
    "psrr": lambda folder: figure_psrr(folder, "psrr", 10e-3,
                                       {"a1m": 1e6, "a100k": 1e5, "d1m": 1e6, "d100k": 1e5,
                                        "p1m": 1e6, "p100k": 1e5}, 4),
    "psrr_lf": lambda folder: figure_psrr(folder, "psrr_lf", 10e-3,
                                          {"a10k": 1e4, "d10k": 1e4, "p10k": 1e4}, 3),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES and argv[1] != "offset":
        raise SystemExit(f"usage: measure.py {{{'|'.join(list(FIGURES) + ['offset'])}}} [args]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[1] == "offset":
        if len(argv) != 3:
            raise SystemExit("usage: measure.py offset CLAMP_LEVEL_V")
        figures = figure_offset(folder, float(argv[2]))
    else:
        figures = FIGURES[argv[1]](folder)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
