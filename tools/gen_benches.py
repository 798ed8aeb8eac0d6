#!/usr/bin/env python3
# =============================================================================
# gen_benches.py     Demkey latency, wake, energy, sleep and margin benches
# =============================================================================
"""Writes benches/latency.sp, wake.sp, energy.sp, sleep.sp and
margin_macro.sp on the whole macro and benches/margin.sp on the two-row
slice. Run it from the project root.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from gen_top import BRANCHES  # noqa: E402
from bench_harness import (  # noqa: E402
    BASE, CHECK_AT, EDGE, FIRST_EDGE, MAX_STEP, PERIOD, PIN_DELAY, RETRY_RELTOL, SLICE, STEP, asleep_ic,
    awake_ic, awake_macro_start, checked_run, drained_ic, edge, generated, harness, pattern_ic,
    stored_pattern, with_start)

UNSET = "1e30"
RELEASE = edge(0) + PIN_DELAY


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def measure(name, spec):
    """A failed meas keeps whatever the vector held, so each one starts from a sentinel."""
    return [f"let {name} = {UNSET}", f"meas tran {name} {spec}"]


def fail(bench, message, indent=""):
    """A message, and the bench gives no figure: the failed vector stops the run's measures."""
    lines = [f"echo \"{bench}: {message}\"", "let measured = 0", "let void = no_such_vector"]
    return [indent + line for line in lines]


def require(bench, names):
    out = ["let measured = 1"]
    for name in names:
        out += [f"if {name} ge 1e29"] + fail(bench, f"measure {name} failed", "  ") + ["end"]
    return out


class Measures:
    def __init__(self, bench):
        self.bench = bench
        self.names = []

    def __call__(self, name, spec):
        self.names.append(name)
        return measure(name, spec)

    def check(self):
        return require(self.bench, self.names)


def crossings(name, node, threshold, start):
    """Crossings of a threshold after start, counted on every time point of the run."""
    return [f"let above = {node} gt {threshold}",
            f"let after = time ge {start:.3f}n",
            "let points = length(time)",
            f"let {name} = floor(mean(abs(above[1,points-1] - above[0,points-2]) "
            f"* after[1,points-1]) * (points-1) + 0.5)"]


# -----------------------------------------------------------------------------
# Start states
# -----------------------------------------------------------------------------

def drain_switch():
    """A bench switch that holds VVDD at 0 V until shortly before release.

    The uic start charges every main-rail node from 0 V in its first 0.1 ns,
    and that step couples about 60 mV into VVDD, above the 15 mV it settles at
    after a long sleep at ff (sleep bench); the clock edge at E0 couples about
    3 mV more. The switch takes that charge and opens 0.05 ns before sleep
    falls, after the clock edge, so the wake starts from a drained rail.
    """
    opens = RELEASE - 0.05
    return ["* bench switch: VVDD held at 0 V through the start, open from "
            f"{opens:.2f} ns, before the release",
            f"vdrain drain_ctl 0 pwl(0 1 {opens - 0.05:.3f}n 1 {opens:.3f}n 0)",
            "sdrain xdut.vvdd 0 drain_ctl 0 drain_switch",
            ".model drain_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"]


def run_awake(cycles, entries):
    """Reference outcomes from a macro that is awake and ready before E0."""
    model = ref.TcamReference()
    model.load(entries)
    model.sleep_q, model.waiting, model.ready = 0, 1, 1
    outcomes, previous_sleep = [], 0
    for pins in cycles:
        outcomes.append(model.step(pins, previous_sleep))
        previous_sleep = pins.sleep
    return outcomes


def vector_checks(measures, cycles, outcomes, checked, ready=True):
    """Every match bit, and ready, read at E_k + 4.5 ns of each checked cycle."""
    out = []
    for k in checked:
        at = edge(k) + CHECK_AT
        names = [(f"m{k}_{word}", f"v(match{word})", (outcomes[k].match >> word) & 1)
                 for word in range(ref.WORDS)]
        if ready:
            names.append((f"r{k}", "v(ready)", outcomes[k].ready))
        for name, node, _ in names:
            out += measures(name, f"find {node} at={at:.3f}n")
        out.append(f"* cycle {k} {cycles[k].label}".rstrip())
        out.append("let before = errs")
        for name, _, expected in names:
            out.append(f"let errs = errs + (({name} gt half) ne {expected})")
        out.append("if errs gt before")
        out.append("  let wrong = errs - before")
        out.append(f"  echo \"miss: cycle {k} ({cycles[k].label}), $&wrong wrong at E{k} + {CHECK_AT} ns\"")
        out.append("end")
    return out


def figures(names, valid="measured"):
    """Printed only from a run whose measures all ran."""
    return ([f"if {valid} gt 0"] + [f"  echo \"{name} = $&{name}\"" for name in names] + ["end"])


def supply():
    """{vdd} is a parameter that let cannot read, so threshold levels come from the rail."""
    return ["let supply = mean(v(vdd))", "let half = 0.5 * supply"]


