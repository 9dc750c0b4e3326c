#!/usr/bin/env python3
"""Lock time, loop gain and the start level from the lock deck's waveform."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import lock  # noqa: E402

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, value in lock.figures(folder / "lock.txt", vdd).items():
        print(f"{name} = {value:.6g}")
