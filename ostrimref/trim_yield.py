"""Trim yield of the model: dies drawn from the records, trimmed by the production pick."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ostrimref import ladder, trim

UNIT_LINE = re.compile(rf"^xr(top|fixed|seg(\d))_\d+\s+(\S+)\s+(\S+)\s+\S+\s+{ladder.UNIT_CELL}\b",
                       re.MULTILINE | re.IGNORECASE)
PORTS = {"vref": "vref", "fb": "fb", "vss": "0"}

CAUSES = ("out of range", "ladder", "meter", "step")


class YieldError(RuntimeError):
    """A record or a run that the yield needs is missing or cannot be read."""


# records

def _text(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"no record {path}")
    text = path.read_text()
    if not text.strip():
        raise YieldError(f"{path} is empty")
    return text


def _float(path, word: str, what: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise YieldError(f"{path}: {what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise YieldError(f"{path}: {what} {word!r} is not finite")
    return value


def provenance(path) -> str:
    """The record's first line, which names its script and commit."""
    return _text(path).splitlines()[0].strip()


def _ruled(lines, index: int) -> bool:
    return index + 1 < len(lines) and re.fullmatch(r"-{20,}", lines[index + 1].strip()) is not None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    untrimmed_v: float
    code0_v: float
    code63_v: float
    code: int | None

    @property
    def vtap(self) -> float:
        return self.untrimmed_v / ladder.gain(ladder.NOMINAL_CODE)


def read_crossings(path) -> tuple:
    """Process and passive corners of the crossing record, with VREF at 27 C and 3.6 V."""
    lines = _text(path).splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == ["crossing", "process"]]
    if len(starts) != 1 or not _ruled(lines, starts[0]):
        raise YieldError(f"{path} holds no single crossing table")
    corners = []
    for line in lines[starts[0] + 2:]:
        if not line.strip():
            break
        words = line.split()
        if len(words) != 14:
            raise YieldError(f"{path}: cannot read the crossing row {line.strip()!r}")
        name, process, res = words[:3]
        untrimmed, code0, code63 = (_float(path, word, f"{name} VREF") for word in words[5:8])
        if not 0 < code0 < untrimmed < code63:
            raise YieldError(f"{path}: {name} has VREF {code0}, {untrimmed} and {code63} V at "
                             "codes 0, 41 and 63, which do not rise with the code")
        # A crossing whose line run is a recorded miss prints no trimmed code.
        if words[12:14] == ["-", "-"]:
            code = None
        elif words[13].isdigit():
            code = int(words[13])
        else:
            raise YieldError(f"{path}: {name} code {words[13]!r} is not a code")
        corners.append(Corner(name, process, res, untrimmed, code0, code63, code))
    if not corners:
        raise YieldError(f"{path}: the crossing table has no rows")
    return tuple(corners)


@dataclass(frozen=True)
class Mismatch:
    mean_v: float
    sigma_v: float
    samples: int

    @property
    def sigma(self) -> float:
        return self.sigma_v / self.mean_v


def read_mismatch(path) -> Mismatch:
    """Mean and sigma of the untrimmed VREF over the record's samples."""
    text = _text(path)
    rows = [line.split() for line in text.splitlines()
            if line.split()[:1] == ["vref_untrimmed_v"]]
    if len(rows) != 1 or len(rows[0]) != 8:
        raise YieldError(f"{path} holds no single vref_untrimmed_v row of eight fields")
    mean = _float(path, rows[0][2], "mean")
    sigma = _float(path, rows[0][3], "sigma")
    if not (mean > 0 and sigma > 0):
        raise YieldError(f"{path}: mean {mean} V and sigma {sigma} V must be positive")
    count = re.search(r"\(one sigma\) over (\d+) samples", text)
    if not count or int(count[1]) < 2:
        raise YieldError(f"{path} does not say over how many samples VREF spreads")
    return Mismatch(mean, sigma, int(count[1]))


@dataclass(frozen=True)
class Switches:
    unit_ohm: float
    ron_tt_ohm: float
    ron_slow_cold_ohm: float


