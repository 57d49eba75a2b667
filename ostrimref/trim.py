"""Production trim of ostrimref: code pick from one VREF measurement at 27 C and 3.6 V."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from ostrimref import ladder

# trim condition and the tolerance that a measurement must hold to it
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 3.6
TEMP_TOLERANCE_C = 2.0
VDD_TOLERANCE_V = 0.02

# accuracy after trim, as a fraction of the target
ACCURACY = 0.004

EXIT_PASS = 0
EXIT_TRIM_FAILURE = 1
EXIT_BAD_INPUT = 2

FIELDS = ("code", "vref_v", "temp_c", "vdd_v")
INTEGER = re.compile(r"[0-9]+")
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")

FORMAT_HELP = f"""\
measurement file:
  One "name = value" line for each of {", ".join(FIELDS)}, in any order.
  Blank lines and text after "#" are ignored. code is the trim code (0 to
  {ladder.CODE_MAX}) applied while VREF was read, vref_v is VREF in volts, temp_c the die
  temperature in C and vdd_v the supply in volts. Any other name, a repeated
  name or a value that is not a number is refused. A part that did not start
  (VREF at zero or below) clamps at code {ladder.CODE_MAX} like any low part. Example:

    code = {ladder.NOMINAL_CODE}
    vref_v = 1.19802
    temp_c = 27.0
    vdd_v = 3.600

  Both measurements must be taken at {TRIM_TEMP_C:g} +/- {TEMP_TOLERANCE_C:g} C and {TRIM_VDD_V:g} +/- {VDD_TOLERANCE_V:g} V, and the
  second one at the code that the first one picks.

code file:
  The same form, with code, vref_predicted_v and status (picked, pass or
  trim_failure), and after --check also vref_checked_v and error_pct.

exit status:
  {EXIT_PASS}  pass: {ladder.TARGET_VREF:g} V lies inside the part's range, and the second
     measurement lies within {ACCURACY * 100:g}% of {ladder.TARGET_VREF:g} V (without --check,
     the code is picked and the part waits for its second measurement)
  {EXIT_TRIM_FAILURE}  trim failure: {ladder.TARGET_VREF:g} V lies outside the part's range, so the
     code is clamped at 0 or {ladder.CODE_MAX}, or the second measurement misses {ACCURACY * 100:g}%
  {EXIT_BAD_INPUT}  bad input: a file is missing, empty or garbled, or a measurement was
     not taken at the trim condition or at the picked code. Nothing is written.
"""


class MeasurementError(ValueError):
    """A measurement file that cannot be used for the trim."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted_v: float
    in_range: bool


@dataclass(frozen=True)
class Measurement:
    code: int
    vref_v: float
    temp_c: float
    vdd_v: float


@dataclass(frozen=True)
class Check:
    vref_v: float
    error: float
    passed: bool


