"""Paths into the SG13G2 kit under PDK_ROOT."""

import os
from pathlib import Path


class KitError(RuntimeError):
    pass


def path(*parts, what, directory=False):
    """The kit's file or folder at parts below ihp-sg13g2, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    found = Path(root, "ihp-sg13g2", *parts)
    if not (found.is_dir() if directory else found.is_file()):
        raise KitError(f"no {what} at {found}")
    return found