def waves(name, nodes):
    """Columns under one time scale, with a header line, into the run's own folder."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} " + " ".join(nodes)]


# -----------------------------------------------------------------------------
# Latency
# -----------------------------------------------------------------------------

LATENCY_KEYS = ((BASE, 0x00FF), (BASE, 0xFF00))
ONE_MATCH = 0         # entry whose stored word is the key of the one-match searches


def droop_keys(entries):
    """All-match, one-match, all-mismatch, one-match: each one-match search
    restores fifteen lines while its one matching line decides."""
    value, _ = entries[ONE_MATCH]
    return ((BASE, ref.FULL, "all-match"), (value, 0, "one-match after all-match"),
            (~BASE & ref.FULL, 0, "all-mismatch"), (value, 0, "one-match after all-mismatch"))


def sense_nodes():
    return [f"xdut.xsense{pair}.done{line}" for pair in range(ref.WORDS // 2) for line in (0, 1)]


def largest(name, terms):
    """name = the largest of terms, each an expression of the control vectors."""
    out = [f"let {name} = -1e30"]
    for term in terms:
        out.append(f"let candidate = {term}")
        out.append(f"let {name} = (candidate gt {name}) ? candidate : {name}")
    return out


def droop_measures(measures, windows, prefix="droop"):
    """Largest VDD - VVDD over each (start, stop) window in ns, and over all of them."""
    out = ["let droop = v(vdd) - v(xdut.vvdd)"]
    names = []
    for index, (start, stop) in enumerate(windows):
        out += measures(f"{prefix}{index}", f"max droop from={start:.3f}n to={stop:.3f}n")
        names.append(f"{prefix}{index}")
    # a window past the end of the run measures nothing, yet meas returns 0
    end = max(stop for _, stop in windows)
    out.append(f"if time[length(time) - 1] lt {end - 0.001:.3f}e-9")
    out += [f"  let {name} = {UNSET}" for name in names]
    out.append("end")
    return out, names


def latency_bench():
    entries = stored_pattern()
    cycles = [ref.Pins(label="idle, awake and ready")]
    cycles += [ref.Pins(se=1, key=key, mask=mask, label="outputs rise and fall")
               for key, mask in LATENCY_KEYS]
    cycles += [ref.Pins(se=1, key=key, mask=mask, label=label)
               for key, mask, label in droop_keys(entries)]
    outcomes = run_awake(cycles, entries)
    counts = [bin(outcome.match).count("1") for outcome in outcomes[3:]]
    if counts != [ref.WORDS, 1, 0, 1] or outcomes[4].match != 1 << ONE_MATCH:
        raise ValueError(f"droop searches: expected 16, 1, 0 and 1 matches, got {counts}")
    timed = tuple(range(1, len(cycles)))
    slow = 4              # the one-match search after all-match, whose fifteen outputs fall
    stop = edge(len(cycles)) + 0.2
    measures = Measures("latency")

    out = harness("Demkey latency bench, whole macro", cycles)
    out = awake_macro_start(out, entries)
    out.append("* no operating point: the awake macro's one costs minutes of gmin stepping")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n uic")
    out.append("")
    out.append(".control")
    column = next(c for c in range(ref.BITS) if not (cycles[timed[0]].mask >> c) & 1)
    line = f"sl{column}" if (cycles[timed[0]].key >> column) & 1 else f"slb{column}"
    rising = next(w for w in range(ref.WORDS) if (outcomes[timed[0]].match >> w) & 1)
    missing = next(w for w in range(ref.WORDS) if not (outcomes[timed[0]].match >> w) & 1)
    falling = next(w for w in range(ref.WORDS) if (outcomes[slow - 1].match >> w) & 1
                   and not (outcomes[slow].match >> w) & 1)
    plotted = ["v(clk)", f"v(xdut.{line})", "v(xdut.sae)", f"v(xdut.ml{rising})",
               f"v(xdut.ml{missing})", f"v(match{rising})", f"v(match{missing})"]
    saved = ["v(vdd)", "v(clk)", "v(xdut.vvdd)", f"v(xdut.{line})", "v(xdut.sae)"]
    saved += [f"v(xdut.ml{rising})", f"v(xdut.ml{missing})", f"v(xdut.ml{falling})"]
    saved += [f"v(match{word})" for word in range(ref.WORDS)]
    saved += [f"v({node})" for node in sense_nodes()]
    out.append("save " + " ".join(saved))
    out += checked_run(stop)
    out += waves("latency_waves.txt", plotted + ["v(xdut.vvdd)"])
    out += supply()
    out.append("")

    out.append("* last settling of every output that changes")
    worst, settles = [], {}
    for k in timed:
        out += measures(f"clk{k}", f"when v(clk)=0.5*supply rise=1 from={edge(k) - 0.5:.3f}n")
        previous = outcomes[k - 1].match
        for word in range(ref.WORDS):
            if not ((outcomes[k].match ^ previous) >> word) & 1:
                continue
            expected = (outcomes[k].match >> word) & 1
            direction, level = ("rise", "0.9") if expected else ("fall", "0.1")
            out += measures(f"s{k}_{word}", f"when v(match{word})={level}*supply {direction}=last "
                            f"from={edge(k):.3f}n to={edge(k + 1):.3f}n")
            worst.append(f"s{k}_{word} - clk{k}")
            settles.setdefault(k, []).append(f"s{k}_{word}")
    out.append("")

    out.append("* VDD - VVDD while the lines are driven and while they are sensed and restored")
    drive = [(edge(k), edge(k) + PERIOD / 2) for k in timed]
    sense = [(edge(k) + PERIOD / 2, edge(k + 1)) for k in timed]
    lines, drive_names = droop_measures(measures, drive, "drive_droop")
    out += lines
    lines, sense_names = droop_measures(measures, sense, "sense_droop")
    out += lines[1:]
    out.append("")

    resolved = {}
    for k in (timed[0], slow):
        out.append(f"* shares of the cycle on the search of E{k}")
        out += measures(f"slfar{k}", f"when v(xdut.{line})=0.9*supply rise=1 from={edge(k):.3f}n")
        out += measures(f"clkfall{k}", f"when v(clk)=0.5*supply fall=1 from={edge(k):.3f}n")
        out += measures(f"saerise{k}", f"when v(xdut.sae)=0.5*supply rise=1 from={edge(k):.3f}n")
        resolved[k] = []
        for index, node in enumerate(sense_nodes()):
            out += measures(f"done{k}_{index}", f"when v({node})=0.5*supply rise=1 from={edge(k):.3f}n")
            resolved[k].append(f"done{k}_{index}")
    out += measures(f"mlsense{slow}", f"find v(xdut.ml{falling}) at=$&saerise{slow}")
    out += measures.check()
    out.append("")

    out += largest("worst", worst)
    out += largest("droop_worst", sense_names)
    out += largest("drive_worst", drive_names)
    for k in (timed[0], slow):
        out += largest(f"last{k}", resolved[k])
        out += largest(f"settled{k}", settles[k])
    out.append("let match_ns = worst * 1e9")
    out.append("let droop_mv = droop_worst * 1e3")
    out.append("let drive_droop_mv = drive_worst * 1e3")
    k = timed[0]
    out.append(f"let searchline_ns = (slfar{k} - clk{k}) * 1e9")
    out.append(f"let sae_ns = (saerise{k} - clkfall{k}) * 1e9")
    out.append(f"let resolve_ns = (last{k} - saerise{k}) * 1e9")
    out.append(f"let droop_search_ns = (settled{slow} - clk{slow}) * 1e9")
    out.append(f"let droop_sae_ns = (saerise{slow} - clkfall{slow}) * 1e9")
    out.append(f"let droop_resolve_ns = (last{slow} - saerise{slow}) * 1e9")
    out.append(f"let droop_output_ns = (settled{slow} - last{slow}) * 1e9")
    out.append(f"let droop_ml_mv = mlsense{slow} * 1e3")
    out += figures(("match_ns", "droop_mv", "drive_droop_mv", "searchline_ns", "sae_ns",
                    "resolve_ns", "droop_search_ns", "droop_sae_ns", "droop_resolve_ns",
                    "droop_output_ns", "droop_ml_mv"))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Wake from the drained state
# -----------------------------------------------------------------------------

def wake_bench():
    entries = stored_pattern()
    cycles = [ref.Pins(sleep=1, label="asleep, released after this edge"),
              ref.Pins(label="wake E0"), ref.Pins(label="wake E1"),
              ref.Pins(se=1, key=BASE, mask=0x0F0F, label="first admitted search"),
              ref.Pins(label="idle")]
    outcomes = ref.run(cycles, entries)
    first = 3
    if [outcome.searched for outcome in outcomes] != [False, False, False, True, False]:
        raise ValueError("wake sequence: the search of E2 must be the first one admitted")
    match = outcomes[first].match
    stop = edge(len(cycles) - 1) + CHECK_AT + 0.1
    measures = Measures("wake")

    out = harness("Demkey wake bench, whole macro from the drained state", cycles, nodeset=False)
    out = with_start(out, asleep_ic())
    out += pattern_ic(entries)
    out += drained_ic()
    out += drain_switch()
    out.append("* no operating point: the drained periphery has no unique one")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n uic")
    out.append("")
    out.append(".control")
    saved = ["v(vdd)", "v(sleep)", "v(ready)", "v(xdut.vvdd)", "v(xdut.sae)", "i(vmacro)"]
    saved += [f"v(match{word})" for word in range(ref.WORDS)]
    shown = next(word for word in range(ref.WORDS) if (match >> word) & 1)
    out.append("save " + " ".join(saved))
    out += checked_run(stop)
    out += waves("wake_waves.txt", ["v(sleep)", "v(xdut.vvdd)", "v(ready)", f"v(match{shown})",
                                    "i(vmacro)"])
    out += supply()
    out.append("")

    out.append("* release, header and the sense of the first search")
    out += measures("release", f"when v(sleep)=0.5*supply fall=1 from={RELEASE - 0.1:.3f}n")
    out += measures("vvdd_release_v", f"find v(xdut.vvdd) at={RELEASE:.3f}n")
    out += measures("least_current", f"min i(vmacro) from={RELEASE:.3f}n to={edge(first):.3f}n")
    out += measures("sense", f"when v(xdut.sae)=0.5*supply rise=1 from={edge(first):.3f}n")
    out.append("")

    out.append("* first and last crossing of every bit that rises")
    rising = [word for word in range(ref.WORDS) if (match >> word) & 1]
    for word in rising:
        out += measures(f"leave{word}", f"when v(match{word})=0.1*supply rise=1 "
                        f"from={RELEASE:.3f}n")
        out += measures(f"settle{word}", f"when v(match{word})=0.9*supply rise=last "
                        f"from={edge(first):.3f}n")
    out.append("")

    out.append("* vectors and ready at E + 4.5 ns")
    out.append("let errs = 0")
    out += vector_checks(measures, cycles, outcomes, range(len(cycles)))
    out += measures.check()
    out.append("")

    # a bit crosses each rail band exactly once if it rises, never if it stays low
    out.append("* glitches: every crossing of 10 % and 90 % of vdd past one for a rising bit")
    out.append("let glitches = 0")
    for word in range(ref.WORDS):
        expected = (match >> word) & 1
        for band, level in (("low", "0.1"), ("high", "0.9")):
            out += crossings(f"{band}{word}", f"v(match{word})", f"{level}*supply", RELEASE)
            out.append(f"let glitches = glitches + abs({band}{word} - {expected})")
    out.append("if glitches gt 0")
    out.append("  echo \"wake: $&glitches extra crossings of the match outputs after release\"")
    out.append("end")
    out.append("let errs = errs + glitches")
    out.append("")

    out.append("* no output may move before the sense of its own search")
    out.append("let leave = 1")
    for word in rising:
        out.append(f"let leave = (leave{word} lt leave) ? leave{word} : leave")
    out.append("let sense_to_output_ns = (leave - sense) * 1e9")
    out.append("if sense_to_output_ns le 0")
    out.append("  echo \"wake: an output moved before the sense of the first search\"")
    out.append("  let errs = errs + 1")
    out.append("end")
    out.append("")

    out.append("let settled = 0")
    for word in rising:
        out.append(f"let settled = (settle{word} gt settled) ? settle{word} : settled")
    out.append("let first_search_ns = (settled - release) * 1e9")
    out.append("let peak_supply_ma = abs(least_current) * 1e3")
    out.append("let errors = errs")
    out += figures(("errors",))
    out.append("* a wrong or glitching vector leaves no first correct search to time")
    out.append("let correct = measured * (errors eq 0)")
    out.append("if correct eq 0")
    out.append("  let void = no_such_vector")
    out.append("end")
    out += figures(("first_search_ns", "vvdd_release_v", "peak_supply_ma", "sense_to_output_ns"),
                   "correct")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Search energy
# -----------------------------------------------------------------------------

ENERGY_KEYS = ((BASE, 0x00FF), (BASE ^ 0x0101, 0x0000), (BASE, 0xFF00), (0x5A5A, 0x0000),
               (BASE ^ 0x0002, 0x00F0), (BASE, 0x0F0F), (0xFFFF ^ BASE, 0x0000), (BASE, 0xF0F0))


SPLIT_TOP = ".include $ROOT/spice/demkey_split.spice"


def split_top(lines):
    """The macro top with each kind of block behind an ammeter of its own.

    The macro's vdd node then meets only voltage sources, and KLU cannot place
    an initial condition on a node without a device, so vdd loses its own.
    """
    top = ".include $ROOT/spice/demkey.spice"
    if top not in lines:
        raise ValueError("bench does not include the macro top")
    out = [lines[0], "* Generated by tools/gen_benches.py; edit the generator, not this file."]
    for line in lines[1:]:
        if line == top:
            line = SPLIT_TOP
        elif line.startswith(".ic "):
            line = " ".join(term for term in line.split() if term != "v(vdd)={vdd}")
        out.append(line)
    return out


def branch_charges(measures, start, stop):
    """Charge drawn by every supply branch of the split top over a window."""
    out = []
    for kind, _ in BRANCHES:
        out += measures(f"q_{kind}", f"integ i(v.xdut.vam_{kind}) from={start:.3f}n to={stop:.3f}n")
    return out


def energy_bench(split=False):
    entries = stored_pattern()
    cycles = [ref.Pins(label="idle, awake and ready")]
    cycles += [ref.Pins(se=1, key=key, mask=mask, label="mixed search") for key, mask in ENERGY_KEYS]
    outcomes = run_awake(cycles, entries)
    first, count = 1, len(ENERGY_KEYS)
    stop = edge(first + count) + 0.2
    measures = Measures("energy")

    title = "Demkey search energy split by block, whole macro" if split else \
        "Demkey search energy bench, whole macro"
    out = awake_macro_start(harness(title, cycles), entries)
    if split:
        out = split_top(out)
    out.append("* no operating point: the awake macro's one costs minutes of gmin stepping")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n uic")
    out.append("")
    out.append(".control")
    saved = ["v(xdut.vvdd)", "i(vmacro)"] + [f"v(match{word})" for word in range(ref.WORDS)]
    if split:
        saved += [f"i(v.xdut.vam_{kind})" for kind, _ in BRANCHES]
    out.append("save v(vdd) " + " ".join(saved))
    out += checked_run(stop)
    out += supply()
    out.append("let droop = v(vdd) - v(xdut.vvdd)")
    window = (edge(first), edge(first + count))
    out += measures("charge", f"integ i(vmacro) from={window[0]:.3f}n to={window[1]:.3f}n")
    out += measures("worst_droop", f"max droop from={window[0]:.3f}n to={window[1]:.3f}n")
    if split:
        out += branch_charges(measures, *window)
        out += measures("vvdd_start", f"find v(xdut.vvdd) at={window[0]:.3f}n")
        out += measures("vvdd_stop", f"find v(xdut.vvdd) at={window[1]:.3f}n")
    out.append("let errs = 0")
    out += vector_checks(measures, cycles, outcomes, range(first, first + count), ready=False)
    out += measures.check()
    out.append("* energy of searches that returned a wrong vector means nothing")
    out.append("let correct = measured * (errs eq 0)")
    out.append("if correct eq 0")
    out.append("  let void = no_such_vector")
    out.append("end")
    out.append(f"let search_pj = -charge * supply / {count} * 1e12")
    out.append("let droop_mv = worst_droop * 1e3")
    names = ["search_pj", "droop_mv"]
    if split:
        out.append("* every branch is paid at VDD, because the header passes VVDD's charge from vdd")
        for kind, _ in BRANCHES:
            out.append(f"let {kind}_pj = q_{kind} * supply / {count} * 1e12")
            names.append(f"{kind}_pj")
        out.append("let vvdd_change_mv = (vvdd_stop - vvdd_start) * 1e3")
        names.append("vvdd_change_mv")
    out += figures(names, "correct")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Sleep current
# -----------------------------------------------------------------------------

SETTLE_US = 20        # clock held while vvdd drains from 0 V to its sleep level
HELD_US = 1           # clock-held window at the end of the settling
RUN_CYCLES = 12       # running clock, the first two left out of the average


def sleep_bench(split=False):
    cycles = [ref.Pins(sleep=1, label="asleep")] * 2
    measures = Measures("sleep")
    title = "Demkey sleep current split by block, whole macro asleep" if split else \
        "Demkey sleep current bench, whole macro asleep"
    out = harness(title, cycles, nodeset=False)

    # the clock falls once and stays low while vvdd settles, then runs
    restart = FIRST_EDGE + SETTLE_US * 1000.0
    points = [(0.0, 1), (FIRST_EDGE / 2 - EDGE / 2, 1), (FIRST_EDGE / 2 + EDGE / 2, 0)]
    for k in range(RUN_CYCLES):
        at = restart + k * PERIOD
        points += [(at - EDGE / 2, 0), (at + EDGE / 2, 1),
                   (at + PERIOD / 2 - EDGE / 2, 1), (at + PERIOD / 2 + EDGE / 2, 0)]
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    out = [f"vclk ck_src 0 pwl({text})" if line.startswith("vclk ") else line for line in out]
    out = with_start(out, asleep_ic())
    out += pattern_ic(stored_pattern())
    out += drained_ic()
    if split:
        out = split_top(out)
    out.append("* no operating point: the drained periphery has no unique one")
    stop = restart + RUN_CYCLES * PERIOD
    start = restart + 2 * PERIOD
    held_from = restart - HELD_US * 1000.0 - PERIOD
    held_to = restart - PERIOD
    out.append(f".tran 0.05n {stop:.3f}n 0 50n uic")
    out.append("")
    out.append(".control")
    saved = ["v(vdd)", "v(xdut.vvdd)", "i(vmacro)", "v(ready)", "v(match0)"]
    if split:
        saved += [f"i(v.xdut.vam_{kind})" for kind, _ in BRANCHES]
    out.append("save " + " ".join(saved))
    out += checked_run(stop)
    out += supply()
    out += measures("held_charge", f"integ i(vmacro) from={held_from:.3f}n to={held_to:.3f}n")
    out += measures("charge", f"integ i(vmacro) from={start:.3f}n to={stop:.3f}n")
    if split:
        out += branch_charges(measures, start, stop)
        held = Measures("sleep")
        out += [line.replace("q_", "held_q_") for line in branch_charges(held, held_from, held_to)]
        measures.names += [f"held_{name}" for name in held.names]
    out += measures("vvdd_held", f"find v(xdut.vvdd) at={held_from:.3f}n")
    out += measures("vvdd_start", f"find v(xdut.vvdd) at={start:.3f}n")
    out += measures("vvdd_end", f"find v(xdut.vvdd) at={stop - 0.1:.3f}n")
    out += measures("ready_high", f"max v(ready) from={FIRST_EDGE:.3f}n to={stop:.3f}n")
    out += measures("match_high", f"max v(match0) from={FIRST_EDGE:.3f}n to={stop:.3f}n")
    out += measures.check()
    out.append("* ready or a match pin off its low rail means the macro left its sleep state")
    out.append("let asleep = measured * (ready_high lt 0.1 * supply) * (match_high lt 0.1 * supply)")
    out.append("if asleep eq 0")
    out.append("  echo \"sleep: ready or match0 rose in sleep\"")
    out.append("  let void = no_such_vector")
    out.append("end")
    out.append(f"let idd_ua = -charge / {stop - start:.3f}e-9 * 1e6")
    out.append(f"let idd_held_ua = -held_charge / {held_to - held_from:.3f}e-9 * 1e6")
    out.append("let vvdd_start_v = vvdd_start")
    out.append("let vvdd_end_v = vvdd_end")
    out.append("let vvdd_drift_mv = (vvdd_start - vvdd_held) * 1e3")
    names = ["idd_ua", "idd_held_ua", "vvdd_start_v", "vvdd_end_v", "vvdd_drift_mv"]
    if split:
        for kind, _ in BRANCHES:
            out.append(f"let {kind}_ua = q_{kind} / {stop - start:.3f}e-9 * 1e6")
            out.append(f"let {kind}_held_ua = held_q_{kind} / {held_to - held_from:.3f}e-9 * 1e6")
            names += [f"{kind}_ua", f"{kind}_held_ua"]
    out += figures(names, "asleep")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Margin on the two-row slice and on the whole macro
# -----------------------------------------------------------------------------

SLICE_WORD = 0x96C3
TRIP_STEPS = 5          # 20 mV of trip resolution on the slice, against margins of hundreds of mV
TRIP_LOW = 0.40         # V, bisection range of the forced level on the slice
TRIP_HIGH = 1.04
DECISION_READ = 3.5     # ns after a search edge, latch outputs of the search read
RELEASE_LEAD = 0.2      # ns, line let go this long before sae
TRIP_READ = 1.0         # ns after a falling edge, latch outputs of a trial read

# The macro's latches trip after a match up to the matching level at ss, so
# each history gets a range of its own, 15 mV a step.
MACRO_RANGES = {"match": (0.60, 1.08), "mismatch": (0.40, 0.88)}

# The trip run starts from the operating point with the clock high. Each
# trial takes a cycle of the 50 % clock for the previous decision and the
# falling edge of the trial itself, whose low phase ends past its read.
# The whole macro's operating point takes over ten minutes of gmin stepping,
# so its runs start with uic and hold the clock high until VVDD, drained by
# that start, has recovered.
TRIP_START = 0.5        # ns, first falling edge
MACRO_TRIP_START = 5.5
TRIAL_LOW = 1.2         # ns
FORCE_AFTER = 1.0       # ns after a rising edge, a line is forced; sae falls 0.6 ns after it at ss
STEP_LENGTH = 3 * PERIOD / 2 + TRIAL_LOW

# Each trial decision follows a decision of the same latch one cycle earlier,
# because the latch sources keep part of the last decision through the reset:
# a matching line is sensed after a match, a one-bit mismatch after a mismatch.
# In even steps the even lines follow a match and the odd lines a mismatch, in
# odd steps the other way round, so each pair of steps takes one trial of
# every trip.
HISTORIES = ("match", "mismatch")


def slice_ic(words):
    entries = [(word, ref.FULL) for word in words]
    lines = pattern_ic(entries)
    return [line.replace("xdut.xarray.xrow", "xdut.xrow") for line in lines]


def trip_times(step, start=TRIP_START):
    """Falling edges of the previous decision and of the trial of one step."""
    history = start + step * STEP_LENGTH
    return history, history + PERIOD


def trip_clock(start=TRIP_START):
    half = EDGE / 2
    points = ["0", "$supply"]
    for step in range(2 * TRIP_STEPS):
        for fall, low in zip(trip_times(step, start), (PERIOD / 2, TRIAL_LOW)):
            points += [f"{fall - half:.3f}n", "$supply", f"{fall + half:.3f}n", "0",
                       f"{fall + low - half:.3f}n", "0", f"{fall + low + half:.3f}n", "$supply"]
    return "[ " + " ".join(points) + " ]"


def trip_forcing(start=TRIP_START):
    """Switch schedules as (time, level, shifted): the history level up to
    RELEASE_LEAD before the sae of the previous decision, the trial level from
    the reset up to RELEASE_LEAD before the sae of the trial. A shifted time
    takes the lag of sae behind its falling edge, less RELEASE_LEAD, in the deck."""
    history_on, trial_on = [(0.0, 1, 0)], [(0.0, 0, 0)]
    for step in range(2 * TRIP_STEPS):
        history, trial = trip_times(step, start)
        if step:
            on = history - PERIOD / 2 + FORCE_AFTER
            history_on += [(on, 0, 0), (on + 0.01, 1, 0)]
        history_on += [(history, 1, 1), (history + 0.01, 0, 1)]
        on = history + PERIOD / 2 + FORCE_AFTER
        trial_on += [(on, 0, 0), (on + 0.01, 1, 0), (trial, 1, 1), (trial + 0.01, 0, 1)]
    return history_on, trial_on


def schedule(name, points):
    """A PWL schedule built in the deck: fixed times plus the lag where shifted."""
    fixed = " ".join(f"{at:.3f}e-9 {level}" for at, level, _ in points)
    shift = " ".join(f"{shifted} 0" for _, _, shifted in points)
    return [f"compose {name}_fixed values {fixed}", f"compose {name}_shift values {shift}",
            f"let {name} = {name}_fixed + lag * {name}_shift", f"alter @v{name}[pwl] = {name}"]


def latch(line, node):
    return f"xdut.xsense{line // 2}.{node}{line % 2}"


def history_of(line, step):
    return HISTORIES[(line + step) % 2]


def margin_bench(whole=False):
    """Trip points after a decision of the same latch, and both margins.

    On the slice a latch that did not take the decision before its trial fails
    the sample. On the whole macro it is counted in decision_errors, so that
    every sample still gives its sixteen trips."""
    bench = "margin_macro" if whole else "margin"
    even, odd = SLICE_WORD, SLICE_WORD ^ 0x8000
    lines = list(range(ref.WORDS if whole else 2))
    words = [odd if line % 2 else even for line in lines]
    cycles = [ref.Pins(se=1, key=even, label="even rows match, odd rows one-bit mismatch"),
              ref.Pins(se=1, key=odd, label="odd rows match, even rows one-bit mismatch")]
    if whole:
        cycles.insert(0, ref.Pins(label="idle while VVDD recovers"))
    first = len(cycles) - 2
    # search k: lines that match and lines one bit off
    searches = [(k, [line for line in lines if line % 2 == k - first],
                 [line for line in lines if line % 2 != k - first]) for k in range(first, len(cycles))]
    ranges = MACRO_RANGES if whole else {history: (TRIP_LOW, TRIP_HIGH) for history in HISTORIES}
    start = MACRO_TRIP_START if whole else TRIP_START
    uic = " uic" if whole else ""
    stop = edge(len(cycles) - 1) + DECISION_READ + 0.05
    trip_stop = trip_times(2 * TRIP_STEPS - 1, start)[1] + TRIP_READ + 0.05
    measures = Measures(bench)

    if whole:
        out = harness("Demkey sense margin bench, whole macro", cycles)
        out = awake_macro_start(out, [(word, ref.FULL) for word in words])
    else:
        out = harness("Demkey sense margin bench, two-row slice", cycles, SLICE)
        # the first search is admitted in the low phase before E0
        out = with_start(out, awake_ic(1, se=1))
        out += slice_ic(words)
    out.append("")
    out.append("* trip forcing, open through the search run: each line takes the level of")
    out.append("* its previous decision or of its trial through a switch of its own")
    for line in lines:
        out.append(f"vhistory{line} history{line} 0 0")
        out.append(f"vtrial{line} trial{line} 0 0")
        out.append(f"shistory{line} history{line} xdut.ml{line} history_on 0 forcing")
        out.append(f"strial{line} trial{line} xdut.ml{line} trial_on 0 forcing")
    out.append("vhistory_on history_on 0 pwl(0 0 1n 0)")
    out.append("vtrial_on trial_on 0 pwl(0 0 1n 0)")
    out.append(".model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e13")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n{uic}")
    out.append("")
    out.append(".control")
    rising = {k: f"xdut.sl{next(c for c in range(ref.BITS) if (cycles[k].key >> c) & 1)}"
              for k, _, _ in searches}
    saved = ["v(vdd)", "v(clk)", "v(xdut.sae)"] + [f"v(xdut.ml{line})" for line in lines]
    saved += [f"v({node})" for node in sorted(set(rising.values()))]
    saved += [f"v({latch(line, node)})" for line in lines for node in ("out", "outb")]
    out += ["save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    out += checked_run(stop)
    out += supply()
    for k, matching, missing in searches:
        read = f"{edge(k) + DECISION_READ:.3f}n"
        out += measures(f"sense{k}", f"when v(xdut.sae)=0.5*supply rise=1 from={edge(k):.3f}n")
        for line in matching:
            out += measures(f"high{k}_{line}", f"find v(xdut.ml{line}) at=$&sense{k}")
        for line in missing:
            out += measures(f"low{k}_{line}", f"find v(xdut.ml{line}) at=$&sense{k}")
        out += measures(f"slfall{k}", f"when v({rising[k]})=0.9*supply fall=1 from={edge(k):.3f}n")
        for line in lines:
            for node in ("out", "outb"):
                out += measures(f"s{k}{node}{line}", f"find v({latch(line, node)}) at={read}")
    out += measures.check()
    out.append("")

    out.append("* decisions of the real searches: the matching line must read high")
    out.append("let decision_errors = 0")
    for k, matching, missing in searches:
        for line in matching:
            out.append(f"let decision_errors = decision_errors + ((s{k}out{line} - s{k}outb{line}) "
                       "lt 0.5 * supply)")
        for line in missing:
            out.append(f"let decision_errors = decision_errors + ((s{k}outb{line} - s{k}out{line}) "
                       "lt 0.5 * supply)")
    (k0, _, _), (k1, _, _) = searches
    out.append("* the search lines fall this long after sae")
    out.append(f"let searchline_lag_ps = ((slfall{k0} - sense{k0}) + (slfall{k1} - sense{k1})) "
               "/ 2 * 1e12")
    out.append(f"* every line is let go the same time before sae as in the search at E{k0}")
    out.append(f"let lag = sense{k0} - {edge(k0) + PERIOD / 2:.3f}e-9 - {RELEASE_LEAD}e-9")
    out.append("* the levels that each line had at sae in the real searches")
    for line in lines:
        k_high = next(k for k, matching, _ in searches if line in matching)
        k_low = next(k for k, _, missing in searches if line in missing)
        out.append(f"let match_level{line} = high{k_high}_{line}")
        out.append(f"let mismatch_level{line} = low{k_low}_{line}")
    out.append("* every figure is kept in a variable, because the trip run opens a new plot")
    kept = ["measured", "supply", "half", "lag", "decision_errors", "searchline_lag_ps"]
    kept += [f"{history}_level{line}" for line in lines for history in HISTORIES]
    for name in kept:
        out.append(f"set {name} = \"$&{name}\"")
    out.append("")

    out.append("* trip point of each latch after a match and after a mismatch of its own,")
    out.append("* by bisection on the released level, in one run from the operating point")
    out.append("* with se low. The run stops after each trial's read, and the levels of the")
    out.append("* next step are set while both switches are open")
    out.append("alter @vp_se[pwl] = [ 0 0 1n 0 ]")
    out.append(f"alter @vclk[pwl] = {trip_clock(start)}")
    history_on, trial_on = trip_forcing(start)
    out += schedule("history_on", history_on)
    out += schedule("trial_on", trial_on)

    def levels(step):
        out = []
        for line in lines:
            history = history_of(line, step)
            out.append(f"let mid{line} = (lo_{history}{line} + hi_{history}{line}) / 2")
            out.append(f"alter vhistory{line} dc = ${history}_level{line}")
            out.append(f"alter vtrial{line} dc = $&mid{line}")
        return out

    def trip_part(last):
        """The trip run; a first attempt whose integration stops flags it for a repeat."""
        def stopped(indent, in_loop=True):
            if last:
                return fail(bench, "the trip run stopped at $&run_end s", indent)
            return [indent + "set trip_stopped = 1"] + ([indent + "break"] if in_loop else [])

        part = []
        for line in lines:
            history = history_of(line, 0)
            low, high = ranges[history]
            part.append(f"alter vhistory{line} dc = ${history}_level{line}")
            part.append(f"alter vtrial{line} dc = {(low + high) / 2:.4f}")
        part.append(f"stop when time > {trip_times(0, start)[1] + TRIP_READ:.3f}n")
        part.append(f"tran {STEP}n {trip_stop:.3f}n 0 {MAX_STEP}n{uic}")
        part.append("let trip_step = 0")
        part.append("let history_errors = 0")
        for name in ("measured", "half", "lag"):
            part.append(f"let {name} = ${name}")
        for line in lines:
            for history in HISTORIES:
                low, high = ranges[history]
                part.append(f"let lo_{history}{line} = {low}")
                part.append(f"let hi_{history}{line} = {high}")
                part.append(f"let losense_{history}{line} = {low}")
                part.append(f"let hisense_{history}{line} = {high}")
            low, high = ranges[history_of(line, 0)]
            part.append(f"let mid{line} = {(low + high) / 2:.4f}")
        part.append(f"repeat {TRIP_STEPS}")
        for parity in (0, 1):
            body = []
            body.append(f"let history_fall = {start:.3f}e-9 + trip_step * {STEP_LENGTH:.3f}e-9")
            body.append(f"let trial_fall = history_fall + {PERIOD:.3f}e-9")
            body.append(f"let history_read = history_fall + {TRIP_READ}e-9")
            body.append(f"let trial_read = trial_fall + {TRIP_READ}e-9")
            body.append("let run_end = time[length(time) - 1]")
            body.append("if run_end lt trial_read")
            body += stopped("  ")
            body.append("end")
            body.append("let from = trial_fall - 0.2e-9")
            body.append(f"let tsense = {UNSET}")
            body.append("meas tran tsense when v(xdut.sae)=$&half rise=1 from=$&from")
            body.append("if tsense ge 1e29")
            body += fail(bench, "no sae in trial $&trip_step", "  ")
            body.append("end")
            body.append("let release_lead_ps = (tsense - trial_fall - lag) * 1e12")
            for line in lines:
                history = history_of(line, parity)
                body.append(f"let atsense{line} = {UNSET}")
                body.append(f"meas tran atsense{line} find v(xdut.ml{line}) at=$&tsense")
                for node in ("out", "outb"):
                    body.append(f"let before_{node}{line} = {UNSET}")
                    body.append(f"meas tran before_{node}{line} find v({latch(line, node)}) "
                                "at=$&history_read")
                    body.append(f"let {node}{line} = {UNSET}")
                    body.append(f"meas tran {node}{line} find v({latch(line, node)}) at=$&trial_read")
                # Near its trip a latch on a free line leaves both outputs near 0.46 V for
                # over a nanosecond before it parts them, so the sign of out - outb at the
                # read decides; it is that of the final decision once the outputs part.
                wrong = "lt" if history == "match" else "gt"
                body.append(f"if (out{line} ge 1e29) or (outb{line} ge 1e29) or (atsense{line} ge 1e29)"
                            f" or (before_out{line} ge 1e29) or (before_outb{line} ge 1e29)")
                body += fail(bench, f"latch {line} not measured in trial $&trip_step", "  ")
                body.append(f"else")
                body.append(f"  if (before_out{line} - before_outb{line}) {wrong} 0")
                if whole:
                    body.append("    let history_errors = history_errors + 1")
                    body.append(f"    echo \"miss: latch {line} did not decide the {history} before trial "
                                "$&trip_step\"")
                else:
                    body += fail(bench, f"latch {line} did not decide the {history} before trial "
                                 "$&trip_step", "    ")
                body.append("  end")
                body.append(f"  if (out{line} - outb{line}) gt 0")
                body.append(f"    let hi_{history}{line} = mid{line}")
                body.append(f"    let hisense_{history}{line} = atsense{line}")
                body.append("  else")
                body.append(f"    let lo_{history}{line} = mid{line}")
                body.append(f"    let losense_{history}{line} = atsense{line}")
                body.append("  end")
                body.append("end")
            body.append("let trip_step = trip_step + 1")
            body += levels(1 - parity)
            body.append(f"let next_read = trial_read + {STEP_LENGTH:.3f}e-9")
            body.append("delete all")
            body.append(f"if trip_step lt {2 * TRIP_STEPS}")
            body.append("  stop when time > $&next_read")
            body.append("end")
            body.append("resume")
            part += ["  " + line for line in body]
        part.append("end")
        part.append("let run_end = time[length(time) - 1]")
        part.append(f"if run_end lt {trip_stop - 0.001:.3f}e-9")
        part += stopped("  ", in_loop=False)
        part.append("end")
        return part

    out.append("set trip_stopped = 0")
    out += trip_part(False)
    out.append("* a stopped trip run is repeated from the start at the retry tolerance")
    out.append("if $trip_stopped eq 1")
    out.append(f"  echo \"{bench}: integration stopped at $&run_end s; the trip run is repeated at reltol "
               f"{RETRY_RELTOL}\"")
    out.append(f"  option reltol={RETRY_RELTOL}")
    out.append("  delete all")
    out += ["  " + line for line in trip_part(True)]
    out.append("end")
    out.append("")

    out.append("* each trip is the line's level at sense enable, as the margins read it; one")
    out.append("* at either end of the range was never bracketed")
    for line in lines:
        for history in HISTORIES:
            low, high = ranges[history]
            out.append(f"let trip_{history}{line} = (losense_{history}{line} + hisense_{history}{line}) / 2")
            out.append(f"if (lo_{history}{line} le {low + 1e-4:.4f}) or "
                       f"(hi_{history}{line} ge {high - 1e-4:.4f})")
            out += fail(bench, f"the trip of line {line} after a {history} lies outside "
                        f"{low} V to {high} V", "  ")
            out.append("end")
    out.append("")

    out.append("* a one-bit mismatch against the trip after a mismatch, a matching line")
    out.append("* against the trip after a match; the line with the least of each")
    for history, sign in (("mismatch", "trip_mismatch{line} - $mismatch_level{line}"),
                          ("match", "$match_level{line} - trip_match{line}")):
        out.append(f"let {history}_mv = 1e30")
        for line in lines:
            out.append(f"let a = ({sign.format(line=line)}) * 1e3")
            out.append(f"let {history}{line}_mv = a")
            out.append(f"if a lt {history}_mv")
            out.append(f"  let {history}_mv = a")
            out.append(f"  let {history}_line = {line}")
            out.append("end")
    names = ["mismatch_mv", "match_mv"]
    for line in lines:
        for history in HISTORIES:
            out.append(f"let trip{line}_after_{history}_mv = trip_{history}{line} * 1e3")
            names += [f"{history}{line}_mv", f"trip{line}_after_{history}_mv"]
    out.append("let decision_errors = $decision_errors")
    if whole:
        out.append("let decision_errors = decision_errors + history_errors")
        names += ["match_line", "mismatch_line", "history_errors"]
    out.append("let searchline_lag_ps = $searchline_lag_ps")
    out += figures(names + ["decision_errors", "release_lead_ps", "searchline_lag_ps"])
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "benches").mkdir(exist_ok=True)
    benches = {"latency": latency_bench, "wake": wake_bench,
               "energy": energy_bench, "sleep": sleep_bench, "margin": margin_bench,
               "margin_macro": lambda: margin_bench(whole=True)}
    for name, build in benches.items():
        (root / "benches" / f"{name}.sp").write_text(generated(build(), "tools/gen_benches.py"))
    (root / "benches" / "blocks").mkdir(exist_ok=True)
    for name, build in (("energy", energy_bench), ("sleep", sleep_bench)):
        (root / "benches" / "blocks" / f"{name}_split.sp").write_text(
            generated(build(split=True), "tools/gen_benches.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
