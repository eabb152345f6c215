"""Characterise the row model at one corner"""
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from model import blocks, fit

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "mudtagmatch_model.sv"
BENCH = ROOT / "model" / "mudtagmatch_model_tb.sv"
SEEDS = 16
MISMATCH_SAMPLES = 8
EDGE_NS = 2.5
EVALUATION_NS = 1.9
RESULT = re.compile(r"^(match|miss|margin) (\d+) (\d+) (none|[-+0-9.eE]+)$")


class CharacteriseError(Exception):
    pass


def progress(message):
    print(f"[model] {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise CharacteriseError(f"{name} names no file: {os.environ[name]}")
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "folder": folder,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }


def timed(label, action):
    start = time.monotonic()
    result = action()
    progress(f"{label} done in {time.monotonic() - start:.1f} s")
    return result


def characterise_blocks(env):
    """Run the block decks and return the fitted model parameters."""
    header, netlist, vdd, folder = env["header"], env["netlist"], env["vdd"], env["folder"]

    # run the sense operating points and the loop's DC transfer
    dc = timed("sense_dc", lambda: blocks.run(
        blocks.sense_dc(header, netlist, ROOT, vdd), "sense_dc", folder,
        ["reference_ua", "threshold_v", "leak_ua", "branch_dc_ua", "gate_branch_v", "foot_branch_v",
         "mirrored_ua"]))
    transfer = blocks.read_table(folder / "sense_transfer.txt", ["i-sweep", "v(xsense.g)"])
    transfer_ua = [current * 1e6 + dc["leak_ua"] for current in transfer["i-sweep"]]

    # measure node capacitances and the MISS gate's transfer
    ac = timed("sense_ac", lambda: blocks.run(
        blocks.sense_ac(header, netlist, ROOT, vdd, dc["gate_branch_v"], dc["foot_branch_v"]),
        "sense_ac", folder, ["x_cap_ff", "gate_cap_ff", "foot_cap_ff", "clock_pin_ff", "clockb_pin_ff"]))
    miss = blocks.read_table(folder / "miss_transfer.txt", ["v-sweep", "v(miss)"])
    dc["switch_v"] = fit.crossing(miss["v-sweep"], miss["v(miss)"], vdd / 2, rising=False)

    # time the clock and search drivers into their loads
    drivers = timed("drivers", lambda: blocks.run(
        blocks.drivers(header, netlist, ROOT, vdd, ac["clock_pin_ff"], ac["clockb_pin_ff"]),
        "drivers", folder, ["clock_ns", "clockb_ns", "search_ns", "clock_edge_ns", "clockb_edge_ns",
                            "search_edge_ns"]))

    # follow the sense loop after the edge, its input current read through G's DC transfer
    loop = timed("loop", lambda: blocks.run(
        blocks.loop(header, netlist, ROOT, vdd, drivers, edge_ns=EDGE_NS), "loop", folder,
        ["preset_ns", "loop_miss_ns"]))
    waves = blocks.read_table(folder / "loop_waves.txt", ["time", "v(xsense.g)"])
    times = [value * 1e9 - EDGE_NS for value in waves["time"]]
    gate = waves["v(xsense.g)"]
    input_ua = fit.mirror_current(gate, transfer["v(xsense.g)"], transfer_ua)

    # The input works at the loop threshold across it, the output saturated behind its cascode,
    # so the output at the design ratio is read from the input device's own saturated curve.
    timed("mirror device", lambda: blocks.run(
        blocks.mirror_device(header, ROOT, vdd), "mirror_device", folder, []))
    curve = blocks.read_table(folder / "mirror_device.txt", ["v-sweep", "i(vdrain)"])
    curve_ua = [-current * 1e6 for current in curve["i(vdrain)"]]
    output_ua = [fit.MIRROR_RATIO * fit.interpolate(curve["v-sweep"], curve_ua, max(level, 0.0))
                 for level in gate]
    settled_in = max(current for time, current in zip(times, input_ua) if 0 <= time <= EVALUATION_NS)
    settled_out, ramp_start, ramp = fit.fit_ramp(times, output_ua, EVALUATION_NS)
    loop.update({
        "search_ns": drivers["search_ns"],
        "settled_ua": settled_in,
        "output_ua": settled_out,
        "ramp_start_ns": ramp_start,
        "ramp_ns": ramp,
        "gate_v": fit.interpolate(times, gate, ramp_start),
    })

    # pull the comparison node with the settled mirror output
    sink_ua = settled_out
    compare = timed("compare", lambda: blocks.run(
        blocks.compare(header, netlist, ROOT, vdd, sink_ua, dc["switch_v"]), "compare", folder,
        ["switch_ns", "miss_gate_ns"]))
    compare["sink_ua"] = sink_ua

    parameters = fit.fit_parameters(dc, ac, drivers, loop, compare, vdd)

    # draw mismatch samples from the kit's mismatch sections
    header_text = Path(header).read_text()
    samples = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        sample_header = env["folder"] / f"header_mismatch_{seed}.spice"
        sample_header.write_text(blocks.mismatch_header(header_text, seed))
        samples.append(timed(f"mismatch sample {seed}", lambda: blocks.run(
            blocks.sense_dc(sample_header, netlist, ROOT, vdd, sweeps=False), f"mismatch_{seed}", folder,
            ["reference_ua", "leak_ua", "branch_dc_ua", "mirrored_ua"])))
    parameters.update(fit.fit_sigmas(samples))

    progress(f"loop block alone raises MISS {loop['loop_miss_ns']:.3f} ns after its clock edge")
    return parameters, {"branch_dc_ua": dc["branch_dc_ua"]}


