# =============================================================================
# test_gen_timing.py   Known answers for the setup and hold bisection
# =============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_timing as timing  # noqa: E402
from bench_harness import edge  # noqa: E402

NGSPICE = shutil.which("ngspice")
needs_ngspice = pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")

# The toy circuit: a pin through 1 kohm into 10 fF, and a clock whose edge
# crosses half supply exactly at each bench edge. A run fails when the pin is
# past half supply at the sampling time, so the hold time at the clock is the
# sampling delay less the RC delay of the pin, about 7 ps.
SAMPLE = 0.30             # ns after the edge
RC_DELAY = 0.04 + 0.0069  # ns, half of the 80 ps edge plus 1k * 10 fF * ln 2


def toy_deck(mode, edges, sample=SAMPLE, pin_node="pin", groups=("g",)):
    if mode == "hold":
        levels = [0, 1, 0, 1, 0][:max(edges) + 2]
        moves = {k + 1: k for k in edges}
    else:
        levels = [0, 1, 1]
        moves = {k: k for k in edges}
    span = timing.HOLD_SPAN if mode == "hold" else timing.SETUP_SPAN
    out = ["toy bisection", ".param vdd=1.2",
           ".param " + " ".join(f"shift_{group}={span[0]}" for group in groups),
           "vdd vdd 0 {vdd}"]
    points = []
    for k in range(len(levels)):
        points += [(edge(k) - 0.05, 0), (edge(k) + 0.05, 1), (edge(k) + 2.45, 1), (edge(k) + 2.55, 0)]
    out.append("vclk clk 0 pwl(0 0 " + " ".join(f"{t:.3f}n {'{vdd}' if v else 0}" for t, v in points) + ")")
    for group in groups:
        out.append(f"vp_{group} src_{group} 0 {timing.moved_pwl(levels, moves, f'shift_{group}')}")
        out.append(f"rp_{group} src_{group} pin_{group} 1k")
        out.append(f"cp_{group} pin_{group} 0 10f")
    check = timing.Check()
    for group in groups:
        for k in edges:
            # the pin must still (hold) or already (setup) show the value of cycle k
            check.level(group, f"pin_{group}", edge(k) + sample, high=bool(levels[k]))
    offsets = {group: (pin_node if pin_node != "pin" else f"pin_{group}", edges) for group in groups}
    stop = edge(max(edges)) + 2.0
    nodes = {"clk", "vdd"} | {f"pin_{group}" for group in groups}
    out += timing.bisection(list(groups), mode, span, 8, check.lines, offsets, stop, nodes)
    for group in groups:
        out.append(f"let answer_{group} = time_{group} * 1e12")
        out.append(f"echo \"answer_{group} = $&answer_{group}\"")
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def run(deck, tmp_path):
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run([NGSPICE, "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    text = result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^answer_(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}, text


def test_moved_edge_starts_at_the_edge_plus_the_parameter():
    text = timing.moved_pwl([0, 1, 1, 0], {3: 2}, "shift_g")
    assert text.startswith("pwl(0.000n 0 ")
    assert "1.200n 0 1.280n {vdd}" in text
    assert f"{{({edge(2):.3f}+shift_g)*1e-9}} {{vdd}}" in text
    assert f"{{({edge(2) + 0.08:.3f}+shift_g)*1e-9}} 0" in text


def test_unmoved_changes_keep_the_bench_delay():
    text = timing.moved_pwl([1, 0, 1], {}, "shift_g")
    assert text == "pwl(0.000n {vdd} 1.200n {vdd} 1.280n 0 6.200n 0 6.280n {vdd})"


@needs_ngspice
def test_hold_time_known_answer(tmp_path):
    figures, log = run(toy_deck("hold", [1]), tmp_path)
    answer = SAMPLE - RC_DELAY + 0.04
    # the last passing step lies within one step above the true crossing
    resolution = (timing.HOLD_SPAN[0] - timing.HOLD_SPAN[1]) / 2 ** 8
    assert figures["g"] * 1e-3 == pytest.approx(SAMPLE, abs=resolution + 0.002), log
    assert figures["g"] * 1e-3 >= SAMPLE - 0.002
    assert answer > 0


@needs_ngspice
def test_setup_time_known_answer(tmp_path):
    figures, log = run(toy_deck("setup", [1]), tmp_path)
    resolution = (timing.SETUP_SPAN[1] - timing.SETUP_SPAN[0]) / 2 ** 8
    # the pin must cross before edge + SAMPLE, so the setup time is -SAMPLE
    assert figures["g"] * 1e-3 == pytest.approx(-SAMPLE, abs=resolution + 0.002), log
    assert figures["g"] * 1e-3 >= -SAMPLE - 0.002


@needs_ngspice
def test_groups_bisect_apart(tmp_path):
    deck = toy_deck("hold", [1], groups=("a", "b"))
    # group b is sampled later, so its hold time is longer
    deck = deck.replace(f"find v(pin_b) at={edge(1) + SAMPLE:.3f}n",
                        f"find v(pin_b) at={edge(1) + SAMPLE + 0.1:.3f}n")
    figures, log = run(deck, tmp_path)
    assert figures["b"] - figures["a"] == pytest.approx(100, abs=8), log


@pytest.mark.parametrize("late", [1, 2])
@needs_ngspice
def test_the_edge_that_needs_more_binds_in_either_order(tmp_path, late):
    deck = toy_deck("hold", [1, 2])
    deck = deck.replace(f"at={edge(late) + SAMPLE:.3f}n", f"at={edge(late) + SAMPLE + 0.1:.3f}n")
    figures, log = run(deck, tmp_path)
    assert figures["g"] * 1e-3 == pytest.approx(SAMPLE + 0.1, abs=0.01), log


@needs_ngspice
def test_failure_at_the_passing_end_voids_the_run(tmp_path):
    deck = toy_deck("hold", [1], sample=timing.HOLD_SPAN[0] + 0.3)
    figures, log = run(deck, tmp_path)
    assert "fails at the passing end of its span" in log
    assert 'Error: RHS "no_such_vector" invalid' in log


@needs_ngspice
def test_missing_pin_crossing_voids_the_run(tmp_path):
    deck = toy_deck("hold", [1], pin_node="dead").replace("vdd vdd 0 {vdd}", "vdd vdd 0 {vdd}\nvdead dead 0 0")
    figures, log = run(deck, tmp_path)
    assert "fails at the passing end" not in log
    assert re.search(r"op_g1.*(fail|not available|invalid)", log, re.I | re.S), log


def test_group_time_is_bounded_by_its_largest_edge_offset():
    lines = timing.bisection(["g"], "hold", timing.HOLD_SPAN, 2, [], {"g": ("pin", [1, 2])}, 10.0,
                             {"pin"})
    assert "  let off_g = (off_g2 gt off_g) ? off_g2 : off_g" in lines


def test_flop_measures_take_the_fastest_edge():
    lines = timing.flop_measures([1, 2])
    assert lines[-1] == "let tcq = (tcq2 lt tcq) ? tcq2 : tcq"
    assert "let tcq = tcq1" in lines


def test_write_decks_bisect_every_group():
    for mode in ("hold", "setup"):
        deck = timing.write_deck(mode, "title", timing.HOLD_SPAN, 2)
        for group in timing.WRITE_GROUPS:
            assert f"alterparam shift_{group} = $try_{group}" in deck
            assert f"let bad_{group} = bad_{group} +" in deck
        assert deck.splitlines()[0] == "title"


def test_key_decks_check_every_output_of_the_timed_search():
    for mode in ("hold", "setup"):
        deck = timing.key_deck(mode, "title")
        found = deck.count(f"find v(match") + deck.count(f"max v(match")
        assert found == 16
        assert "alterparam shift_key = $try_key" in deck
    hold = timing.key_deck("hold", "title")
    # matches of the timed search must be high at the check, the others low all the way to it
    assert f"find v(match0) at={edge(1) + 4.5:.3f}n" in hold
    assert f"max v(match15) from={edge(1):.3f}n to={edge(1) + 4.5:.3f}n" in hold


def test_key_decks_start_awake_without_an_operating_point():
    for mode in ("hold", "setup"):
        deck = timing.key_deck(mode, "title")
        runs = [line.strip() for line in deck.splitlines() if line.strip().startswith("tran ")]
        assert runs and all(line.endswith(" uic") for line in runs)
        assert ".ic v(xdut.xclk.saep)=0 v(xdut.xclk.saen)={vdd} v(xdut.sae)=0" in deck
        assert ".ic v(xdut.ml0)={vdd}" in deck
        # se stays low through E0, so the timed search at E1 follows an idle cycle
        se = next(line for line in deck.splitlines() if line.startswith("vp_se "))
        assert se.startswith(f"vp_se p_se_src 0 pwl(0.000n 0 {edge(0) + 0.2:.3f}n 0 ")
    for mode in ("hold", "setup"):
        deck = timing.write_deck(mode, "title", timing.HOLD_SPAN, 2)
        assert " uic" not in deck
