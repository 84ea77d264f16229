#!/usr/bin/env python3
# Noise bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import wrdata  # noqa: E402
from benches import holdpoint  # noqa: E402

SPOT = 1e6


def density_at(freq, spectrum, spot):
    """Noise density in V/rtHz at spot, interpolated in log-log."""
    if not freq[0] <= spot <= freq[-1]:
        raise SystemExit(f"{spot:g} Hz lies outside the noise sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(spectrum <= 0):
        raise SystemExit("noise spectrum holds a value at or below zero")
    return float(10 ** np.interp(np.log10(spot), np.log10(freq), np.log10(spectrum)))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print("noise: checking the hold-phase operating point", file=sys.stderr)
    holdpoint.print_margins(holdpoint.require(run / "op.txt"))
    data = wrdata.read(run / "noise.dat")
    density = density_at(data["frequency"], np.real(data["inoise_spectrum"]), SPOT)
    print(f"vn_nv = {density * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
