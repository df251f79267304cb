import importlib.util
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"

# signoff starts python3 from PATH, which lacks scipy and cocotb outside make
if importlib.util.find_spec("cocotb_tools") is None and VENV_PYTHON.exists() \
        and Path(sys.prefix).resolve() != VENV_PYTHON.parent.parent.resolve():
    os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])

import numpy as np  # noqa: E402

sys.path.insert(0, str(ROOT))

from figrix import lane, measure, prbs, spicedata  # noqa: E402
from figrix.model import blocks  # noqa: E402
from figrix.model.bench import run_model  # noqa: E402

FINE_OPTIONS = "reltol=1e-4"
STRETCH_BITS = 40
SETTLED = 6e-9
EDGE_LIMIT_S = 3e-12
EYE_LIMIT_V = 2e-3


def run(setup, name, code, bits, options):
    body, _ = lane.lane_deck(setup, code, bits)
    body = body.replace("wrdata lane.txt", f"wrdata {name}.txt")
    cpu = lane.run_ngspice(setup, name, body, options=options)
    return spicedata.read_wrdata(setup.workdir / f"{name}.txt"), cpu


def clock_edges(data, vdd):
    edges = []
    for k in range(4):
        found = measure.rising_edges(data["time"], data[f"v(ck{k})"], vdd / 2)
        edges.append(found[found > SETTLED])
    return edges


def sampled_eye(data, edges):
    diff = data["v(xafe.ctlep)"] - data["v(xafe.ctlen)"]
    return np.concatenate([np.interp(found, data["time"], diff) for found in edges])


def main():
    bench = blocks.Bench.from_environment()
    bench.prepare()

    # CODE FROM THE LOGIC ON THE MODEL
    _, _, frontend_path, _, _ = run_model(bench, lambda line: None, time.process_time())
    code = lane.codes_from_model(frontend_path, bench.workdir / "lane_training")["phase_code"]
    setup = lane.Setup(bench.header, bench.netlist, bench.workdir, bench.corner, bench.vdd)
    setup.prepare()
    print(f"# interpolator code {code}, {STRETCH_BITS} bits of PRBS7")

    # BOTH TOLERANCES
    bits = prbs.prbs7(STRETCH_BITS)
    fine, fine_cpu = run(setup, "fine", code, bits, FINE_OPTIONS)
    lane_run, lane_cpu = run(setup, "lane", code, bits, lane.LANE_OPTIONS)

    # COMPARISON
    fine_edges = clock_edges(fine, setup.vdd)
    lane_edges = clock_edges(lane_run, setup.vdd)
    edge_shift = max(measure.largest_edge_shift(a, b, 50e-12) for a, b in zip(fine_edges, lane_edges))
    fine_eye = sampled_eye(fine, fine_edges)
    lane_eye = sampled_eye(lane_run, lane_edges)
    eye_shift = float(np.max(np.abs(fine_eye - lane_eye)))
    # Rows before SETTLED sample the idle input ahead of the first bit, where the centre
    # comparator decides on a few microvolts and the lane compares nothing.
    fine_rows, fine_times = lane.read_samples(fine, setup.vdd)
    lane_rows, lane_times = lane.read_samples(lane_run, setup.vdd)
    fine_rows = [row for row, start in zip(fine_rows, fine_times[::4]) if start > SETTLED]
    lane_rows = [row for row, start in zip(lane_rows, lane_times[::4]) if start > SETTLED]
    if len(fine_rows) != len(lane_rows) or not fine_rows:
        print(f"# {len(fine_rows)} decision rows at reltol=1e-4 against {len(lane_rows)} at the lane's tolerance")
        return 1
    differ = sum(a != b for a, b in zip(fine_rows, lane_rows))

    print(f"edge_shift_ps = {1e12 * edge_shift:.3f}")
    print(f"eye_sample_shift_mv = {1e3 * eye_shift:.3f}")
    print(f"decision_rows = {len(fine_rows)}")
    print(f"decision_rows_differ = {differ}")
    print(f"fine_cpu_s = {fine_cpu:.1f}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")
    within = edge_shift < EDGE_LIMIT_S and eye_shift < EYE_LIMIT_V and differ == 0
    print(f"# {'within' if within else 'outside'} 3 ps, 2 mV and equal decisions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
