"""Library cell list"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def library_cells() -> list[str]:
    """The cells of signoff/cells.toml, the list that the Makefile and the sign-off read."""
    with open(ROOT / "signoff" / "cells.toml", "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])
