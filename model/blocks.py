"""Block decks of the row for the model's characterisation"""
import re
import subprocess
from pathlib import Path

from measure.log import read_measures

BITS = 40
FAR = BITS - 1

# ngspice prints these for a run that must not be trusted
BROKEN = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|meas\w*\s.*failed|measure.*failed", re.IGNORECASE)


class SpiceError(Exception):
    pass


def row_ports(foot="FOOT", ml="ML", bit_lines=None, word_line="WL"):
    """Port list of tag_row: ML FOOT SL0.. SLB0.. BL0.. BLB0.. WL VPWR VSS."""
    lines = [f"SL{k}" for k in range(BITS)] + [f"SLB{k}" for k in range(BITS)]
    if bit_lines is None:
        bit_lines = [f"BL{k}" for k in range(BITS)] + [f"BLB{k}" for k in range(BITS)]
    return " ".join([ml, foot] + lines + bit_lines + [word_line, "VPWR", "VSS"])


def preamble(title, header, netlist, root, includes=()):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{Path(root) / name}"' for name in includes]
    return lines + ["", ".control", "set num_threads=1", ".endc", ""]


def held_row(vdd, miss):
    """Row holding ones through its open word line, every bit but 39 a match."""
    lines = ["* row holding ones through its open word line",
             f"Xrow {row_ports(foot='FOOT_ROW')} tag_row",
             "Vfoot FOOT_ROW FOOT 0",
             f"Vwl WL 0 {vdd}"]
    for k in range(BITS):
        lines.append(f"Vbl{k} BL{k} 0 {vdd}")
        lines.append(f"Vblb{k} BLB{k} 0 0")
    for k in range(FAR):
        lines.append(f"Vsl{k} SL{k} 0 {vdd}")
        lines.append(f"Vslb{k} SLB{k} 0 0")
    lines.append(f"Vsl39 SL39 0 {0 if miss else vdd}")
    lines.append(f"Vslb39 SLB39 0 {vdd if miss else 0}")
    return lines + [""]


def sense_supplies(vdd):
    return ["* supplies", f"Vdd VPWR 0 {vdd}", "Vss VSS 0 0", ""]


def gate_force(closed):
    """Switch that holds G at VSS, so the mirror passes nothing."""
    return ["* hold G at VSS while gate_force is high",
            f"Vgate_force gate_force 0 {1 if closed else 0}",
            "Sgate xsense.g VSS gate_force 0 gate_switch",
            ".model gate_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12", ""]


def miss_load():
    return ["* MISS load as in the row benches",
            "Xmiss_wire MISS VSS cparasitic c=5f",
            "Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1", ""]


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def held_sense(title, header, netlist, root, vdd, comment, clocks, nodes):
    """Deck head of the sense held in evaluation beside its row, with ML high and MARGIN low."""
    lines = preamble(title, header, netlist, root, ["cells/tag_row.spice"])
    lines += held_row(vdd, miss=False)
    lines += sense_supplies(vdd)
    lines += [f"* {comment}", "Xsense ML FOOT CLK CLKB MARGIN MISS VPWR VSS sense"]
    lines += clocks + ["Vmargin MARGIN 0 0", f"Vml ML 0 {vdd}"] + nodes + [""]
    return lines


