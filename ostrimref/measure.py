"""Figures of merit of the reference, computed from simulated sweeps."""

import math

import numpy as np


def sweep_pairs(x, y, what: str):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: sweep or values are not numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{what}: sweep and values must be two 1-D arrays of one length")
    if x.size < 2:
        raise ValueError(f"{what}: needs at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: sweep or values hold a NaN or infinity")
    if np.ptp(x) <= 0:
        raise ValueError(f"{what}: the sweep spans nothing")
    return x, y


def box_tempco_ppm(temperature, vref) -> float:
    """Box tempco in ppm/C: the VREF spread over the temperature span, relative to the mean VREF."""
    temperature, vref = sweep_pairs(temperature, vref, "tempco")
    mean = float(np.mean(vref))
    if mean <= 0:
        raise ValueError(f"tempco: mean VREF {mean} V is not positive")
    return float(np.ptp(vref) / (mean * np.ptp(temperature)) * 1e6)


def line_regulation_mv_per_v(vdd, vref) -> float:
    """Line regulation in mV/V: the VREF spread over the supply span, so it never comes out negative."""
    vdd, vref = sweep_pairs(vdd, vref, "line regulation")
    return float(np.ptp(vref) / np.ptp(vdd) * 1e3)


def psrr_db(ratio) -> float:
    """PSRR in dB, positive when the output ripple is smaller than the supply ripple."""
    try:
        magnitude = abs(complex(ratio))
    except (TypeError, ValueError):
        raise ValueError(f"PSRR: ripple ratio {ratio!r} is not a number") from None
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise ValueError(f"PSRR: ripple ratio {ratio!r} has no finite positive magnitude")
    return -20.0 * math.log10(magnitude)



def law_errors_pct(gains: dict, law) -> dict:
    """Error of each measured gain against law(code), in percent of the law's gain, by code."""
    if not isinstance(gains, dict) or not gains:
        raise ValueError("gain against the law: no measured gains")
    errors = {}
    for code, measured in gains.items():
        try:
            value = float(measured)
        except (TypeError, ValueError):
            raise ValueError(f"gain at code {code}: {measured!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"gain at code {code}: {measured!r} is not a finite positive gain")
        errors[code] = 100.0 * (value / law(code) - 1.0)
    return errors


def worst_signed(values) -> float:
    """The value farthest from zero, with its sign."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError("worst value: the values are not numbers") from None
    if not values or not all(map(math.isfinite, values)):
        raise ValueError("worst value: needs at least one finite value")
    return max(values, key=abs)

def psrr_curve_db(frequency, output_re, output_im, supply_re, supply_im) -> list:
    """PSRR in dB at each frequency of a rising sweep, from the complex output and supply ripple."""
    try:
        columns = [np.asarray(column, dtype=float)
                   for column in (frequency, output_re, output_im, supply_re, supply_im)]
    except (TypeError, ValueError):
        raise ValueError("PSRR sweep: a column is not numbers") from None
    frequency = columns[0]
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("PSRR sweep: needs a 1-D sweep of at least two frequencies")
    if any(column.shape != frequency.shape for column in columns):
        raise ValueError("PSRR sweep: the columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError("PSRR sweep: a column holds a NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("PSRR sweep: frequencies must be positive and rising")
    output = columns[1] + 1j * columns[2]
    supply = columns[3] + 1j * columns[4]
    if np.any(supply == 0):
        raise ValueError("PSRR sweep: no ripple on the supply at some frequency")
    return [psrr_db(complex(ratio)) for ratio in output / supply]
