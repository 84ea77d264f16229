#!/usr/bin/env python3
# Loop bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import loopgain, opcheck, wrdata  # noqa: E402
from benches import holdpoint  # noqa: E402


def loop_gain(run, mode):
    """Frequency, the voltage run's vectors and the Tian loop gain of one mode."""
    voltage = wrdata.read(run / f"{mode}_v.dat")
    current = wrdata.read(run / f"{mode}_i.dat")
    freq = voltage["frequency"]
    same = len(current["frequency"]) == len(freq) and np.allclose(current["frequency"], freq, rtol=1e-6, atol=0)
    if not same:
        raise SystemExit(f"{mode}: the voltage and current runs have different frequencies")
    return freq, voltage, loopgain.tian(voltage["vdr"], voltage["vm"], current["idr"], current["iout"])


def loop(run, mode):
    freq, voltage, T = loop_gain(run, mode)
    return freq, voltage, loopgain.margins(freq, T)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    # check the hold-phase operating point
    print("loop: checking the hold-phase operating point", file=sys.stderr)
    hold = holdpoint.require(run / "op.txt")
    print(f"output_cm_mv = {(hold['output_cm'] - holdpoint.parameter('vcmo')) * 1e3:.3f}")
    holdpoint.print_margins(hold)

    # differential loop
    freq, voltage, differential = loop(run, "dm")
    gain = loopgain.dc_gain_db(freq, voltage["vdr"], voltage["vgate"])
    print(f"dc_gain_db = {gain:.3f}")
    print(f"stage1_gain_db = {loopgain.dc_gain_db(freq, voltage['vo1'], voltage['vgate']):.3f}")
    print(f"pm_dm_deg = {differential.worst.margin:.3f}")
    print(f"ugf_dm_mhz = {differential.worst.frequency / 1e6:.3f}")
    print(f"crossings_dm = {len(differential.crossings)}")

    # common-mode loop
    freq, _, common = loop(run, "cm")
    print(f"pm_cm_deg = {common.worst.margin:.3f}")
    print(f"ugf_cm_mhz = {common.worst.frequency / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
