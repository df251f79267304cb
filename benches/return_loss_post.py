import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.measure import return_loss_db  # noqa: E402
from figrix.spicedata import read_wrdata  # noqa: E402

TABLE = "zin.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("# return loss: SIGNOFF_DIR is not set, so the deck's table can't be found")
        return 1
    try:
        data = read_wrdata(Path(folder) / TABLE)
        for name in ("frequency", "zin"):
            if name not in data:
                raise ValueError(f"{TABLE} has no column '{name}'")
        worst = return_loss_db(data["frequency"], data["zin"], z0_ohm=100.0, fmax_hz=1e9)
    except ValueError as error:
        print(f"# return loss failed: {error}")
        return 1
    print(f"worst_rl_db = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
