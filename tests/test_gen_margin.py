# =============================================================================
# test_gen_margin.py   Trip schedule of the margin bench
# =============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches as benches  # noqa: E402
from bench_harness import PERIOD  # noqa: E402

DECK = benches.margin_bench()
MACRO = benches.margin_bench(whole=True)
STEPS = 2 * benches.TRIP_STEPS


def clock_edges():
    """(time, level) after each edge of the trip clock, from its alter line."""
    line = next(text for text in DECK.splitlines() if text.startswith("alter @vclk[pwl]"))
    words = line.split("= [")[1].split("]")[0].split()
    points = [(float(words[i].rstrip("n") or 0), words[i + 1] != "0") for i in range(0, len(words), 2)]
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            edges.append(((t0 + t1) / 2, v1))
    return edges


def schedule(name):
    """(time without the lag, level, shifted) of a switch schedule."""
    fixed = next(t for t in DECK.splitlines() if t.startswith(f"compose {name}_fixed")).split()[3:]
    shift = next(t for t in DECK.splitlines() if t.startswith(f"compose {name}_shift")).split()[3:]
    return [(float(fixed[i]) * 1e9, int(fixed[i + 1]), int(shift[i])) for i in range(0, len(fixed), 2)]


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

def test_every_trial_follows_a_whole_cycle_of_its_own():
    edges = clock_edges()
    falls = [t for t, level in edges if not level]
    rises = [t for t, level in edges if level]
    assert len(falls) == 2 * STEPS
    for step in range(STEPS):
        history, trial = benches.trip_times(step)
        assert abs(falls[2 * step] - history) < 1e-9 and abs(falls[2 * step + 1] - trial) < 1e-9
        reset = [t for t in rises if history < t < trial]
        assert len(reset) == 1
        # the previous decision has the low phase of the 50 % clock, the trial its high phase
        assert abs(reset[0] - history - PERIOD / 2) < 1e-9
        assert abs(trial - reset[0] - PERIOD / 2) < 1e-9


def test_previous_decision_follows_a_whole_high_phase():
    edges = clock_edges()
    for step in range(1, STEPS):
        history, _ = benches.trip_times(step)
        before = max(t for t, level in edges if level and t < history)
        assert abs(history - before - PERIOD / 2) < 1e-9


# -----------------------------------------------------------------------------
# Forcing
# -----------------------------------------------------------------------------

def closed_spans(points):
    spans, start = [], None
    for at, level, shifted in points:
        if level and start is None:
            start = at
        elif not level and start is not None:
            spans.append((start, at, shifted))
            start = None
    return spans


def test_each_line_is_let_go_before_each_sae_and_forced_only_with_sae_low():
    history = closed_spans(schedule("history_on"))
    trial = closed_spans(schedule("trial_on"))
    assert len(history) == len(trial) == STEPS
    for step in range(STEPS):
        history_fall, trial_fall = benches.trip_times(step)
        start, end, shifted = history[step]
        assert shifted and abs(end - history_fall - 0.01) < 1e-9
        if step:
            assert abs(start - (history_fall - PERIOD / 2 + benches.FORCE_AFTER)) < 0.02
        start, end, shifted = trial[step]
        assert shifted and abs(end - trial_fall - 0.01) < 1e-9
        assert abs(start - (history_fall + PERIOD / 2 + benches.FORCE_AFTER)) < 0.02


def test_the_two_switches_of_a_line_are_never_closed_together():
    history = closed_spans(schedule("history_on"))
    trial = closed_spans(schedule("trial_on"))
    for a_start, a_end, _ in history:
        for b_start, b_end, _ in trial:
            # a shifted end moves later by the sae lag, well under a nanosecond
            assert a_end + 1.0 < b_start or b_end + 1.0 < a_start


# -----------------------------------------------------------------------------
# Histories and margins
# -----------------------------------------------------------------------------

