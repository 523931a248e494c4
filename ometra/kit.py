"""Kit access"""

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"no process kit named {kit} under PDK_ROOT ({pdk_root()})")
    return path


def spiceinit(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice .spiceinit at {path}")
    return path


def model_dir(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "ngspice" / "models"


def pcell_library(kit=KIT):
    """Load the kit's SG13_dev PCell library into plain klayout.db and return it."""
    import klayout.db as kdb

    found = kdb.Library.library_by_name("SG13_dev")
    if found is not None:
        return found

    # Alias pya first, because the kit's PCell code imports it by that name
    sys.modules.setdefault("pya", kdb)
    python_dir = kit_dir(kit) / "libs.tech" / "klayout" / "python"
    for folder in (python_dir, python_dir / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"the kit's PCell code is missing: {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # Load the PCell code with a temporary folder of this process's own. The kit writes its
    # preprocessed modules under fixed names in the temporary folder and deletes them, so two
    # builds that start together (fault copies, for one) would delete each other's files.
    shared_tempdir = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="ometra-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared_tempdir
        shutil.rmtree(private, ignore_errors=True)

    found = kdb.Library.library_by_name("SG13_dev")
    if found is None:
        raise KitError("the kit's PCell code loaded but registered no SG13_dev library")
    return found
