"""ngspice runner"""

import os
import shutil
import subprocess
from pathlib import Path

from . import kit


class SpiceError(RuntimeError):
    pass


def run(deck, folder, name="run.sp", timeout=600):
    """Run one deck in batch mode in its own folder, with the kit's .spiceinit beside it, one thread
    and a fixed seed; returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on the path")

    # Write the deck beside the kit's init file
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    lines = deck.rstrip("\n").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SpiceError("a deck must begin with a title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise SpiceError("a deck must close with .end")
    lines.insert(1, ".option seed=1")
    text = "\n".join(lines)
    if ".control" in text:
        text = text.replace(".control", ".control\nset num_threads=1", 1)
    (folder / name).write_text(text + "\n")

    # Run it with the kit named, as the init file expects
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", str(kit.pdk_root()))
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / name} within {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or "\nError" in output or output.startswith("Error"):
        raise SpiceError(f"ngspice failed on {folder / name}; see {folder / 'run.log'}")
    return output


def figures(output):
    """Every 'name = number' line that a deck printed, as a dict."""
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or not name.isidentifier():
            continue
        try:
            found[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found
