"""Write doc/datasheet.rst from the figures of the signoff runs and the specification's limits.

    python3 doc/datasheet.py build/signoff build/offset100.log doc/datasheet.rst

The first argument holds the column's, the core's and the buffer's signoff folders, as
`signoff run` leaves them.
"""

import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("column", "core", "buf")
LIMITS = [ROOT / "signoff" / f"{name}.limits.toml" for name in CONFIGS]
OWN = ROOT / "signoff" / "column.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}
DRAWN = "extracted core and buffer, the other blocks from their schematics"
BENCH_SOURCES = {
    **{bench: DRAWN for bench in ("sink_sweep", "boost_loop", "read", "wake", "settle", "power", "pd",
                                  "testgain", "startup", "offset", "wake_leaked", "psrr", "psrr_lf",
                                  "photo")},
    "clamp_rejection": "bias from its schematic, its clamp load",
    "pixel_paths": "pixel and bias from their schematics, extracted core and buffer",
    "buf_range": "extracted buffer",
    "core_sweep": "extracted core, the bias from its schematic",
    "buf_loop": "extracted buffer",
    "noise": "schematic, an estimate from .noise",
    "model": "model against the transistors, core and buffer extracted",
    "seq_tb": "RTL and model in Icarus",
    "seq_reset": "RTL in Icarus",
    "seq_flow": "routed netlist, OpenSTA at the flow's slow and fast corners",
}
RIPPLE = [("VDDA", "10 kHz", "psrr_lf", "a10k_vv"), ("VDDA", "100 kHz", "psrr", "a100k_vv"),
          ("VDDA", "1 MHz", "psrr", "a1m_vv"), ("VDDD", "10 kHz", "psrr_lf", "d10k_vv"),
          ("VDDD", "100 kHz", "psrr", "d100k_vv"), ("VDDD", "1 MHz", "psrr", "d1m_vv"),
          ("VDDPIX", "10 kHz", "psrr_lf", "p10k_vv"), ("VDDPIX", "100 kHz", "psrr", "p100k_vv"),
          ("VDDPIX", "1 MHz", "psrr", "p1m_vv")]


PENDING = ROOT / "signoff" / "pending"


def rows():
    found = []
    for path in LIMITS + [OWN]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append({**row, "own": path == OWN})
    return found


def pending_rows():
    names = set()
    for line in PENDING.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def bench_of(row):
    return row["figure"].split(".")[0]