def read_switches(path) -> Switches:
    """Unit and switch on-resistance of the switch record, held to the law's own values."""
    text = _text(path)
    found = {}
    for name, pattern in (("unit", r"^UNIT_OHM = (\S+)$"), ("tt", r"^RON_OHM = (\S+)$"),
                          ("slow_cold", r"^slow_cold, worst on-resistance \(ohm\): ([^,\s]+),")):
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise YieldError(f"{path} holds no single {name} on-resistance line")
        found[name] = _float(path, matches[0], name)
    for name, law in (("unit", ladder.UNIT_OHM), ("tt", ladder.RON_OHM)):
        if abs(found[name] - law) > 0.05:
            raise YieldError(f"{path} gives {found[name]} ohm for the {name} figure, but the "
                             f"law in ostrimref/ladder.py uses {law}")
    if not found["tt"] <= found["slow_cold"]:
        raise YieldError(f"{path}: the slow_cold on-resistance {found['slow_cold']} ohm lies "
                         f"below the tt figure {found['tt']} ohm")
    return Switches(found["unit"], found["tt"], found["slow_cold"])


# unit mismatch from the ladder netlist

def ladder_units(path) -> list:
    """(part, node, node) of every resistor unit in the ladder netlist, part being top,
    fixed or the segment's bit."""
    text = _text(path)
    units = [(part if bit == "" else int(bit), first, second)
             for part, bit, first, second in UNIT_LINE.findall(text)]
    counts = {part: sum(1 for unit in units if unit[0] == part)
              for part in ("top", "fixed", *range(ladder.CODE_BITS))}
    expected = {"top": ladder.TOP_UNITS, "fixed": ladder.FIXED_UNITS,
                **dict(enumerate(ladder.SEGMENT_UNITS))}
    if counts != expected or len(units) != sum(expected.values()):
        raise YieldError(f"{path} holds units {counts}, the law counts {expected}")
    return units


def _node(name: str) -> str:
    return PORTS.get(name, f"xladder.{name}")


def _voltage(name: str) -> str:
    node = _node(name)
    return "0" if node == "0" else f"v({node})"


def unit_deck(header: str, netlist, units) -> str:
    """The ladder alone at code 0, VREF held at 1.2 V, printing the string current and the
    drop across every unit."""
    drops = "\n".join(f"let drop{index} = {_voltage(first)} - {_voltage(second)}"
                      for index, (_, first, second) in enumerate(units))
    trims = "\n".join(f"vtrim{bit} t{bit} 0 0" for bit in range(ladder.CODE_BITS))
    names = " ".join(f"drop{index}" for index in range(len(units)))
    return f"""* ostrimref ladder alone at code 0, drop across every unit
{header.rstrip()}
.include {Path(netlist).resolve()}
vref vref 0 1.2
{trims}
xladder vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder
.control
op
let string_current = -i(vref)
{drops}
print string_current {names}
.endc
.end
"""


def unit_values(values: dict, count: int) -> np.ndarray:
    """Unit resistances in ohm from the string current and the drops."""
    current = values["string_current"]
    if not current > 0:
        raise YieldError(f"the ladder's string current is {current} A")
    ohms = np.array([values[f"drop{index}"] for index in range(count)]) / current
    if np.any(ohms <= 0):
        raise YieldError("a unit of the ladder has no positive drop")
    return ohms


def pooled_sigma(runs) -> float:
    """Relative sigma of a unit about its own run's mean, pooled over the runs."""
    squares, freedom = 0.0, 0
    for run in runs:
        run = np.asarray(run, dtype=float)
        if run.ndim != 1 or run.size < 2 or not np.all(np.isfinite(run)) or np.any(run <= 0):
            raise YieldError("every run needs two or more positive finite unit values")
        squares += float(np.sum((run / run.mean() - 1) ** 2))
        freedom += run.size - 1
    if freedom == 0:
        raise YieldError("no runs to pool")
    return math.sqrt(squares / freedom)


# dies

@dataclass(frozen=True)
class Die:
    """VTAP and the ladder in units: Rtop, the fixed Rbot, each segment and each switch."""
    vtap: float
    top: float
    fixed: float
    segments: tuple
    switches: tuple


def nominal_die(vtap: float) -> Die:
    switch = ladder.RON_OHM / ladder.UNIT_OHM
    return Die(vtap, float(ladder.TOP_UNITS), float(ladder.FIXED_UNITS),
               tuple(float(units) for units in ladder.SEGMENT_UNITS), (switch,) * ladder.CODE_BITS)


