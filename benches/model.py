import importlib.util
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"

# signoff starts python3 from PATH, which lacks scipy and cocotb outside make, so the bench
# moves to the project's environment when it has one.
if importlib.util.find_spec("cocotb_tools") is None and VENV_PYTHON.exists() \
        and Path(sys.prefix).resolve() != VENV_PYTHON.parent.parent.resolve():
    os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])

# The parts' margins multiply 64 by 64 matrices, where threaded BLAS costs ten times the CPU
# of one thread, and four worker processes already share the parts.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(ROOT))

from figrix.model import blocks, budget, eye  # noqa: E402
from figrix.model.bench import print_figures, run_model  # noqa: E402


def main():
    python_start = time.process_time()

    def log(line):
        print(line, flush=True)

    try:
        bench = blocks.Bench.from_environment()
        bench.prepare()
        if "--nominal" in sys.argv[1:]:
            figures, _, _, lines, failure = run_model(bench, log, python_start, runs=("nominal part",))
        else:
            figures, _, _, lines, failure = run_model(bench, log, python_start, parts=budget.PARTS)
    except (blocks.BlockError, eye.EyeError, ValueError, KeyError, OSError) as error:
        print(f"# model failed in the block measurements: {error}")
        return 1

    print("# BUDGET")
    for line in lines:
        print(line)
    print_figures(figures)
    if failure:
        print(f"# {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
