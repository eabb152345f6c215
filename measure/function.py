"""Wrong MISS results of a clocked bench

Every sampled cycle compares the latched MISS with the expected result, and
every cycle checks that MISS stayed below a tenth of VDD in precharge.
"""
import argparse
import os
import sys
from dataclasses import dataclass

from measure.log import LogError, read_measures, run_log

LOW_SHARE = 0.1


@dataclass
class Expectation:
    cycle: int
    expect: str
    note: str


def read_expected(text):
    expected = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(maxsplit=2)
        if len(fields) < 2 or fields[1] not in ("0", "1", "-") or not fields[0].isdigit():
            raise ValueError(f"expected file line {number} is not 'cycle 0|1|- note': {line!r}")
        expected.append(Expectation(int(fields[0]), fields[1], fields[2] if len(fields) > 2 else ""))
    if not expected:
        raise ValueError("expected file holds no cycle")
    return expected


def count_errors(measures, expected, vdd):
    """Return (errors, misses) where misses lists the failing cycles with a reason."""
    failures = find_failures(measures, expected, vdd)
    return len(failures), [reason for _, reason in failures]


def cycles_to_correct(measures, expected, vdd):
    """Cycles from the first one until every later result is correct: the last failing cycle plus one."""
    failures = find_failures(measures, expected, vdd)
    return max(cycle for cycle, _ in failures) + 1 if failures else 0


def find_failures(measures, expected, vdd):
    """Return (cycle, reason) for every wrong latched result and every MISS left high in precharge."""
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    misses = []
    for item in expected:
        peak = measures.get(f"precharge{item.cycle}")
        latched = measures.get(f"latched{item.cycle}")
        if peak is None or latched is None:
            raise KeyError(f"cycle {item.cycle} has no latched or precharge measure in the log")
        if peak > LOW_SHARE * vdd:
            misses.append((item.cycle, f"cycle {item.cycle} ({item.note}): MISS {peak:.3f} V in precharge"))
        if item.expect == "-":
            continue
        result = "1" if latched > vdd / 2 else "0"
        if result != item.expect:
            misses.append((item.cycle, f"cycle {item.cycle} ({item.note}): latched {result}, expected {item.expect}"))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("expected", help="expected MISS file from tools/gen_stimulus.py")
    parser.add_argument("--figure", default="errors")
    parser.add_argument("--settle", metavar="FIGURE",
                        help="also print the cycles until every later result is correct")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(args.expected) as handle:
            expected = read_expected(handle.read())
        measures = read_measures(run_log())
        errors, misses = count_errors(measures, expected, vdd)
        settle = cycles_to_correct(measures, expected, vdd)
    except (LogError, KeyError, ValueError, OSError) as problem:
        print(f"measure.function: {problem}", file=sys.stderr)
        return 1
    print(f"checked {len(expected)} cycles at {vdd} V")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"{args.figure} = {errors}")
    if args.settle:
        print(f"{args.settle} = {settle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
