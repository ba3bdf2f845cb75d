"""Command benches `loop`, `loop_transistor`, `model`, `dac` and `fine_step` of signoff/pll.toml."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_bench  # noqa: E402
from model.spice_run import SimulationError  # noqa: E402

if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("loop", "loop_transistor", "model", "dac", "fine_step"):
        sys.exit("usage: python3 model/bench.py loop|loop_transistor|model|dac|fine_step")
    try:
        if mode == "model":
            from model import model_bench
            model_bench.main()
        elif mode == "dac":
            from model import model_bench
            model_bench.dac_main()
        elif mode == "fine_step":
            from model import fine_step
            fine_step.main()
        else:
            loop_bench.main(mode)
    except (SimulationError, ValueError) as error:
        sys.exit(f"{mode} bench failed: {error}")
