"""Kit files and their hashes."""

import hashlib
import os
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import KitError

# Layer names used here, and the Magic type groups that draw them
MAGIC_TYPES = {
    "li1": "allli",
    "met1": "allm1",
    "met2": "allm2",
    "met3": "allm3",
    "met4": "allm4",
    "met5": "allm5",
}
MAGIC_PAINT = {
    "li1": "locali",
    "met1": "metal1",
    "met2": "metal2",
    "met3": "metal3",
    "met4": "metal4",
    "met5": "metal5",
}
CONDUCTORS = tuple(MAGIC_TYPES)
MODELLED_LAYERS = ("li1", "met1", "met2", "met3")


def pdk_root():
    """Return $PDK_ROOT as a path, or fail."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root)


@dataclass
class Kit:
    """The kit files that a run reads, by role."""

    root: Path
    pdk: str
    files: dict = field(default_factory=dict)

    def path(self, role):
        try:
            return self.files[role]
        except KeyError:
            raise KitError(f"no kit file is configured for {role}") from None

    def relative(self, path):
        return Path(path).relative_to(self.root).as_posix()

    def manifest(self):
        """Return (role, path relative to PDK_ROOT, SHA-256) for every file."""
        rows = []
        for role, path in sorted(self.files.items()):
            rows.append((role, self.relative(path), sha256(path)))
        return rows


def read_text(path, what):
    """Text of a kit file, or a KitError that names it."""
    try:
        return open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise KitError(f"can't read {what} {path}: {error.strerror}") from None


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def open_kit(pdk, kit_files, root=None):
    """Find every configured kit file of PDK under PDK_ROOT, or fail."""
    root = Path(root) if root is not None else pdk_root()
    base = root / pdk
    if not base.is_dir():
        raise KitError(f"no kit named {pdk} under PDK_ROOT ({root})")
    files = {}
    for role, relative in kit_files.items():
        path = base / relative
        if not path.is_file():
            raise KitError(f"kit file for {role} is missing: $PDK_ROOT/{pdk}/{relative}")
        files[role] = path
    return Kit(root=root, pdk=pdk, files=files)
