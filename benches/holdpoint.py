# Hold-phase operating point check

import os
import sys
from pathlib import Path

from extract import opcheck

TOLERANCE = 10e-3
PAIR_VDS_MIN = 0.2


def parameter(name):
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise SystemExit(f"{key} is not set; run the bench through signoff")
    return float(os.environ[key])


def require(path):
    """Exit with the misses when the hold-phase operating point is off."""
    values = opcheck.read(Path(path))
    vcmi = parameter("vcmi")
    vcmo = parameter("vcmo")

    # derive the output modes and the stage-1 headroom
    outp = opcheck.lookup(values, "v(outp)")
    outn = opcheck.lookup(values, "v(outn)")
    values["output_cm"] = (outp + outn) / 2
    values["output_dm"] = outp - outn
    tail = opcheck.lookup(values, "v(xdut.xcore.tail)")
    supply = opcheck.lookup(values, "v(xdut.xcore.vdd1)")
    load_vdsat = opcheck.lookup(values, "load_vdsat")
    cascode_vdsat = opcheck.lookup(values, "cascode_vdsat")
    for side in "pn":
        o1 = opcheck.lookup(values, f"v(xdut.xcore.o1{side})")
        x = opcheck.lookup(values, f"v(xdut.xcore.x{side})")
        values[f"pair_vds_{side}"] = o1 - tail
        values[f"load_margin_{side}"] = supply - x - load_vdsat
        values[f"cascode_margin_{side}"] = x - o1 - cascode_vdsat
    values["load_margin"] = min(values["load_margin_p"], values["load_margin_n"])
    values["cascode_margin"] = min(values["cascode_margin_p"], values["cascode_margin_n"])

    rules = [
        opcheck.Near("v(xdut.gp)", vcmi, TOLERANCE),
        opcheck.Near("v(xdut.gn)", vcmi, TOLERANCE),
        opcheck.Near("output_cm", vcmo, TOLERANCE),
        opcheck.Near("output_dm", 0.0, TOLERANCE),
        opcheck.Within("pair_vds_p", PAIR_VDS_MIN, 2.0),
        opcheck.Within("pair_vds_n", PAIR_VDS_MIN, 2.0),
    ]
    failures = opcheck.check(values, rules)
    # report the derived values
    for name in ("output_cm", "output_dm", "pair_vds_p", "load_margin", "cascode_margin"):
        print(f"op: {name} = {values[name]:.4f}", file=sys.stderr)
    if failures:
        raise SystemExit("hold-phase operating point is off:\n  " + "\n  ".join(f.message for f in failures))
    return values


def print_margins(values):
    """Print the worst load and cascode saturation margins as figures, in mV.

    They are figures rather than checks of require(), so a point that has lost one still gives
    its gain and margins, and the margin rows fail.
    """
    print(f"load_margin_mv = {values['load_margin'] * 1e3:.1f}")
    print(f"cascode_margin_mv = {values['cascode_margin'] * 1e3:.1f}")
