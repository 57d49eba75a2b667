"""Resistor strings of the reference core, and the VCORE that the trim range accepts."""

from ostrimref import ladder

UNIT_CELL = "sky130_fd_pr__res_high_po_0p69"
UNIT_WIDTH_UM = 0.69
UNIT_LENGTH_UM = 30.0

# R1/R and the tap ratio come from scripts/fit_core.py (doc/core_fit.txt)
R_UNITS = 8
R1_UNITS = 24
TAP_TOP_UNITS = 69
TAP_BOTTOM_UNITS = 331
CASCODE_BIAS_UNITS = 27

# (prefix, top node, bottom node, units, reason on the first unit)
STRINGS = (
    ("r1", "vcore", "a", R1_UNITS, "R1, ID*R1 cancels the fall of VGS2"),
    ("r", "a", "b", R_UNITS, "R, 117 kohm sets ID near 0.85 uA through M2"),
    ("tapt", "vcore", "vtap", TAP_TOP_UNITS, "tap divider, 5.9 Mohm draws 0.19 uA (22% of ID), inside the fit"),
    ("tapb", "vtap", "vss", TAP_BOTTOM_UNITS, "a = 331/400 puts VTAP near 0.915 V"),
    ("rc", "pgate", "pcas", CASCODE_BIAS_UNITS, "0.4 V below pgate biases the PMOS cascodes"),
)


def tap_ratio() -> float:
    return TAP_BOTTOM_UNITS / (TAP_TOP_UNITS + TAP_BOTTOM_UNITS)


def vcore_window(spare: float = 0.01) -> tuple[float, float]:
    """VCORE at 27 C and 3.6 V for which 1.2 V lies inside the trim range with this spare.

    The untrimmed VREF is gain(code) * a * VCORE, so code 0 reaches down to 1.2 V only if
    VCORE is low enough, and code 63 up to it only if VCORE is high enough.
    """
    if not 0.0 <= spare < 0.5:
        raise ValueError(f"spare {spare!r} must be a fraction from 0 to 0.5")
    reach = ladder.TARGET_VREF / tap_ratio()
    return reach * (1 + spare) / ladder.gain(ladder.CODE_MAX), reach * (1 - spare) / ladder.gain(0)
