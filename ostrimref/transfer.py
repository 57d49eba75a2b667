"""Trim transfer: VREF at every code against the exact law from one measurement."""

import math

from ostrimref import ladder


def _voltage(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what}: {value!r} is not a finite positive voltage")
    return value


def law_vref(vref_measured: float, code_measured: int, code: int) -> float:
    """VREF at code that the law predicts from VREF measured at code_measured."""
    vref_measured = _voltage(vref_measured, "measured VREF")
    return vref_measured * ladder.gain(code) / ladder.gain(code_measured)


def law_errors_mv(vref_by_code: dict, vref_measured: float, code_measured: int) -> dict:
    """Simulated VREF less the law's prediction, in mV, by code."""
    if not isinstance(vref_by_code, dict) or not vref_by_code:
        raise ValueError("trim transfer: no simulated codes")
    return {code: 1e3 * (_voltage(vref, f"VREF at code {code}")
                         - law_vref(vref_measured, code_measured, code))
            for code, vref in sorted(vref_by_code.items())}


def largest_step_pct(vref_by_code: dict) -> tuple:
    """The code whose step up from the code below is largest, and that step in percent.

    Codes must follow one another, and every step must rise, or the transfer is not monotonic.
    """
    if not isinstance(vref_by_code, dict) or len(vref_by_code) < 2:
        raise ValueError("trim steps: needs at least two codes")
    codes = sorted(vref_by_code)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"trim steps: codes {codes[0]} to {codes[-1]} are not all present")
    steps = {}
    for code in codes[1:]:
        below = _voltage(vref_by_code[code - 1], f"VREF at code {code - 1}")
        step = 100.0 * (_voltage(vref_by_code[code], f"VREF at code {code}") / below - 1.0)
        if step <= 0:
            raise ValueError(f"trim steps: VREF falls by {-step:.4f}% from code {code - 1} to "
                             f"{code}, so the transfer is not monotonic")
        steps[code] = step
    code = max(steps, key=steps.get)
    return code, steps[code]