def run_model(parameters, folder):
    """Sweep every miss position over the fixed seeds in Icarus; return {(seed, position): delay}."""
    build = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL.parent), "-o", str(build),
               f"-Pmudtagmatch_model_tb.SEEDS={SEEDS}"]
    for name, value in sorted(parameters.items()):
        command.append(f"-Pmudtagmatch_model_tb.{name}={value:.9g}")
    command += [str(BENCH), str(MODEL)]
    try:
        subprocess.run(command, check=True, capture_output=True, text=True, timeout=120)
        result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True,
                                timeout=300)
    except FileNotFoundError as error:
        raise CharacteriseError(f"{error.filename} is not installed") from error
    except subprocess.CalledProcessError as error:
        raise CharacteriseError(f"{error.cmd[0]} failed: {error.stderr.strip()}") from error
    (folder / "model_tb.log").write_text(result.stdout)
    return read_sweep(result.stdout, SEEDS)


def read_sweep(text, seeds, bits=blocks.BITS):
    """Delays of the model bench's output; a match that misses or a miss that does not is an error."""
    misses, margins = {}, {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "done":
            finished = True
            continue
        match = RESULT.match(line)
        if not match:
            raise CharacteriseError(f"model bench: unexpected line {line!r}")
        kind, seed, position, value = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
        if kind == "match":
            if value != "none":
                raise CharacteriseError(f"model row {seed} missed in a full match")
            continue
        if value == "none":
            raise CharacteriseError(f"model row {seed} did not miss at position {position}")
        (misses if kind == "miss" else margins)[(seed, position)] = float(value)
    if not finished:
        raise CharacteriseError("model bench stopped before its end")
    expected = {(seed, position) for seed in range(seeds + 1) for position in range(bits)}
    if set(misses) != expected:
        raise CharacteriseError(f"model bench reported {len(misses)} of {len(expected)} miss delays")
    if len(margins) != seeds + 1:
        raise CharacteriseError("model bench reported no MARGIN delay for every row")
    return misses, margins


def row_delay(env):
    """Far-end miss delay of the whole row on transistors, the later of its two searches, in ns.

    None when either search's MISS never rises in its cycle."""
    blocks.run(blocks.row(env["header"], env["netlist"], ROOT), "row", env["folder"], [], timeout_s=1800)
    waves = blocks.read_table(env["folder"] / "row_waves.txt", ["time", "v(clk)", "v(miss)"])
    delays = []
    for after_ns in blocks.ROW_SEARCHES_NS:
        delay = fit.search_delay(waves["time"], waves["v(clk)"], waves["v(miss)"], env["vdd"] / 2,
                                 after_ns * 1e-9)
        if delay is None:
            progress(f"row: MISS does not rise in the search after {after_ns} ns, so the miss is never "
                     "reported and the model's error is taken as 100 %")
            return None
        delays.append(delay * 1e9)
    progress("row: far-end miss delays " + ", ".join(f"{delay:.4f}" for delay in delays) + " ns")
    return max(delays)


def write_csv(path, misses, margins):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "position", "margin", "delay_ns"])
        for (seed, position), delay in sorted(misses.items()):
            writer.writerow([seed, position, 0, f"{delay:.4f}"])
        for (seed, position), delay in sorted(margins.items()):
            writer.writerow([seed, position, 1, f"{delay:.4f}"])


def main():
    start = time.monotonic()
    try:
        env = environment()
        progress(f"corner {env['corner']}, {env['vdd']} V, in {env['folder']}")
        parameters, blockfigures = characterise_blocks(env)
        for name, value in sorted(parameters.items()):
            progress(f"parameter {name} {value:.5g}")

        misses, margins = timed("model sweep", lambda: run_model(parameters, env["folder"]))
        expected = fit.model_delay_ns(parameters, position=blocks.FAR)
        if abs(misses[(0, blocks.FAR)] - expected) > 0.002 + 0.005 * expected:
            raise CharacteriseError(f"the model bench gives {misses[(0, blocks.FAR)]:.4f} ns at the far end, "
                                    f"the fitted sum {expected:.4f} ns")
        write_csv(env["folder"] / "model_delay.csv", misses, margins)

        transistor_ns = timed("row", lambda: row_delay(env))
        figures = fit.summarise(misses, transistor_ns)
    except (CharacteriseError, blocks.SpiceError, fit.FitError, OSError, ValueError) as error:
        print(f"[model] error: {error}", file=sys.stderr)
        return 1

    # print the figures for the datasheet
    figures["far_margin_delay_ns"] = margins[(0, blocks.FAR)]
    figures["branch_ua"] = parameters["I_BRANCH_UA"]
    figures["branch_dc_ua"] = blockfigures["branch_dc_ua"]
    figures["reference_ua"] = parameters["I_REF_UA"]
    figures["leak_na"] = parameters["I_LEAK_UA"] * 1e3
    figures["branch_over_ref"] = parameters["I_BRANCH_UA"] / parameters["I_REF_UA"]
    figures["ref_over_leak"] = parameters["I_REF_UA"] / parameters["I_LEAK_UA"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    progress(f"corner {env['corner']} done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
