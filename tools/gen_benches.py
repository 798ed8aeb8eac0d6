#!/usr/bin/env python3
# =============================================================================
# gen_benches.py     Demkey latency, wake, energy, sleep and margin benches
# =============================================================================
"""Writes benches/latency.sp, wake.sp, energy.sp and sleep.sp on the whole
macro and benches/margin.sp on the two-row slice. The stimulus and the
expected vectors come from tools/tcam_reference.py. Run it from the project
root.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from bench_harness import (  # noqa: E402
    BASE, CHECK_AT, EDGE, FIRST_EDGE, MAX_STEP, PERIOD, SLICE, STEP, check_block, edge,
    harness, pattern_ic, settle_lines, stored_pattern)


def latency_sequence():
    cycles = [ref.Pins(sleep=1, label="launch flops cleared"), ref.Pins(sleep=1, label="sleep"),
              ref.Pins(label="wake E0"), ref.Pins(label="wake E1")]
    cycles.append(ref.Pins(se=1, key=BASE, mask=0x00FF, label="entries 0 to 7 match"))
    cycles.append(ref.Pins(se=1, key=BASE, mask=0xFF00, label="outputs rise and fall"))
    cycles.append(ref.Pins(se=1, key=BASE, mask=0x00FF, label="outputs rise and fall"))
    cycles.append(ref.Pins(label="idle"))
    return cycles


def latency_bench():
    entries = stored_pattern()
    cycles = latency_sequence()
    outcomes = ref.run(cycles, entries)
    stop = edge(len(cycles) - 1) + PERIOD
    out = harness("Demkey latency bench, whole macro", cycles)
    out += pattern_ic(entries)
    out.append(".ic v(xdut.vvdd)={vdd}")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")
    out.append(".control")
    out.append("save all")
    out.append("run")
    out.append("let worst = 0")
    for k in (5, 6):
        previous = outcomes[k - 1].match
        changed = [word for word in range(ref.WORDS)
                   if ((outcomes[k].match ^ previous) >> word) & 1]
        out.append(f"meas tran clk{k} when v(clk)=0.5*{{vdd}} rise=1 from={edge(k) - 0.5:.3f}n")
        out += settle_lines(f"m{k}", changed, outcomes[k].match, k, edge(k + 1))
        for word in changed:
            out.append(f"let delay = m{k}_{word} - clk{k}")
            out.append("let worst = (delay gt worst) ? delay : worst")
    k = 5
    out.append("* shares of the cycle on the search of E5")
    column = next(c for c in range(ref.BITS) if not (cycles[k].mask >> c) & 1)
    line = f"sl{column}" if (cycles[k].key >> column) & 1 else f"slb{column}"
    out.append(f"meas tran slfar when v(xdut.{line})=0.9*{{vdd}} rise=1 from={edge(k):.3f}n")
    out.append(f"meas tran clkfall when v(clk)=0.5*{{vdd}} fall=1 from={edge(k):.3f}n")
    out.append(f"meas tran saerise when v(xdut.sae)=0.5*{{vdd}} rise=1 from={edge(k):.3f}n")
    out.append(f"meas tran resolved when v(xdut.xsense0.done0)=0.5*{{vdd}} rise=1 from={edge(k):.3f}n")
    out.append("let sl_ns = (slfar - clk5) * 1e9")
    out.append("let sae_ns = (saerise - clkfall) * 1e9")
    out.append("let resolve_ns = (resolved - saerise) * 1e9")
    out.append("let match_ns = worst * 1e9")
    out.append("echo \"match_ns = $&match_ns\"")
    out.append("echo \"searchline_ns = $&sl_ns\"")
    out.append("echo \"sae_ns = $&sae_ns\"")
    out.append("echo \"resolve_ns = $&resolve_ns\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def wake_sequence():
    cycles = [ref.Pins(sleep=1, label="launch flops cleared"), ref.Pins(sleep=1, label="sleep sampled"),
              ref.Pins(sleep=1, label="asleep, released after this edge"),
              ref.Pins(label="wake E0"), ref.Pins(label="wake E1")]
    cycles.append(ref.Pins(se=1, key=BASE, mask=0x0F0F, label="first admitted search"))
    cycles.append(ref.Pins(label="idle"))
    return cycles


def drained_ic():
    nodes = ["xdut.vvdd"] + [f"xdut.ml{row}" for row in range(ref.WORDS)]
    nodes += [f"xdut.sl{column}" for column in range(ref.BITS)]
    nodes += [f"xdut.slb{column}" for column in range(ref.BITS)]
    return [".ic " + " ".join(f"v({node})=0" for node in nodes[start:start + 6])
            for start in range(0, len(nodes), 6)]


def wake_bench():
    entries = stored_pattern()
    cycles = wake_sequence()
    outcomes = ref.run(cycles, entries)
    first = 5
    stop = edge(len(cycles) - 1) + PERIOD
    out = harness("Demkey wake bench, whole macro from the drained state", cycles)
    out += pattern_ic(entries)
    out.append("* drained periphery: vvdd, match lines and search lines at 0 V")
    out += drained_ic()
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")
    out.append(".control")
    saved = " ".join(f"v(match{word})" for word in range(ref.WORDS))
    out.append(f"save v(vdd) v(sleep) v(xdut.vvdd) i(vmacro) v(ready) {saved}")
    out.append("run")
    out.append(f"meas tran release when v(sleep)=0.5*{{vdd}} fall=1 from={edge(2):.3f}n")
    out.append("meas tran vvdd_release find v(xdut.vvdd) when v(sleep)=0.5*{vdd} fall=1 "
               f"from={edge(2):.3f}n")
    out.append(f"meas tran least_current min i(vmacro) from={edge(2):.3f}n to={edge(4):.3f}n")
    out.append("let settled = 0")
    for word in range(ref.WORDS):
        expected = (outcomes[first].match >> word) & 1
        if expected:
            out.append(f"meas tran w{word} when v(match{word})=0.9*{{vdd}} rise=last "
                       f"from={edge(first):.3f}n to={edge(first) + CHECK_AT:.3f}n")
            out.append(f"let settled = (w{word} gt settled) ? w{word} : settled")
    out.append("let first_ns = (settled - release) * 1e9")
    out.append("let peak_ma = abs(least_current) * 1e3")
    out.append("* the linearized plot below does not see these vectors")
    for name in ("first_ns", "peak_ma", "vvdd_release"):
        out.append(f"set {name} = \"$&{name}\"")
    out.append("linearize v(vdd) v(ready) " + saved)
    out += check_block(cycles, outcomes, "wake", from_cycle=first)
    out.append("if errs gt 0")
    out.append("  echo \"wake: the first search after wake returned a wrong vector\"")
    out.append("  set first_ns = 1000")
    out.append("end")
    out.append("echo \"first_search_ns = $first_ns\"")
    out.append("echo \"vvdd_release_v = $vvdd_release\"")
    out.append("echo \"peak_supply_ma = $peak_ma\"")
    out.append("echo \"errors = $&errs\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


ENERGY_KEYS = ((BASE, 0x00FF), (BASE ^ 0x0101, 0x0000), (BASE, 0xFF00), (0x5A5A, 0x0000),
               (BASE ^ 0x0002, 0x00F0), (BASE, 0x0F0F), (0xFFFF ^ BASE, 0x0000), (BASE, 0xF0F0))


def energy_sequence():
    cycles = [ref.Pins(sleep=1, label="launch flops cleared"), ref.Pins(label="idle"),
              ref.Pins(label="idle, ready")]
    for key, mask in ENERGY_KEYS:
        cycles.append(ref.Pins(se=1, key=key, mask=mask, label="mixed search"))
    cycles.append(ref.Pins(label="idle"))
    return cycles


def energy_bench():
    entries = stored_pattern()
    cycles = energy_sequence()
    first, count = 3, len(ENERGY_KEYS)
    stop = edge(len(cycles) - 1) + PERIOD
    out = harness("Demkey search energy bench, whole macro", cycles)
    out += pattern_ic(entries)
    out.append(".ic v(xdut.vvdd)={vdd}")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")
    out.append(".control")
    out.append("save v(vdd) v(xdut.vvdd) i(vmacro)")
    out.append("run")
    out.append("let droop = v(vdd) - v(xdut.vvdd)")
    out.append(f"meas tran charge integ i(vmacro) from={edge(first):.3f}n "
               f"to={edge(first + count):.3f}n")
    out.append(f"meas tran worst_droop max droop from={edge(first):.3f}n "
               f"to={edge(first + count):.3f}n")
    out.append(f"let search_pj = -charge * v(vdd)[1] / {count} * 1e12")
    out.append("let droop_mv = worst_droop * 1e3")
    out.append("echo \"search_pj = $&search_pj\"")
    out.append("echo \"droop_mv = $&droop_mv\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


SLEEP_HOLD_US = 10
SLEEP_RUN_CYCLES = 12


def sleep_bench():
    cycles = [ref.Pins(sleep=1, label="launch flops cleared")] + [ref.Pins(sleep=1)] * 3
    out = harness("Demkey sleep current bench, whole macro asleep", cycles)
    # the clock stops low after the sleep edge while vvdd settles, then runs again
    hold = SLEEP_HOLD_US * 1000.0
    points = [(0.0, 1), (FIRST_EDGE / 2 - EDGE / 2, 1), (FIRST_EDGE / 2 + EDGE / 2, 0)]
    for k in range(3):
        points += [(edge(k) - EDGE / 2, 0), (edge(k) + EDGE / 2, 1),
                   (edge(k) + PERIOD / 2 - EDGE / 2, 1), (edge(k) + PERIOD / 2 + EDGE / 2, 0)]
    restart = edge(3) + hold
    for k in range(SLEEP_RUN_CYCLES):
        at = restart + k * PERIOD
        points += [(at - EDGE / 2, 0), (at + EDGE / 2, 1),
                   (at + PERIOD / 2 - EDGE / 2, 1), (at + PERIOD / 2 + EDGE / 2, 0)]
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    out = [line if not line.startswith("vclk ") else f"vclk ck_src 0 pwl({text})" for line in out]
    out += pattern_ic(stored_pattern())
    out.append("* settled sleep state: vvdd starts drained and settles during the hold")
    out.append(".ic v(xdut.vvdd)=0")
    stop = restart + SLEEP_RUN_CYCLES * PERIOD
    start = restart + 2 * PERIOD
    out.append(f".tran 0.05n {stop:.3f}n 0 20n")
    out.append("")
    out.append(".control")
    out.append("save v(vdd) v(xdut.vvdd) i(vmacro) v(ready)")
    out.append("run")
    out.append(f"meas tran charge integ i(vmacro) from={start:.3f}n to={stop:.3f}n")
    out.append(f"meas tran vvdd_start find v(xdut.vvdd) at={start:.3f}n")
    out.append(f"meas tran vvdd_end find v(xdut.vvdd) at={stop - 0.1:.3f}n")
    out.append(f"let idd_ua = -charge / ({stop - start:.3f}e-9) * 1e6")
    out.append("echo \"idd_ua = $&idd_ua\"")
    out.append("echo \"vvdd_start_v = $&vvdd_start\"")
    out.append("echo \"vvdd_end_v = $&vvdd_end\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Margin on the two-row slice
# -----------------------------------------------------------------------------

SLICE_WORD = 0x96C3
TRIP_STEPS = 6
TRIP_STOP = 5.0       # ns, one falling edge is enough for a trip decision


def slice_ic(words):
    entries = [(word, ref.FULL) for word in words]
    lines = pattern_ic(entries)
    return [line.replace("xdut.xarray.xrow", "xdut.xrow") for line in lines]


def margin_bench():
    row0, row1 = SLICE_WORD, SLICE_WORD ^ 0x8000
    cycles = [ref.Pins(sleep=1, label="launch flops cleared"), ref.Pins(label="idle"),
              ref.Pins(label="idle, ready"),
              ref.Pins(se=1, key=row0, label="row 0 matches, row 1 one-bit mismatch"),
              ref.Pins(se=1, key=row1, label="row 1 matches, row 0 one-bit mismatch")]
    stop = edge(len(cycles) - 1) + 3.5
    out = harness("Demkey sense margin bench, two-row slice", cycles, SLICE)
    out += slice_ic((row0, row1))
    out.append(".ic v(xdut.vvdd)={vdd}")
    out.append("")
    out.append("* trip forcing, open during the search run")
    out.append(".param force0=1e12 force1=1e12 level0=0 level1=0")
    out.append("vlevel0 level0 0 {level0}")
    out.append("vlevel1 level1 0 {level1}")
    out.append("rforce0 level0 xdut.ml0 {force0}")
    out.append("rforce1 level1 xdut.ml1 {force1}")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")
    out.append(".control")
    out.append("save v(vdd) v(xdut.ml0) v(xdut.ml1) v(xdut.sae) v(match0) v(match1)")
    out.append("run")
    for k, (matching, missing) in ((3, (0, 1)), (4, (1, 0))):
        out.append(f"meas tran sense{k} when v(xdut.sae)=0.5*{{vdd}} rise=1 from={edge(k):.3f}n")
        out.append(f"meas tran high{k} find v(xdut.ml{matching}) at=$&sense{k}")
        out.append(f"meas tran low{k} find v(xdut.ml{missing}) at=$&sense{k}")
    out.append("* every figure is kept in a variable, because each trip run opens a new plot")
    for name in ("high3", "low3", "high4", "low4"):
        out.append(f"set {name} = \"$&{name}\"")
    out.append("let half = v(vdd)[1] / 2")
    out.append("set half = \"$&half\"")
    out.append("")
    out.append("* trip point of each latch by bisection, both latches in the same runs")
    out.append("alterparam force0 = 1")
    out.append("alterparam force1 = 1")
    for line in (0, 1):
        out.append(f"set lo{line} = 0.45")
        out.append(f"set hi{line} = 0.85")
    out.append(f"repeat {TRIP_STEPS}")
    for line in (0, 1):
        out.append(f"  let mid{line} = ($lo{line} + $hi{line}) / 2")
        out.append(f"  set mid{line} = \"$&mid{line}\"")
        out.append(f"  alterparam level{line} = $mid{line}")
    out.append("  reset")
    out.append(f"  tran {STEP}n {TRIP_STOP}n 0 {MAX_STEP}n")
    for line in (0, 1):
        out.append(f"  meas tran decided{line} find v(xdut.xsense0.out{line}) at={TRIP_STOP - 0.2}n")
        out.append(f"  if decided{line} gt $half")
        out.append(f"    set hi{line} = \"$mid{line}\"")
        out.append("  else")
        out.append(f"    set lo{line} = \"$mid{line}\"")
        out.append("  end")
    out.append("end")
    for line in (0, 1):
        out.append(f"let trip{line} = ($lo{line} + $hi{line}) / 2")
        out.append(f"set trip{line} = \"$&trip{line}\"")
    out.append("* a trip at either end of the search range was never bracketed")
    for line in (0, 1):
        out.append(f"if ($lo{line} le 0.4501) or ($hi{line} ge 0.8499)")
        out.append(f"  echo \"margin: the trip of line {line} lies outside 0.45 V to 0.85 V\"")
        out.append("  let void = no_such_vector")
        out.append("end")
    out.append("let a = $trip1 - $low3")
    out.append("let b = $trip0 - $low4")
    out.append("let mismatch_mv = ((a lt b) ? a : b) * 1e3")
    out.append("let a = $high3 - $trip0")
    out.append("let b = $high4 - $trip1")
    out.append("let match_mv = ((a lt b) ? a : b) * 1e3")
    out.append("let trip0_mv = $trip0 * 1e3")
    out.append("let trip1_mv = $trip1 * 1e3")
    out.append("echo \"mismatch_mv = $&mismatch_mv\"")
    out.append("echo \"match_mv = $&match_mv\"")
    out.append("echo \"trip0_mv = $&trip0_mv\"")
    out.append("echo \"trip1_mv = $&trip1_mv\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "benches").mkdir(exist_ok=True)
    benches = {"latency": latency_bench, "wake": wake_bench,
               "energy": energy_bench, "sleep": sleep_bench, "margin": margin_bench}
    for name, build in benches.items():
        (root / "benches" / f"{name}.sp").write_text(build())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
