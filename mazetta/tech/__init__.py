"""Process technologies that the primitives can be drawn in."""

import importlib

KITS = ("sky130",)


def load(kit):
    """The technology module of a kit; a kit we have no technology for is refused."""
    if kit not in KITS:
        raise ValueError(f"no technology for kit {kit!r}; known kits: {', '.join(KITS)}")
    return importlib.import_module(f"mazetta.tech.{kit}")
