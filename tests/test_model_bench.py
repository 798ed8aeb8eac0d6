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
from model_measure import (MeasureError, charge, crossing, delay, error_pct, sense_time,  # noqa: E402
                           last_crossing, printed_figures, read_waveforms, value_at,
                           worst_error_pct)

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


def test_last_crossing_of_a_bouncing_signal():
    # rises at 1 ns, falls back at 2 ns and rises for good at 3 ns
    columns = ramp_columns({"a": [(1.0e-9, True, 0.1e-9), (2.0e-9, False, 0.1e-9),
                                  (3.0e-9, True, 0.1e-9)]})
    time = columns["time"]
    assert last_crossing(time, columns["a"], 0.9 * VDD, "rise", 0.0, 10e-9) == \
        pytest.approx(3.09e-9, rel=1e-3)
    assert last_crossing(time, columns["a"], 0.9 * VDD, "rise", 0.0, 2.5e-9) == \
        pytest.approx(1.09e-9, rel=1e-3)
    with pytest.raises(MeasureError, match="no fall"):
        last_crossing(time, columns["a"], 0.1 * VDD, "fall", 2.5e-9, 10e-9)


def test_value_between_samples():
    time, values = [0.0, 1.0e-9, 2.0e-9], [0.0, 1.2, 0.0]
    assert value_at(time, values, 0.25e-9) == pytest.approx(0.3)
    assert value_at(time, values, 1.5e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="outside"):
        value_at(time, values, 3.0e-9)


RISE_AT = {word: 3.20e-9 + 0.02e-9 * word for word in range(16)}   # after E1 or E2
FALL_AT = {word: 3.50e-9 + 0.01e-9 * word for word in range(8)}    # after E2


def reference_run(rise_at=None, fall_at=None, currents=(1.0e-3, 2.0e-3), skip=None):
    """Reference deck output: an idle E0, then the clk pin 50 ps after each
    source edge, lines 0 to 7 settle rising at E1 + rise_at and falling at
    E2 + fall_at, lines 8 to 15 settle rising at E2 + rise_at; the supply
    draws 0.5 mA in E0 and currents[k] in the search of E(k + 1)."""
    rise_at = rise_at or RISE_AT
    fall_at = fall_at or FALL_AT
    rise = model_bench.RISE
    ramp = 0.2e-9
    edges = {"v(clk)": []}
    for k in range(4):
        edges["v(clk)"] += [(rise[k] + 0.05e-9 - 0.05e-9, True, 0.1e-9)]
        if k < 3:
            edges["v(clk)"].append((rise[k] + 2.55e-9 - 0.05e-9, False, 0.1e-9))
    edges["v(clk)"].insert(0, (0.5e-9, False, 0.1e-9))
    for word in range(16):
        clk = rise[1 if word < 8 else 2] + 0.05e-9
        changes = [(clk + rise_at[word] - 0.9 * ramp, True, ramp)]
        if word < 8:
            changes.append((rise[2] + 0.05e-9 + fall_at[word] - 0.9 * ramp, False, ramp))
        if word != skip:
            edges[f"v(match{word})"] = changes
        else:
            edges[f"v(match{word})"] = [(30e-9, True, ramp)]
    columns = ramp_columns(edges, stop=rise[3] + model_bench.LATE)
    columns["i(vmacro)"] = [-(0.5e-3 if at < rise[1] else currents[0] if at < rise[2]
                              else currents[1]) for at in columns["time"]]
    return columns


def test_reference_latency_and_energy():
    measured = model_bench.measure_reference(reference_run(), VDD)
    assert measured["rise"] == pytest.approx(RISE_AT[15], abs=3e-12)
    assert measured["fall"] == pytest.approx(FALL_AT[7], abs=3e-12)
    # 1 mA and 2 mA for 5 ns from the 1.2 V supply
    assert measured["energy"][0] == pytest.approx(6.0e-12, rel=2e-2)
    assert measured["energy"][1] == pytest.approx(12.0e-12, rel=2e-2)


def test_reference_takes_the_last_output_in_both_orders():
    for slow_rise, slow_fall in ((2, 5), (12, 1)):
        rise_at = dict(RISE_AT)
        fall_at = dict(FALL_AT)
        rise_at[slow_rise] = 3.9e-9
        fall_at[slow_fall] = 4.1e-9
        measured = model_bench.measure_reference(reference_run(rise_at, fall_at), VDD)
        assert measured["rise"] == pytest.approx(3.9e-9, abs=3e-12)
        assert measured["fall"] == pytest.approx(4.1e-9, abs=3e-12)


