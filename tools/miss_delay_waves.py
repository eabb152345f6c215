#!/usr/bin/env python3
"""Miss delay waveform deck"""

import argparse
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.plotting import run_command  # noqa: E402

NODES = ("v(CLK)", "v(MISS)", "v(xdut.foot)", "v(xdut.xsense.x)", "v(xdut.xsense.g)")
WAVES = "miss_delay_waves.txt"
DECK = "miss_delay_waves.sp"
SOURCE_MARK = "* copied from "


class DeckError(Exception):
    pass


def control_block(nodes=NODES, waves=WAVES):
    names = " ".join(nodes)
    return [
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {names}",
        "run",
        f"wrdata {waves} {names}",
        "quit",
        ".endc",
    ]


def waves_deck(text, source):
    """Return the deck text with a .control block that dumps the nodes, placed before .end."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{source} has no title line")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise DeckError(f"{source} already has a .control block")
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{source} has no .end line")
    if not any(line.strip().lower().startswith(".tran") for line in lines):
        raise DeckError(f"{source} has no .tran line")

    # Keep the title first, because ngspice reads line one as the title.
    last = ends[-1]
    body = [lines[0], f"{SOURCE_MARK}{source}"] + lines[1:last]
    return "\n".join(body + control_block() + lines[last:]) + "\n"


def spiceinit(text):
    """Return the run's .spiceinit with one ngspice thread."""
    lines = [line for line in text.splitlines() if not line.strip().startswith("set num_threads")]
    return "\n".join(["set num_threads=1"] + lines) + "\n"


def write(run, out, corner):
    bench = run / "spec" / "miss_delay" / corner
    deck, cells, init = bench / "run.sp", bench / "cells.spice", run / "spice" / ".spiceinit"
    for path in (deck, cells, init):
        if not path.is_file():
            raise DeckError(f"{path} is missing")

    # Empty the folder so a failed simulation leaves no old waveforms
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    (out / DECK).write_text(waves_deck(deck.read_text(errors="replace"), deck.resolve()))
    shutil.copyfile(cells, out / "cells.spice")
    (out / ".spiceinit").write_text(spiceinit(init.read_text()))
    return out / DECK


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="sign-off run folder")
    parser.add_argument("out", type=Path, help="folder for the deck and its waveforms")
    parser.add_argument("--corner", default="ss_hot")
    args = parser.parse_args(argv)

    def deck():
        return f"wrote {write(args.run, args.out, args.corner)} from {args.run} at {args.corner}"

    return run_command("miss_delay_waves", deck, (DeckError, OSError))


if __name__ == "__main__":
    sys.exit(main())