def test_each_pair_of_steps_takes_all_four_trips():
    levels = re.findall(r"alter vhistory(\d) dc = \$(match|mismatch)_level(\d)", DECK)
    assert all(line == other for line, _, other in levels)
    first = levels[:2]
    assert sorted(first) == [("0", "match", "0"), ("1", "mismatch", "1")]
    loop = DECK[DECK.index("repeat "):]
    steps = re.findall(r"alter vhistory(\d) dc = \$(match|mismatch)_level", loop)
    # the loop sets the next step's histories after each trial: odd, then even
    assert steps[:4] == [("0", "mismatch"), ("1", "match"), ("0", "match"), ("1", "mismatch")]


def test_each_margin_reads_the_trip_of_its_own_history():
    for deck, lines in ((DECK, 2), (MACRO, 16)):
        mismatch = re.findall(r"let a = \(trip_(\w+?)(\d+) - \$(\w+)_level(\d+)\)", deck)
        match = re.findall(r"let a = \(\$(\w+)_level(\d+) - trip_(\w+?)(\d+)\)", deck)
        assert sorted(int(line) for _, line, _, _ in mismatch) == list(range(lines))
        assert sorted(int(line) for _, line, _, _ in match) == list(range(lines))
        assert all(trip == level == "mismatch" and a == b for trip, a, level, b in mismatch)
        assert all(trip == level == "match" and a == b for level, a, trip, b in match)
        for line in range(lines):
            for history in benches.HISTORIES:
                assert f"echo \"trip{line}_after_{history}_mv = " in deck


def test_a_wrong_previous_decision_fails_the_sample():
    # once for each latch, in the trip run and in its repeat
    assert DECK.count("did not decide the match before trial") == 4
    assert DECK.count("did not decide the mismatch before trial") == 4


# -----------------------------------------------------------------------------
# Repeat of a stopped trip run
# -----------------------------------------------------------------------------

def test_a_stopped_trip_run_is_repeated_once_at_the_retry_tolerance():
    first, _, repeat = DECK.partition("if $trip_stopped eq 1")
    trips = [line.split() for line in DECK.splitlines() if line.strip().startswith("tran ")]
    steps = [words[-1] for words in trips]
    assert steps == [f"{benches.MAX_STEP}n"] * 2
    assert "set trip_stopped = 1" in first and "set trip_stopped" not in repeat
    assert "option reltol=1e-4" in repeat
    assert "the trip run stopped at" in repeat and "the trip run stopped at" not in first


# -----------------------------------------------------------------------------
# Whole macro
# -----------------------------------------------------------------------------

def test_the_macro_bench_forces_all_sixteen_lines_on_the_whole_macro():
    assert ".include $ROOT/spice/demkey.spice" in MACRO
    for line in range(16):
        assert f"shistory{line} history{line} xdut.ml{line} history_on" in MACRO
        assert f"strial{line} trial{line} xdut.ml{line} trial_on" in MACRO
        assert f"v(xdut.xsense{line // 2}.out{line % 2})" in MACRO


def test_the_macro_lines_alternate_their_histories_from_step_to_step():
    first = re.findall(r"alter vhistory(\d+) dc = \$(match|mismatch)_level(\d+)", MACRO)[:16]
    assert all(history == benches.HISTORIES[int(line) % 2] for line, history, _ in first)
    loop = MACRO[MACRO.index("repeat "):]
    after_even = re.findall(r"alter vhistory(\d+) dc = \$(match|mismatch)_level", loop)[:16]
    assert all(history == benches.HISTORIES[(int(line) + 1) % 2] for line, history in after_even)


def test_a_wrong_previous_decision_is_counted_on_the_macro():
    assert "did not decide the match before trial" in MACRO
    assert "let decision_errors = decision_errors + history_errors" in MACRO
    assert "margin_macro: latch" not in MACRO.split("did not decide")[0].splitlines()[-1]
    assert "echo \"history_errors = " in MACRO


def test_each_macro_history_is_bracketed_in_its_own_range():
    for history, (low, high) in benches.MACRO_RANGES.items():
        assert f"let lo_{history}0 = {low}" in MACRO
        assert f"let hi_{history}0 = {high}" in MACRO
        # five halvings of the range
        assert (high - low) / 2 ** benches.TRIP_STEPS <= 0.016
