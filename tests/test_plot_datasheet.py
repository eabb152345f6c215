"""Tests of the datasheet plots"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"


def load(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plot_datasheet")
waves_deck = load("miss_delay_waves")

POWER_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
clock_avg           =  -6.56873e-05 from=  6.00000e-09 to=  1.66000e-07
clock_mw            =  7.88248e-02
search_mw           =  2.64261e-01
write_mw            =  -1.52303e-04
row_mw              =  4.07616e-06
sense_mw            =  1.82689e-01
power_mw            =  5.25627e-01
"""

EXTRACTED = "* sense, extracted by Magic\n.subckt sense ML FOOT CLK CLKB MARGIN MISS VPWR VSS\n.ends\n"


def make_run(folder, power=POWER_LOG, samples=None):
    run = folder / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "sense.spice").write_text(EXTRACTED)
    (run / "spec" / "power" / "tt").mkdir(parents=True)
    (run / "spec" / "power" / "tt" / "run.log").write_text(power)
    samples = samples or {"ss_hot": [(10.0, 60.0), (12.0, 50.0), (14.0, 40.0)],
                          "ff_hot": [(11.0, 6.0), (12.0, 8.0), (13.0, 10.0)]}
    for corner, values in samples.items():
        for number, (branch, leak) in enumerate(values, start=1):
            folder = run / "spec" / "discrimination" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"reference_ua = 1.7\nbranch_over_ref     =  {branch}\n"
                                            f"ref_over_leak       =  {leak}\nidle_over_ref = 0.01\n")
    return run


def wave_text(miss_delays_ns, vdd=1.08, step_ns=0.01):
    """CLK rises at 2 ns and every 4 ns; in cycle k MISS ramps to vdd and crosses half at the given delay."""
    lines = ["time v(clk) v(miss) v(xdut.foot) v(xdut.xsense.x) v(xdut.xsense.g)"]
    rises = [2.0 + 4.0 * index for index in range(len(miss_delays_ns))]
    for index in range(int((rises[-1] + 4.0) / step_ns)):
        time = index * step_ns
        phase = (time - 2.0) % 4.0 if time >= 2.0 else 4.0
        clock = vdd * min(max(phase / 0.05, 0.0), 1.0) if phase < 2.0 else 0.0
        miss = 0.0
        cycle = int((time - 2.0) // 4.0) if time >= 2.0 else -1
        if 0 <= cycle < len(miss_delays_ns) and miss_delays_ns[cycle] is not None and phase < 2.0:
            # linear ramp of 0.1 ns centred on the delay after the CLK 50 % point at 0.025 ns
            centre = 0.025 + miss_delays_ns[cycle]
            miss = vdd * min(max((phase - centre) / 0.1 + 0.5, 0.0), 1.0)
        lines.append(f"{time * 1e-9:.6e} {clock:.6e} {miss:.6e} 0.1 {vdd - miss:.6e} 0.4")
    return "\n".join(lines) + "\n"


# power

def test_power_known_answer(tmp_path):
    figures = plots.read_power(make_run(tmp_path))
    assert figures["search_mw"] == pytest.approx(0.264261, rel=1e-6)
    assert figures["sense_mw"] == pytest.approx(0.182689, rel=1e-6)
    assert figures["write_mw"] == pytest.approx(-1.52303e-4, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(0.525627, rel=1e-6)


def test_power_blocks_that_do_not_add_up_fail(tmp_path):
    doubled = POWER_LOG.replace("clock_mw            =  7.88248e-02", "clock_mw            =  1.576496e-01")
    with pytest.raises(plots.DatasheetError, match="add up"):
        plots.read_power(make_run(tmp_path, power=doubled))


def test_power_garbled_or_missing_figure_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="not a number"):
        plots.read_power(make_run(tmp_path / "garbled", power=POWER_LOG.replace("1.82689e-01", "nan(ind)")))
    with pytest.raises(plots.DatasheetError, match="no line 'sense_mw"):
        plots.read_power(make_run(tmp_path / "cut", power=POWER_LOG.split("sense_mw")[0]))


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 1.2\ndelay_ns = 1.3\n")
    with pytest.raises(plots.DatasheetError, match="different values"):
        plots.read_figures(log, ["delay_ns"])


# discrimination

def test_mean_less_three_sigma_uses_the_sample_sigma():
    # mean 12, sample sigma 2; the population sigma would give 7.10
    assert plots.mean_less_three_sigma([10.0, 12.0, 14.0]) == pytest.approx(6.0, abs=1e-9)


def test_discrimination_known_answer(tmp_path):
    ratios = plots.read_discrimination(make_run(tmp_path))
    assert ratios["branch_over_ref"]["ss_hot"] == [10.0, 12.0, 14.0]
    assert ratios["ref_over_leak"]["ff_hot"] == [6.0, 8.0, 10.0]
    assert plots.mean_less_three_sigma(ratios["ref_over_leak"]["ff_hot"]) == pytest.approx(2.0, abs=1e-9)


def test_worst_sample_is_the_lowest_in_either_order():
    assert plots.worst_sample([9.0, 3.0]) == (2, 3.0)
    assert plots.worst_sample([3.0, 9.0]) == (1, 3.0)


def test_missing_sample_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "discrimination" / "ss_hot_sample_2" / "run.log").unlink()
    with pytest.raises(plots.DatasheetError, match="missing"):
        plots.read_discrimination(run)


