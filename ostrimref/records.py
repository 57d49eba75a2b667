"""Measurements and deck helpers of the records that run outside signoff (start-up sweep,
crossings, mismatch)."""

import math
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ostrimref import kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"


class RecordError(RuntimeError):
    """A record's input cannot be read or measured."""


def workers(environment=os.environ) -> int:
    """ngspice runs at a time, each single-threaded by .spiceinit: RECORD_JOBS, or two."""
    text = environment.get("RECORD_JOBS", "2").strip()
    if not text.isdigit() or int(text) < 1:
        raise RecordError(f"RECORD_JOBS must be a whole number of at least 1, got {text!r}")
    return int(text)


WORKERS = workers()


def _trace(time, values, what: str):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: time or values are not numbers") from None
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"{what}: time and values must be two 1-D arrays of one length")
    if time.size < 2:
        raise ValueError(f"{what}: needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what}: time or values hold a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{what}: time does not rise from sample to sample")
    return time, values


def _window(time, values, start: float, stop: float, what: str):
    time, values = _trace(time, values, what)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"{what}: window {start!r} to {stop!r} is empty")

    # The solver may stop a hair short of a window's edge, so one part in 1e9 of the run is let go.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"{what}: window {start:.6g} to {stop:.6g} s lies outside the run, "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{what}: fewer than two samples from {start:.6g} to {stop:.6g} s")
    return time[inside], values[inside]


def peak_to_peak(time, values, start: float, stop: float, what: str = "peak-to-peak") -> float:
    _, values = _window(time, values, start, stop, what)
    return float(np.ptp(values))


def window_mean(time, values, start: float, stop: float, what: str = "mean") -> float:
    """Time-weighted mean over the window, so uneven solver steps do not bias it."""
    time, values = _window(time, values, start, stop, what)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def peak(time, values, start: float, stop: float, what: str = "peak"):
    """Time and value of the highest sample in the window."""
    time, values = _window(time, values, start, stop, what)
    index = int(np.argmax(values))
    return float(time[index]), float(values[index])


def settling_time(time, values, final: float, start: float, stop: float,
                  tolerance: float = 0.01, what: str = "settling"):
    """Time from start until the values stay within tolerance of final up to stop.

    Returns None when the last sample of the window still lies outside the band, so the
    trace never settled. The crossing is interpolated between the two samples around it.
    """
    if not (math.isfinite(final) and final != 0):
        raise ValueError(f"{what}: final value {final!r} must be finite and non-zero")
    if not 0 < tolerance < 1:
        raise ValueError(f"{what}: tolerance {tolerance!r} must lie between 0 and 1")
    time, values = _window(time, values, start, stop, what)
    band = tolerance * abs(final)
    deviation = values - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = band if deviation[last] > 0 else -band
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)


def oscillation_period(time, values, start: float, stop: float, what: str = "period"):
    """Mean spacing of the upward crossings of the window's middle level.

    Returns None with fewer than three such crossings, so a trace that merely drifts
    gives no period.
    """
    time, values = _window(time, values, start, stop, what)
    middle = 0.5 * (values.max() + values.min())
    above = values > middle
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size < 3:
        return None
    fraction = (middle - values[rising]) / (values[rising + 1] - values[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return float(np.mean(np.diff(crossings)))


def overshoot_pct(peak_value: float, final: float) -> float:
    """Peak above the final value in percent of it, negative when the trace never reaches it."""
    if not (math.isfinite(peak_value) and math.isfinite(final)) or final <= 0:
        raise ValueError(f"overshoot: peak {peak_value!r} and final {final!r} must be finite, "
                         "the final value positive")
    return 100.0 * (peak_value - final) / final


def _samples(samples: dict, what: str) -> dict:
    if not isinstance(samples, dict) or not samples:
        raise ValueError(f"{what}: no samples")
    checked = {}
    for label, value in samples.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what}: sample {label!r} is {value!r}, not a finite number")
        checked[label] = float(value)
    return checked


def worst(samples: dict, lowest: bool = True, what: str = "worst"):
    """Label and value of the lowest sample (or the highest), the first one on a tie."""
    samples = _samples(samples, what)
    pick = min if lowest else max
    label = pick(samples, key=samples.get)
    return label, samples[label]


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    lowest: tuple
    highest: tuple


def spread(samples: dict, what: str = "spread") -> Spread:
    """Mean, sample standard deviation and both extremes of labelled samples."""
    samples = _samples(samples, what)
    if len(samples) < 2:
        raise ValueError(f"{what}: a spread needs at least two samples, got {len(samples)}")
    values = np.array(list(samples.values()))
    return Spread(count=len(samples), mean=float(np.mean(values)),
                  sigma=float(np.std(values, ddof=1)),
                  lowest=worst(samples, lowest=True, what=what),
                  highest=worst(samples, lowest=False, what=what))


def count_below(samples: dict, limit: float, what: str = "count") -> int:
    samples = _samples(samples, what)
    return sum(value < limit for value in samples.values())


def trim_range(path=BENCHES / "codes.spice"):
    """Lowest and highest VREF that the trim reaches on a nominal part, from the codes file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no codes file {path}")
    found = {}
    for match in re.finditer(r"^\.param\s+(trim_range_low|trim_range_high)\s*=\s*(\S+)\s*$",
                             path.read_text(), re.MULTILINE | re.IGNORECASE):
        if match[1].lower() in found:
            raise RecordError(f"{path}: {match[1]} is set twice")
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}: {match[1]} = {match[2]} is not a number") from None
    if set(found) != {"trim_range_low", "trim_range_high"}:
        raise RecordError(f"{path} lacks trim_range_low or trim_range_high")
    low, high = found["trim_range_low"], found["trim_range_high"]
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise RecordError(f"{path}: trim range {low} to {high} V is not a range")
    return low, high


def bench_deck(path, header: str, netlist: str = None) -> str:
    """A plain bench as a deck that runs outside signoff.

    The model header and the cells go in after the title, the bench's own includes of spice/
    are dropped, and its other includes get whole paths.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no bench {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RecordError(f"{path} does not start with a title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.IGNORECASE)
        if match:
            included = (path.parent / match[1]).resolve()
            if included.parent == SPICE.resolve():
                continue
            if not included.is_file():
                raise RecordError(f"{path} includes {match[1]}, which does not exist")
            line = f".include {included}"
        body.append(line)
    if not any(re.match(r"\s*\.end\s*$", line, re.IGNORECASE) for line in body):
        raise RecordError(f"{path} has no .end line")
    cells = kit.netlist() if netlist is None else netlist
    return "\n".join([lines[0], header.rstrip("\n"), cells.rstrip("\n"), *body]) + "\n"


def run_parallel(function, items):
    """function(item) for every item on WORKERS processes, results in the order of the items."""
    items = list(items)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


def netlist_revision() -> str:
    """The commit that the netlists in spice/ come from, and whether they differ from it."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "spice")
    return f"spice/ at commit {commit}" + (" with uncommitted changes" if changed else "")
