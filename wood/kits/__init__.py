"""Kit adapters"""

import importlib


class KitError(Exception):
    pass


KITS = ("sky130", "sg13g2")


def load(name):
    """Return the adapter module of a kit, or raise KitError."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
    return importlib.import_module(f"wood.kits.{name}")