def draw_die(rng, vtap: float, unit_sigma: float, ron_ohm: tuple) -> Die:
    """A die with its own unit values (normal, relative sigma) and switches (uniform in ohm)."""
    def units(count):
        return float(np.sum(1 + unit_sigma * rng.standard_normal(count)))

    low, high = ron_ohm
    return Die(vtap=vtap, top=units(ladder.TOP_UNITS), fixed=units(ladder.FIXED_UNITS),
               segments=tuple(units(count) for count in ladder.SEGMENT_UNITS),
               switches=tuple(rng.uniform(low, high, ladder.CODE_BITS) / ladder.UNIT_OHM))


def die_gain(die: Die, code: int) -> float:
    bottom = die.fixed
    for bit in range(ladder.CODE_BITS):
        bottom += die.switches[bit] if ladder.segment_shorted(code, bit) else die.segments[bit]
    return 1 + die.top / bottom


def die_vref(die: Die, code: int) -> float:
    return die_gain(die, code) * die.vtap


@dataclass(frozen=True)
class Outcome:
    code: int
    in_range: bool
    vref_v: float
    error: float
    law_error: float
    checked: bool
    cause: str = None

    @property
    def passed(self) -> bool:
        return self.cause is None


def _trim(die: Die, meter: float):
    measured = die_vref(die, ladder.NOMINAL_CODE) + meter
    result = trim.pick_code(measured, ladder.NOMINAL_CODE)
    vref = die_vref(die, result.code)
    good = result.in_range and trim.check_vref(vref).passed
    return result, vref, good


def trim_die(die: Die, first: float = 0.0, second: float = 0.0) -> Outcome:
    """Measure at the nominal code with a meter error of first volts, pick with the nominal law,
    read the die's own VREF at the picked code, and check it as production would, with a meter
    error of second volts."""
    result, vref, good = _trim(die, first)

    cause = None
    if not result.in_range:
        cause = "out of range"
    elif not good:
        if _trim(die, 0.0)[2]:
            cause = "meter"
        elif _trim(nominal_die(die.vtap), 0.0)[2]:
            cause = "ladder"
        else:
            cause = "step"

    # the law's own error: prediction from an exact reading against the die's VREF
    exact = die_vref(die, ladder.NOMINAL_CODE)
    predicted = exact * ladder.gain(result.code) / ladder.gain(ladder.NOMINAL_CODE)
    return Outcome(code=result.code, in_range=result.in_range, vref_v=vref,
                   error=vref / ladder.TARGET_VREF - 1, law_error=vref / predicted - 1,
                   checked=result.in_range and trim.check_vref(vref + second).passed,
                   cause=cause)


def worst(outcomes, key=lambda outcome: outcome.error):
    """Index of the outcome with the largest magnitude of key, the first one on a tie."""
    outcomes = list(outcomes)
    if not outcomes:
        raise YieldError("no outcomes")
    values = [key(outcome) for outcome in outcomes]
    if not all(math.isfinite(value) for value in values):
        raise YieldError("an outcome is not finite")
    return max(range(len(values)), key=lambda index: abs(values[index]))


@dataclass(frozen=True)
class Summary:
    dies: int
    passed: int
    causes: dict
    worst_index: int
    worst_error: float
    law_worst: float
    escapes: int
    overkill: int

    @property
    def yield_fraction(self) -> float:
        return self.passed / self.dies


def summarize(outcomes) -> Summary:
    outcomes = list(outcomes)
    index = worst(outcomes)
    law = worst(outcomes, key=lambda outcome: outcome.law_error)
    causes = {cause: sum(1 for outcome in outcomes if outcome.cause == cause) for cause in CAUSES}
    return Summary(
        dies=len(outcomes),
        passed=sum(outcome.passed for outcome in outcomes),
        causes=causes,
        worst_index=index,
        worst_error=outcomes[index].error,
        law_worst=outcomes[law].law_error,
        escapes=sum(outcome.checked and not outcome.passed for outcome in outcomes),
        overkill=sum(outcome.passed and not outcome.checked for outcome in outcomes),
    )
