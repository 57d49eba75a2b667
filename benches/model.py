#!/usr/bin/env python3
"""Command bench model: the fitted Verilog-A model against the trimmed transistors, run by signoff once per corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import agreement, bench, spice  # noqa: E402


def main() -> int:
    try:
        header = bench.signoff_file("SIGNOFF_HEADER")
        cells = bench.signoff_file("SIGNOFF_NETLIST")
        setup = bench.Setup(header=header.read_text(), netlist=bench.signoff_netlist(cells),
                            folder=Path(bench.signoff_setting("SIGNOFF_DIR")))
        outcome = agreement.run(setup, bench.signoff_number("SIGNOFF_TEMP"),
                                bench.signoff_number("SIGNOFF_VDD"))
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result = outcome.trim.result
    print(f"transistors trimmed at code {result.code} from VREF {outcome.trim.untrimmed.vref_v:.5f} V "
          f"at code {outcome.trim.untrimmed.code}")
    difference, (code, temp, vdd) = outcome.worst
    print(f"largest difference {difference * 1e3:+.3f} mV (model minus transistors) at code {code}, "
          f"{temp:g} C, {vdd:g} V")
    fitted = outcome.fit
    print(f"fit: VCORE rms residual {fitted.core_rms_v * 1e6:.1f} uV, offset rms residual "
          f"{fitted.offset_rms_v * 1e6:.1f} uV, supply term worst residual "
          f"{fitted.line_worst_v * 1e6:.1f} uV, ladder against the fitted law "
          f"{fitted.law_worst_pct:+.4f}%")
    print(fitted.parameters.card(agreement.MODEL_NAME))
    for name, value in outcome.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
