"""Access to the kit's SG13_dev PCells through klayout.db."""
import contextlib
import io
import os
import shutil
import sys
import tempfile

import klayout.db as db

from rfprimitives.layout.technology import KIT

_library = None


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise KitError(f"{path}: kit not found")
    return path


def library():
    """Load SG13_dev once; the kit's loader prints, so it is silenced."""
    global _library
    if _library is None:
        base = os.path.join(kit_root(), "libs.tech", "klayout", "python")
        for extra in (base, os.path.join(base, "pycell4klayout-api", "source", "python")):
            if extra not in sys.path:
                sys.path.append(extra)
        # The kit's loader writes each preprocessed PCell module under one fixed
        # name in the temp folder and deletes it, so two builds loading at once
        # delete each other's files. Each load gets a temp folder of its own.
        scratch = tempfile.mkdtemp(prefix="sg13_pycells.")
        shared = tempfile.tempdir
        tempfile.tempdir = scratch
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(scratch, ignore_errors=True)
        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise KitError("SG13_dev PCell library did not load")
    return _library


def pcell(layout, name, **params):
    """A static copy of a kit PCell variant; values are given as the PCell's strings, or whole numbers."""
    library()
    # the inductor PCells take their turns only as a whole number
    text = {key: (value if isinstance(value, (str, int)) and not isinstance(value, bool) else str(value))
            for key, value in params.items()}
    proxy = layout.create_cell(name, "SG13_dev", text)
    if proxy is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    # a static copy keeps the written GDS free of library references
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    layout.delete_cell(proxy.cell_index())
    # a PCell that fails inside leaves an empty cell and no error
    if static.bbox().empty():
        raise KitError(f"SG13_dev {name} {text}: the PCell drew nothing")
    return static


def um(value):
    """A length in um as the PCell's string, on the 1 nm grid."""
    return f"{round(value * 1000) / 1000:g}u"


def coil(layout, pcell_name, width, spacing, diameter, turns):
    """A static copy of the kit's inductor2 or inductor3; nr_r goes in as a whole number, as the PCell takes it."""
    return pcell(layout, pcell_name, w=um(width), s=um(spacing), d=um(diameter), nr_r=int(turns))
