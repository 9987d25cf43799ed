"""Model agreement: the real-number model against the read path's transistors at eight levels.

The model's parameters come from block decks at the corner of the run (the array pixel's dark
level, the follower's transfer, and the clamp-and-sample stage with the buffer).  The eight
levels run from that dark level to the gate that puts the column at 0.4 V.  A last block deck
reads the test path at those levels, and the model plays the same reads.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL = ROOT / "model"
LOWEST_COLUMN = 0.4
LEVEL_COUNT = 8
PERIOD = 4e-6

# the clamp-and-sample stage's transfer, taken over a grid of column steps that reaches past the
# lowest level, independent of the levels that the model is compared at
STEP_COUNT = 12
DEEPEST_COLUMN = 0.3


def run_deck(name, folder):
    """Run one block deck with the corner's header and cells, in the run folder."""
    body = (MODEL / f"{name}.sp").read_text().split("\n", 1)
    deck = folder / f"run_{name}.sp"
    deck.write_text(f"{body[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body[1]}")
    log = folder / f"run_{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{deck} failed, see {log}")


def pwl(pieces):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pieces) + ")"


def pulse_pieces(windows, high, total):
    """Pieces of a signal that is high inside each window, with 2 ns edges."""
    pieces = [(0.0, 0.0)]
    for start, stop in windows:
        pieces += [(start, 0.0), (start + 2e-9, high), (stop, high), (stop + 2e-9, 0.0)]
    pieces.append((total, 0.0))
    return pieces


def dark_level(folder):
    """The array pixel's floating diffusion after its soft reset, 0.8 us after reset ends."""
    t, c = measure.load(folder / "dark.txt", ["fd", "col"])
    return measure.value_at(t, c["fd"], 1.8e-6)


def gate_for_column(knots, column):
    """The follower's gate level for a column level, between the simulated knots."""
    gates, columns = np.array(knots).T
    if not columns.min() <= column <= columns.max() or np.any(np.diff(columns) <= 0):
        raise MeasureError(f"the follower's knots do not span a {column} V column monotonically")
    return float(np.interp(column, columns, gates))


def signal_levels(reset_level, knots):
    lowest = gate_for_column(knots, LOWEST_COLUMN)
    if lowest >= reset_level:
        raise MeasureError(f"the dark level {reset_level:.3f} V is below the 0.4 V column's gate")
    step = (reset_level - lowest) / (LEVEL_COUNT - 1)
    return [reset_level - step * k for k in range(LEVEL_COUNT)]


def read_controls(vdd, reads, source, top, values, controls):
    """A first read to settle the blocks from their operating point, then one read a value.

    Each read holds the source at top, steps it to its value between 2.05 and 2.35 us, and
    returns it after the sample."""
    total = PERIOD * (reads + 1)
    starts = [k * PERIOD for k in range(reads + 1)]
    windows = {
        "sels": [(t, t + 3.8e-6) for t in starts],
        "rstts": [(t, t + 3.6e-6) for t in starts],
        "shrs": [(t, t + 1.8e-6) for t in starts],
        "shss": [(t, t + 3.4e-6) for t in starts],
    }
    lines = []
    for name in controls:
        pieces = pulse_pieces(windows[name], vdd, total)
        lines.append(f"v{name} {name} 0 {pwl(pieces)}")
        if name != "sels":
            lines.append(f"v{name[:-1]}bs {name[:-1]}bs 0 {pwl([(t, vdd - v) for t, v in pieces])}")
    wave = [(0.0, top)]
    for start, value in zip(starts, [top] + values):
        wave += [(start + 2.05e-6, top), (start + 2.35e-6, value),
                 (start + 3.9e-6, value), (start + 3.95e-6, top)]
    lines.append(f"v{source} {source}_src 0 {pwl(wave)}")
    return "\n".join(lines) + "\n"


def readpath_controls(folder, vdd, reset_level, levels):
    text = read_controls(vdd, len(levels), "vtest", reset_level, levels, ["sels", "rstts", "shrs", "shss"])
    (folder / "readpath_controls.inc").write_text(text)


def column_steps(dark_column):
    """Column levels for the clamp-and-sample deck, from the dark level down past the lowest level."""
    if dark_column <= DEEPEST_COLUMN:
        raise MeasureError(f"the dark column {dark_column:.3f} V is below {DEEPEST_COLUMN} V")
    step = (dark_column - DEEPEST_COLUMN) / STEP_COUNT
    return [dark_column - step * k for k in range(STEP_COUNT + 1)]


