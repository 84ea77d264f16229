#!/usr/bin/env python3
# Offset bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import opcheck  # noqa: E402
from benches.holdpoint import parameter  # noqa: E402

RESIDUE_MV = 1.0
# A saturation guard only: mismatch in the CMFB moves the common mode by tens of mV.
COMMON_MODE_WINDOW = 0.05


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = opcheck.read(run / "servo.txt")
    vcmo = parameter("vcmo")

    # refuse a saturated servo
    failures = opcheck.check(values, [
        opcheck.Near("dr_mv", 0.0, RESIDUE_MV),
        opcheck.Near("cm_v", vcmo, COMMON_MODE_WINDOW),
    ])
    if failures:
        raise SystemExit("servo did not hold the core:\n  " + "\n  ".join(f.message for f in failures))
    print(f"vos_mv = {opcheck.lookup(values, 'vos_mv'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
