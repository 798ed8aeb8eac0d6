# =============================================================================
# test_plot_datasheet.py   Known answers for the datasheet plots
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402

LATENCY_NAMES = ["v(clk)", "v(xdut.sl8)", "v(xdut.sae)", "v(xdut.ml0)", "v(xdut.ml8)", "v(match0)", "v(match8)"]


def waves(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(t, start, width=0.1e-9, low=0.0, high=1.2):
    return low + (high - low) * min(max((t - start) / width, 0.0), 1.0)


def latency_rows():
    """Clock edges at 1, 6 and 11 ns; match0 rises 3.6 ns after the edge at 6 ns."""
    rows = []
    for step in range(1601):
        t = step * 0.01e-9
        clk = ramp(t, 1e-9) - ramp(t, 3.5e-9) + ramp(t, 6e-9) - ramp(t, 8.5e-9) + ramp(t, 11e-9)
        rows.append([t, clk, 0, 0, 1.2, 1.2, ramp(t, 9.55e-9), 0])
    return rows


# -----------------------------------------------------------------------------
# Crossings and run folders
# -----------------------------------------------------------------------------

def test_crossings_interpolate_in_one_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 1.0, 1.0, 0.0]
    assert plot_datasheet.crossings(time, signal, 0.25, True) == [0.25]
    assert plot_datasheet.crossings(time, signal, 0.25, False) == [2.75]


def test_run_folder_reads_temperatures_either_way(tmp_path):
    (tmp_path / "spec" / "latency" / "ss_temp_85.0").mkdir(parents=True)
    (tmp_path / "spec" / "latency" / "ss_temp_-40").mkdir(parents=True)
    assert plot_datasheet.run_folder(tmp_path, "latency", "ss temp=85").name == "ss_temp_85.0"
    assert plot_datasheet.run_folder(tmp_path, "latency", "ss temp=-40.0").name == "ss_temp_-40"
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.run_folder(tmp_path, "latency", "ss temp=27")


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def test_waves_read_by_name(tmp_path):
    path = tmp_path / "w.txt"
    waves(path, ["v(b)", "v(a)"], [[0, 1, 2], [1e-9, 3, 4]])
    time, a, b = plot_datasheet.read_waves(path, ["v(a)", "v(b)"])
    assert time == [0, 1e-9] and a == [2, 4] and b == [1, 3]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9 x\n2e-9 1\n", "time v(a)\n0 1\n1e-9\n2e-9 1\n",
                                  "time v(a)\n1e-9 1\n0 1\n2e-9 1\n", "time v(b)\n0 1\n1e-9 1\n2e-9 1\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_waves(path, ["v(a)"])


def test_search_edge_is_the_one_before_the_output():
    rows = latency_rows()
    time, clk, match = [row[0] for row in rows], [row[1] for row in rows], [row[6] for row in rows]
    assert plot_datasheet.search_edge("w.txt", time, clk, match, 1.2) == pytest.approx(6.05e-9, abs=1e-12)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.search_edge("w.txt", time, clk, [0.0] * len(time), 1.2)


def test_latency_plot_is_drawn(tmp_path):
    run = tmp_path / "spec" / "latency" / "ss_temp_85"
    waves(run / "latency_waves.txt", LATENCY_NAMES, latency_rows())
    png = tmp_path / "latency.png"
    plot_datasheet.latency_plot(tmp_path, "test 1", png, "schematic")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"run test 1" in png.read_bytes()


def test_missing_latency_data_fails(tmp_path):
    (tmp_path / "spec" / "latency" / "ss_temp_85").mkdir(parents=True)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.latency_plot(tmp_path, "test 1", tmp_path / "latency.png", "schematic")
    assert not (tmp_path / "latency.png").exists()


def test_main_fails_without_a_run_folder(tmp_path):
    assert plot_datasheet.main(["--run", "test 1", "--folder", str(tmp_path), "--output", str(tmp_path),
                                "--only", "wake"]) == 1
    assert not list(tmp_path.glob("datasheet_*"))


def test_caption_names_the_run_and_keeps_other_plots(tmp_path):
    waves(tmp_path / "spec" / "latency" / "ss_temp_85" / "latency_waves.txt", LATENCY_NAMES, latency_rows())
    arguments = ["--folder", str(tmp_path), "--output", str(tmp_path / "doc"), "--only", "latency"]
    assert plot_datasheet.main(["--run", "test 1"] + arguments) == 0
    figures = tmp_path / "doc" / "datasheet_plots.rst"
    figures.write_text(figures.read_text().replace("The wake plot has not been drawn", "Kept wake part"))
    assert plot_datasheet.main(["--run", "test 2"] + arguments) == 0
    text = figures.read_text()
    assert "run test 2." in text and "run test 1." not in text
    assert "Kept wake part" in text
    assert (tmp_path / "doc" / "datasheet_latency.png").is_file()


# -----------------------------------------------------------------------------
# Margin runs
# -----------------------------------------------------------------------------

def margin_case(folder, drop=None):
    """Two whole-macro samples; latch figures typed in as a run prints them."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "margin_macro_mismatch,ss sample 1,284.0,mV,schematic\n"
                                     "margin_macro_match,ss sample 1,176.5,mV,schematic\n"
                                     "margin_macro_mismatch,ss sample 2,301.0,mV,schematic\n"
                                     "margin_macro_match,ss sample 2,190.0,mV,schematic\n")
    for sample in (1, 2):
        lines = []
        for line in range(16):
            lines += [f"match{line}_mv = {300.0 - line}", f"mismatch{line}_mv = {290.0 + line}",
                      f"trip{line}_after_match_mv = {766.0 + line}",
                      f"trip{line}_after_mismatch_mv = {617.0 + line}"]
        text = "\n".join(line for line in lines if line.split(" = ")[0] != drop) + "\n"
        log = spec / "margin_macro" / f"ss_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def test_latch_figures_are_read_from_the_run_log(tmp_path):
    margin_case(tmp_path)
    log = tmp_path / "spec" / "margin_macro" / "ss_sample_2" / "run.log"
    figures = plot_datasheet.read_log_figures(log, plot_datasheet.latch_figures(15))
    assert figures == {"match15_mv": 285.0, "mismatch15_mv": 305.0, "trip15_after_match_mv": 781.0,
                       "trip15_after_mismatch_mv": 632.0}
    png = tmp_path / "margin.png"
    plot_datasheet.margin_plot(tmp_path, "test 1", png, "schematic")
    assert png.is_file()


def test_missing_latch_figure_fails(tmp_path):
    margin_case(tmp_path, drop="trip9_after_mismatch_mv")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.margin_plot(tmp_path, "test 1", tmp_path / "margin.png", "schematic")
