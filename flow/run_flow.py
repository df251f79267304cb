#!/usr/bin/env python3
import argparse
import fnmatch
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraints.sdc"
CORNER_REPORT = ROOT / "flow" / "report_corner.tcl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "figrix" / "base"
LOGS = WORK / "logs" / "sky130hd" / "figrix" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "figrix" / "base"
LIB_DIR = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SLICES = 4
LATCH_BITS = 7


class FlowError(Exception):
    pass


# CONSTRAINT READING
# The SDC is evaluated by tclsh with the commands that matter replaced by
# recorders, so loops and variables count exactly as the timer will see them.
SDC_RECORDER = r"""
set records {}
proc flags_and_values {words} {
  set flags {}
  set values {}
  set with_value {-clock -name -period -waveform -reference_pin -source -divide_by}
  for {set i 0} {$i < [llength $words]} {incr i} {
    set word [lindex $words $i]
    if {[string match -* $word] && ![string is double -strict $word]} {
      if {$word in $with_value} {
        incr i
        dict set flags $word [lindex $words $i]
      } else {
        dict set flags $word 1
      }
    } else {
      lappend values $word
    }
  }
  return [list $flags $values]
}
proc objects {kind words} {
  set patterns {}
  foreach word $words {
    if {![string match -* $word]} { lappend patterns {*}$word }
  }
  return [list $kind $patterns]
}
proc get_ports {args} { objects ports $args }
proc get_pins {args} { objects pins $args }
proc get_cells {args} { objects cells $args }
proc get_clocks {args} { objects clocks $args }
proc all_clocks {} { list clocks * }
proc all_inputs {args} { list ports * }
proc all_outputs {args} { list ports * }
proc create_clock {args} {
  lassign [flags_and_values $args] flags values
  set ports {}
  foreach value $values {
    if {[lindex $value 0] eq "ports"} { lappend ports {*}[lindex $value 1] }
  }
  if {![dict exists $flags -name]} { error "create_clock without -name" }
  lappend ::records [list clock [dict get $flags -name] $ports]
}
proc set_input_delay {args} {
  lassign [flags_and_values $args] flags values
  if {[llength $values] != 2} { error "set_input_delay needs a delay and a port list: $args" }
  lassign $values delay target
  if {[lindex $target 0] ne "ports"} { error "set_input_delay on something other than ports: $args" }
  set clock [expr {[dict exists $flags -clock] ? [dict get $flags -clock] : ""}]
  set max [dict exists $flags -max]
  set min [dict exists $flags -min]
  if {!$max && !$min} { set max 1; set min 1 }
  lappend ::records [list delay $clock $max $min $delay [lindex $target 1]]
}
proc unknown {args} { return {} }
set ::clock_tree_built 1
source [lindex $argv 0]
foreach record $records {
  if {[lindex $record 0] eq "clock"} {
    puts [join [list clock [lindex $record 1] {*}[lindex $record 2]] "\t"]
  } else {
    lassign $record kind clock max min delay ports
    puts [join [list delay $clock $max $min $delay {*}$ports] "\t"]
  }
}
"""


def port_matches(pattern, name):
    """SDC patterns take * and ? as wildcards, and a bus index's brackets literally."""
    escaped = re.sub(r"([\[\]])", r"[\1]", pattern)
    return fnmatch.fnmatchcase(name, escaped)


def read_constraints(sdc):
    sdc = Path(sdc)
    if not sdc.is_file():
        raise FlowError(f"constraints file {sdc} is missing")
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise FlowError("tclsh is needed to read the constraints and is not on PATH")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as recorder:
        recorder.write(SDC_RECORDER)
    try:
        result = subprocess.run([tclsh, recorder.name, str(sdc)], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(recorder.name)
    if result.returncode != 0:
        raise FlowError(f"constraints file {sdc} does not evaluate: {result.stderr.strip()}")
    clocks, delays = {}, []
    for line in result.stdout.splitlines():
        fields = line.split("\t")
        if fields[0] == "clock":
            clocks[fields[1]] = fields[2:]
        elif fields[0] == "delay" and len(fields) >= 6:
            try:
                value = float(fields[4])
            except ValueError:
                raise FlowError(f"input delay '{fields[4]}' on {' '.join(fields[5:])} is not a number") from None
            delays.append({"clock": fields[1], "max": fields[2] == "1", "min": fields[3] == "1",
                           "delay": value, "ports": fields[5:]})
        else:
            raise FlowError(f"unreadable line from the constraints: {line!r}")
    return clocks, delays


def latch_input_delays(sdc):
    """Every latch input bit's -max and -min input delay against its slice's ck[k]; FlowError if one is missing."""
    clocks, delays = read_constraints(sdc)
    found, missing = {}, []
    for k in range(SLICES):
        sampling = [name for name, ports in clocks.items()
                    if any(port_matches(pattern, f"ck[{k}]") for pattern in ports)]
        for bit in range(LATCH_BITS):
            port = f"d{k}[{bit}]"
            window = {}
            for entry in delays:
                if entry["clock"] in sampling and any(port_matches(p, port) for p in entry["ports"]):
                    for side in ("max", "min"):
                        if entry[side]:
                            window[side] = entry["delay"]
            for side in ("max", "min"):
                if side not in window:
                    missing.append(f"{port} -{side}")
            found[port] = window
    if missing:
        raise FlowError("latch inputs without an input delay against their sampling clock: " + ", ".join(missing))
    return found


# FLOW
def run_flow(cores, resume):
    pdk = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk or not flow_home:
        raise FlowError("PDK_ROOT and FLOW_HOME must be set")

    # The flow's make follows the RTL but not the hooks or the constraints,
    # so a run starts from an empty folder unless told to resume.
    if not resume:
        shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    if subprocess.run(make + ["finish"], cwd=WORK, env=environment).returncode != 0:
        raise FlowError(f"the flow stopped; its logs are in {LOGS}")

    # One corner a session, because a generated clock's latency mixes corners
    # when both are loaded together.
    for corner, lib in CORNER_LIBS.items():
        report = REPORTS / f"figrix_{corner}.rpt"
        report.unlink(missing_ok=True)
        environment.update(FIGRIX_ODB=str(RESULTS / "6_final.odb"),
                           FIGRIX_RCX_RULES=str(Path(flow_home) / "platforms" / "sky130hd" / "rcx_patterns.rules"),
                           FIGRIX_LIB=str(Path(pdk) / LIB_DIR / lib), FIGRIX_SDC=str(CONSTRAINTS),
                           FIGRIX_CORNER=corner)
        with open(report, "w") as out:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_REPORT)],
                                    cwd=WORK, env=environment, stdout=out, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise FlowError(f"the {corner} timing report failed, see {report}")


def main():
    parser = argparse.ArgumentParser(description="rx_logic through the kit's OpenROAD flow")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", os.cpu_count() or 1)))
    parser.add_argument("--check-only", action="store_true", help="check the constraints and stop")
    parser.add_argument("--resume", action="store_true", help="keep what an earlier run left in build/flow")
    args = parser.parse_args()
    try:
        windows = latch_input_delays(CONSTRAINTS)
        print(f"latch inputs: {len(windows)} bits with -max and -min input delays")
        if not args.check_only:
            run_flow(args.cores, args.resume)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