def test_reference_times_outputs_after_the_next_edge():
    # line 3 settles 5.2 ns after E1 and line 12 5.3 ns after E2, both past
    # the next edge
    for word, late in ((3, 5.2e-9), (12, 5.3e-9)):
        rise_at = dict(RISE_AT)
        rise_at[word] = late
        measured = model_bench.measure_reference(reference_run(rise_at), VDD)
        assert measured["rise"] == pytest.approx(late, abs=3e-12)


def test_reference_with_a_wrong_output_fails():
    with pytest.raises(MeasureError, match="match9 reads"):
        model_bench.measure_reference(reference_run(skip=9), VDD)


def test_reference_without_its_supply_fails():
    columns = reference_run()
    del columns["i(vmacro)"]
    with pytest.raises(MeasureError, match="no signal i\\(vmacro\\)"):
        model_bench.measure_reference(columns, VDD)


def test_reference_deck_is_the_latency_bench_start(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "dir": str(tmp_path)}
    deck = model_bench.reference_deck(env)
    text = "\n".join(deck)
    assert deck[1:3] == [".include header.spice", ".include cells.spice"]
    assert "$ROOT" not in text and "xdut.xctrl.search_go)=0" in text
    assert ".ic v(xdut.ml0)={vdd}" in text and "v(xdut.xwld15.wln)={vdd}" in text
    assert ".tran 0.01n 17.500n 0 0.05n uic" in text


def test_error_of_the_model():
    assert error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="positive"):
        error_pct(3.0, 0.0)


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


def test_stopped_integration_is_repeated_at_the_tighter_tolerance(tmp_path, monkeypatch):
    # an ngspice that stops unless the deck carries the retry tolerance
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(
        "#!/bin/sh\n"
        "if grep -q '^.option reltol=1e-4' \"$2\"; then\n"
        "  printf 'time v(a)\\n0 0\\n1e-9 1\\n' > clock.dat; exit 0\n"
        "fi\n"
        "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-10'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    deck = ["title", ".tran 2p 1n 0 20p", ".end"]
    model_bench.run_deck({"dir": str(tmp_path)}, "clock", deck)
    assert (tmp_path / "clock_stopped.log").exists()
    assert (tmp_path / "clock.sp").read_text().splitlines()[1] == ".option reltol=1e-4"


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


def run_pattern(tmp_path, timing, pattern_text):
    cells = ROOT / "build" / "icarus" / "sg13g2_stdcell.v"
    assert cells.is_file(), "run make icarus-cells first"
    (tmp_path / "pattern.txt").write_text(pattern_text)
    command = ["iverilog", "-g2012", f"-DDEMKEY_TIMING=\"{timing}\"", "-o",
               str(tmp_path / "model.vvp"), str(ROOT / "benches" / "model_tb.sv"),
               str(ROOT / "model" / "demkey.sv"), str(ROOT / "rtl" / "demkey_controller.sv"),
               str(cells)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"),
                             f"+pattern={tmp_path / 'pattern.txt'}"], capture_output=True,
                            text=True, check=True)
    return result.stdout


def test_model_on_the_reference_pattern(tmp_path):
    output = run_pattern(tmp_path, ROOT / "tests" / "cases" / "model_timing.svh",
                         model_bench.pattern_text())
    figures = printed_figures(output, model_bench.PATTERN_FIGURES)
    assert figures["model_tb.errors"] == 0
    assert figures["model_tb.pattern_rise_ns"] == pytest.approx(3.05, abs=1e-3)
    assert figures["model_tb.pattern_fall_ns"] == pytest.approx(3.40, abs=1e-3)
    # cycle 1.0, search 0.5 and eight unmasked columns at 0.1 in each search
    assert figures["model_tb.pattern_pj"] == pytest.approx(2.3, abs=1e-3)


def test_model_pattern_energy_counts_lines(tmp_path):
    # 0.02 for each mismatching line (8 a search) and 0.01 for each rising one (8)
    text = (ROOT / "tests" / "cases" / "model_timing.svh").read_text()
    text = re.sub(r"(ENERGY_MISMATCH_PJ\s*=\s*)0\.00", r"\g<1>0.02", text)
    text = re.sub(r"(ENERGY_RISE_PJ\s*=\s*)0\.00", r"\g<1>0.01", text)
    timing = tmp_path / "lines.svh"
    timing.write_text(text)
    figures = printed_figures(run_pattern(tmp_path, timing, model_bench.pattern_text()),
                              model_bench.PATTERN_FIGURES)
    assert figures["model_tb.pattern_pj"] == pytest.approx(2.3 + 8 * 0.02 + 8 * 0.01, abs=1e-3)


def test_pattern_file_holds_entries_then_searches():
    lines = model_bench.pattern_text().splitlines()
    assert len(lines) == 18
    assert lines[0] == "c3a4 fffd" and lines[15] == "43a4 fffe"
    assert lines[16:] == ["c3a5 00ff", "c3a5 ff00"]


