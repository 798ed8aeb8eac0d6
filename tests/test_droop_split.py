# =============================================================================
# test_droop_split.py   Known answers for droop, worst-of and supply split
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402
import gen_top  # noqa: E402

VDD = 1.2


def run_deck(tmp_path, text):
    (tmp_path / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, flags=re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{output[-1500:]}"
    return float(found[0])


def pwl(points):
    return "pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def dip(at, depth):
    """VVDD points of a 0.2 ns triangular dip of depth volts at time at (ns)."""
    return [(at - 0.1, VDD), (at, VDD - depth), (at + 0.1, VDD)]


# -----------------------------------------------------------------------------
# Droop
# -----------------------------------------------------------------------------

def droop_deck(vvdd_points, windows, node="vvdd"):
    measures = gen_benches.Measures("test")
    lines, names = gen_benches.droop_measures(measures, windows)
    out = ["droop test",
           f"vvdd_rail vdd 0 {VDD}",
           ".subckt box",
           f"vbox {node} 0 {pwl(vvdd_points)}",
           "rbox " + node + " 0 1k",
           ".ends",
           "xdut box",
           ".tran 0.01n 10n",
           ".control",
           "run"]
    out += lines
    out += measures.check()
    out += gen_benches.largest("worst", names)
    out.append("let droop_mv = worst * 1e3")
    out += gen_benches.figures(("droop_mv",))
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("first, second", [(0.030, 0.070), (0.070, 0.030)])
def test_droop_takes_the_deeper_window_in_either_order(tmp_path, first, second):
    points = [(0, VDD)] + dip(2, first) + dip(7, second) + [(10, VDD)]
    code, output = run_deck(tmp_path, droop_deck(points, [(1, 4), (6, 9)]))
    assert code == 0, output[-1500:]
    assert figure(output, "droop_mv") == pytest.approx(70.0, abs=0.5)


def test_droop_outside_every_window_is_not_counted(tmp_path):
    points = [(0, VDD)] + dip(2, 0.020) + dip(5, 0.200) + [(10, VDD)]
    code, output = run_deck(tmp_path, droop_deck(points, [(1, 4), (6, 9)]))
    assert code == 0, output[-1500:]
    assert figure(output, "droop_mv") == pytest.approx(20.0, abs=0.5)


def test_rising_vvdd_reads_as_negative_droop_not_its_size(tmp_path):
    # VVDD above VDD must not read as a droop of the same size
    points = [(0, VDD), (1.9, VDD), (2, VDD + 0.05), (2.1, VDD), (10, VDD)]
    code, output = run_deck(tmp_path, droop_deck(points, [(1, 4)]))
    assert code == 0, output[-1500:]
    assert figure(output, "droop_mv") == pytest.approx(0.0, abs=0.5)


def test_missing_vvdd_prints_no_droop(tmp_path):
    points = [(0, VDD)] + dip(2, 0.05) + [(10, VDD)]
    code, output = run_deck(tmp_path, droop_deck(points, [(1, 4)], node="other"))
    assert not re.search(r"^droop_mv = ", output, flags=re.M)


def test_window_past_the_run_prints_no_droop(tmp_path):
    points = [(0, VDD)] + dip(2, 0.05) + [(10, VDD)]
    code, output = run_deck(tmp_path, droop_deck(points, [(1, 4), (12, 14)]))
    assert not re.search(r"^droop_mv = ", output, flags=re.M)


# -----------------------------------------------------------------------------
# Largest of several delays
# -----------------------------------------------------------------------------

def largest_deck(values):
    out = ["largest test", "r1 a 0 1", "v1 a 0 1", ".op", ".control", "run"]
    terms = []
    for index, value in enumerate(values):
        out.append(f"let d{index} = {value}")
        terms.append(f"d{index} - 1")
    out += gen_benches.largest("worst", terms)
    out.append("let measured = 1")
    out += gen_benches.figures(("worst",))
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("values", [(4.2, 3.1, 2.0), (2.0, 3.1, 4.2), (3.1, 4.2, 2.0)])
def test_largest_picks_the_worst_in_any_order(tmp_path, values):
    code, output = run_deck(tmp_path, largest_deck(values))
    assert code == 0, output[-1500:]
    assert figure(output, "worst") == pytest.approx(3.2, abs=1e-6)


def test_largest_of_negative_terms_is_not_zero(tmp_path):
    code, output = run_deck(tmp_path, largest_deck((0.5, 0.25)))
    assert code == 0, output[-1500:]
    assert figure(output, "worst") == pytest.approx(-0.5, abs=1e-6)


# -----------------------------------------------------------------------------
# Supply split
# -----------------------------------------------------------------------------

def split_deck(resistances, drop=None):
    """A stand-in top whose branches draw VDD / R each for 10 ns."""
    out = ["split test", f"vmacro vdd 0 {VDD}", ".subckt box vdd"]
    out.append("vvdd_src vvdd 0 1.1")
    for kind, name in gen_top.BRANCHES:
        if kind == drop:
            continue
        out.append(f"vam_{kind} {name} {name}_{kind} 0")
        out.append(f"r_{kind} {name}_{kind} 0 {resistances.get(kind, 1e9)}")
    out += [".ends", "xdut vdd box", ".tran 0.1n 10n", ".control", "run",
            "let supply = mean(v(vdd))"]
    measures = gen_benches.Measures("test")
    out += gen_benches.branch_charges(measures, 0, 10)
    out += measures.check()
    names = []
    for kind, _ in gen_top.BRANCHES:
        out.append(f"let {kind}_pj = q_{kind} * supply * 1e12")
        names.append(f"{kind}_pj")
    out += gen_benches.figures(names)
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def test_each_branch_reads_its_own_charge(tmp_path):
    # 1.2 V / 1 kohm for 10 ns is 12 pC, 14.4 pJ at VDD; 1.1 V on VVDD is 13.2 pJ
    code, output = run_deck(tmp_path, split_deck({"array": 1e3, "sense": 2e3}))
    assert code == 0, output[-1500:]
    assert figure(output, "array_pj") == pytest.approx(14.4, rel=1e-3)
    assert figure(output, "sense_pj") == pytest.approx(6.6, rel=1e-3)
    assert figure(output, "clock_pj") == pytest.approx(0.0, abs=0.01)


def test_missing_branch_prints_no_split(tmp_path):
    code, output = run_deck(tmp_path, split_deck({"array": 1e3}, drop="latch"))
    assert not re.search(r"^array_pj = ", output, flags=re.M)


def test_split_top_differs_only_by_its_ammeters():
    plain = gen_top.netlist().replace("\n+ ", " ").splitlines()
    split = gen_top.netlist(split=True).replace("\n+ ", " ").splitlines()
    ammeters = [line for line in split if line.startswith("vam_")]
    assert len(ammeters) == len(gen_top.BRANCHES)
    rest = [line for line in split if not line.startswith("vam_")]
    for kind, name in gen_top.BRANCHES:
        rest = [re.sub(rf"\b{name}_{kind}\b", name, line) for line in rest]
    assert [line for line in rest if not line.startswith("*") and line] == \
        [line for line in plain if not line.startswith("*") and line]
    # every branch feeds at least one block
    text = "\n".join(split)
    for kind, name in gen_top.BRANCHES:
        assert len(re.findall(rf"\b{name}_{kind}\b", text)) >= 2, kind


def test_split_bench_refuses_a_deck_without_the_macro_top():
    with pytest.raises(ValueError):
        gen_benches.split_top(["title", ".include $ROOT/spice/other.spice"])


def test_droop_searches_give_the_expected_match_counts():
    entries = gen_benches.stored_pattern()
    counts = []
    model = gen_benches.ref.TcamReference()
    model.load(entries)
    for key, mask, _ in gen_benches.droop_keys(entries):
        counts.append(bin(model.vector(key, mask)).count("1"))
    assert counts == [16, 1, 0, 1]
