"""Lock time of the loop model against the stored word's error, for a few gain settings.

python3 model/acquisition.py prints one line a setting: the lock time in us for each word error
(in word units, 1/256 of a fine code), or "none" where the loop has not locked within 10 us.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop_model import Gains, LoopSettings, simulate  # noqa: E402

WORD_ERRORS = [0, 5, -5, 20, -20, 64, -64, 256, -256]
SETTINGS = {
    "plan (KI 64, KP_TRACK 6, integral frozen in the gears)": Gains(),
    "KI 256": Gains(ki=256),
    "integral geared by KP_now/16": Gains(gear_integral_shift=4),
    "integral geared by KP_now/64": Gains(gear_integral_shift=6),
}


def main():
    print("word error: " + " ".join(f"{error:>6}" for error in WORD_ERRORS))
    for name, gains in SETTINGS.items():
        times = []
        for error in WORD_ERRORS:
            run = simulate(LoopSettings(gains=gains, word_error=error, stop_s=10e-6))
            times.append(f"{run.lock_time * 1e6:6.2f}" if run.lock_time is not None else "  none")
        print(" ".join(times) + f"  {name}")


if __name__ == "__main__":
    main()
