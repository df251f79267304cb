"""Lane bench: PRBS7 through TX, channel and the transistor front end, replayed through the logic."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.lane import CAP_LIMIT_MV, LaneError, Setup, run_lane  # noqa: E402


def main():
    try:
        setup = Setup.from_environment()
        figures = run_lane(setup)
    except (LaneError, ValueError, KeyError) as error:
        print(f"# lane failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures["coupling_cap_diff_mv"] > CAP_LIMIT_MV:
        print(f"# coupling capacitors hold {figures['coupling_cap_diff_mv']} mV at the first bit, "
              f"above {CAP_LIMIT_MV} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
