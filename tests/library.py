"""Library cell list"""

from pathlib import Path

from zone_knit.build import load_cell_list

ROOT = Path(__file__).resolve().parents[1]


def library_cells() -> list[str]:
    """The cells of signoff/cells.toml, the list that the Makefile and the sign-off read."""
    return load_cell_list(ROOT / "signoff" / "cells.toml")
