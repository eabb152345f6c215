"""Model parameters from the block runs"""
import math
import statistics


class FitError(Exception):
    pass


# design values that no block run measures
MIRROR_RATIO = 8.0
MARGIN_FACTOR = 2.0


def require(figures, names, source):
    """Return the named figures of one block run as floats, or fail."""
    values = {}
    for name in names:
        if name not in figures:
            raise FitError(f"{source}: figure {name} is missing")
        value = float(figures[name])
        if not math.isfinite(value):
            raise FitError(f"{source}: figure {name} is not a number")
        values[name] = value
    return values


def positive(value, name):
    if not value > 0:
        raise FitError(f"{name} must be positive, got {value}")
    return value


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the samples cross `level`, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise FitError("a waveform needs at least two samples of time and value")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    edge = "rise" if rising else "fall"
    raise FitError(f"the waveform does not {edge} through {level}")


def interpolate(xs, ys, x):
    """Linear interpolation in a table sorted by xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("a table needs at least two rows")
    if not xs[0] <= x <= xs[-1]:
        raise FitError(f"{x} lies outside the table ({xs[0]} to {xs[-1]})")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def foot_ns(foot_cap_ff, gate_cap_ff, gate_v, loop_gm_us, current_ua):
    """Loop stage: FOOT integrates the branch current and the amplifier's current into G integrates
    FOOT's rise, so G reaches the mirror's conduction level after the square root below."""
    positive(current_ua, "the branch current")
    return math.sqrt(2.0 * foot_cap_ff * gate_cap_ff * gate_v / (positive(loop_gm_us, "the loop gm") * current_ua))


def loop_gm_us(foot_cap_ff, gate_cap_ff, gate_v, current_ua, loop_ns):
    """Loop transconductance that makes foot_ns take loop_ns."""
    positive(loop_ns, "the loop time")
    return 2.0 * foot_cap_ff * gate_cap_ff * gate_v / (positive(current_ua, "the branch current") * loop_ns ** 2)


def compare_ns(x_cap_ff, vdd_v, switch_v, full_ua, reference_ua, ramp_ns):
    """Time from the start of the mirror ramp until X reaches the MISS gate's switching point.

    The mirrored current rises linearly to full_ua over ramp_ns, X starts to fall once it beats
    the reference, and it has fallen far enough once the net charge reaches C_X (VDD - V_SW).
    """
    net = full_ua - reference_ua
    positive(net, "the mirrored current less the reference")
    charge = x_cap_ff * (vdd_v - switch_v)
    if ramp_ns <= 0:
        return charge / net
    slope = full_ua / ramp_ns
    start = reference_ua / slope
    ramp_charge = 0.5 * slope * (ramp_ns - start) ** 2
    if charge <= ramp_charge:
        return start + math.sqrt(2.0 * charge / slope)
    return ramp_ns + (charge - ramp_charge) / net


def mirror_current(gate_levels, transfer_gate, transfer_current):
    """Mirror input current at each G level, through the DC table of G against FOOT current."""
    for index in range(1, len(transfer_gate)):
        if transfer_gate[index] <= transfer_gate[index - 1]:
            raise FitError("G does not rise with the FOOT current in the DC table")
    currents = []
    for level in gate_levels:
        if level <= transfer_gate[0]:
            currents.append(transfer_current[0])
        elif level >= transfer_gate[-1]:
            raise FitError(f"G at {level} V lies above the DC table")
        else:
            currents.append(interpolate(transfer_gate, transfer_current, level))
    return currents


def fit_ramp(times, currents, stop_ns):
    """Settled current, ramp start and ramp length from 10 % and 90 % of the settled current."""
    inside = [current for time, current in zip(times, currents) if 0 <= time <= stop_ns]
    if not inside:
        raise FitError("no sample of the mirror current inside the evaluation")
    settled = positive(max(inside), "the settled mirror current")
    low = crossing(times, currents, 0.1 * settled, rising=True, after=0.0)
    high = crossing(times, currents, 0.9 * settled, rising=True, after=low)
    ramp = (high - low) / 0.8
    return settled, low - 0.1 * ramp, ramp


def fit_parameters(dc, ac, drivers, loop, compare, vdd_v):
    """Model parameters from the figures of the block runs."""
    dc = require(dc, ["reference_ua", "leak_ua", "switch_v"], "sense_dc")
    ac = require(ac, ["gate_cap_ff", "foot_cap_ff"], "sense_ac")
    drivers = require(drivers, ["clock_ns", "search_ns"], "drivers")
    loop = require(loop, ["preset_ns", "search_ns", "ramp_start_ns", "ramp_ns", "gate_v", "settled_ua",
                          "output_ua"], "loop")
    compare = require(compare, ["switch_ns", "miss_gate_ns", "sink_ua"], "compare")

    # clock and search-line stages
    parameters = {
        "VDD_V": positive(vdd_v, "VDD"),
        "T_CLOCK_NS": positive(drivers["clock_ns"], "the clock driver delay"),
        "T_SEARCH_NS": positive(drivers["search_ns"], "the search-line delay"),
        "T_PRESET_NS": positive(loop["preset_ns"], "the preset release"),
        "T_CLOCK_PER_BIT_NS": 0.0,
        "T_FOOT_PER_BIT_NS": 0.0,
    }

    # The loop run's FOOT current holds the other 79 branches' leakage as well.
    reference = positive(dc["reference_ua"], "the reference current")
    leak = positive(dc["leak_ua"], "the full-match leakage")
    settled = positive(loop["settled_ua"], "the settled branch current")
    output = positive(loop["output_ua"], "the settled mirror output")
    if output <= reference:
        raise FitError("the mirrored branch current does not beat the reference")
    parameters.update({
        "I_BRANCH_UA": positive(settled - leak, "the branch current"),
        "I_LEAK_UA": leak,
        "I_REF_UA": reference,
        "MIRROR_RATIO": MIRROR_RATIO,
        "SATURATION_GAIN": output / (MIRROR_RATIO * settled),
        "MARGIN_FACTOR": MARGIN_FACTOR,
    })

    # loop stage, from the later of search line and preset to the start of the mirror ramp
    start = max(loop["search_ns"], loop["preset_ns"])
    foot_cap = positive(ac["foot_cap_ff"], "the foot capacitance")
    gate_cap = positive(ac["gate_cap_ff"], "the G capacitance")
    gate_level = positive(loop["gate_v"], "G at the start of the ramp")
    loop_time = loop["ramp_start_ns"] - start
    if loop_time <= 0:
        raise FitError("the mirror ramp starts before the search line and the preset release")
    parameters.update({
        "C_FOOT_FF": foot_cap,
        "C_GATE_FF": gate_cap,
        "V_GATE_V": gate_level,
        "GM_LOOP_US": loop_gm_us(foot_cap, gate_cap, gate_level, settled, loop_time),
        "T_RAMP_NS": positive(loop["ramp_ns"], "the mirror ramp"),
    })

    # comparison node: the charge that the compare run's step removed until X reached V_SW
    switch = positive(dc["switch_v"], "the MISS switching point")
    if switch >= vdd_v:
        raise FitError("the MISS switching point lies above VDD")
    sink = positive(compare["sink_ua"], "the compare run's sink")
    if sink <= reference:
        raise FitError("the compare run's sink does not beat the reference")
    charge = (sink - reference) * positive(compare["switch_ns"], "the compare run's pull to V_SW")
    parameters.update({
        "C_X_FF": charge / (vdd_v - switch),
        "V_SWITCH_V": switch,
        "T_MISS_NS": positive(compare["miss_gate_ns"], "the MISS gate delay"),
    })
    return parameters


def fit_sigmas(samples):
    """Relative sigmas from mismatch samples of the sense DC run."""
    if len(samples) < 3:
        raise FitError("mismatch sigmas need at least three samples")
    names = ["reference_ua", "leak_ua", "branch_dc_ua", "mirrored_ua"]
    rows = [require(sample, names, f"mismatch sample {index}") for index, sample in enumerate(samples)]

    def relative(values, name):
        return statistics.stdev(values) / positive(statistics.mean(values), name)

    ratios = [row["mirrored_ua"] / positive(row["branch_dc_ua"], "branch_dc_ua") for row in rows]
    return {
        "SIGMA_BRANCH": relative([row["branch_dc_ua"] for row in rows], "branch_dc_ua"),
        "SIGMA_LEAK": relative([row["leak_ua"] for row in rows], "leak_ua"),
        "SIGMA_REF": relative([row["reference_ua"] for row in rows], "reference_ua"),
        "SIGMA_MIRROR": relative(ratios, "mirror ratio"),
    }


def model_delay_ns(parameters, position=0, margin=False):
    """Miss delay of the nominal model at one position, the same sum as the SystemVerilog model."""
    p = parameters
    total = p["I_BRANCH_UA"] + p["I_LEAK_UA"]
    reference = p["I_REF_UA"] * (p["MARGIN_FACTOR"] if margin else 1.0)
    line = p["T_SEARCH_NS"] + p["T_CLOCK_PER_BIT_NS"] * position
    front = p["T_CLOCK_NS"] + max(line, p["T_PRESET_NS"])
    loop = (foot_ns(p["C_FOOT_FF"], p["C_GATE_FF"], p["V_GATE_V"], p["GM_LOOP_US"], total)
            + p["T_FOOT_PER_BIT_NS"] * position)
    full = p["MIRROR_RATIO"] * p["SATURATION_GAIN"] * total
    compare = compare_ns(p["C_X_FF"], p["VDD_V"], p["V_SWITCH_V"], full, reference, p["T_RAMP_NS"])
    return front + loop + compare + p["T_MISS_NS"]


def search_delay(times, clock, miss, level, after):
    """Clock rising to MISS rising in the search after `after`, in the times' unit.

    None when MISS does not rise before the next clock rise: the row then never
    reports that miss, because precharge pulls MISS low again."""
    start = crossing(times, clock, level, rising=True, after=after)
    # the next edge is looked for from the first sample past this one
    past = next((time for time in times if time > start), times[-1])
    try:
        end = crossing(times, clock, level, rising=True, after=past)
    except FitError:
        end = times[-1]
    try:
        rise = crossing(times, miss, level, rising=True, after=start)
    except FitError:
        return None
    return rise - start if rise < end else None


def summarise(delays, transistor_ns, far=39, near=0):
    """Datasheet figures from {(seed, position): delay} and the transistor far-end delay.

    A transistor delay of None is a miss that the row never reported: its delay
    is unbounded, and |model - t| / t tends to 100 % as t grows, so the error is
    taken as 100 %."""
    if transistor_ns is not None:
        positive(transistor_ns, "the transistor delay")
    for key in [(0, far), (0, near)]:
        if key not in delays:
            raise FitError(f"the model sweep has no delay for seed {key[0]} at position {key[1]}")
    far_delays = [delay for (seed, position), delay in delays.items() if position == far]
    all_delays = list(delays.values())
    far_nominal = delays[(0, far)]
    figures = {
        "far_delay_ns": far_nominal,
        "near_delay_ns": delays[(0, near)],
        "delay_spread_ns": max(far_delays) - min(far_delays),
        "worst_delay_ns": max(all_delays),
    }
    if transistor_ns is None:
        figures["delay_error_pct"] = 100.0
    else:
        figures["delay_error_pct"] = 100.0 * abs(far_nominal - transistor_ns) / transistor_ns
        figures["transistor_delay_ns"] = transistor_ns
    return figures
