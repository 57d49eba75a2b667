# Production trim

Each part is trimmed once, at 27 °C and 3.6 V, by setting the six TRIM pins. The code only
changes the gain of the output stage, G(code) = 1 + Rtop/Rbot(code), so VREF at any code is
G(code)·VTAP. One reading at a known code therefore gives the part's VTAP, and the trim law
gives the code whose VREF lies closest to 1.2 V. The procedure uses the exact law of ostrimref/ladder.py
(unit counts plus popcount(code)·Ron) rather than a straight line, because the steps grow with
the code.

The pick lives in `pick_code` of ostrimref/trim.py. The command benches of the sign-off run
(accuracy, tempco, line, psrr) call the same function through ostrimref/bench.py, so the
accuracy row judges exactly the code that production would pick.

## Procedure

1. Power the part at 3.6 V and 27 °C with code 41 on the TRIM pins, read VREF and write the
   first measurement file.
2. Run `python3 -m ostrimref.trim die.meas`. It prints the code and writes it to `die.code`.
3. Apply that code, read VREF again and write the second measurement file.
4. Run `python3 -m ostrimref.trim die.meas --check die_2.meas`. The second reading must lie
   within ±0.4% of 1.2 V (1.1952 to 1.2048 V, both ends included).

Run the command from the project's root. `--out FILE` names the code file, which otherwise
takes the first file's name with the suffix `.code`. `python3 -m ostrimref.trim --help`
gives the same description in short.

## Measurement file

A measurement file holds one `name = value` line for each of the four fields below, in any
order. Blank lines and text after `#` are ignored.

| Name | Unit | Meaning |
|---|---|---|
| code | | trim code applied while VREF was read, 0 to 63 |
| vref_v | V | VREF |
| temp_c | °C | die temperature |
| vdd_v | V | supply |

For example:

```
# first reading
code = 41
vref_v = 1.19802
temp_c = 27.0
vdd_v = 3.600
```

A name that is missing, repeated or unknown, a value that is not a plain number (`1.2 V` is
refused, as is `nan`) and a code outside 0 to 63 all stop the command.
Both readings must be taken at 27 ± 2 °C and 3.6 ± 0.02 V, and the second one at the picked
code. At the largest tempco and line regulation of the sign-off run (50.2 ppm/°C and
0.52 mV/V at fast_hot, `signoff run signoff/ostrimref.toml -j 6` at commit bdf5d8a, core and
ladder extracted), these tolerances move VREF by about 0.01% and 10 µV, which is small against
half a step.

## Code file and exit status

The code file uses the same form. It holds `code`, `vref_predicted_v` (the law's VREF at that
code) and `status`, and after `--check` also `vref_checked_v` and `error_pct`.

| Exit status | status | Meaning |
|---|---|---|
| 0 | picked | 1.2 V lies inside the part's range and the code is written, no second reading yet |
| 0 | pass | the second reading lies within ±0.4% of 1.2 V |
| 1 | trim_failure | 1.2 V lies outside the part's range, so the code is clamped at 0 or 63, or the second reading misses ±0.4% |
| 2 | | bad input: a file is missing, empty or garbled, a reading was taken away from the trim condition, or the second one at another code |

On bad input the command prints the reason to stderr and writes nothing, so an old code file
stays as it was. A clamped part is still written with its end code and is reported as a trim
failure even if its second reading happens to lie inside ±0.4%, because such a part has no
margin left. A part that did not start reads far low (zero or below is accepted as a
reading), so it clamps at code 63 and fails there.

For example, the synthetic part of tests/cases/trim/synthetic.meas (VTAP 0.95 V, read at
code 41 as 1.243793 V) gets code 26 with a predicted VREF of 1.199311 V. A reversed bit order
would give code 22 and a reversed direction code 37, which is what its test looks for.

## Yield

`make trim-yield` runs the procedure on 10,000 model dies with a fixed seed and writes
doc/trim_yield.txt. At 27 °C and 3.6 V the model of VREF reduces to
G_die(code)·VTAP_die. Each die takes one of the nine process and passive corners of
doc/crossings.txt in turn, with its VTAP spread by the relative sigma of the 200 mismatch
samples of doc/mismatch.txt. Its ladder gets its own res_high_po_1p41 units, drawn with the
unit sigma that the script measures from seeded ngspice mismatch runs of the ladder netlist,
and six switches drawn between the tt and slow_cold on-resistances of
doc/ladder_switches.txt. So a die can fail on the law's own error and not only on range. The
die is read at code 41 with a meter error of up to ±0.5 mV (an assumed tester accuracy,
not a measured figure), `pick_code` picks the code with the nominal law, and the die's own
ladder gives its trimmed VREF.

Note that the nine corners get equal shares of the dies, although all but tt are extremes
of process or resistance, so the mix leans toward the extremes.

| Figure (`make trim-yield` at commit 8bcd7ca, model) | Value |
|---|---|
| Dies within ±0.4% of 1.2 V | 10,000 of 10,000 |
| Worst trimmed error | +0.243% (sf with high res, code 56) |
| Out of range, clamped at code 0 or 63 | 0 |
| Failures by cause (out of range, ladder, meter, step) | 0, 0, 0, 0 |
| Largest error of the law against an exact reading | −0.042% |
| Unit sigma from 20 ladder mismatch runs (3,020 units) | 0.501% |

The worst dies are picked at codes 54 to 57 (sf with high res needs the most gain), where a
step is 0.37% to 0.41% by the law. They miss 1.2 V by half a step plus the meter error and a
small share of the law's error.
