"""Development run of the lane outside signoff: behavioural stand-ins for blocks chosen on the command line."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from figrix import lane  # noqa: E402
from figrix.netlist import strip_subckts, subckt_names  # noqa: E402

COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"


def header(corner, vdd, temp):
    kit = Path(os.path.expandvars(COMBINED))
    res = {"tt": "typical", "ss": "high", "ff": "low"}[corner]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/parameters_fet_{corner}.spice",
              f".include {kit}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
              f".include {kit}/continuous/parameters_cap_{'nom' if res == 'typical' else res}.spice"]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{name}.spice")
    lines += [f".include {kit}/corners/{corner}.spice", f".include {kit}/corners/{corner}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{res}.spice",
              f".include {kit}/rescap/res_{res}__cap_{res}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--behavioural", nargs="*", default=[], help="blocks to replace by stand-ins")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    corners = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
    vdd, temp = corners[args.corner]
    work = Path(args.workdir)
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header(args.corner, vdd, temp))

    stand_ins = (ROOT / "benches" / "dev" / "behavioural.spice").read_text()
    cells = []
    for cell in lane.CELLS + ["flash_slice"]:
        real = ROOT / "build" / "xschem" / f"{cell}.spice"
        if cell in args.behavioural or not real.exists():
            continue
        cells.append(strip_subckts(real.read_text(), [c for c in lane.CELLS if c != cell]))
    present = set(name for text in cells for name in subckt_names(text))
    keep = [c for c in subckt_names(stand_ins) if c not in present]
    drop = [c for c in subckt_names(stand_ins) if c in present]
    text = "\n".join(cells) + "\n" + strip_subckts(stand_ins, drop)
    print("# stand-ins:", ", ".join(keep))
    (work / "cells.spice").write_text(text)

    setup = lane.Setup(work / "header.spice", work / "cells.spice", work, args.corner, vdd)
    setup.prepare = lambda: prepare_dev(setup)
    figures = lane.run_lane(setup)
    for name, value in figures.items():
        print(f"{name} = {value}")


def prepare_dev(setup):
    (setup.workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    setup.includes = [setup.header, setup.netlist, ROOT / "spice" / "rx_afe.spice",
                      ROOT / "channel" / "channel.spice"]


if __name__ == "__main__":
    main()
