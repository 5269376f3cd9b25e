# ----------------------------------------------------------------------------
# kit.py                           SG13G2 layers and the SG13_dev library
# ----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile

import klayout.db as db

# ---------------------------------------------------------------- layers ---

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell":      (31, 0),
    "prBoundary": (189, 0),
}

KIT_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def load_kit():
    """Register the kit's SG13_dev PCell library in this process."""
    if db.Library.library_by_name(KIT_LIBRARY) is not None:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise KitError(f"no SG13G2 PCell library under {python}")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    # The kit writes its preprocessed modules to fixed names in the temporary
    # folder and removes them, so builds running side by side race on them.
    # Each build therefore imports it with a temporary folder of its own.
    private = tempfile.mkdtemp(prefix="sg13_pycells_")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(KIT_LIBRARY) is None:
        raise KitError(f"{KIT_LIBRARY} did not register")