def printed(path):
    """The name = value lines that a bench or its post step printed."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        figures[name.strip()] = float(value)
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def echoed(path, names):
    """Figures that a deck echoed into its ngspice log, each of which must be there once."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            if name in found:
                raise SystemExit(f"{path}: {name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def offset100(log_path, figure):
    """The sigma of one of the offset bench's figures in its 100-sample run, or the reason there is none."""
    path = Path(log_path)
    if not path.exists():
        return "The 100-sample run (``make offset100``) has not been made for this datasheet."
    found = re.search(rf"offset tt mismatch: .*\b{figure}=(\S+)\.\.(\S+)\(sigma ([0-9.]+)\)", path.read_text())
    if not found:
        raise SystemExit(f"{path}: no {figure} figure in the 100-sample log")
    low, high, sigma = found.groups()
    return (f"Over 100 samples at tt (``make offset100``, core and buffer extracted) the sigma is {sigma} mV, "
            f"and the samples lie from {float(low):.2f} to {float(high):.2f} mV from the fixed clamp level.")


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def ripple_section(folder):
    lines = ["supply rejection by frequency", "-" * 29, "",
             "OUT's change on a dark read per volt of a 10 mV sine on one supply, against a clean column "
             "that shares the sequencer (``psrr`` and ``psrr_lf``), at each corner.  "
             "The worst of each corner is the figure of the rows above.", ""]
    body = []
    for supply, frequency, bench, name in RIPPLE:
        values = [printed(folder / "column" / "spec" / bench / corner / "post.log")[name] for corner in CORNERS]
        body.append([supply, frequency] + [f"{value:.3g}" for value in values])
    return lines + table(["Supply", "Frequency"] + list(CORNERS), body)


def photo_section(folder):
    """Photo-response in electrons at OUT, as EMVA Standard 1288 defines its figures."""
    lines = ["photo-response", "-" * 14, "",
             "From reads of 1 to 300% of the bright charge at each corner (``photo``) and the noise "
             "estimate of the read path (``noise``, schematic, .noise plus sampled kT/C).  The conversion "
             "gain is the slope of the best straight line through the reads of 5 to 100% of the bright "
             "charge, and the read noise in electrons is the noise at OUT over that gain.  The dynamic "
             "range is the saturation charge over the read noise.", ""]
    body = []
    for corner in CORNERS:
        photo = printed(folder / "column" / "spec" / "photo" / corner / "post.log")
        noise = echoed(folder / "column" / "spec" / "noise" / corner / "run.log", ["vn_uv"])
        noise_e = noise["vn_uv"] / photo["cg_uv_per_e"]
        dynamic_range = 20 * math.log10(photo["sat_ke"] * 1e3 / noise_e)
        body.append([corner, f"{photo['cg_uv_per_e']:.3g}", f"{photo['lin_pct']:.3g}", f"{photo['kept_e']:.0f}",
                     f"{photo['sat_ke']:.3g}", f"{noise['vn_uv']:.3g}", f"{noise_e:.3g}", f"{dynamic_range:.1f}"])
    header = ["Corner", "Conversion gain (uV/e-)", "Linearity error (%)", "Charge kept (e-)",
              "Saturation (ke-)", "Read noise (uV)", "Read noise (e-)", "Dynamic range (dB)"]
    return lines + table(header, body)


def startup_section(folder):
    """Dark OUT of the first read after the supplies ramp, against the second read."""
    lines = ["first read after supply ramps", "-" * 29, "",
             "The start-up row judges the column current.  The same bench (``startup``) prints the first "
             "dark read's OUT against the second's, in each supply order, at each corner.", ""]
    body = []
    for corner in CORNERS:
        figures = printed(folder / "column" / "spec" / "startup" / corner / "post.log")
        body.append([corner, f"{figures['out_a_first_mv']:.3g}", f"{figures['out_d_first_mv']:.3g}"])
    return lines + table(["Corner", "VDDA first (mV)", "VDDD first (mV)"], body)


def worst_record(row, records):
    """The record whose figure lies farthest toward the row's limit, or None without a figure."""
    valued = [record for record in records if record["value"]]
    if not valued:
        return None
    key = lambda record: float(record["value"])
    return min(valued, key=key) if "min" in row and "max" not in row else max(valued, key=key)


def summary_section(figures, pending):
    lines = ["Summary", "-------", "",
             "The worst figure of each row over the corners or samples of this run.  The sections below "
             "give every corner.", ""]
    body = []
    for row in rows():
        record = worst_record(row, figures.get(row["name"], []))
        if record is None:
            body.append([row["name"], f"{limit(row)} {row.get('unit', '')}".strip(), "none", "", "pending"])
            continue
        value = float(record["value"])
        met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
        status = "met" if met else "unmet"
        if row["name"] in pending:
            status += ", pending"
        elif row.get("stretch"):
            status += ", stretch"
        source = BENCH_SOURCES.get(bench_of(row), SOURCES.get(record["netlist"], record["netlist"]))
        body.append([row["name"], f"{limit(row)} {row.get('unit', '')}".strip(),
                     f"{value:.4g}", record["where"], f"{status}, {source}"])
    return lines + table(["Row", "Limit", "Worst", "Where", "Status and source"], body)


def curves_section():
    lines = ["curves", "-" * 6, "",
             "From the same run, by ``doc/plot.py``, and the layouts by ``layout/png.py``.", ""]
    for name, caption in (("sink_sweep", "sink current against column voltage at every corner"),
                          ("read_tt", "dark, bright and dark row reads at tt"),
                          ("psrr", "supply rejection against ripple frequency at every corner"),
                          ("photo", "photo-response and its deviation from the fitted line at every corner"),
                          ("core_layout", "the drawn core"), ("buf_layout", "the drawn buffer")):
        lines += [f".. figure:: plots/{name}.png", "", f"   {caption[0].upper()}{caption[1:]}.", ""]
    return lines


def area_section(folder):
    lines = ["drawn area", "-" * 10, ""]
    body = []
    for name in ("core", "buf"):
        report = json.loads((folder / name / "report.json").read_text())
        area = report["figures"][f"{name}.area_um2"]
        body.append([name, f"{area:.0f}", f"``signoff run signoff/{name}.toml``"])
    return lines + table(["Cell", "Area (um2)", "Run"], body)


def sequencer_section(folder):
    figures = printed(folder / "column" / "spec" / "seq_flow" / "tt" / "command.log")
    lines = ["sequencer currents", "-" * 18, "",
             "The sequencer serves every column of an array, so its currents are not in the column's.  "
             "The flow bench prints them from OpenSTA's default switching activity at 5 MHz on the "
             "routed netlist (``seq_flow``).", ""]
    body = []
    for corner in ("slow", "fast"):
        body.append([corner, f"{figures[f'active_{corner}_ua']:.3g}", f"{figures[f'standby_{corner}_na']:.3g}"])
    return lines + table(["Library corner", "Active (uA)", "Standby (nA)"], body)


def main(folder, offset_log, target):
    folder = Path(folder)
    figures = defaultdict(list)
    for name in CONFIGS:
        with open(folder / name / "spec" / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                figures[record["row"]].append(record)

    lines = [
        ".. generated by doc/datasheet.py from the figures of a signoff run; do not edit",
        "",
        "Datasheet",
        "=========",
        "",
        "Every row of the specification, and the project's own rows, with the figure of each",
        "corner or sample set, the bench that made it and the netlist it was simulated on.  A",
        "row with no figure names the reason in ``signoff/pending``.",
        "",
    ]
    pending = pending_rows()
    lines += summary_section(figures, pending)
    for row in rows():
        title = row["name"].replace("_", " ")
        about = row.get("about", "").strip().replace("|", "\\|")
        lines += [title, "-" * len(title), "", about + ".", ""]
        if row["name"] in pending:
            kind = "the project's own aim, unmet and on the pending list"
        elif row.get("stretch"):
            kind = "stretch row, gates nothing"
        else:
            kind = "the project's own row" if row["own"] else "binding"
        unit = row.get("unit", "")
        lines += [f"Limit {limit(row)} {unit} ({kind}), bench ``{bench_of(row)}``.".replace("  ", " "), ""]
        records = figures.get(row["name"], [])
        if not records or all(not record["value"] for record in records):
            lines += ["No figure in this run.", ""]
            continue
        body = []
        for record in records:
            value = float(record["value"]) if record["value"] else None
            shown = f"{value:.4g}" if value is not None else "none"
            source = BENCH_SOURCES.get(bench_of(row), SOURCES.get(record["netlist"], record["netlist"]))
            body.append([record["where"], shown, source])
        lines += table(["Corner", f"Figure ({unit or 'count'})", "Source"], body)
        if bench_of(row) == "offset":
            lines += [offset100(offset_log, row["figure"].split(".")[1]), ""]
    lines += (photo_section(folder) + startup_section(folder) + ripple_section(folder) + area_section(folder)
              + sequencer_section(folder) + curves_section())
    Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    main(*sys.argv[1:4])
