import os
from pathlib import Path

SUPPORTED = ("ihp-sg13g2",)


class KitError(Exception):
    pass


def root(name):
    """The kit's folder under PDK_ROOT, or a clear refusal."""
    if name not in SUPPORTED:
        raise KitError(f"kit {name!r} is not supported; bbs draws for {', '.join(SUPPORTED)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"kit {name!r} is not on this machine (no {folder})")
    return folder


def path(name, *parts):
    """A file or folder of the kit, or a clear refusal when it is missing."""
    found = root(name).joinpath(*parts)
    if not found.exists():
        raise KitError(f"kit {name!r} has no {found}")
    return found
