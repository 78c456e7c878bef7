"""ngspice set-up and batch runs for the project's own decks."""

import os
import subprocess

MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder, error):
    """One thread and the kit's compiled device models; a missing model raises error."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for name in MODELS:
        if not os.path.exists(os.path.join(models, name)):
            raise error(f"kit model {name} not found in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(models, name)}" for name in MODELS]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, text):
    """Write name.sp in folder, run it in batch mode and keep its log as name.log; returns exit code and log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    return result.returncode, log
