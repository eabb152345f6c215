"""Plot the model's miss delay against position"""
import argparse
import csv
import math
import sys
from pathlib import Path

from tools.plotting import pyplot, run_command, save_png


class PlotError(Exception):
    pass


def read_delays(path):
    """Return {seed: [(position, delay_ns)]} of the MARGIN-low rows of a model_delay.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"seed", "position", "margin", "delay_ns"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise PlotError(f"{path} lacks the columns {', '.join(sorted(needed))}")
        for number, row in enumerate(reader, start=2):
            try:
                seed, position, margin = int(row["seed"]), int(row["position"]), int(row["margin"])
                delay = float(row["delay_ns"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: garbled row") from None
            if not math.isfinite(delay) or delay <= 0:
                raise PlotError(f"{path}:{number}: delay {delay} ns")
            if margin == 0:
                rows.setdefault(seed, []).append((position, delay))
    if not rows:
        raise PlotError(f"{path} holds no MARGIN-low delay")
    return {seed: sorted(points) for seed, points in rows.items()}


def plot(delays, output, title):
    figure, axes = pyplot(PlotError).subplots(figsize=(5, 3.2), dpi=120)
    for seed, points in sorted(delays.items()):
        positions = [position for position, _ in points]
        values = [delay for _, delay in points]
        if seed == 0:
            axes.plot(positions, values, color="black", linewidth=1.5, label="nominal", zorder=3)
        else:
            axes.plot(positions, values, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.set_xlabel("miss position (bit 0 next to the sense)")
    axes.set_ylabel("CLK to MISS (ns)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="best", fontsize=8)
    axes.grid(alpha=0.3)
    save_png(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="model_delay.csv of one corner")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="model miss delay over mismatch seeds")
    args = parser.parse_args(argv)

    def draw():
        delays = read_delays(args.csv)
        print(f"plotting {len(delays)} rows from {args.csv}")
        plot(delays, args.png, args.title)
        return f"wrote {args.png}"

    return run_command("model.plot", draw, PlotError)


if __name__ == "__main__":
    sys.exit(main())