@pytest.mark.parametrize("text", ["", "c3a4 fffd\n" * 16 + "c3a5 00ff\n",
                                  "c3a4 fffd\n" * 15 + "zz\n" + "c3a5 00ff\n" * 2])
def test_short_or_garbled_pattern_fails(tmp_path, text):
    output = run_pattern(tmp_path, ROOT / "tests" / "cases" / "model_timing.svh", text)
    assert "model_tb.errors = 1" in output
    with pytest.raises(MeasureError):
        printed_figures(output, model_bench.PATTERN_FIGURES)


# -----------------------------------------------------------------------------
# Sense run on the header
# -----------------------------------------------------------------------------

def sense_run(slow_rise=9, slow_fall=2, pair_ma=((0.1, 0.9, 1.7), (0.1, 1.7, 0.9)),
              slow_column=3, high=2.5e-9):
    """Sense deck output for the searches of E1 (key c3a5, mask 00ff: lines 0
    to 7 rise) and E2 (mask ff00: lines 0 to 7 fall, 8 to 15 rise).

    The clk pin rises 50 ps after each source edge and stays high for high;
    sae rises 0.18 ns after it falls and sp 0.30 ns after the edge. In E2 the
    search line of column c rises 0.10 ns after sp and line c (0 to 7) falls
    through half supply 0.60 ns later. Lines decide 0.14 ns (match) or
    0.20 ns (mismatch) after sae, outputs pass half supply 0.48 ns or 0.60 ns
    later and ramp in 0.25 ns, so they settle 0.10 ns after half supply. The
    slow lines take 0.30 ns more to their output, and the search line of the
    slow column 0.05 ns more. pair_ma gives the current of the low and high
    pairs in E0, E1 and E2.
    """
    rise = model_bench.RISE
    ramp = 0.25e-9
    edge = 0.1e-9
    clk = [rise[k] + 0.05e-9 for k in range(4)]
    sae = [at + high + 0.18e-9 for at in clk]
    sp = rise[2] + 0.30e-9
    edges = {"v(clk)": [(0.5e-9, False, edge)], "v(sae)": [], "v(sp)": []}
    for k in range(3):
        edges["v(clk)"] += [(clk[k] - edge / 2, True, edge),
                            (clk[k] + high - edge / 2, False, edge)]
        edges["v(sae)"] += [(sae[k] - edge / 2, True, edge), (clk[k + 1] - edge / 2, False, edge)]
        edges["v(sp)"] += [(rise[k] + 0.30e-9 - edge / 2, True, edge),
                           (clk[k] + 2.6e-9 - edge / 2, False, edge)]
    for column in range(16):
        line = "sl" if (0xc3a5 >> column) & 1 else "slb"
        late = 0.05e-9 if column == slow_column else 0.0
        edges[f"v({line}{column})"] = [(sp + 0.10e-9 + late - edge / 2, True, edge)] \
            if column < 8 else []
        edges[f"v({'slb' if line == 'sl' else 'sl'}{column})"] = []
    for word in range(16):
        pair, half = word // 2, word % 2
        late_rise = 0.30e-9 if word == slow_rise else 0.0
        late_fall = 0.30e-9 if word == slow_fall else 0.0
        if word < 8:
            rise_decided = sae[1] + 0.14e-9
            fall_decided = sae[2] + 0.20e-9
            late = 0.05e-9 if word == slow_column else 0.0
            edges[f"v(ml{word})"] = [(sp + 0.70e-9 + late - edge / 2, False, edge)]
            edges[f"v(xsense{pair}.outb{half})"] = [(rise_decided - edge / 2, False, edge),
                                                    (clk[2] - edge / 2, True, edge)]
            edges[f"v(xsense{pair}.out{half})"] = [(fall_decided - edge / 2, False, edge)]
            edges[f"v(match{word})"] = [
                (rise_decided + 0.48e-9 + late_rise - ramp / 2, True, ramp),
                (fall_decided + 0.60e-9 + late_fall - ramp / 2, False, ramp)]
        else:
            decided = sae[2] + 0.14e-9
            edges[f"v(ml{word})"] = [(30e-9, False, edge)]
            edges[f"v(xsense{pair}.out{half})"] = [(30e-9, False, edge)]
            edges[f"v(xsense{pair}.outb{half})"] = [(decided - edge / 2, False, edge)]
            edges[f"v(match{word})"] = [(decided + 0.48e-9 + late_rise - ramp / 2, True, ramp)]
    columns = ramp_columns({name: changes for name, changes in edges.items() if changes},
                           stop=rise[3] + 0.1e-9)
    count = len(columns["time"])
    for name, changes in edges.items():
        if not changes:
            columns[name] = [0.0] * count
    for group, currents in zip(("low", "high"), pair_ma):
        columns[f"i(vi{group})"] = [-currents[sum(at >= start for start in rise[1:3])] * 1e-3
                                    for at in columns["time"]]
        columns[f"i(vi{group}out)"] = [-0.05e-3 if group == "low" else 0.0] * count
    return columns


