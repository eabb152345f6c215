#!/usr/bin/env python3
"""Sequencer place and route."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from flow.folders import FolderError, kit_files, work_folder  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "mudtagmatch_sequencer"
PLATFORM = "ihp-sg13g2"
ENDPOINT = re.compile(r"^(\S+) .*\s(-?\d+\.\d+) \((?:MET|VIOLATED)\)$")
STEP = re.compile(r"^(Running \S+|Log\s+Elapsed|\S+\s+\d+\s+\d+\s*$|\[(ERROR|CRITICAL)\b)")


def stop(message):
    print(f"sequencer flow: {message}", flush=True)
    sys.exit(1)


def need_file(path):
    if not path.is_file() or path.stat().st_size == 0:
        stop(f"{path} is missing or empty")
    return path


def run_logged(command, log, env, cwd=None):
    print("running: " + " ".join(str(part) for part in command), flush=True)
    print(f"  log: {log}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        lines = []
        for line in process.stdout:
            handle.write(line)
            lines.append(line.rstrip("\n"))
            if STEP.match(line):
                print("  " + line.rstrip(), flush=True)
        process.wait()
    print(f"  finished in {time.monotonic() - start:.0f} s, exit {process.returncode}", flush=True)
    if process.returncode != 0:
        for line in lines[-30:]:
            print("  | " + line, flush=True)
        stop(f"{command[0]} failed (exit {process.returncode})")
    return lines


def read_slacks(lines):
    """Worst setup and hold slack at each corner, over every endpoint."""
    latch_pins = set()
    endpoints = {}
    borrows = {}
    section = None
    for line in lines:
        fields = line.split()
        if fields[:1] == ["latch_pin"]:
            latch_pins.add(fields[1])
        elif fields[:1] == ["scene"]:
            section = ("scene", fields[1], fields[2]) if fields[1] != "end" else None
            if section:
                endpoints[section[1:]] = {}
        elif fields[:1] == ["borrow"]:
            section = ("borrow", fields[1])
            borrows[fields[1]] = {}
        elif section and section[0] == "scene":
            match = ENDPOINT.match(line.strip())
            if match:
                slack = float(match.group(2))
                table = endpoints[section[1:]]
                table[match.group(1)] = min(slack, table.get(match.group(1), slack))
        elif section and section[0] == "borrow":
            if fields[:1] == ["Endpoint:"]:
                instance = fields[1]
                borrows[section[1]][instance] = {}
            elif line.strip().startswith(("max time borrow", "actual time borrow")):
                borrows[section[1]][instance][" ".join(fields[:1])] = float(fields[-1])

    worst = {}
    for corner in ("slow", "fast"):
        for delay in ("max", "min"):
            table = dict(endpoints.get((corner, delay), {}))
            if not table:
                stop(f"final timing printed no {delay} slack at the {corner} corner")
            if delay == "max":
                # A latch that borrows shows zero slack at its input, so its
                # margin is the largest borrow less the borrow that it takes.
                for pin in latch_pins & set(table):
                    borrow = borrows.get(corner, {}).get(pin.rsplit("/", 1)[0], {})
                    if "actual" in borrow:
                        if "max" not in borrow:
                            stop(f"no max time borrow for {pin} at the {corner} corner")
                        table[pin] = borrow["max"] - borrow["actual"]
                        print(f"  {corner} corner: {pin} borrows {borrow['actual']:.4f} ns "
                              f"of {borrow['max']:.4f} ns", flush=True)
            endpoint = min(table, key=table.get)
            worst.setdefault(corner, {})[delay] = table[endpoint]
            worst[corner][delay + "_endpoint"] = endpoint
    return worst


def need_file_or_empty(path):
    if not path.is_file():
        stop(f"{path} is missing")
    return [line for line in path.read_text().splitlines() if line.strip()]


def route_violations(reports, logs):
    # read the router's own count, and the DRC report where it wrote one
    metrics = need_file(logs / "5_2_route.json")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        stop(f"{metrics} has no {key}")
    count = int(data[key])
    report = reports / "5_route_drc.rpt"
    if report.is_file():
        listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
        if listed != count:
            stop(f"{report} lists {listed} violations but the router counted {count}")
    return count


def cell_count(netlist):
    text = netlist.read_text()
    return len(re.findall(r"^\s*(sg13g2_\w+)\s", text, re.M))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder outside the sources (default: $SIGNOFF_DIR/flow, else a new one)")
    parser.add_argument("--out", help="folder that receives the routed netlist and its SPICE subcircuit")
    arguments = parser.parse_args()

    # check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        stop("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not installed")
    try:
        masters = kit_files("cdl", "sg13g2_stdcell.cdl")[0]
        work = work_folder(arguments.work, "sequencer_flow_", "flow")
    except FolderError as error:
        stop(str(error))
    env = dict(os.environ, TMPDIR="/tmp")

    # run the stock flow to the final database
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                "NUM_CORES=2", "finish"], work / "flow.log", env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = need_file(results / "6_final.odb")
    spef = need_file(results / "6_final.spef")
    netlist = need_file(results / "6_final.v")

    # time both corners with the derate
    platform = Path(flow_home) / "platforms" / PLATFORM
    timing_env = dict(env, FINAL_ODB=str(odb), FINAL_SPEF=str(spef), SDC_FILE=str(FLOW / "constraint.sdc"),
                      SLOW_LIB=str(need_file(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")),
                      FAST_LIB=str(need_file(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib")),
                      REPORT_DIR=str(work))
    lines = run_logged(["openroad", "-no_init", "-no_splash", "-exit", FLOW / "final_timing.tcl"],
                       work / "final_timing.log", timing_env, cwd=work)
    slacks = read_slacks(lines)
    for corner in ("slow", "fast"):
        print(f"  {corner} corner: setup slack {slacks[corner]['max']:.4f} ns at "
              f"{slacks[corner]['max_endpoint']}, hold slack {slacks[corner]['min']:.4f} ns at "
              f"{slacks[corner]['min_endpoint']}", flush=True)
    leakage = [line.split()[3] for line in lines if line.startswith("Total") and len(line.split()) >= 5]
    if len(leakage) != 1:
        stop("final timing printed no power total")
    print(f"  leakage from the slow Liberty (1.08 V, 125 C): {float(leakage[0]) * 1e6:.3f} uW", flush=True)
    unchecked = need_file_or_empty(work / "check_setup.rpt")
    print(f"  check_setup: {len(unchecked)} lines in {work / 'check_setup.rpt'}", flush=True)

    # write the SPICE subcircuit
    # The masters are the kit's CDL, whose pin order matches the kit's cell
    # SPICE that the benches include, and not the flow platform's copy.
    spice = work / f"{DESIGN}.spice"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", FLOW / "write_cdl.tcl"], work / "write_cdl.log",
               dict(env, FINAL_ODB=str(odb), CDL_MASTERS=str(masters), CDL_OUT=str(spice)), cwd=work)
    written = sum(1 for line in need_file(spice).read_text().splitlines() if line.startswith("X"))
    if written != cell_count(netlist):
        stop(f"{spice} holds {written} cells, the routed netlist {cell_count(netlist)}")
    if arguments.out:
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        shutil.copy(netlist, out / f"{DESIGN}.v")
        shutil.copy(spice, out / f"{DESIGN}.spice")
        print(f"  copied the routed netlist and its subcircuit to {out}", flush=True)

    # report the figures
    violations = route_violations(reports, logs)
    print(f"  cells in the routed netlist: {cell_count(netlist)}", flush=True)
    print(f"setup_slack_ns = {min(slacks[corner]['max'] for corner in slacks):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner]['min'] for corner in slacks):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
