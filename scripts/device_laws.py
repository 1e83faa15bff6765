#!/usr/bin/env python3
# Device laws of the stack nodes
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from gatebiasnet.wells import devices  # noqa: E402

if __name__ == "__main__":
    sys.exit(devices.main())