def _check_voltage(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def pick_code(vref_measured: float, code_measured: int,
              target: float = ladder.TARGET_VREF) -> TrimResult:
    vref_measured = _check_voltage("measured VREF", vref_measured)
    target = _check_voltage("target", target)

    # The law scales the whole part, so one point fixes its VTAP.
    vtap = vref_measured / ladder.gain(code_measured)

    # The law is not linear in the code, so every code is tried.
    code = ladder.nearest_code(vtap, target)
    low = ladder.gain(0) * vtap
    high = ladder.gain(ladder.CODE_MAX) * vtap
    return TrimResult(code=code, predicted_v=ladder.gain(code) * vtap,
                      in_range=low <= target <= high)


def pick_measured(measurement: Measurement) -> TrimResult:
    """The code of a measured part. A part that did not start reads zero or below, lies
    under the range and clamps at the top code like any other low part."""
    if measurement.vref_v > 0:
        return pick_code(measurement.vref_v, measurement.code)
    predicted = ladder.gain(ladder.CODE_MAX) / ladder.gain(measurement.code) * measurement.vref_v
    return TrimResult(code=ladder.CODE_MAX, predicted_v=predicted, in_range=False)


def check_vref(vref: float, target: float = ladder.TARGET_VREF,
               accuracy: float = ACCURACY) -> Check:
    """VREF after trim held to the accuracy limit, both ends included."""
    if isinstance(vref, bool) or not isinstance(vref, Real) or not math.isfinite(vref):
        raise ValueError(f"VREF after trim must be a finite number, got {vref!r}")
    vref = float(vref)
    target = _check_voltage("target", target)
    passed = target * (1 - accuracy) <= vref <= target * (1 + accuracy)
    return Check(vref_v=vref, error=vref / target - 1, passed=passed)


# measurement files

def _number(path: Path, number: int, name: str, word: str) -> float:
    if not NUMBER.fullmatch(word):
        raise MeasurementError(f"{path}, line {number}: {name} = {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise MeasurementError(f"{path}, line {number}: {name} = {word!r} is not finite")
    return value


def parse_measurement(text: str, path="measurement") -> Measurement:
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, word = (part.strip() for part in line.partition("="))
        if not equals or not name or not word:
            raise MeasurementError(f"{path}, line {number}: expected 'name = value', "
                                   f"got {line!r}")
        if name not in FIELDS:
            raise MeasurementError(f"{path}, line {number}: unknown name {name!r}, "
                                   f"expected {', '.join(FIELDS)}")
        if name in found:
            raise MeasurementError(f"{path}, line {number}: {name} is given twice")
        found[name] = (number, word)

    if not found:
        raise MeasurementError(f"{path} is empty")
    missing = [name for name in FIELDS if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")

    number, word = found["code"]
    if not INTEGER.fullmatch(word):
        raise MeasurementError(f"{path}, line {number}: code = {word!r} is not an integer")
    code = int(word)
    if not 0 <= code <= ladder.CODE_MAX:
        raise MeasurementError(f"{path}, line {number}: code {code} lies outside 0 to "
                               f"{ladder.CODE_MAX}")
    values = {name: _number(path, found[name][0], name, found[name][1])
              for name in ("vref_v", "temp_c", "vdd_v")}
    return Measurement(code=code, **values)


def read_measurement(path) -> Measurement:
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no measurement file {path}")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    return parse_measurement(text, path)


def check_condition(measurement: Measurement, path="measurement") -> None:
    """Refuse a measurement taken away from 27 C and 3.6 V."""
    if abs(measurement.temp_c - TRIM_TEMP_C) > TEMP_TOLERANCE_C:
        raise MeasurementError(f"{path} was taken at {measurement.temp_c:g} C, not at "
                               f"{TRIM_TEMP_C:g} +/- {TEMP_TOLERANCE_C:g} C")
    if abs(measurement.vdd_v - TRIM_VDD_V) > VDD_TOLERANCE_V:
        raise MeasurementError(f"{path} was taken at {measurement.vdd_v:g} V, not at "
                               f"{TRIM_VDD_V:g} +/- {VDD_TOLERANCE_V:g} V")


def code_file_text(source, result: TrimResult, check: Check = None) -> str:
    status = "picked"
    if not result.in_range:
        status = "trim_failure"
    elif check is not None:
        status = "pass" if check.passed else "trim_failure"
    lines = [f"# ostrimref trim code, written by python3 -m ostrimref.trim from {source}",
             f"code = {result.code}",
             f"vref_predicted_v = {result.predicted_v:.6f}"]
    if check is not None:
        lines += [f"vref_checked_v = {check.vref_v:.6f}",
                  f"error_pct = {check.error * 100:+.4f}"]
    lines.append(f"status = {status}")
    return "\n".join(lines) + "\n"


def _write(path: Path, text: str) -> None:
    # Through a temporary file, so a failed write leaves no half-written code behind.
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def _arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m ostrimref.trim",
        description="Pick the trim code of one part from VREF measured at a known code at "
                    f"{TRIM_TEMP_C:g} C and {TRIM_VDD_V:g} V, print it and write it to the code "
                    "file. With --check, hold the second measurement, taken at that code, to "
                    f"{ACCURACY * 100:g}% of {ladder.TARGET_VREF:g} V.",
        epilog=FORMAT_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("measurement", type=Path, help="measurement file at a known code")
    parser.add_argument("--check", type=Path, metavar="SECOND",
                        help="second measurement file, taken at the picked code")
    parser.add_argument("--out", type=Path, metavar="CODE_FILE",
                        help="code file to write (default: the measurement's path with the "
                             "suffix .code)")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    arguments = _arguments(argv)
    out = arguments.out or arguments.measurement.with_suffix(".code")
    try:
        if out.resolve() in {arguments.measurement.resolve(),
                             arguments.check.resolve() if arguments.check else None}:
            raise MeasurementError(f"the code file {out} would overwrite a measurement")
        first = read_measurement(arguments.measurement)
        check_condition(first, arguments.measurement)
        result = pick_measured(first)

        check = None
        if arguments.check is not None:
            second = read_measurement(arguments.check)
            check_condition(second, arguments.check)
            if second.code != result.code:
                raise MeasurementError(f"{arguments.check} was taken at code {second.code}, "
                                       f"but the pick is code {result.code}")
            check = check_vref(second.vref_v)

        _write(out, code_file_text(arguments.measurement, result, check))
    except MeasurementError as error:
        print(f"trim: bad input: {error}; nothing written", file=sys.stderr)
        return EXIT_BAD_INPUT
    except OSError as error:
        print(f"trim: cannot write {out}: {error.strerror}", file=sys.stderr)
        return EXIT_BAD_INPUT

    print(f"code {result.code}, predicted VREF {result.predicted_v:.5f} V from "
          f"{first.vref_v:.5f} V at code {first.code}, written to {out}")
    failed = False
    if first.vref_v <= 0:
        print(f"trim failure: the part did not start, so the code is clamped at {result.code}")
        failed = True
    elif not result.in_range:
        low = ladder.gain(0) / ladder.gain(first.code) * first.vref_v
        high = ladder.gain(ladder.CODE_MAX) / ladder.gain(first.code) * first.vref_v
        print(f"trim failure: {ladder.TARGET_VREF:g} V lies outside this part's range, "
              f"{low:.5f} to {high:.5f} V, so the code is clamped at {result.code}")
        failed = True
    if check is not None:
        verdict = "within" if check.passed else "outside"
        print(f"check: VREF {check.vref_v:.5f} V at code {result.code} is "
              f"{check.error * 100:+.3f}% from {ladder.TARGET_VREF:g} V, {verdict} "
              f"+/-{ACCURACY * 100:g}%")
        failed = failed or not check.passed
    if failed:
        print("result: trim failure")
        return EXIT_TRIM_FAILURE
    print("result: pass" if check is not None else "result: picked")
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
