"""Tests of the row model and its fitting"""
import subprocess
from pathlib import Path

import pytest

from model import blocks, fit
from model.characterise import CharacteriseError, read_sweep
from model.plot import PlotError, plot, read_delays

ROOT = Path(__file__).resolve().parent.parent

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def block_figures(**changes):
    """Figures of the block runs with round numbers."""
    figures = {
        "dc": {"reference_ua": 2.0, "leak_ua": 0.5, "switch_v": 0.4},
        "ac": {"gate_cap_ff": 30.0, "foot_cap_ff": 100.0},
        "drivers": {"clock_ns": 0.1, "search_ns": 0.2},
        "loop": {"preset_ns": 0.3, "search_ns": 0.2, "ramp_start_ns": 0.8, "ramp_ns": 0.4, "gate_v": 0.5,
                 "settled_ua": 20.5, "output_ua": 24.6},
        "compare": {"switch_ns": 0.4, "miss_gate_ns": 0.15, "sink_ua": 24.6},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        figures[block][name] = value
    return figures


def fitted(**changes):
    figures = block_figures(**changes)
    return fit.fit_parameters(figures["dc"], figures["ac"], figures["drivers"], figures["loop"],
                              figures["compare"], vdd_v=1.2)


# waveform helpers

def test_crossing_interpolates_rising_and_falling_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 1.0]
    print("crossing a ramp up and down")
    assert fit.crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert fit.crossing(times, values, 1.5, rising=False) == pytest.approx(2.5)
    assert fit.crossing(times, values, 1.5, rising=True, after=1.2) == pytest.approx(1.5)


def test_crossing_that_never_happens_fails():
    with pytest.raises(fit.FitError):
        fit.crossing([0.0, 1.0], [0.0, 1.0], 2.0, rising=True)
    with pytest.raises(fit.FitError):
        fit.crossing([0.0], [0.0], 0.0, rising=True)


def test_interpolate_inside_and_outside_the_table():
    assert fit.interpolate([0.0, 10.0, 20.0], [0.0, 0.4, 0.5], 15.0) == pytest.approx(0.45)
    with pytest.raises(fit.FitError):
        fit.interpolate([0.0, 10.0], [0.0, 0.4], 11.0)


# stage equations

def test_compare_time_of_a_step_known_answer():
    # 10 fF from 1.2 V to 0.4 V at 8 uA net is exactly 1 ns
    assert fit.compare_ns(10.0, 1.2, 0.4, 10.0, 2.0, 0.0) == pytest.approx(1.0)
    with pytest.raises(fit.FitError):
        fit.compare_ns(10.0, 1.2, 0.4, 2.0, 3.0, 0.0)


def test_compare_time_on_the_ramp_and_after_it():
    # 10 uA reached over 1 ns with no reference: 5 fC by the end of the ramp
    assert fit.compare_ns(2.5, 1.2, 0.4, 10.0, 0.0, 1.0) == pytest.approx(0.4 ** 0.5 * 1.0)
    assert fit.compare_ns(12.5, 1.2, 0.4, 10.0, 0.0, 1.0) == pytest.approx(1.5)
    # a reference holds X until the ramp passes it
    assert fit.compare_ns(12.5, 1.2, 0.4, 10.0, 2.0, 1.0) > 1.5


def test_loop_gm_inverts_the_foot_time():
    gm = fit.loop_gm_us(100.0, 30.0, 0.5, 20.0, 0.5)
    assert gm == pytest.approx(600.0)
    assert fit.foot_ns(100.0, 30.0, 0.5, gm, 20.0) == pytest.approx(0.5)
    # four times the current halves the loop time
    assert fit.foot_ns(100.0, 30.0, 0.5, gm, 80.0) == pytest.approx(0.25)


def test_ramp_of_a_known_current():
    times = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 0.0, 10.0, 10.0]
    settled, start, ramp = fit.fit_ramp(times, current, 3.0)
    assert settled == pytest.approx(10.0)
    assert start == pytest.approx(1.0)
    assert ramp == pytest.approx(1.0)
    with pytest.raises(fit.FitError):
        fit.fit_ramp(times, [0.0, 0.0, 0.0, 0.0], 3.0)


def test_mirror_current_through_the_dc_table():
    gate = [0.1, 0.3, 0.5]
    current = [0.0, 10.0, 30.0]
    assert fit.mirror_current([0.0, 0.4], gate, current) == pytest.approx([0.0, 20.0])
    with pytest.raises(fit.FitError):
        fit.mirror_current([0.6], gate, current)
    with pytest.raises(fit.FitError):
        fit.mirror_current([0.2], [0.1, 0.5, 0.3], current)


