"""Atomic writes, a temporary file in the same folder and then a rename, and reading a layout."""
import contextlib
import os
import tempfile


class ReadError(Exception):
    """A layout file that cannot be read, or a cell that is not in it."""


def read_layout(path, cell=None):
    """The layout of a GDS file and its named cell, or its only top cell."""
    import klayout.db as db
    if not os.path.isfile(path):
        raise ReadError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReadError(f"{path}: unreadable GDS ({error})") from None
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise ReadError(f"{path}: cell {cell}: not found")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise ReadError(f"{path}: need exactly one top cell or a cell name, found {names}")
    return layout, tops[0]


@contextlib.contextmanager
def replacing(path):
    """Yield a temporary path beside path; rename it onto path only if the block succeeds."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix="." + os.path.basename(path) + ".", suffix=".tmp")
    os.close(handle)
    try:
        yield temporary
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_text(path, content):
    with replacing(path) as temporary:
        with open(temporary, "w", encoding="utf-8") as handle:
            handle.write(content)
