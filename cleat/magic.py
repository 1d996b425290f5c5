# Magic batch runner

import os
import shutil
import subprocess
from pathlib import Path

from .tcl import write_tcl


class MagicError(RuntimeError):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def build(cell, build_dir="build", timeout=600):
    build_dir = Path(build_dir).resolve()
    tcl_dir, mag_dir, gds_dir = build_dir / "tcl", build_dir / "mag", build_dir / "gds"
    for folder in (tcl_dir, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)

    # Write the script
    script = tcl_dir / f"{cell.name}.tcl"
    script.write_text(write_tcl(cell, gds_dir))
    gds = gds_dir / f"{cell.name}.gds"
    mag = mag_dir / f"{cell.name}.mag"
    for old in (gds, mag):
        old.unlink(missing_ok=True)

    # Run Magic in batch
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    result = subprocess.run(command, cwd=mag_dir, capture_output=True, text=True,
                            timeout=timeout, stdin=subprocess.DEVNULL)
    log = tcl_dir / f"{cell.name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or not mag.is_file():
        raise MagicError(f"Magic failed on {script} (exit {result.returncode}), see {log}")
    return gds
