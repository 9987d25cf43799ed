import os
import subprocess
from pathlib import Path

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