# parameter fit

def test_fit_known_answer():
    print("fitting the round-number block figures")
    parameters = fitted()
    assert parameters["I_BRANCH_UA"] == pytest.approx(20.0)
    assert parameters["SATURATION_GAIN"] == pytest.approx(0.15)
    assert parameters["T_PRESET_NS"] == pytest.approx(0.3)
    assert parameters["GM_LOOP_US"] == pytest.approx(3000.0 / (20.5 * 0.25))
    # 22.6 uA net for 0.4 ns from 1.2 V to 0.4 V
    assert parameters["C_X_FF"] == pytest.approx(11.3)
    assert parameters["T_MISS_NS"] == pytest.approx(0.15)
    assert parameters["MIRROR_RATIO"] == 8.0
    assert parameters["MARGIN_FACTOR"] == 2.0


def test_model_sum_known_answer():
    parameters = fitted()
    ramp_charge = 0.5 * 61.5 * (0.4 - 2.0 / 61.5) ** 2
    compare = 0.4 + (11.3 * 0.8 - ramp_charge) / 22.6
    expected = 0.1 + 0.3 + 0.5 + compare + 0.15
    assert fit.model_delay_ns(parameters) == pytest.approx(expected)
    assert fit.model_delay_ns(parameters, margin=True) > expected


def test_fit_takes_the_later_of_search_line_and_preset():
    early_preset = fitted(loop__preset_ns=0.1)
    late_preset = fitted()
    assert fit.model_delay_ns(early_preset) == pytest.approx(fit.model_delay_ns(late_preset))
    assert early_preset["GM_LOOP_US"] < late_preset["GM_LOOP_US"]
    late_line = fitted(loop__preset_ns=0.1, loop__search_ns=0.3, drivers__search_ns=0.3)
    assert late_line["GM_LOOP_US"] == pytest.approx(late_preset["GM_LOOP_US"])
    assert fit.model_delay_ns(late_line) == pytest.approx(fit.model_delay_ns(late_preset))


def test_fit_rejects_a_ramp_ahead_of_its_start():
    with pytest.raises(fit.FitError):
        fitted(loop__ramp_start_ns=0.25)


def test_fit_rejects_a_reference_above_the_mirror_output():
    with pytest.raises(fit.FitError):
        fitted(dc__reference_ua=25.0)


def test_fit_rejects_a_missing_or_garbled_figure():
    figures = block_figures()
    del figures["compare"]["switch_ns"]
    with pytest.raises(fit.FitError):
        fit.fit_parameters(figures["dc"], figures["ac"], figures["drivers"], figures["loop"],
                           figures["compare"], vdd_v=1.2)
    with pytest.raises((fit.FitError, ValueError)):
        fitted(dc__switch_v="nan")


def test_sigmas_known_answer():
    samples = []
    for scale in [0.9, 1.0, 1.1]:
        samples.append({"reference_ua": 2.0 * scale, "leak_ua": 0.5, "branch_dc_ua": 20.0,
                        "mirrored_ua": 20.0 * scale})
    sigmas = fit.fit_sigmas(samples)
    assert sigmas["SIGMA_REF"] == pytest.approx(0.1)
    assert sigmas["SIGMA_BRANCH"] == pytest.approx(0.0)
    assert sigmas["SIGMA_MIRROR"] == pytest.approx(0.1)
    with pytest.raises(fit.FitError):
        fit.fit_sigmas(samples[:2])


# datasheet figures

def test_error_is_absolute_in_both_directions():
    late = fit.summarise({(0, 39): 1.1, (0, 0): 1.0}, 1.0)
    early = fit.summarise({(0, 39): 0.9, (0, 0): 1.0}, 1.0)
    assert late["delay_error_pct"] == pytest.approx(10.0)
    assert early["delay_error_pct"] == pytest.approx(10.0)


def test_spread_and_worst_in_both_orders():
    for order in [(1.2, 0.9), (0.9, 1.2)]:
        delays = {(0, 39): 1.0, (0, 0): 1.0, (1, 39): order[0], (2, 39): order[1]}
        figures = fit.summarise(delays, 1.0)
        assert figures["delay_spread_ns"] == pytest.approx(0.3)
        assert figures["worst_delay_ns"] == pytest.approx(1.2)


