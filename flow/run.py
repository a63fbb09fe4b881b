#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
BUILD = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "rovelle_clkgen" / "base"

# Slow with maximum RC, fast with minimum RC
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
NO_PATH_NS = 1e6

TIMING_TCL = """\
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
"""


class FlowError(Exception):
    pass


# REPORT PARSING
def count_drc(path):
    """Entries of a detailed-routing DRC report, each a 'violation type:' line and its indented details."""
    if not path.is_file():
        raise FlowError(f"missing DRC report {path}")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace() and re.match(r"\s+(srcs:|bbox = )", line)):
            raise FlowError(f"{path}:{number}: unparsed line: {line.strip()}")
    return count


def read_route_log(path):
    """Final DRC count and antenna net count that detailed routing logged."""
    if not path.is_file():
        raise FlowError(f"missing routing log {path}")
    text = path.read_text()
    drc = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    if not drc or not antenna:
        raise FlowError(f"{path}: no final DRC count or antenna check")
    return int(drc[-1]), int(antenna[-1])


def count_violations(reports, logs):
    drc = count_drc(reports / "5_route_drc.rpt")
    logged_drc, antenna = read_route_log(logs / "5_2_route.log")
    if drc != logged_drc:
        raise FlowError(f"DRC report holds {drc} violations, routing log says {logged_drc}")

    antenna_report = reports / "drt_antennas.log"
    if not antenna_report.is_file():
        raise FlowError(f"missing antenna report {antenna_report}")
    if bool(antenna_report.read_text().strip()) != bool(antenna):
        raise FlowError(f"{antenna_report} does not agree with {antenna} antenna net violations in the log")
    return drc, antenna


def read_slacks(text, source):
    """Worst setup and hold slack printed by the timing script."""
    slacks = {}
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^{kind}_slack_ns = (.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"{source}: expected one {kind}_slack_ns line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"{source}: unparsed {kind} slack: {lines[0]}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{source}: no timed {kind} path ({lines[0]})")
        slacks[kind] = value
    return slacks


def worst(slacks_by_corner):
    return {kind: min(slacks[kind] for slacks in slacks_by_corner.values()) for kind in ("setup", "hold")}


# RUNNING
def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode:
        tail = "\n".join(log.read_text().splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")
    return log.read_text()


def make_variable(make, name, env):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=env, cwd=BUILD)
    values = re.findall(rf"^{name}: (.*)$", output.stdout, re.M)
    files = values[0].split() if len(values) == 1 else []
    if output.returncode or len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} does not name one Liberty file: {output.stdout.strip()} {output.stderr.strip()}")
    return files[0]


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])
    logs = Path(os.environ.get("SIGNOFF_DIR") or BUILD)

    # The whole build is redone, so no result of an earlier configuration survives.
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    logs.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}", "NUM_CORES=2"]

    # FLOW
    start = time.monotonic()
    run(make + ["finish"], logs / "flow.log", env, BUILD)
    print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    # VIOLATIONS
    drc, antenna = count_violations(BUILD / "reports" / STAGE, BUILD / "logs" / STAGE)

    # TIMING
    odb = BUILD / "results" / STAGE / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing final design {odb}")
    script = logs / "timing.tcl"
    script.write_text(TIMING_TCL)
    slacks = {}
    for corner, (variable, rc) in CORNERS.items():
        timing_env = dict(env, TIMING_ODB=str(odb), TIMING_SDC=str(SDC),
                          TIMING_LIBERTY=make_variable(make, variable, env),
                          TIMING_RCX_RULES=str(pdk_root / RCX_RULES.format(rc)),
                          TIMING_SPEF=str(BUILD / f"6_final_{corner}.spef"))
        log = logs / f"timing_{corner}.log"
        openroad = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)]
        text = run(openroad, log, timing_env, BUILD)
        slacks[corner] = read_slacks(text, log)
    worst_slacks = worst(slacks)

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst_slacks['setup']:.4f}")
    print(f"hold_slack_ns = {worst_slacks['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    for corner, figures in slacks.items():
        for kind, value in figures.items():
            print(f"{kind}_slack_{corner}_ns = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
