#!/usr/bin/env python3
"""Sequencer testbench runner."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from flow.folders import FolderError, kit_files, work_folder  # noqa: E402

BENCH = ROOT / "tests" / "sequencer" / "mudtagmatch_sequencer_tb.sv"
FIGURES = {
    "failures": re.compile(r"^total failed checks: (\d+)$"),
    "reset_unknowns": re.compile(r"^total unknown output bits: (\d+)$"),
}


def stop(message):
    print(f"sequencer bench: {message}", flush=True)
    sys.exit(1)


def compile_bench(sources, folder, includes):
    image = folder / "sequencer_tb.vvp"
    log = folder / "compile.log"
    command = ["iverilog", "-g2012", "-s", "mudtagmatch_sequencer_tb", "-o", str(image)]
    command += [f"-I{path}" for path in includes]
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
    try:
        sources += kit_files("verilog", "sg13g2_stdcell.v", "sg13g2_udp.v")
        folder = work_folder(arguments.work, "sequencer_bench_")
    except FolderError as error:
        stop(str(error))

    # build and run
    print(f"run folder: {folder}", flush=True)
    image = compile_bench(sources, folder, [Path(arguments.model).parent])
    figures = read_figures(run_bench(image, folder))

    # report the figures
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