def test_search_delay_known_answer_and_a_miss_that_never_comes():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]
    clock = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    miss = [0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    # clock through 0.5 at 1.5, MISS through 0.5 at 3.5
    assert fit.search_delay(times, clock, miss, 0.5, after=0.0) == pytest.approx(2.0)
    # no rise after the second clock edge
    assert fit.search_delay(times, clock, miss, 0.5, after=4.0) is None
    # a rise only after the next clock edge is not this search's
    late = [0.0] * 7 + [1.0, 1.0, 1.0]
    assert fit.search_delay(times, clock, late, 0.5, after=0.0) is None


def test_summary_of_an_unreported_miss_is_a_full_error():
    figures = fit.summarise({(0, 39): 1.7, (0, 0): 1.0}, None)
    assert figures["delay_error_pct"] == pytest.approx(100.0)
    assert "transistor_delay_ns" not in figures


def test_summary_without_the_far_end_fails():
    with pytest.raises(fit.FitError):
        fit.summarise({(0, 0): 1.0}, 1.0)
    with pytest.raises(fit.FitError):
        fit.summarise({(0, 39): 1.0, (0, 0): 1.0}, 0.0)


# model bench output

def sweep_text(seeds=1, drop=None, extra=""):
    lines = [f"match {seed} 0 none" for seed in range(seeds + 1)]
    for position in range(40):
        for seed in range(seeds + 1):
            if (seed, position) != drop:
                lines.append(f"miss {seed} {position} {1.0 + 0.001 * position:.6f}")
    lines += [f"margin {seed} 39 1.200000" for seed in range(seeds + 1)]
    return "\n".join(lines) + "\n" + extra + "done\n"


def test_sweep_reads_every_position():
    misses, margins = read_sweep(sweep_text(), seeds=1)
    assert misses[(1, 39)] == pytest.approx(1.039)
    assert margins[(0, 39)] == pytest.approx(1.2)


def test_sweep_with_a_garbled_or_missing_line_fails():
    with pytest.raises(CharacteriseError):
        read_sweep(sweep_text(extra="miss 0 x 1.0\n"), seeds=1)
    with pytest.raises(CharacteriseError):
        read_sweep(sweep_text(drop=(1, 17)), seeds=1)
    with pytest.raises(CharacteriseError):
        read_sweep(sweep_text().replace("done\n", ""), seeds=1)


def test_sweep_with_a_miss_in_a_full_match_fails():
    with pytest.raises(CharacteriseError):
        read_sweep(sweep_text().replace("match 1 0 none", "match 1 0 0.9"), seeds=1)


# decks and tables

def test_mismatch_header_switches_both_mos_sections_and_the_seed():
    text = blocks.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in text
    assert text.count("_mismatch") == 2
    assert "seed=7" in text and "seed=1 " not in text


def test_mismatch_header_of_another_kit_fails():
    with pytest.raises(blocks.SpiceError):
        blocks.mismatch_header(".lib /nokit/models.lib typical\n.option seed=1\n", 3)


def test_mirror_input_is_read_from_the_schematic(tmp_path):
    assert blocks.mirror_input(ROOT) == ("sg13_lv_nmos", "w=2u l=0.26u")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sense.spice").write_text("Xmirror_out a b c d sg13_lv_nmos w=2u l=0.26u\n")
    with pytest.raises(blocks.SpiceError):
        blocks.mirror_input(tmp_path)
    with pytest.raises(blocks.SpiceError):
        blocks.mirror_input(tmp_path / "nowhere")


def test_table_reads_columns_and_rejects_garbage(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("time v(g)\n0 0.0\n1e-9 0.5\n")
    assert blocks.read_table(table, ["time", "v(g)"])["v(g)"] == [0.0, 0.5]
    table.write_text("time v(g)\n0 0.0\n1e-9 nan?\n")
    with pytest.raises(blocks.SpiceError):
        blocks.read_table(table, ["time", "v(g)"])
    with pytest.raises(blocks.SpiceError):
        blocks.read_table(tmp_path / "missing.txt", ["time"])


def test_plot_input_checks(tmp_path):
    table = tmp_path / "model_delay.csv"
    table.write_text("seed,position,margin,delay_ns\n0,0,0,1.0\n0,39,0,1.1\n1,39,1,1.3\n")
    assert read_delays(table) == {0: [(0, 1.0), (39, 1.1)]}
    table.write_text("seed,position,delay_ns\n0,0,1.0\n")
    with pytest.raises(PlotError):
        read_delays(table)
    table.write_text("seed,position,margin,delay_ns\n0,0,0,slow\n")
    with pytest.raises(PlotError):
        read_delays(table)


def test_plot_writes_a_picture(tmp_path):
    picture = tmp_path / "delay.png"
    plot({0: [(0, 1.0), (39, 1.0)], 1: [(0, 1.1), (39, 0.9)]}, picture, "test")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# the SystemVerilog model in Icarus

MODEL_BENCH = """
`timescale 1ns/1ps
module check;
  logic CLK = 0, WE = 0, TEST = 0, MARGIN = 0, SEQ_WE = 0;
  logic [39:0] TAG = 0, TAGB = 0, WDATA = 0, SEQ_SL = 0, SEQ_SLB = 0, SEQ_WDATA = 0;
  wire MISS;
  real edge_ns, rise_ns;
  string label = "";
  string current = "";
  mudtagmatch_model #(.I_REF_UA(REFERENCE)) dut(.*);
  always #2 CLK = ~CLK;
  always @(posedge CLK) begin edge_ns = $realtime; rise_ns = -1.0; current = label; end
  always @(posedge MISS) rise_ns = $realtime - edge_ns;
  always @(negedge CLK) begin
    #0.01;
    if (current != "") $display("%s %0.4f %b", current, rise_ns, MISS);
  end
  task automatic cycle(input string name);
    label = name;
    @(negedge CLK);
  endtask
  initial begin
    @(negedge CLK);
    WE = 1; WDATA = 40'h00_0000_00ff;
    cycle("write");
    WE = 0; TAG = 40'h00_0000_00ff; TAGB = ~TAG;
    cycle("match");
    TAG[39] = 1; TAGB = ~TAG;
    cycle("far");
    TAG[39] = 0; TAG[0] = 0; TAGB = ~TAG;
    cycle("near");
    TAGB[0] = 0;
    cycle("masked");
    MARGIN = 1; TAG[0] = 1; TAG[39] = 1; TAGB = ~TAG;
    cycle("margin");
    MARGIN = 0; TEST = 1; SEQ_SL = 40'h00_0000_00ff; SEQ_SLB = ~SEQ_SL;
    cycle("sequencer");
    #1 $finish;
  end
endmodule
"""


def run_model(tmp_path, reference_ua):
    bench = tmp_path / "check.sv"
    bench.write_text(MODEL_BENCH.replace("REFERENCE", repr(float(reference_ua))))
    build = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(build), str(bench),
                    str(ROOT / "model" / "mudtagmatch_model.sv")], check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True,
                            timeout=60)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] != "write":
            rows[fields[0]] = (float(fields[1]), fields[2])
    return rows


