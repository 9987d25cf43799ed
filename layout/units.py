import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def generate(specs, folder):
    """Write folder/NAME.gds for each unit from Magic's device generators, in one batch run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (device, params) in specs.items():
        (folder / f"{name}.gds").unlink(missing_ok=True)
        script += [f"load {name} -silent", "box 0 0 0 0",
                   f"set p [sky130::sky130_fd_pr__{device}_defaults]"]
        script += [f"dict set p {key} {value}" for key, value in params.items()]
        script += [f"magic::gencell sky130::sky130_fd_pr__{device} {name}_0 {{*}}$p",
                   f"gds write {folder / name}.gds"]
    script.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "gen.tcl"],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    missing = [name for name in specs if not (folder / f"{name}.gds").exists()]
    if missing:
        raise RuntimeError(f"magic wrote no GDS for {missing}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


def write_cell(name, draw, out):
    """Draw one cell into a GDS file of its own, its Magic units in a folder of this run's own."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)

    # two builds at once must not share Magic's files
    with tempfile.TemporaryDirectory(prefix="units_", dir=out.parent) as units:
        cell = draw(lib, Path(units).resolve())
    lib.add(cell)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {name} {x1 - x0:.2f} x {y1 - y0:.2f} um")
