"""Runs of the model's decks in plain ngspice at sign-off's corners, outside sign-off."""

import os
import sys
import tomllib

from .spice import Setup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plainrun  # noqa: E402


def corners():
    with open(os.path.join(ROOT, "signoff", "vco.limits.toml"), "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def setup(name, folder):
    """A Setup at one of sign-off's corners, with the kit's corner sections and the drawn blocks' extraction."""
    corner = corners()[name]
    header, environment = plainrun.corner_header(name, corner, folder, f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    cells = [os.path.join(ROOT, cell) for cell in plainrun.MACRO_CELLS]
    return Setup(header, cells, folder, ROOT, corner["vdd"], environment), corner
