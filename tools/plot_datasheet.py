#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.plot import PlotError, read_delays  # noqa: E402
from tools.plotting import pyplot, save_png  # noqa: E402

DEFAULT_RUN = ROOT / "build/signoff/mudtagmatch"
DEFAULT_WAVES = ROOT / "build/datasheet/miss_delay_ss_hot/miss_delay_waves.txt"

WAVE_NODES = ("v(clk)", "v(miss)", "v(xdut.foot)", "v(xdut.xsense.x)", "v(xdut.xsense.g)")
POWER_BLOCKS = ("search_mw", "sense_mw", "clock_mw", "write_mw", "row_mw")
RATIOS = ("branch_over_ref", "ref_over_leak")
RATIO_CORNERS = {"branch_over_ref": "ss_hot", "ref_over_leak": "ff_hot"}
RATIO_LIMIT = 2.0
MISS_DELAY_LIMIT_NS = 1.2
POWER_LIMIT_MW = 0.4
DELAY_AGREEMENT_NS = 0.02
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)"
SOURCE_MARK = "* copied from "


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"plot_datasheet: {text}", flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_figures(path, names):
    """Return name -> value of the 'name = number' lines of a log; every name must be there once."""
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.M | re.I)
        if not found:
            raise DatasheetError(f"{path}: no line '{name} = ...'")
        values = set()
        for word in found:
            try:
                value = float(word)
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {word} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {name} = {word} is not finite")
            values.add(value)
        if len(values) > 1:
            raise DatasheetError(f"{path}: {name} is printed with {len(values)} different values")
        figures[name] = values.pop()
    return figures


def describe_netlist(run):
    """Say whether the run simulated the sense extracted or from its schematic."""
    extracted = Path(run) / "netlists" / "sense.spice"
    schematic = Path(run) / "netlists" / "sense.schematic.spice"
    if extracted.is_file() and "extracted" in read_text(extracted).splitlines()[0].lower():
        return "sense extracted, rest of the row schematic"
    if schematic.is_file():
        return "schematic"
    raise DatasheetError(f"{run}/netlists holds no sense netlist, so its source is unknown")


# Name of the run printed on each plot, such as "CI run of 1a2b3c4"; without
# it the run folder's path is printed
RUN_NAME = None


