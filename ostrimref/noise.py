"""Output noise of the reference from ngspice's .noise: band integrals, trim scaling and checks."""

import math
import re
from pathlib import Path

import numpy as np

from ostrimref import ladder

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# a breakdown entry that holds the sum of its parts, as ngspice names them
TOTAL = "onoise_total"
ENTRY = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")

# body and head of the kit's res_high_po, as elements of its subcircuit
POLY_PARTS = (".rbody", ".rhead")
POLY_UNIT = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__res_high_po_\w+", re.IGNORECASE)

# share of the total that the parts may miss before the breakdown counts as unread
BALANCE = 0.01


class NoiseError(RuntimeError):
    """A noise run's output is missing, garbled or not physical."""


def spectrum(frequency, density, what: str = "noise spectrum"):
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: frequencies or densities are not numbers") from None
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError(f"{what}: frequencies and densities must be two 1-D arrays of one length")
    if frequency.size < 2:
        raise ValueError(f"{what}: needs at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{what}: a frequency or density is NaN or infinite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ValueError(f"{what}: a density is zero or negative, which no noise source gives")
    return frequency, density


def _segment_power(f0, f1, s0, s1):
    """Power of one segment, with the density squared taken as a power law between its ends."""
    ratio = f1 / f0
    slope = math.log(s1 / s0) / math.log(ratio)
    if abs(slope + 1.0) < 1e-9:
        return s0 * f0 * math.log(ratio)
    return s0 * f0 / (slope + 1.0) * (ratio ** (slope + 1.0) - 1.0)


def _log_interp(frequency, density, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def density_at(frequency, density, at: float, what: str = "spot noise") -> float:
    """Density at one frequency inside the sweep, interpolated on log-log axes."""
    frequency, density = spectrum(frequency, density, what)
    if not (math.isfinite(at) and frequency[0] <= at <= frequency[-1]):
        raise ValueError(f"{what}: {at!r} Hz lies outside the sweep, {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz")
    return float(_log_interp(frequency, density, at))


def integrated_rms(frequency, density, low: float, high: float,
                   what: str = "integrated noise") -> float:
    """RMS noise from low to high, from a density in V/sqrt(Hz).

    Between two points the power density is taken as a power law of frequency, which is
    exact for white and 1/f noise, so a coarse log sweep integrates without a trapezoid's bias.
    """
    frequency, density = spectrum(frequency, density, what)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"{what}: band {low!r} to {high!r} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{what}: band {low:g} to {high:g} Hz reaches outside the sweep, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    power = _log_interp(frequency, density, points) ** 2
    total = sum(_segment_power(points[i], points[i + 1], power[i], power[i + 1])
                for i in range(points.size - 1))
    return float(math.sqrt(total))


def scale_to_code(value: float, code: int, measured_code: int = 0) -> float:
    """A noise figure of measured_code carried to code by the gain law G(code)/G(measured_code)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"noise figure {value!r} is not a finite number")
    if value < 0:
        raise ValueError(f"noise figure {value!r} is negative")
    return value * ladder.gain(code) / ladder.gain(measured_code)


def thermal_density(resistance: float, temp_c: float) -> float:
    """Thermal noise of a resistor in V/sqrt(Hz), sqrt(4kTR)."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"resistance {resistance!r} must be finite and positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c!r} C lies below absolute zero")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def read_breakdown(text: str) -> dict:
    """The integrated output noise of every source, from ngspice's noise2 plot printed whole.

    Every line that names an onoise_total entry must read as a number.
    """
    entries = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith(TOTAL):
            continue
        match = ENTRY.match(line)
        if not match:
            raise NoiseError(f"noise breakdown: cannot read '{line.strip()}'")
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise NoiseError(f"noise breakdown: {name} = {word} is not a number") from None
        if name in entries:
            raise NoiseError(f"noise breakdown: {name} is printed twice")
        entries[name] = value
    if TOTAL not in entries:
        raise NoiseError("noise breakdown: no onoise_total")
    if len(entries) < 2:
        raise NoiseError("noise breakdown: no source is listed beside the total")
    return entries


def _has_parent(name: str, names) -> bool:
    for index, character in enumerate(name):
        if character in "._" and index > len(TOTAL) and name[:index] in names:
            return True
    return False


def sources(entries: dict) -> dict:
    """One entry per noise source: the parts of a device (1/f, thermal, gate) are dropped.

    Each value must be finite and non-negative, and the squares must add up to the total.
    """
    total = entries.get(TOTAL)
    if total is None or not math.isfinite(total) or total <= 0:
        raise NoiseError(f"noise breakdown: total {total!r} is not a finite positive noise")
    names = set(entries) - {TOTAL}
    found = {name[len(TOTAL):].lstrip("._"): entries[name] for name in sorted(names)
             if not _has_parent(name, names)}

    bad = [f"{name} = {value}" for name, value in entries.items()
           if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise NoiseError(f"noise breakdown: {len(bad)} entries are negative or not finite, "
                         f"so a source makes negative noise: {'; '.join(bad[:3])}")

    power = sum(value ** 2 for value in found.values())
    if abs(power - total ** 2) > BALANCE * total ** 2:
        raise NoiseError(f"noise breakdown: the sources add up to {math.sqrt(power):.4g} V "
                         f"against a total of {total:.4g} V, so some are missing")
    return found


def block_shares(found: dict) -> dict:
    """Share of the output noise power by block of the macro and kind of device."""
    total = sum(value ** 2 for value in found.values())
    if not found or not total > 0:
        raise NoiseError("noise shares: no source makes noise")
    shares = {}
    for name, value in found.items():
        match = re.search(r"\bxdut\.x(\w+)\.", name)
        block = match[1] if match else "bench"
        kind = "resistors" if name.startswith("r") else "MOS"
        shares[(block, kind)] = shares.get((block, kind), 0.0) + value ** 2 / total
    return shares


def poly_sources(found: dict) -> dict:
    """The sources that are parts of the kit's res_high_po units."""
    return {name: value for name, value in found.items()
            if name.startswith("r.") and name.endswith(POLY_PARTS)}


def count_poly_units(paths) -> int:
    """Instances of the kit's res_high_po cells in these netlists."""
    count = 0
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NoiseError(f"no netlist {path}")
        count += sum(bool(POLY_UNIT.match(line)) for line in path.read_text().splitlines())
    return count


def check_poly_noise(found: dict, units: int) -> float:
    """Share of the output noise power that the poly resistors make; raise unless every unit
    of the netlist makes some."""
    if units < 1:
        raise NoiseError("the netlist holds no res_high_po unit to check")
    bodies = {name: value for name, value in poly_sources(found).items()
              if name.endswith(".rbody")}
    if len(bodies) != units:
        raise NoiseError(f"noise breakdown lists {len(bodies)} res_high_po bodies against "
                         f"{units} units in the netlist")
    silent = [name for name, value in bodies.items() if not value > 0]
    if silent:
        raise NoiseError(f"{len(silent)} res_high_po units make no noise, for example "
                         f"{silent[0]}")
    total = sum(value ** 2 for value in found.values())
    return sum(value ** 2 for value in poly_sources(found).values()) / total
