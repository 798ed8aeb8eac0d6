# =============================================================================
# test_model_bench.py   Known answers for the model bench and the timed model
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from model_measure import (MeasureError, charge, crossing, delay, printed_figures,  # noqa: E402
                           read_waveforms, worst_error_pct)

VDD = 1.2


def ramp_columns(edges, stop=20e-9, step=5e-12):
    """Signals that ramp between 0 and VDD; edges maps a name to (time, rising, ramp)."""
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    columns = {"time": time}
    for name, changes in edges.items():
        values = []
        for at in time:
            level = 0.0 if changes[0][1] else VDD
            for start, rising, width in changes:
                share = min(max((at - start) / width, 0.0), 1.0)
                if share > 0.0:
                    level = VDD * share if rising else VDD * (1.0 - share)
            values.append(level)
        columns[name] = values
    return columns


def write_columns(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Crossings and delays
# -----------------------------------------------------------------------------

def test_delay_of_both_edges():
    # a rises at 1 ns and falls at 5 ns; b follows 0.30 ns and 0.70 ns later
    columns = ramp_columns({"a": [(1.0e-9, True, 0.1e-9), (5.0e-9, False, 0.1e-9)],
                            "b": [(1.3e-9, True, 0.1e-9), (5.7e-9, False, 0.1e-9)]})
    rise = delay(columns, "a", "rise", "b", "rise", VDD / 2)
    fall = delay(columns, "a", "fall", "b", "fall", VDD / 2)
    assert rise == pytest.approx(0.30e-9, rel=1e-3)
    assert fall == pytest.approx(0.70e-9, rel=1e-3)


def test_crossing_direction_is_kept():
    columns = ramp_columns({"a": [(1.0e-9, True, 0.2e-9), (3.0e-9, False, 0.2e-9)]})
    time = columns["time"]
    assert crossing(time, columns["a"], VDD / 2, "rise") == pytest.approx(1.1e-9, rel=1e-3)
    assert crossing(time, columns["a"], VDD / 2, "fall") == pytest.approx(3.1e-9, rel=1e-3)
    assert crossing(time, columns["a"], 0.9 * VDD, "rise") == pytest.approx(1.18e-9, rel=1e-3)


def test_missing_edge_fails():
    columns = ramp_columns({"a": [(1.0e-9, True, 0.1e-9)]})
    with pytest.raises(MeasureError, match="no fall"):
        crossing(columns["time"], columns["a"], VDD / 2, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        crossing(columns["time"], columns["a"], VDD / 2, "rise", after=2.0e-9)


def test_chain_latency_to_settled_levels():
    # clk pin rises at 6.05 ns and 11.05 ns; match0 reaches 90 % 3.2 ns after
    # the first and 10 % 3.6 ns after the second
    clk = [(0.5e-9, False, 0.1e-9), (6.0e-9, True, 0.1e-9), (8.5e-9, False, 0.1e-9),
           (11.0e-9, True, 0.1e-9), (13.5e-9, False, 0.1e-9)]
    match = [(6.05e-9 + 3.2e-9 - 0.9 * 0.25e-9, True, 0.25e-9),
             (11.05e-9 + 3.6e-9 - 0.9 * 0.25e-9, False, 0.25e-9)]
    columns = ramp_columns({"v(clk)": clk, "v(match0)": match})
    latency = model_bench.measure_chain(columns, VDD)
    assert latency["rise"] == pytest.approx(3.2e-9, abs=2e-12)
    assert latency["fall"] == pytest.approx(3.6e-9, abs=2e-12)


def test_search_line_takes_the_slower_line_in_both_orders():
    for sla_delay, slba_delay in ((0.10e-9, 0.25e-9), (0.25e-9, 0.10e-9)):
        sp = [(6.2e-9, True, 0.05e-9), (8.7e-9, False, 0.05e-9),
              (11.2e-9, True, 0.05e-9), (13.7e-9, False, 0.05e-9)]
        columns = ramp_columns({
            "v(sp)": sp,
            "v(sla)": [(6.2e-9 + sla_delay, True, 0.05e-9), (8.8e-9, False, 0.05e-9)],
            "v(slba)": [(11.2e-9 + slba_delay, True, 0.05e-9), (13.8e-9, False, 0.05e-9)]})
        columns["i(vsla)"] = [0.0] * len(columns["time"])
        columns["i(vslm)"] = [0.0] * len(columns["time"])
        measured = model_bench.measure_searchline(columns, VDD)
        assert measured["search_line"] == pytest.approx(0.25e-9, rel=1e-3)


# -----------------------------------------------------------------------------
# Supply charge
# -----------------------------------------------------------------------------

def test_charge_of_a_supply():
    # 1 mA out of the source for 2 ns reads as -1 mA in ngspice
    time = [0.0, 1.0e-9, 1.0e-9 + 1e-15, 3.0e-9, 3.0e-9 + 1e-15, 5.0e-9]
    current = [0.0, 0.0, -1.0e-3, -1.0e-3, 0.0, 0.0]
    assert charge(time, current, 0.0, 5.0e-9) == pytest.approx(2.0e-12, rel=1e-3)
    assert charge(time, current, 2.0e-9, 5.0e-9) == pytest.approx(1.0e-12, rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        charge(time, current, 0.0, 6.0e-9)


def write_run(row_pc=0.30, column_pc=0.05, flip_pc=0.02, idle_pc=0.01, step=5e-12,
              flipped=True):
    """Write deck output with square supply pulses of known charge in pC.

    Each supply draws idle_pc in every cycle; in the write cycle the row adds
    row_pc, both columns column_pc and column c two flips of flip_pc each.
    """
    rise = model_bench.RISE
    stop = rise[4] + 0.1e-9
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    width = 0.5e-9

    def pulses(extra):
        values = []
        for at in time:
            current = 0.0
            for start in rise[:4]:
                if start + 0.5e-9 <= at < start + 0.5e-9 + width:
                    current -= idle_pc * 1e-12 / width
            if rise[3] + 1.0e-9 <= at < rise[3] + 1.0e-9 + width:
                current -= extra * 1e-12 / width
            values.append(current)
        return values

    def level(before, after, at_time=rise[3] + 0.5e-9):
        return [VDD * (before if at < at_time else after) for at in time]

    wl = [VDD if rise[3] + 0.4e-9 <= at < rise[3] + 2.8e-9 else 0.0 for at in time]
    return {"time": time, "v(wl)": wl,
            "v(xcellc.d0)": level(1, 0 if flipped else 1),
            "v(xcellc.d1)": level(0, 1 if flipped else 0),
            "v(xcells.d0)": level(0, 0), "v(xcells.d1)": level(1, 1),
            "i(vrow)": pulses(row_pc), "i(vcols)": pulses(column_pc),
            "i(vcolc)": pulses(column_pc + 2 * flip_pc)}


def test_write_energy_of_known_charges():
    energy = model_bench.measure_write(write_run(), VDD)
    assert energy["energy_write_row"] == pytest.approx(VDD * 0.30e-12, rel=2e-2)
    assert energy["energy_write_column"] == pytest.approx(VDD * 0.05e-12, rel=2e-2)
    assert energy["energy_write_flip"] == pytest.approx(VDD * 0.02e-12, rel=2e-2)


def test_write_energy_takes_out_two_idle_cycles():
    # a larger idle charge must leave the added charge where it was
    energy = model_bench.measure_write(write_run(idle_pc=0.10), VDD)
    assert energy["energy_write_row"] == pytest.approx(VDD * 0.30e-12, rel=2e-2)
    assert energy["energy_write_flip"] == pytest.approx(VDD * 0.02e-12, rel=2e-2)


def test_write_energy_keeps_the_columns_apart():
    # unequal column and flip charges in both orders
    for column_pc, flip_pc in ((0.05, 0.02), (0.02, 0.05)):
        energy = model_bench.measure_write(write_run(column_pc=column_pc, flip_pc=flip_pc), VDD)
        assert energy["energy_write_column"] == pytest.approx(VDD * column_pc * 1e-12, rel=2e-2)
        assert energy["energy_write_flip"] == pytest.approx(VDD * flip_pc * 1e-12, rel=2e-2)


def test_write_energy_with_swapped_columns_fails():
    columns = write_run()
    columns["i(vcolc)"], columns["i(vcols)"] = columns["i(vcols)"], columns["i(vcolc)"]
    with pytest.raises(MeasureError, match="energy_write_flip"):
        model_bench.measure_write(columns, VDD)


def test_write_that_did_not_land_fails():
    with pytest.raises(MeasureError, match="xcellc.d0"):
        model_bench.measure_write(write_run(flipped=False), VDD)


def test_write_without_a_word_line_fails():
    columns = write_run()
    columns["v(wl)"] = [0.0] * len(columns["time"])
    with pytest.raises(MeasureError, match="no rise"):
        model_bench.measure_write(columns, VDD)


def test_write_run_missing_a_supply_fails():
    columns = write_run()
    del columns["i(vcolc)"]
    with pytest.raises(MeasureError, match="no signal i\\(vcolc\\)"):
        model_bench.measure_write(columns, VDD)


@pytest.mark.parametrize("script, error", [
    ("exit 0", MeasureError),
    ("printf 'time v(wl)\\n0 0\\n1e-9 nan\\n2e-9 0\\n' > write.dat", MeasureError),
    ("echo 'Error: unknown subckt: bitline_driver'", model_bench.BenchError),
])
def test_write_deck_without_good_output_fails(tmp_path, monkeypatch, script, error):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(error):
        columns = model_bench.run_deck({"dir": str(tmp_path)}, "write", ["title", ".end"])
        model_bench.measure_write(columns, VDD)


def test_write_timing_from_the_clock_run():
    # clk pin rises at 16.05 ns; wp 0.30 ns later until 0.10 ns after the fall,
    # blen 0.35 ns later until 0.60 ns after the fall, len falls 0.08 ns later
    # and opens again 0.90 ns after the fall
    start = model_bench.RISE[3] + 0.05e-9
    fall = start + 2.5e-9
    columns = ramp_columns({
        "v(clk)": [(start - 5.0e-9, True, 0.02e-9), (fall - 5.0e-9, False, 0.02e-9),
                   (start, True, 0.02e-9), (fall, False, 0.02e-9)],
        "v(wp)": [(start + 0.30e-9, True, 0.02e-9), (fall + 0.10e-9, False, 0.02e-9)],
        "v(blen)": [(start + 0.35e-9, True, 0.02e-9), (fall + 0.60e-9, False, 0.02e-9)],
        "v(len)": [(start - 5.0e-9 + 0.08e-9, False, 0.02e-9),
                   (fall - 5.0e-9 + 0.90e-9, True, 0.02e-9),
                   (start + 0.08e-9, False, 0.02e-9), (fall + 0.90e-9, True, 0.02e-9)]},
        stop=25e-9)
    timing = model_bench.write_timing(columns, VDD)
    for name, wanted in (("wp_rise", 0.30), ("wp_fall", 2.60), ("blen_rise", 0.35),
                         ("blen_fall", 3.10), ("len_fall", 0.08), ("len_rise", 3.40)):
        assert timing[name] == pytest.approx(wanted * 1e-9, abs=3e-12), name


def test_write_timing_out_of_order_fails():
    start = model_bench.RISE[3] + 0.05e-9
    fall = start + 2.5e-9
    columns = ramp_columns({
        "v(clk)": [(start, True, 0.02e-9), (fall, False, 0.02e-9)],
        "v(wp)": [(start + 0.30e-9, True, 0.02e-9), (fall + 0.10e-9, False, 0.02e-9)],
        "v(blen)": [(start + 0.35e-9, True, 0.02e-9), (fall + 1.20e-9, False, 0.02e-9)],
        "v(len)": [(start + 0.08e-9, False, 0.02e-9), (fall + 0.90e-9, True, 0.02e-9)]},
        stop=25e-9)
    with pytest.raises(MeasureError, match="out of order"):
        model_bench.write_timing(columns, VDD)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    reference = {"rise": 3.0, "fall": 4.0}
    assert worst_error_pct({"rise": 3.3, "fall": 4.2}, reference) == pytest.approx(10.0)
    assert worst_error_pct({"rise": 3.15, "fall": 4.4}, reference) == pytest.approx(10.0)
    assert worst_error_pct({"rise": 2.7, "fall": 4.0}, reference) == pytest.approx(10.0)


def test_error_needs_both_edges_and_positive_times():
    with pytest.raises(MeasureError, match="differ"):
        worst_error_pct({"rise": 3.0}, {"rise": 3.0, "fall": 4.0})
    with pytest.raises(MeasureError, match="positive"):
        worst_error_pct({"rise": -1.0, "fall": 4.0}, {"rise": 3.0, "fall": 4.0})


def test_printed_figures():
    text = "model_tb.rise_ns = 3.2\nnoise\nmodel_tb.errors = 0\n"
    assert printed_figures(text, ["model_tb.rise_ns", "model_tb.errors"]) == \
        {"model_tb.rise_ns": 3.2, "model_tb.errors": 0.0}
    with pytest.raises(MeasureError, match="not printed"):
        printed_figures(text, ["model_tb.fall_ns"])
    with pytest.raises(MeasureError, match="twice"):
        printed_figures(text + "model_tb.errors = 1\n", ["model_tb.errors"])
    with pytest.raises(MeasureError, match="not a number"):
        printed_figures("model_tb.rise_ns = x\n", ["model_tb.rise_ns"])


# -----------------------------------------------------------------------------
# Simulation output
# -----------------------------------------------------------------------------

def test_waveform_file_read(tmp_path):
    path = tmp_path / "run.dat"
    write_columns(path, {"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 0.6, 1.2]})
    columns = read_waveforms(path)
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(a)"] == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0\n1e-9 x\n2e-9 1\n", "not a number"),
    ("time v(a)\n0 0\n1e-9\n2e-9 1\n", "fields"),
    ("time v(a)\n0 0\n1e-9 nan\n2e-9 1\n", "nan"),
    ("time v(a)\n0 0\n2e-9 1\n1e-9 1\n", "does not increase"),
    ("time v(a)\n0 0\n", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_waveforms(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_waveforms(tmp_path / "absent.dat")


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch):
    # an ngspice that stops with an error and writes no waveforms
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: timestep too small'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.run_deck({"dir": str(tmp_path)}, "clock", ["title", ".end"])


def test_bench_without_its_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "latency_error_pct" not in result.stdout


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

def full_values():
    return {key: 1.0e-9 for _, _, key, _ in model_bench.PARAMETERS}


def test_parameter_units():
    values = full_values()
    values["vdd"] = 1.08
    values["energy_column"] = 5.0e-14
    values["sleep_current"] = 8.0e-7
    text = model_bench.parameter_text(values, "ss", "a test run")
    assert text.splitlines()[0].startswith("// Generated by tools/model_bench.py from a test run")
    lines = {line.split()[2]: float(line.split()[4].rstrip(";"))
             for line in text.splitlines() if line.startswith("localparam")}
    assert lines["SUPPLY_V"] == pytest.approx(1.08)
    assert lines["CLK_TO_SAE_NS"] == pytest.approx(1.0)
    assert lines["ENERGY_COLUMN_PJ"] == pytest.approx(0.05)
    assert lines["SLEEP_CURRENT_UA"] == pytest.approx(0.8)


def test_write_parameter_adds_sixteen_columns():
    parts = [{"energy_cycle_clock": 1.0e-12, "energy_write_clock": 0.4e-12}, {},
             {"energy_pair_idle": 0.1e-12}, {},
             {"energy_write_row": 0.2e-12, "energy_write_column": 0.03e-12,
              "energy_write_flip": 0.01e-12}]
    values = model_bench.parameters(*parts, VDD)
    assert values["energy_write"] == pytest.approx(0.4e-12 + 0.2e-12 + 16 * 0.03e-12)
    assert values["energy_write_flip"] == pytest.approx(0.01e-12)
    assert values["energy_cycle"] == pytest.approx(1.8e-12)


def test_parameter_missing_fails():
    values = full_values()
    del values["discharge"]
    with pytest.raises(model_bench.BenchError, match="DISCHARGE_NS"):
        model_bench.parameter_text(values, "tt", "a test run")


# -----------------------------------------------------------------------------
# Timed model
# -----------------------------------------------------------------------------

def run_model(tmp_path, timing):
    cells = ROOT / "build" / "icarus" / "sg13g2_stdcell.v"
    assert cells.is_file(), "run make icarus-cells first"
    command = ["iverilog", "-g2012", f"-DDEMKEY_TIMING=\"{timing}\"", "-o",
               str(tmp_path / "model.vvp"), str(ROOT / "benches" / "model_tb.sv"),
               str(ROOT / "model" / "demkey.sv"), str(ROOT / "rtl" / "demkey_controller.sv"),
               str(cells)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp")], capture_output=True,
                            text=True, check=True)
    return printed_figures(result.stdout, ["model_tb.rise_ns", "model_tb.fall_ns",
                                           "model_tb.wake_ns", "model_tb.search_pj",
                                           "model_tb.write_pj", "model_tb.errors"])


def test_model_latency_wake_and_energy(tmp_path):
    figures = run_model(tmp_path, ROOT / "tests" / "cases" / "model_timing.svh")
    assert figures["model_tb.errors"] == 0
    # half period 2.5, sae 0.2, decision 0.1 or 0.3, output 0.2 or 0.25, settle 0.05 or 0.15
    assert figures["model_tb.rise_ns"] == pytest.approx(3.05, abs=1e-3)
    assert figures["model_tb.fall_ns"] == pytest.approx(3.40, abs=1e-3)
    # released 0.2 ns after an edge: 4.8 to E0, 5 to ready, 5 to the search, then its rise
    assert figures["model_tb.wake_ns"] == pytest.approx(4.8 + 10.0 + 3.05, abs=1e-3)
    # cycle 1.0, search 0.5, and 15 unmasked columns on average at 0.1
    assert figures["model_tb.search_pj"] == pytest.approx(3.0, abs=1e-3)
    # write 0.40 and nine changed storage bits at 0.03
    assert figures["model_tb.write_pj"] == pytest.approx(0.40 + 9 * 0.03, abs=1e-3)


def test_model_write_energy_follows_its_parameters(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_timing.svh").read_text()
    text = re.sub(r"(ENERGY_WRITE_PJ\s*=\s*)0\.40", r"\g<1>0.90", text)
    text = re.sub(r"(ENERGY_WRITE_FLIP_PJ\s*=\s*)0\.03", r"\g<1>0.05", text)
    assert "0.90" in text and "0.05" in text
    timing = tmp_path / "write_energy.svh"
    timing.write_text(text)
    figures = run_model(tmp_path, timing)
    assert figures["model_tb.write_pj"] == pytest.approx(0.90 + 9 * 0.05, abs=1e-3)
    assert figures["model_tb.search_pj"] == pytest.approx(3.0, abs=1e-3)


def test_model_latency_follows_capture(tmp_path):
    # capture after the decision holds the output back until it opens
    text = (ROOT / "tests" / "cases" / "model_timing.svh").read_text()
    text = re.sub(r"(CLK_TO_CAPTURE_NS\s*=\s*)0\.10", r"\g<1>0.60", text)
    assert "0.60" in text
    timing = tmp_path / "late_capture.svh"
    timing.write_text(text)
    figures = run_model(tmp_path, timing)
    assert figures["model_tb.rise_ns"] == pytest.approx(2.5 + 0.6 + 0.2 + 0.05, abs=1e-3)
    assert figures["model_tb.fall_ns"] == pytest.approx(2.5 + 0.6 + 0.25 + 0.15, abs=1e-3)