SENSE_MATCHES = [0x0000, 0x00ff, 0xff00]


def test_sense_times_of_the_last_line():
    measured = model_bench.measure_sense(sense_run(), VDD, SENSE_MATCHES)
    wanted = {"clk_to_sae": 0.18, "search_line": 0.15, "discharge": 0.60, "resolve_rise": 0.14,
              "resolve_fall": 0.20, "output_rise": 0.78, "output_fall": 0.90,
              "settle_rise": 0.10, "settle_fall": 0.10}
    for name, value in wanted.items():
        assert measured[name] == pytest.approx(value * 1e-9, abs=3e-12), name


def test_sense_enable_counts_a_long_high_phase():
    # a clk pin high for 2.52 ns puts sae 0.20 ns after the model's falling edge,
    # and the decisions keep their own times after sae
    measured = model_bench.measure_sense(sense_run(high=2.52e-9), VDD, SENSE_MATCHES)
    assert measured["clk_to_sae"] == pytest.approx(0.20e-9, abs=3e-12)
    assert measured["resolve_rise"] == pytest.approx(0.14e-9, abs=3e-12)
    assert measured["resolve_fall"] == pytest.approx(0.20e-9, abs=3e-12)


def test_sense_takes_the_last_line_in_both_orders():
    # the slow rising line in E1 (line 3) or in E2 (line 14)
    for slow_rise, slow_fall, slow_column in ((3, 2, 1), (14, 6, 6)):
        measured = model_bench.measure_sense(
            sense_run(slow_rise, slow_fall, slow_column=slow_column), VDD, SENSE_MATCHES)
        assert measured["output_rise"] == pytest.approx(0.78e-9, abs=3e-12)
        assert measured["output_fall"] == pytest.approx(0.90e-9, abs=3e-12)
        assert measured["search_line"] == pytest.approx(0.15e-9, abs=3e-12)


def test_sense_energy_of_rises_and_mismatches():
    # low pairs: eight rises in E1 (0.8 mA) and eight mismatches in E2 (1.6 mA)
    # above 0.1 mA idle, the high pairs the other way round, for 5 ns at 1.2 V
    measured = model_bench.measure_sense(sense_run(), VDD, SENSE_MATCHES)
    assert measured["energy_rise"] == pytest.approx(VDD * 0.8e-3 * 5e-9 / 8, rel=2e-2)
    assert measured["energy_mismatch"] == pytest.approx(VDD * 1.6e-3 * 5e-9 / 8, rel=2e-2)
    assert measured["energy_pair_idle"] == pytest.approx(VDD * 0.25e-3 * 5e-9 / 8, rel=2e-2)


def test_sense_energy_with_swapped_groups_fails():
    with pytest.raises(MeasureError, match="drew no charge"):
        model_bench.measure_sense(sense_run(pair_ma=((0.1, 0.9, 0.05), (0.1, 1.7, 0.9))), VDD,
                                  SENSE_MATCHES)


def test_sense_run_without_a_decision_fails():
    columns = sense_run()
    columns["v(xsense5.outb0)"] = [VDD] * len(columns["time"])
    with pytest.raises(MeasureError, match="no fall"):
        model_bench.measure_sense(columns, VDD, SENSE_MATCHES)


def test_sense_outcomes_of_the_reference_searches():
    assert model_bench.sense_outcomes() == SENSE_MATCHES


# -----------------------------------------------------------------------------
# Sense time of the model
# -----------------------------------------------------------------------------

def test_sense_time_takes_the_slower_decision_in_either_order():
    base = {"clk_to_sae": 0.25e-9, "resolve_rise": 0.15e-9, "resolve_fall": 0.30e-9}
    assert sense_time(base) == pytest.approx(0.55e-9)
    swapped = dict(base, resolve_rise=0.30e-9, resolve_fall=0.15e-9)
    assert sense_time(swapped) == pytest.approx(0.55e-9)


def test_sense_time_without_a_parameter_fails():
    with pytest.raises(MeasureError):
        sense_time({"clk_to_sae": 0.25e-9, "resolve_rise": 0.15e-9})


def test_sense_time_with_a_negative_part_fails():
    with pytest.raises(MeasureError):
        sense_time({"clk_to_sae": -0.25e-9, "resolve_rise": 0.15e-9, "resolve_fall": 0.3e-9})