def sense_dc(header, netlist, root, vdd, sweeps=True):
    """Sense with its row in evaluation: reference, leakage, branch, threshold, G and MISS transfers."""
    lines = held_sense("mudtagmatch model block: sense operating points", header, netlist, root, vdd,
                       "sense held in evaluation with X at mid-supply",
                       [f"Vclk CLK 0 {vdd}", "Vclkb CLKB 0 0"],
                       [f"Vx xsense.x 0 {vdd / 2}", "Iinject VPWR FOOT 0", "Vmiss MISS 0 0"])
    lines += gate_force(closed=True)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "",
               "* reference alone, G held low", "op"]
    control += echo("reference_ua", "i(vx)*1e6")
    control += ['set reference_value = "$&reference_ua"']
    control += echo("threshold_v", "v(xsense.vth)")
    control += ["", "* full match, loop free", "alter vgate_force dc = 0", "op"]
    control += echo("leak_ua", "i(vfoot)*1e6")
    control += echo("foot_idle_v", "v(foot)")
    control += ["", "* bit 39 differing", "alter vsl39 dc = 0", f"alter vslb39 dc = {vdd}", "op"]
    control += echo("branch_dc_ua", "i(vfoot)*1e6")
    control += echo("gate_branch_v", "v(xsense.g)")
    control += echo("foot_branch_v", "v(foot)")
    control += echo("mirrored_ua", "$reference_value - i(vx)*1e6")
    if sweeps:
        control += ["", "* G against a current into FOOT, full match",
                    f"alter vsl39 dc = {vdd}", "alter vslb39 dc = 0",
                    "dc iinject 0 150u 1u",
                    "wrdata sense_transfer.txt v(xsense.g) v(foot)"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def sense_ac(header, netlist, root, vdd, gate_v, foot_v):
    """Small-signal capacitance of X, G, FOOT and the clock pins, each node held by its own source."""
    lines = held_sense("mudtagmatch model block: sense node capacitances", header, netlist, root, vdd,
                       "sense held in evaluation, each measured node on a source",
                       [f"Vclk CLK 0 dc {vdd} ac 0", "Vclkb CLKB 0 dc 0 ac 0"],
                       [f"Vx xsense.x 0 dc {vdd} ac 0", f"Vg xsense.g 0 dc {gate_v} ac 0",
                        f"Vfoot_hold FOOT 0 dc {foot_v} ac 0"])
    lines += ["Xmiss_wire MISS VSS cparasitic c=5f", ""]
    omega = "(2*3.14159265359*1e7)"
    control = [".control"]
    for name, source in [("x_cap_ff", "vx"), ("gate_cap_ff", "vg"), ("foot_cap_ff", "vfoot_hold"),
                         ("clock_pin_ff", "vclk"), ("clockb_pin_ff", "vclkb")]:
        control += ["", f"* {name.replace('_', ' ')}", f"alter @{source}[acmag] = 1",
                    "ac lin 1 10meg 10meg"]
        control += echo(name, f"abs(imag(i({source})))/{omega}*1e15")
        control += [f"alter @{source}[acmag] = 0"]
    control += ["", "* MISS against X", "set wr_singlescale", "set wr_vecnames",
                f"dc vx 0 {vdd} {vdd / 200:.6g}", "wrdata miss_transfer.txt v(miss)"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def drivers(header, netlist, root, vdd, clock_pin_ff, clockb_pin_ff):
    """Clock driver into the row's clock load and the search drivers into their lines."""
    lines = preamble("mudtagmatch model block: clock and search drivers", header, netlist, root,
                     ["cells/tag_row.spice", "bench/neighbour_rows.spice"])
    lines += sense_supplies(vdd)
    lines += ["* bench clock, 50 ps edges through 50 ohm",
              f"Vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)",
              "Rclk clk_src CLK 50",
              "Vwe WE 0 0", "Vseq_we SEQ_WE 0 0", "Rtest TEST VSS 1k", "",
              "* clock driver",
              "Xclock CLK WE SEQ_WE TEST clk_row clkb_row WL wen_row wenb_row test_row testb_row "
              "VPWR VSS clock_driver", "",
              "* search drivers, every SL rising",
              ]
    for k in range(BITS):
        lines.append(f"Xsearch{k} VPWR VSS VSS VSS test_row testb_row clk_row SL{k} SLB{k} "
                     f"VPWR VSS search_driver")
    lines += ["", "* cell row and neighbour rows on the lines, match line precharged",
              f"Xrow {row_ports(bit_lines=['VSS'] * (2 * BITS))} tag_row",
              f"Vml ML 0 {vdd}", "Vfoot FOOT 0 0"]
    for k in range(BITS):
        lines.append(f"Xbank{k} SL{k} SLB{k} VSS VSS VSS neighbour_rows")
    lines += ["", "* row wires and the sense's clock pins",
              "Xwire_clk_row clk_row VSS cparasitic c=20f",
              "Xwire_clkb_row clkb_row VSS cparasitic c=20f",
              "Xwire_wen_row wen_row VSS cparasitic c=20f",
              "Xwire_wenb_row wenb_row VSS cparasitic c=20f",
              "Xwire_test_row test_row VSS cparasitic c=20f",
              "Xwire_testb_row testb_row VSS cparasitic c=20f",
              f"Xsense_clk clk_row VSS cparasitic c={clock_pin_ff:.4g}f",
              f"Xsense_clkb clkb_row VSS cparasitic c={clockb_pin_ff:.4g}f", "",
              ".tran 5p 3n 0 20p", ""]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines += [
        f".meas tran clock_raw trig v(CLK) val={half} rise=1 targ v(clk_row) val={half} rise=1",
        f".meas tran clockb_raw trig v(CLK) val={half} rise=1 targ v(clkb_row) val={half} fall=1",
        f".meas tran search_raw trig v(clk_row) val={half} rise=1 targ v(SL39) val={half} rise=1",
        f".meas tran clock_edge_raw trig v(clk_row) val={low} rise=1 targ v(clk_row) val={high} rise=1",
        f".meas tran clockb_edge_raw trig v(clkb_row) val={high} fall=1 targ v(clkb_row) val={low} fall=1",
        f".meas tran search_edge_raw trig v(SL39) val={low} rise=1 targ v(SL39) val={high} rise=1",
    ]
    for name in ["clock", "clockb", "search", "clock_edge", "clockb_edge", "search_edge"]:
        lines.append(f".meas tran {name}_ns param='{name}_raw*1e9'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ramp(start_level, stop_level, middle_ns, edge_ns):
    """PWL points of a linear edge centred on middle_ns, edge_ns from 0 to 100 %."""
    begin = middle_ns - edge_ns / 2
    end = middle_ns + edge_ns / 2
    return f"{begin:.5f}n {start_level} {end:.5f}n {stop_level}"


def loop(header, netlist, root, vdd, timing, edge_ns=2.5, stop_ns=5.0):
    """Sense with its row through one precharge and one far-end miss, edges shaped as the drivers'."""
    lines = preamble("mudtagmatch model block: sense loop after the clock edge", header, netlist, root,
                     ["cells/tag_row.spice"])
    # hold ones in the row, search lines low until the edge
    lines += ["* row holding ones through its open word line",
              f"Xrow {row_ports(foot='FOOT_ROW')} tag_row",
              "Vfoot FOOT_ROW FOOT 0", f"Vwl WL 0 {vdd}"]
    for k in range(BITS):
        lines.append(f"Vbl{k} BL{k} 0 {vdd}")
        lines.append(f"Vblb{k} BLB{k} 0 0")

    # The clock edges are centred on their 50 % times; a 20-80 % time is 0.6 of the full ramp.
    clock_edge = timing["clock_edge_ns"] / 0.6
    clockb_edge = timing["clockb_edge_ns"] / 0.6
    search_edge = timing["search_edge_ns"] / 0.6
    clockb_at = edge_ns + timing["clockb_ns"] - timing["clock_ns"]
    search_at = edge_ns + timing["search_ns"]
    fall_at = 0.5
    lines += ["", "* clock at the sense, high at the operating point, edges as the clock driver's",
              f"Vclk CLK 0 pwl(0 {vdd} {ramp(vdd, 0, fall_at, clock_edge)} {ramp(0, vdd, edge_ns, clock_edge)})",
              f"Vclkb CLKB 0 pwl(0 0 {ramp(0, vdd, fall_at + clockb_at - edge_ns, clockb_edge)} "
              f"{ramp(vdd, 0, clockb_at, clockb_edge)})",
              "", "* search lines rise as the search driver's, bit 39 differing"]
    rising = ramp(0, vdd, search_at, search_edge)
    for k in range(FAR):
        lines.append(f"Vsl{k} SL{k} 0 pwl(0 0 {rising})")
        lines.append(f"Vslb{k} SLB{k} 0 0")
    lines.append("Vsl39 SL39 0 0")
    lines.append(f"Vslb39 SLB39 0 pwl(0 0 {rising})")
    lines += [""]
    lines += sense_supplies(vdd)
    lines += ["* sense", "Xsense ML FOOT CLK CLKB MARGIN MISS VPWR VSS sense", "Vmargin MARGIN 0 0", ""]
    lines += miss_load()
    half = vdd / 2
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {stop_ns}n 0 10p",
               f"meas tran preset_raw trig v(CLK) val={half} rise=1 td={edge_ns - 0.5}n "
               f"targ v(xsense.preset) val={half} fall=1 td={edge_ns - 0.5}n",
               f"meas tran miss_raw trig v(CLK) val={half} rise=1 td={edge_ns - 0.5}n "
               f"targ v(MISS) val={half} rise=1 td={edge_ns - 0.5}n"]
    control += echo("preset_ns", "preset_raw*1e9")
    control += echo("loop_miss_ns", "miss_raw*1e9")
    control += ["wrdata loop_waves.txt v(xsense.g) i(vfoot) v(ml) v(xsense.x) v(miss)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def compare(header, netlist, root, vdd, sink_ua, switch_v, step_ns=0.5):
    """Comparison node and MISS gate: X pulled by a current step against the reference, G held low."""
    lines = preamble("mudtagmatch model block: comparison node and MISS gate", header, netlist, root)
    lines += sense_supplies(vdd)
    lines += ["* sense alone in evaluation, no branch on FOOT",
              "Xsense ML FOOT CLK CLKB MARGIN MISS VPWR VSS sense",
              f"Vclk CLK 0 {vdd}", "Vclkb CLKB 0 0", "Vmargin MARGIN 0 0",
              f"Vml ML 0 {vdd}", "Vfoot FOOT 0 0", ""]
    lines += gate_force(closed=True)
    # X low with MISS high is the operating point with the clock held high, so a switch holds X
    # at VPWR until shortly before the step, as the precharge would.
    lines += ["* precharge X until 0.3 ns",
              "Vx_hold x_hold 0 pwl(0 1 0.3n 1 0.32n 0)",
              "Sx_hold xsense.x VPWR x_hold 0 gate_switch", ""]
    # The step sinks at the mirror drain, so X is pulled through the drawn cascode as in a miss,
    # and the drain cannot float up while G is held low.
    lines += ["* stand-in for the mirror output, a 20 ps step",
              f"Isink xsense.mirror_drain 0 pwl(0 0 {step_ns - 0.01:.4f}n 0 {step_ns + 0.01:.4f}n {sink_ua:.6g}u)",
              ""]
    lines += miss_load()
    half = vdd / 2
    lines += [".tran 2p 3n 0 10p",
              f".meas tran switch_raw trig at={step_ns}n targ v(xsense.x) val={switch_v:.5f} fall=1",
              f".meas tran miss_gate_raw trig v(xsense.x) val={switch_v:.5f} fall=1 "
              f"targ v(MISS) val={half} rise=1",
              ".meas tran switch_ns param='switch_raw*1e9'",
              ".meas tran miss_gate_ns param='miss_gate_raw*1e9'", ".end"]
    return "\n".join(lines) + "\n"


# the two searches of the stored words: the search starting after each time is read
ROW_SEARCHES_NS = (9.5, 17.5)


def row(header, netlist, root):
    """Whole row on transistors, far-end miss after a many-bit write, as the miss_delay bench."""
    lines = preamble("mudtagmatch model check: whole-row far-end miss delay", header, netlist, root,
                     ["cells/tag_row.spice", "cells/mudtagmatch.spice", "bench/neighbour_rows.spice",
                      "bench/dut.spice", "tests/cases/miss_delay_stimulus.spice"])
    lines += ["* supply and test select", "Vdd VPWR 0 {vdd}", "Vss VSS 0 0", "Rtest TEST VSS 1k", "",
              "* bench clock, 50 ps edges through 50 ohm, high at the operating point",
              "Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)", "Rclk clk_src CLK 50", "",
              "* bench latch on MISS", "Xmiss_wire MISS VSS cparasitic c=5f",
              "Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1", "",
              "* the waveforms, so that a MISS that never rises is read as such and not as a failed measure",
              ".control", "set wr_singlescale", "set wr_vecnames", "tran 20p 22n 0 100p",
              "wrdata row_waves.txt v(clk) v(miss)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_input(root):
    """Model and size of the main mirror's input device, as cells/sense.spice draws it."""
    path = Path(root) / "cells" / "sense.spice"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xmirror_in":
            if len(fields) < 7:
                raise SpiceError(f"{path}: Xmirror_in has no size")
            return fields[5], " ".join(fields[6:])
    raise SpiceError(f"{path} has no Xmirror_in")


def mirror_device(header, root, vdd):
    """The mirror input device alone, saturated at half supply, swept in gate voltage."""
    model, size = mirror_input(root)
    lines = ["* mudtagmatch model block: mirror device in saturation", f'.include "{header}"', "",
             ".control", "set num_threads=1", ".endc", "",
             "* one device of the mirror input's size, drain at half supply",
             f"Xdevice drain gate 0 0 {model} {size}", f"Vdrain drain 0 {vdd / 2}", "Vgate gate 0 0", "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vgate 0 {vdd} 0.002", "wrdata mirror_device.txt i(vdrain)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch model sections and another seed."""
    text, count = re.subn(r"^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_\w+?)(_mismatch)?\s*$",
                          r"\1_mismatch", header_text, flags=re.MULTILINE)
    if count != 2:
        raise SpiceError("the header does not load both MOS corner sections")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise SpiceError("the header sets no seed")
    return text


def run(deck_text, name, folder, names, timeout_s=900):
    """Write and run one deck in batch mode; return the named figures of its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice timed out after {timeout_s} s") from error
    text = log.read_text(errors="replace") if log.is_file() else ""
    text += "\n" + result.stdout
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        if BROKEN.search(line):
            raise SpiceError(f"{name}: {line.strip()} (see {log})")
    figures = read_measures(text)
    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise SpiceError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if not header:
        raise SpiceError(f"{path} has no header")
    index = {}
    for column in columns:
        if column not in header:
            raise SpiceError(f"{path} has no column {column}")
        index[column] = header.index(column)
    table = {column: [] for column in columns}
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            for column in columns:
                table[column].append(float(fields[index[column]]))
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: {error}") from error
    if len(table[columns[0]]) < 2:
        raise SpiceError(f"{path} holds fewer than two rows")
    return table