def cds_controls(folder, vdd, columns):
    text = read_controls(vdd, len(columns), "col", columns[0], columns, ["shrs", "shss"])
    (folder / "cds_controls.inc").write_text(text)


def follower_knots(folder):
    gate, columns = measure.load(folder / "follower.txt", ["gate", "column"])
    return list(zip(columns["gate"], columns["column"]))


def cds_parameters(folder, reads):
    """Clamp level, output offset, and the output's change against each column step."""
    t, c = measure.load(folder / "cds.txt", ["out", "col", "vcl"])
    sample = [k * PERIOD + 3.7e-6 for k in range(1, reads + 1)]
    clamp = measure.value_at(t, c["vcl"], sample[0])
    dark = measure.value_at(t, c["out"], sample[0])
    steps = []
    for when in sample:
        column_step = measure.value_at(t, c["col"], when) - measure.value_at(t, c["col"], when - 1.91e-6)
        steps.append((column_step, measure.value_at(t, c["out"], when) - dark))
    if len(steps) < 3 or abs(steps[1][0]) < 0.05 or np.any(np.diff([step for step, _ in steps]) >= 0):
        raise MeasureError("the cds deck's column did not step down read after read")
    return {"clamp_level": clamp, "out_offset": dark - clamp, "cds_gain": steps[1][1] / steps[1][0],
            "steps": steps}


def transistor_outputs(folder, count):
    t, c = measure.load(folder / "readpath.txt", ["out"])
    return [measure.value_at(t, c["out"], k * PERIOD + 3.7e-6) for k in range(1, count + 1)]


def model_outputs(folder, parameters, knots, levels):
    lines = [f"{name} {parameters[name]:.9g}" for name in ("fd_reset", "clamp_level", "out_offset")]
    lines += [f"knot {gate:.9g} {column:.9g}" for gate, column in knots]
    lines += [f"step {column:.9g} {output:.9g}" for column, output in parameters["steps"]]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    (folder / "model_levels.txt").write_text("\n".join(f"{v:.6g}" for v in [parameters["fd_reset"]] + levels) + "\n")
    binary = folder / "model_reads.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_reads",
                    str(MODEL / "column.sv"), str(MODEL / "model_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+parameters={folder / 'model_parameters.txt'}",
                           f"+levels={folder / 'model_levels.txt'}"], capture_output=True, text=True)
    (folder / "model_reads.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model failed, see {folder / 'model_reads.log'}")
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("out "):
            name, value = line.split("=")
            values[int(name.split()[1])] = float(value)
    if sorted(values) != list(range(len(levels))):
        raise MeasureError(f"the model printed reads {sorted(values)}, not {len(levels)}")
    return [values[k] for k in range(len(levels))]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in ("dark", "follower"):
        run_deck(name, folder)
    knots = follower_knots(folder)
    reset_level = dark_level(folder)
    gates, columns = np.array(knots).T
    steps = column_steps(float(np.interp(reset_level, gates, columns)))
    cds_controls(folder, vdd, steps)
    run_deck("cds", folder)
    levels = signal_levels(reset_level, knots)
    readpath_controls(folder, vdd, reset_level, levels)
    run_deck("readpath", folder)
    parameters = {"fd_reset": reset_level, **cds_parameters(folder, len(steps))}
    model = model_outputs(folder, parameters, knots, levels)
    transistors = transistor_outputs(folder, len(levels))
    errors = [(m - x) * 1e3 for m, x in zip(model, transistors)]
    print(f"err_mv = {abs(measure.worst(errors)):.6g}")
    print(f"cds_gain = {parameters['cds_gain']:.6g}")
    print(f"out_offset_mv = {parameters['out_offset'] * 1e3:.6g}")
    print(f"dark_fd_v = {reset_level:.6g}")
    print(f"lowest_gate_v = {levels[-1]:.6g}")
    print(f"out_dark_v = {transistors[0]:.6g}")
    print(f"out_lowest_v = {transistors[-1]:.6g}")
    print(f"swing_to_lowest_v = {transistors[0] - transistors[-1]:.6g}")
    for k, error in enumerate(errors):
        print(f"diff_{k}_mv = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"model error: {error}", file=sys.stderr)
        sys.exit(1)
