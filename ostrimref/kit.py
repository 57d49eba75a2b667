"""Model headers of the kit for the project's own scripts (fit, plots), outside signoff."""

import math
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ostrimref.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def corners() -> dict:
    """The specification's corners by name, as the locked limits give them."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def combined() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise RuntimeError(f"no sky130A models in {folder}")
    return folder


PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# passive corner words of the locked limits, as the kit's parameter and rescap files name them
PASSIVES = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def header(name: str, temp=None, vdd=None, mismatch: bool = False, seed: int = 1) -> str:
    """Model includes, temperature and supply of one corner of the locked limits."""
    corner = corners()[name]
    passives = corner.get("res", "typ"), corner.get("cap", "typ")
    return condition_header(corner["process"], *passives,
                            temp=corner["temp"] if temp is None else temp,
                            vdd=corner["vdd"] if vdd is None else vdd,
                            mismatch=mismatch, seed=seed)


def condition_header(process: str, res: str, cap: str, temp: float, vdd: float,
                     mismatch: bool = False, seed: int = 1) -> str:
    """Model includes for a process and passive corner of the kit, at one temperature and supply.

    The sections of sky130.lib.spice are typed out as includes because a .lib call
    costs about 12 s of parsing in every ngspice run. With mismatch on, the lines equal
    the kit's PROCESS_mm section, and the seed picks the sample.
    """
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for part, word in (("res", res), ("cap", cap)):
        if word not in PASSIVES:
            raise ValueError(f"{part} corner {word!r} is not one of {', '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise ValueError(f"res {res!r} and cap {cap!r}: the kit moves the passives together, "
                         "so both are typ or neither is")
    for what, value in (("temperature", temp), ("supply", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} must be a finite number, got {value!r}")
    if vdd <= 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")

    res_file, res_rescap = PASSIVES[res]
    cap_file, cap_rescap = PASSIVES[cap]
    models = combined()
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_file}.spice",
        f"continuous/parameters_cap_{cap_file}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res_rescap}__cap_{cap_rescap}.spice",
        f"rescap/res_{res_rescap}__cap_{cap_rescap}__lin.spice",
    ]
    for file in files:
        path = models / file
        if not path.exists():
            raise RuntimeError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    lines += [
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


LEAVES = ("ostrimref_core", "ostrimref_startup", "ostrimref_amp", "ostrimref_ladder")


def netlist() -> str:
    """Include lines of the four leaves and the top cell, for runs outside signoff."""
    cells = LEAVES + ("ostrimref",)
    return "".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in cells)
