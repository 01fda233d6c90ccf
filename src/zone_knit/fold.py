"""Device folding"""

from __future__ import annotations

import math

from .cell import BuildError, Circuit, Finger
from .template import GRID, Template


def split_width(width: float, budget: float, least: float, where: str = "") -> list[float]:
    """Split a width into the fewest fingers within the budget, on the grid."""
    units = round(width / GRID)
    budget_units = math.floor(budget / GRID + 1e-6)
    least_units = math.ceil(least / GRID - 1e-6)
    count = math.ceil(units / budget_units)
    if units // count < least_units:
        raise BuildError(f"{where}W = {width:.3f} um cannot be split into {count} fingers "
                         f"of at least {least:.3f} um")

    # spread the remainder over the first fingers
    base, extra = divmod(units, count)
    return [round((base + (1 if index < extra else 0)) * GRID, 4) for index in range(count)]


def fold(circuit: Circuit, template: Template) -> list[Finger]:
    fingers = []
    for device in circuit.devices:
        if device.kind == "n":
            budget, least = template.n_budget, template.nfet_min_w
        else:
            budget, least = template.p_budget, template.pfet_min_w
        where = f"{circuit.path}:{device.line}: {device.name}: "
        for index, width in enumerate(split_width(device.w, budget, least, where)):
            # neighbouring fingers share source and drain alternately
            left, right = ((device.source, device.drain) if index % 2 == 0
                           else (device.drain, device.source))
            fingers.append(Finger(device.name, device.kind, device.gate, left, right,
                                  width, index))
    return fingers
