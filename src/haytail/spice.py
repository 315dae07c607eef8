"""ngspice batch runs in folders of their own."""

import os
import shutil
import subprocess
from pathlib import Path


def model_library(error=RuntimeError):
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise error(f"no combined model library at {path}")
    return path


def run_batch(text, workdir, name, ngspice="ngspice", error=RuntimeError):
    """Write a deck into a fresh folder, run it on one thread and return its exit code and log."""
    if shutil.which(ngspice) is None:
        raise error(f"{ngspice} is not on PATH")
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    deck = workdir / name
    deck.write_text(text)

    # keep ngspice on one thread, so that runs side by side share the cores fairly
    with open(workdir / "run.log", "w") as log:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode, (workdir / "run.log").read_text(errors="replace")