def shown(path):
    """Path as printed on a plot, from the project root where it lies below it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def source_line(run, bench, corner):
    return f"{RUN_NAME or shown(run)}, {bench} bench, {corner}, {describe_netlist(run)}"


# power by block

def read_power(run):
    path = Path(run) / "spec" / "power" / "tt" / "run.log"
    figures = read_figures(path, POWER_BLOCKS + ("power_mw",))
    total = sum(figures[name] for name in POWER_BLOCKS)
    if abs(total - figures["power_mw"]) > 1e-3 * abs(figures["power_mw"]) + 1e-5:
        raise DatasheetError(f"{path}: the blocks add up to {total:.6g} mW, "
                             f"not the power_mw of {figures['power_mw']:.6g} mW")
    return figures


# discrimination over samples

def read_discrimination(run):
    """Return {ratio: {corner: [value of sample 1, 2, ...]}} from the per-sample logs."""
    folder = Path(run) / "spec" / "discrimination"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    samples = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match:
            samples.setdefault(match.group(1), {})[int(match.group(2))] = entry

    ratios = {ratio: {} for ratio in RATIOS}
    for corner, numbered in sorted(samples.items()):
        numbers = sorted(numbered)
        if numbers != list(range(1, len(numbers) + 1)):
            raise DatasheetError(f"{folder}: the samples of {corner} are not numbered 1 to {len(numbers)}")
        for number in numbers:
            figures = read_figures(numbered[number] / "run.log", RATIOS)
            for ratio in RATIOS:
                ratios[ratio].setdefault(corner, []).append(figures[ratio])

    for ratio, corner in RATIO_CORNERS.items():
        if len(ratios[ratio].get(corner, [])) < 2:
            raise DatasheetError(f"{folder}: {ratio} needs at least two samples at {corner}")
    return ratios


def mean_less_three_sigma(values):
    if len(values) < 2:
        raise DatasheetError("a sigma needs at least two samples")
    return statistics.mean(values) - 3 * statistics.stdev(values)


def worst_sample(values):
    """Return (sample number, value) of the smallest ratio."""
    if not values:
        raise DatasheetError("no samples")
    index = min(range(len(values)), key=values.__getitem__)
    return index + 1, values[index]


# waveforms of the far-end miss

def read_waves(path):
    """Return {vector: [values]} from an ngspice wrdata file with one time column and names."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise DatasheetError(f"{path}: the first line does not name time and the vectors")
    missing = [node for node in WAVE_NODES if node not in header]
    if missing:
        raise DatasheetError(f"{path}: no column for {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    times = columns["time"]
    if len(times) < 10:
        raise DatasheetError(f"{path} holds only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return columns


def crossings(times, values, level, rising):
    """Times where the trace crosses level in one direction, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def miss_delays(waves):
    """Return [(CLK rise, CLK to MISS at 50 %)] of every cycle whose MISS rises in its high phase."""
    times, clock, miss = waves["time"], waves["v(clk)"], waves["v(miss)"]
    half = max(clock) / 2
    rises = crossings(times, clock, half, rising=True)
    falls = crossings(times, clock, half, rising=False)
    miss_rises = crossings(times, miss, half, rising=True)
    delays = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), times[-1])
        inside = [time for time in miss_rises if rise < time <= fall]
        if inside:
            delays.append((rise, inside[0] - rise))
    return delays


def worst_delay(delays):
    if not delays:
        raise DatasheetError("MISS never rises in a high phase of the waveforms")
    return max(delays, key=lambda delay: delay[1])


def waves_source(waves_path):
    """Return the run deck that the waveform deck was copied from."""
    for path in sorted(Path(waves_path).parent.glob("*.sp")):
        for line in read_text(path).splitlines()[:3]:
            if line.startswith(SOURCE_MARK):
                return Path(line[len(SOURCE_MARK):].strip())
    raise DatasheetError(f"no deck beside {waves_path} says which run it was copied from")


# model miss delay

def read_model_delays(path):
    """Return {seed: [(position, delay_ns)]} of the MARGIN-low rows of the model's CSV."""
    try:
        return read_delays(path)
    except PlotError as error:
        raise DatasheetError(str(error)) from None


def worst_model_delay(delays):
    """Return (seed, position, delay) of the longest delay."""
    return max(((seed, position, delay) for seed, points in delays.items() for position, delay in points),
               key=lambda item: item[2])


# plotting

def save(figure, path, source):
    save_png(figure, path, source, dpi=100)
    progress(f"wrote {path} ({Path(path).stat().st_size / 1000:.0f} kB)")


def plot_waves(waves, path, source):
    plot = pyplot(DatasheetError)
    rise, delay = worst_delay(miss_delays(waves))
    start, stop = rise - 0.3e-9, rise + 2.4e-9
    chosen = [index for index, time in enumerate(waves["time"]) if start <= time <= stop]
    time_ns = [(waves["time"][index] - rise) * 1e9 for index in chosen]

    def trace(name):
        return [waves[name][index] for index in chosen]

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time_ns, trace("v(clk)"), color="gray", label="CLK")
    upper.plot(time_ns, trace("v(xdut.xsense.x)"), color="tab:orange", label="X")
    upper.plot(time_ns, trace("v(miss)"), color="black", label="MISS")
    upper.axvline(MISS_DELAY_LIMIT_NS, color="tab:red", linestyle="--", linewidth=0.8)
    upper.axvline(delay * 1e9, color="black", linestyle=":", linewidth=0.8)
    upper.set_ylabel("V")
    upper.set_title(f"far-end miss: CLK to MISS {delay * 1e9:.3f} ns "
                    f"(the specification's {MISS_DELAY_LIMIT_NS} ns dashed)", fontsize=9)
    falls = crossings(waves["time"], waves["v(clk)"], max(waves["v(clk)"]) / 2, rising=False)
    sample = next((time for time in falls if time > rise), None)
    if sample is not None:
        upper.annotate("latch samples", ((sample - rise) * 1e9, 0.5 * max(waves["v(clk)"])),
                       xytext=(-70, 0), textcoords="offset points", fontsize=7,
                       arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    upper.legend(loc="center left", fontsize=7)
    upper.grid(alpha=0.3)

    lower.plot(time_ns, trace("v(xdut.foot)"), color="tab:blue", label="FOOT")
    lower.plot(time_ns, trace("v(xdut.xsense.g)"), color="tab:green", label="G")
    lower.set_xlabel("time after CLK rises through 50 % (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="upper right", fontsize=7)
    lower.grid(alpha=0.3)
    save(figure, path, source)
    return delay


def plot_model(delays, path, source):
    plot = pyplot(DatasheetError)
    by_position = {}
    for seed, points in delays.items():
        for position, delay in points:
            by_position.setdefault(position, []).append(delay)
    positions = sorted(by_position)
    low = [min(by_position[position]) for position in positions]
    high = [max(by_position[position]) for position in positions]

    # Draw the seeds as one band, because 17 overlaid traces make a large PNG.
    figure, axes = plot.subplots(figsize=(6, 3.4))
    axes.fill_between(positions, low, high, color="tab:blue", alpha=0.25, linewidth=0,
                      label=f"lowest to highest of {len(delays)} seeds")
    if 0 in delays:
        axes.plot([position for position, _ in delays[0]], [delay for _, delay in delays[0]],
                  color="black", linewidth=1.2, label="nominal (seed 0)")
    axes.axhline(MISS_DELAY_LIMIT_NS, color="tab:red", linestyle="--", linewidth=0.8,
                 label="the specification's limit")
    axes.set_xlabel("miss position (bit 0 next to the sense)")
    axes.set_ylabel("CLK to MISS (ns)")
    axes.set_title("model miss delay against miss position", fontsize=9)
    axes.legend(loc="best", fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def plot_discrimination(ratios, path, source):
    plot = pyplot(DatasheetError)
    from matplotlib.ticker import ScalarFormatter

    figure, panels = plot.subplots(1, 2, figsize=(6.4, 3.4))
    for axes, ratio in zip(panels, RATIOS):
        corners = sorted(ratios[ratio])
        for position, corner in enumerate(corners):
            values = ratios[ratio][corner]
            binding = corner == RATIO_CORNERS[ratio]
            spread = [position + 0.3 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
            axes.scatter(spread, values, s=8, color="tab:blue" if binding else "silver", zorder=3)
            axes.hlines(mean_less_three_sigma(values), position - 0.25, position + 0.25, color="black",
                        linewidth=1.2, label="mean less 3 sigma" if position == 0 else None)
        axes.axhline(RATIO_LIMIT, color="tab:red", linestyle="--", linewidth=0.8,
                     label="the specification's limit")
        axes.set_xticks(range(len(corners)))
        axes.set_xticklabels(corners, fontsize=7)
        axes.set_yscale("log")
        axes.yaxis.set_major_formatter(ScalarFormatter())
        low, high = axes.get_ylim()
        if high / low < 30:
            axes.yaxis.set_minor_formatter(ScalarFormatter())
        axes.tick_params(axis="y", which="both", labelsize=6)
        axes.set_title(f"{ratio}, held at {RATIO_CORNERS[ratio]}", fontsize=9)
        axes.grid(alpha=0.3, which="both")
    panels[0].legend(loc="lower left", fontsize=6)
    panels[0].set_ylabel("ratio, one point a sample", fontsize=8)
    save(figure, path, source)


def plot_power(figures, path, source):
    plot = pyplot(DatasheetError)
    figure, axes = plot.subplots(figsize=(5.2, 3.2))
    names = [name[:-3] for name in POWER_BLOCKS]
    values = [figures[name] for name in POWER_BLOCKS]
    bars = axes.bar(names, values, color="tab:blue")
    for bar, value in zip(bars, values):
        label = f"{value:.3f}" if abs(value) >= 5e-4 else f"{value:.1e}"
        axes.annotate(label, (bar.get_x() + bar.get_width() / 2, max(value, 0)),
                      ha="center", va="bottom", fontsize=7)
    axes.axhline(POWER_LIMIT_MW, color="tab:red", linestyle="--", linewidth=0.8,
                 label="the specification's limit on the total")
    axes.set_ylabel("mW")
    axes.set_title(f"power by block at tt, {figures['power_mw']:.3f} mW in all", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(figure, path, source)


# steps

def waves_step(run, waves_path, out):
    waves = read_waves(waves_path)
    deck = waves_source(waves_path)
    expected = Path(run) / "spec" / "miss_delay" / "ss_hot" / "run.sp"
    if deck.resolve() != expected.resolve():
        raise DatasheetError(f"{waves_path} comes from {deck}, not from {expected}")
    figure = read_figures(expected.parent / "run.log", ["delay_ns"])["delay_ns"]
    delay = worst_delay(miss_delays(waves))[1] * 1e9
    progress(f"waveforms: worst CLK to MISS {delay:.4f} ns, the run's miss_delay bench {figure:.4f} ns")
    if abs(delay - figure) > DELAY_AGREEMENT_NS:
        raise DatasheetError(f"{waves_path} gives {delay:.4f} ns, the run's bench {figure:.4f} ns")
    source = f"waveforms: copy of {source_line(run, 'miss_delay', 'ss_hot')}, rerun with wrdata"
    plot_waves(waves, out / "datasheet_miss_waves.png", source)


def model_step(csv_path, corner, out):
    delays = read_model_delays(csv_path)
    seed, position, delay = worst_model_delay(delays)
    progress(f"model: {len(delays)} seeds, longest {delay:.4f} ns at bit {position}, seed {seed}")
    name = f"{RUN_NAME}, model bench" if RUN_NAME else shown(csv_path)
    plot_model(delays, out / "datasheet_model_delay.png", f"real-number model: {name}, {corner}")


def discrimination_step(run, out):
    ratios = read_discrimination(run)
    for ratio, corner in RATIO_CORNERS.items():
        values = ratios[ratio][corner]
        number, value = worst_sample(values)
        progress(f"{ratio} at {corner}: mean less 3 sigma {mean_less_three_sigma(values):.3f} "
                 f"over {len(values)} samples, lowest {value:.3f} (sample {number})")
    plot_discrimination(ratios, out / "datasheet_discrimination.png",
                        source_line(run, "discrimination", "30 samples at each corner"))


def power_step(run, out):
    figures = read_power(run)
    progress("power at tt: " + ", ".join(f"{name} {figures[name]:.4f}" for name in POWER_BLOCKS + ("power_mw",)))
    plot_power(figures, out / "datasheet_power.png", source_line(run, "power", "tt"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN, help="sign-off run folder")
    parser.add_argument("--waves", type=Path, default=DEFAULT_WAVES, help="wrdata file of the miss delay deck")
    parser.add_argument("--model-csv", type=Path, help="model delay CSV (default: the run's model bench)")
    parser.add_argument("--model-corner", default="ss_hot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run-name", help="name of the run printed on the plots instead of its folder")
    args = parser.parse_args(argv)
    global RUN_NAME
    RUN_NAME = args.run_name

    if not args.run.is_dir():
        print(f"plot_datasheet: error: run folder {args.run} is missing", file=sys.stderr)
        return 1
    model_csv = args.model_csv or args.run / "spec" / "model" / args.model_corner / "model_delay.csv"
    args.out.mkdir(parents=True, exist_ok=True)
    progress(f"reading {args.run}")

    # Draw every plot that its inputs allow, then fail on any that could not be drawn.
    steps = [
        ("miss waveforms", lambda: waves_step(args.run, args.waves, args.out)),
        ("model delay", lambda: model_step(model_csv, args.model_corner, args.out)),
        ("discrimination", lambda: discrimination_step(args.run, args.out)),
        ("power", lambda: power_step(args.run, args.out)),
    ]
    failed = []
    for name, step in steps:
        try:
            step()
        except (DatasheetError, OSError) as error:
            print(f"plot_datasheet: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} of {len(steps)} plots not drawn: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    progress(f"all {len(steps)} plots drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
