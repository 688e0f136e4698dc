#!/usr/bin/env python3
"""brz_sequencer through OpenROAD-flow-scripts on sky130hd, placed and routed, with its slack and violations."""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/brz_sequencer/base"
HD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# OpenSTA gives a huge slack where no path is constrained
UNCONSTRAINED_NS = 1e6

REPORT_TCL = """\
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -corner slow -group_path_count 5 -fields {{slew cap}} -digits 3 > {work}/slow_setup.rpt
report_checks -path_delay min -corner fast -group_path_count 5 -fields {{slew cap}} -digits 3 > {work}/fast_hold.rpt

set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE"}} {{
    incr cells
    set area [expr {{$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}}]
  }}
}}

set report [open {work}/slack.rpt w]
puts $report "setup slow [worst_slack -max -corner slow]"
puts $report "hold fast [worst_slack -min -corner fast]"
puts $report "cells $cells"
puts $report "cell_area_um2 $area"
close $report
"""


class FlowError(Exception):
    pass


def read_slack(text):
    """Worst setup slack at the slow corner and worst hold slack at the fast one (ns), and the cells."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and (words[0], words[1]) in (("setup", "slow"), ("hold", "fast")):
            found[words[0]] = words[2]
        elif len(words) == 2 and words[0] in ("cells", "cell_area_um2"):
            found[words[0]] = words[1]
    missing = {"setup", "hold", "cells", "cell_area_um2"} - set(found)
    if missing:
        raise FlowError(f"slack report: no {', '.join(sorted(missing))}")
    try:
        figures = {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise FlowError(f"slack report: {error}") from None
    for check in ("setup", "hold"):
        if not math.isfinite(figures[check]) or abs(figures[check]) >= UNCONSTRAINED_NS:
            raise FlowError(f"slack report: {check} slack {found[check]} means no constrained path")
    if figures["cells"] < 1:
        raise FlowError("slack report: no cells")
    return figures


def read_violations(text):
    """Violations left after the last iteration of the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
        count = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, TypeError, KeyError) as error:
        raise FlowError(f"route metrics: no violation count ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: violation count {count!r} is not a count")
    return count


def run(command, log, environment):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    results = WORK / "results" / STAGES

    # Every figure comes from this run, so nothing of an earlier one is kept.
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "home").mkdir(parents=True)

    # abc hangs on a long TMPDIR, and Yosys keeps a history file under HOME
    environment = dict(os.environ, TMPDIR="/tmp", HOME=str(WORK / "home"),
                       FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root))

    try:
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"], WORK / "flow.log", environment)

        script = WORK / "report.tcl"
        script.write_text(REPORT_TCL.format(
            slow_lib=pdk_root / HD_LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
            fast_lib=pdk_root / HD_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
            results=results, work=WORK))
        run(["openroad", "-no_init", "-exit", str(script)], WORK / "report.log", environment)

        slack = read_slack((WORK / "slack.rpt").read_text())
        violations = read_violations((WORK / "logs" / STAGES / "5_2_route.json").read_text())
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {int(slack['cells'])} cells of {slack['cell_area_um2']:.1f} um2 without taps and fill, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time")
    print(f"setup_slack_ns = {slack['setup']:.3f}")
    print(f"hold_slack_ns = {slack['hold']:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
