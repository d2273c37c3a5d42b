"""The miss line of a check that runs under `rxbuild listed`, in the form that rxcells::pending reads:
'check:miss:CHECK.ITEM FIGURE UNIT, at most BOUND UNIT, margin M UNIT: words'."""

import math


def quantity(value, unit):
    """Four significant figures and the unit, as rxcells::pending::quantity writes them"""
    digits = 4 if value == 0 else min(max(3 - math.floor(math.log10(abs(value))), 0), 12)
    number = f"{value:.{digits}f}"
    return f"{number}%" if unit == "%" else f"{number} {unit}"


def miss_line(name, value, bound, unit, margin, words):
    """A figure past an upper bound; `name` is CHECK.ITEM"""
    return f"check:miss:{name} {quantity(value, unit)}, at most {quantity(bound, unit)}, margin {quantity(margin, unit)}: {words}"
