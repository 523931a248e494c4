"""Kit access tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LOAD = """
import tempfile
from ometra import kit
library = kit.pcell_library()
assert tempfile.gettempdir() == {shared!r}, tempfile.gettempdir()
print("loaded", library.name())
"""


def test_pcells_load_in_a_private_temporary_folder(tmp_path):
    print("load the PCells with a folder in the shared temporary folder where the kit's scratch files go")
    # A folder of that name makes any write of the kit's scratch file there fail
    shared = tmp_path / "shared"
    shared.mkdir()
    (shared / "pnpMPA_code_pre.py").mkdir()
    done = subprocess.run([sys.executable, "-c", LOAD.format(shared=str(shared))], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "TMPDIR": str(shared)}, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "loaded SG13_dev" in done.stdout
    assert sorted(path.name for path in shared.iterdir()) == ["pnpMPA_code_pre.py"]