def test_gap_in_sample_numbers_fails(tmp_path):
    run = make_run(tmp_path)
    folder = run / "spec" / "discrimination"
    (folder / "ss_hot_sample_3").rename(folder / "ss_hot_sample_4")
    with pytest.raises(plots.DatasheetError, match="numbered"):
        plots.read_discrimination(run)


def test_missing_binding_corner_fails(tmp_path):
    run = make_run(tmp_path, samples={"tt": [(10.0, 60.0), (12.0, 50.0)]})
    with pytest.raises(plots.DatasheetError, match="ss_hot"):
        plots.read_discrimination(run)


# waveforms

def test_miss_delay_known_answer(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(wave_text([None, 1.5]))
    delays = plots.miss_delays(plots.read_waves(path))
    assert len(delays) == 1
    rise, delay = delays[0]
    assert rise == pytest.approx(6.025e-9, abs=2e-12)
    assert delay == pytest.approx(1.5e-9, abs=5e-12)


def test_worst_miss_delay_in_either_order(tmp_path):
    for order in ([1.2, 1.8], [1.8, 1.2]):
        path = tmp_path / "waves.txt"
        path.write_text(wave_text(order))
        delays = plots.miss_delays(plots.read_waves(path))
        assert plots.worst_delay(delays)[1] == pytest.approx(1.8e-9, abs=5e-12)


def test_no_miss_in_the_waves_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(wave_text([None, None]))
    with pytest.raises(plots.DatasheetError, match="never rises"):
        plots.worst_delay(plots.miss_delays(plots.read_waves(path)))


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    text = wave_text([1.5])
    path.write_text(text.replace("v(xdut.foot)", "v(foot)"))
    with pytest.raises(plots.DatasheetError, match="no column for v\\(xdut.foot\\)"):
        plots.read_waves(path)
    lines = text.splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(plots.DatasheetError, match="columns"):
        plots.read_waves(path)


# model

def test_model_csv_known_answer_and_worst(tmp_path):
    path = tmp_path / "model_delay.csv"
    path.write_text("seed,position,margin,delay_ns\n0,0,0,1.1000\n0,39,0,1.4000\n"
                    "1,0,0,1.5000\n1,39,0,1.3000\n0,39,1,1.6000\n")
    delays = plots.read_model_delays(path)
    assert delays == {0: [(0, 1.1), (39, 1.4)], 1: [(0, 1.5), (39, 1.3)]}
    assert plots.worst_model_delay(delays) == (1, 0, 1.5)


def test_model_csv_garbled_fails(tmp_path):
    path = tmp_path / "model_delay.csv"
    path.write_text("seed,position,delay_ns\n0,0,1.1\n")
    with pytest.raises(plots.DatasheetError, match="columns"):
        plots.read_model_delays(path)
    path.write_text("seed,position,margin,delay_ns\n0,0,0,fast\n")
    with pytest.raises(plots.DatasheetError, match="garbled"):
        plots.read_model_delays(path)


def test_model_plot_from_a_small_csv(tmp_path):
    path = tmp_path / "model_delay.csv"
    rows = [f"{seed},{position},0,{1.0 + 0.01 * position + 0.02 * seed:.4f}"
            for seed in range(3) for position in range(40)]
    path.write_text("seed,position,margin,delay_ns\n" + "\n".join(rows) + "\n")
    picture = tmp_path / "model.png"
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        with pytest.raises(plots.DatasheetError, match="matplotlib"):
            plots.model_step(path, "ss_hot", tmp_path)
        return
    plots.plot_model(plots.read_model_delays(path), picture, "test")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


# command line and waveform deck

def test_script_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "plot_datasheet.py"), str(tmp_path / "nothing"),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "is missing" in result.stderr


def test_script_fails_when_one_input_is_missing(tmp_path):
    run = make_run(tmp_path)
    result = subprocess.run([sys.executable, str(TOOLS / "plot_datasheet.py"), str(run),
                             "--waves", str(tmp_path / "none.txt"), "--out", str(tmp_path / "doc")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "miss waveforms" in result.stderr and "model delay" in result.stderr


DECK = "* run at ss, 1.08 V, 110 C\n.include cells.spice\n.tran 20p 22n 0 100p\n.meas tran x param='1'\n.end\n"


def test_waves_deck_places_control_before_end():
    text = waves_deck.waves_deck(DECK, "run/spec/miss_delay/ss_hot/run.sp")
    lines = text.splitlines()
    assert lines[0] == "* run at ss, 1.08 V, 110 C"
    assert lines[1] == "* copied from run/spec/miss_delay/ss_hot/run.sp"
    assert lines[-1] == ".end"
    control = lines.index(".control")
    assert lines[control:lines.index(".endc")].count("run") == 1
    assert any(line.startswith("wrdata miss_delay_waves.txt v(CLK) v(MISS) v(xdut.foot)") for line in lines)


def test_waves_deck_refuses_a_deck_with_control_or_without_end():
    with pytest.raises(waves_deck.DeckError, match="control"):
        waves_deck.waves_deck(DECK.replace(".end", ".control\nrun\n.endc\n.end"), "deck")
    with pytest.raises(waves_deck.DeckError, match=".end"):
        waves_deck.waves_deck(DECK.replace(".end\n", ""), "deck")


def test_plots_name_the_run_and_not_its_folder(tmp_path, monkeypatch):
    run = make_run(tmp_path)
    assert str(tmp_path) in plots.source_line(run, "power", "tt")
    monkeypatch.setattr(plots, "RUN_NAME", "CI run of 1a2b3c4")
    line = plots.source_line(run, "power", "tt")
    assert line.startswith("CI run of 1a2b3c4, power bench, tt")
    assert str(tmp_path) not in line
