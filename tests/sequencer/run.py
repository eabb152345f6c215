#!/usr/bin/env python3
"""Sequencer testbench runner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "sequencer" / "mudtagmatch_sequencer_tb.sv"
FIGURES = {
    "failures": re.compile(r"^total failed checks: (\d+)$"),
    "reset_unknowns": re.compile(r"^total unknown output bits: (\d+)$"),
}


def stop(message):
    print(f"sequencer bench: {message}", flush=True)
    sys.exit(1)


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        stop("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            stop(f"kit cell model {path} is missing")
    return cells


def work_folder(requested):
    if requested:
        folder = Path(requested).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="sequencer_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(sources, folder):
    image = folder / "sequencer_tb.vvp"
    log = folder / "compile.log"
    command = ["iverilog", "-g2012", "-s", "mudtagmatch_sequencer_tb", "-o", str(image)]
    command += [str(path) for path in sources]
    print("compiling: " + " ".join(command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    # The kit's specify blocks give one 'sorry' note per edge path, which Icarus
    # skips without timing checks, so only the other lines are shown.
    lines = [line for line in log.read_text().splitlines() if "sorry: ifnone" not in line]
    for line in lines:
        print("  " + line, flush=True)
    if result.returncode != 0 or not image.is_file():
        stop(f"compile failed (exit {result.returncode}), log in {log}")
    return image


def run_bench(image, folder):
    print(f"simulating: vvp -n {image}", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = []
    for line in process.stdout:
        line = line.rstrip("\n")
        output.append(line)
        print("  " + line, flush=True)
    process.wait()
    (folder / "simulation.log").write_text("\n".join(output) + "\n")
    if process.returncode != 0:
        stop(f"simulation failed (exit {process.returncode})")
    return output


def read_figures(output):
    if "bench complete" not in output:
        stop("the testbench did not reach its end")
    figures = {}
    for name, pattern in FIGURES.items():
        values = [int(match.group(1)) for match in map(pattern.match, output) if match]
        if len(values) != 1:
            stop(f"expected one '{pattern.pattern}' line, found {len(values)}")
        figures[name] = values[0]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(ROOT / "model" / "mudtagmatch_model.sv"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "mudtagmatch_sequencer.sv"))
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else a new one)")
    arguments = parser.parse_args()

    # check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not installed")
    sources = [BENCH, Path(arguments.rtl), Path(arguments.model)]
    for path in sources:
        if not path.is_file():
            stop(f"{path} is missing")
    sources += kit_cells()

    # build and run
    folder = work_folder(arguments.work)
    print(f"run folder: {folder}", flush=True)
    image = compile_bench(sources, folder)
    figures = read_figures(run_bench(image, folder))

    # report the figures
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