def test_model_searches_writes_and_selects_the_sequencer(tmp_path):
    print("running the model in Icarus")
    rows = run_model(tmp_path, 1.0)
    assert rows["match"][0] < 0
    assert rows["masked"][0] < 0
    assert rows["sequencer"][0] < 0
    assert rows["far"][0] > 0 and rows["near"][0] > 0
    # MISS is low again by the falling edge
    assert all(state == "0" for _, state in rows.values())


def test_model_far_delay_is_the_fitted_sum(tmp_path):
    defaults = {
        "VDD_V": 1.2, "T_CLOCK_NS": 0.08, "T_CLOCK_PER_BIT_NS": 0.0, "T_SEARCH_NS": 0.115,
        "T_PRESET_NS": 0.175, "C_FOOT_FF": 165.0, "C_GATE_FF": 62.0, "V_GATE_V": 0.32,
        "GM_LOOP_US": 4900.0, "T_FOOT_PER_BIT_NS": 0.0, "I_BRANCH_UA": 50.0, "I_LEAK_UA": 0.001,
        "T_RAMP_NS": 0.5, "C_X_FF": 21.0, "V_SWITCH_V": 0.67, "I_REF_UA": 1.0, "T_MISS_NS": 0.19,
        "MIRROR_RATIO": 1.0, "MARGIN_FACTOR": 2.0, "SATURATION_GAIN": 1.37,
    }
    rows = run_model(tmp_path, 1.0)
    assert rows["far"][0] == pytest.approx(fit.model_delay_ns(defaults, position=39), abs=0.002)
    assert rows["margin"][0] == pytest.approx(fit.model_delay_ns(defaults, position=39, margin=True),
                                              abs=0.002)


def test_model_margin_doubles_the_reference(tmp_path):
    # a reference of 40 uA lets the mirrored 68.5 uA through, and twice that does not
    rows = run_model(tmp_path, 40.0)
    assert rows["far"][0] > 0
    assert rows["margin"][0] < 0
    slow = run_model(tmp_path, 20.0)
    fast = run_model(tmp_path, 1.0)
    assert slow["far"][0] > fast["far"][0]
    assert slow["margin"][0] > slow["far"][0]
