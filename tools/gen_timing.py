#!/usr/bin/env python3
# =============================================================================
# gen_timing.py      Demkey input setup and hold benches
# =============================================================================
"""Writes benches/hold.sp and the input timing sweep decks in benches/timing/.

Each deck moves the edges of whole pin groups by a parameter and bisects it
inside one ngspice run, with a fixed count of steps, until the macro fails.
Run it from the project root: python3 tools/gen_timing.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from bench_harness import (BASE, CHECK_AT, EDGE, MAX_STEP, PERIOD, PIN_DELAY, PIN_EDGE,  # noqa: E402
                           STEP, awake_macro_start, bench_sources, checked_run, edge, harness,
                           pin_bits, stored_pattern)
from gen_write import (BUSES as WRITE_BUSES, CONTROLS, ROW, awake_start, fold,  # noqa: E402
                       ready_load, slice_includes, slice_pins)

OTHER_ROW = ROW ^ 0xF     # address 0101, every address bit flipped
CLOSED = 0.2              # V, a word line or phase that must stay shut stays below this
CHECK_LEAD = 0.25         # ns, cells are read this long before the next edge
FIRST = 0xC3A5

WRITE_GROUPS = {
    "data": [f"{name}{index}" for name, width in WRITE_BUSES for index in range(width)],
    "control": ["se", "we"],
    "sleep": ["sleep"],
}
KEY_GROUP = [f"{name}{index}" for name in ("key", "mask") for index in range(ref.BITS)]

# Bisection spans of the moved edge, in ns after the bench clock's edge. The
# first value passes and the second fails; each deck proves the first before
# it bisects. The sign-off bench takes a narrower span and fewer steps than the
# sweep, because it runs in CI and only has to show 50 ps of margin.
HOLD_SPAN = (0.45, -0.15)
SETUP_SPAN = (-0.70, 0.40)
HOLD_STEPS = 6
SETUP_STEPS = 6
SIGNOFF_SPAN = (0.30, -0.10)
SIGNOFF_STEPS = 4

# The whole-macro decks take narrower spans than the write slice.
KEY_HOLD_SPAN = (0.20, -0.05)
KEY_SETUP_SPAN = (-0.30, 0.40)
KEY_HOLD_STEPS = 6
KEY_SETUP_STEPS = 7
READY_SETTLED = 1.0       # ns after the edge that samples sleep


# -----------------------------------------------------------------------------
# Pin sources
# -----------------------------------------------------------------------------

def moved_pwl(levels, moves, parameter):
    """PWL of one pin. levels[k] is its value at E_k. A change into cycle k
    starts PIN_DELAY after E_(k-1), unless moves maps k to the edge whose time
    plus the parameter starts it instead."""
    points = [(f"{0.0:.3f}n", levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        if k in moves:
            start = f"{{({edge(moves[k]):.3f}+{parameter})*1e-9}}"
            end = f"{{({edge(moves[k]) + PIN_EDGE:.3f}+{parameter})*1e-9}}"
        else:
            start = f"{edge(k - 1) + PIN_DELAY:.3f}n"
            end = f"{edge(k - 1) + PIN_DELAY + PIN_EDGE:.3f}n"
        points += [(start, levels[k - 1]), (end, levels[k])]
    return "pwl(" + " ".join(f"{t} {'{vdd}' if v else '0'}" for t, v in points) + ")"


def launch_flop():
    """One kit flop clocked from its own buffer beside the clk pin, with D
    toggling every cycle and Q loaded by an input latch, for clock-to-Q."""
    levels = [(k + 1) % 2 for k in range(12)]
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        at = edge(k - 1) + PERIOD / 2
        points += [(at, levels[k - 1]), (at + EDGE, levels[k])]
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return ["* launch flop for the fastest clock-to-Q, loaded like a data pin",
            "xclkf fclk ck_in vddb 0 sg13g2_buf_8",
            f"vfd fd_src 0 pwl({text})",
            "rfd fd_src fd 1k",
            "xflop fq fqn fclk fd vddb vddb 0 sg13g2_dfrbp_1",
            "xfload fq 0 fql vddb 0 input_latch",
            ""]


def flop_measures(edges):
    out = ["* fastest clock-to-Q of the launch flop, from the clk pin"]
    names = []
    for k in edges:
        out.append(f"meas tran fclk{k} when v(clk)=$&half rise=1 from={edge(k) - 0.5:.3f}n "
                   f"to={edge(k) + 0.5:.3f}n")
        out.append(f"meas tran fq{k} when v(fq)=$&half cross=1 from={edge(k):.3f}n "
                   f"to={edge(k) + 1.0:.3f}n")
        out.append(f"let tcq{k} = fq{k} - fclk{k}")
        names.append(f"tcq{k}")
    out.append(f"let tcq = {names[0]}")
    for name in names[1:]:
        out.append(f"let tcq = ({name} lt tcq) ? {name} : tcq")
    return out


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

class Check:
    """Lines that add one to bad_GROUP for every wrong result of a run."""

    def __init__(self):
        self.lines, self.count = [], 0

    def name(self):
        self.count += 1
        return f"m{self.count}"

    def below(self, group, node, level, start, stop):
        name = self.name()
        self.lines.append(f"meas tran {name} max v({node}) from={start:.3f}n to={stop:.3f}n")
        self.lines.append(f"let bad_{group} = bad_{group} + ({name} gt {level})")

    def above(self, group, node, level, start, stop):
        name = self.name()
        self.lines.append(f"meas tran {name} max v({node}) from={start:.3f}n to={stop:.3f}n")
        self.lines.append(f"let bad_{group} = bad_{group} + ({name} lt {level})")

    def level(self, group, node, at, high):
        name = self.name()
        self.lines.append(f"meas tran {name} find v({node}) at={at:.3f}n")
        test = "lt" if high else "gt"
        self.lines.append(f"let bad_{group} = bad_{group} + ({name} {test} $&half)")

    def low_throughout(self, group, node, start, stop):
        name = self.name()
        self.lines.append(f"meas tran {name} min v({node}) from={start:.3f}n to={stop:.3f}n")
        self.lines.append(f"let bad_{group} = bad_{group} + ({name} lt $&half)")


def bisection(groups, mode, span, steps, measures, offsets, stop, nodes, uic=False):
    """One run at the passing end, then a fixed count of halving steps, each
    group on its own parameter. The last passing run gives each group's time
    at the clk pin. With uic every run starts from the deck's initial
    conditions and solves no operating point."""
    passing, failing = span
    analysis = f"tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n" + (" uic" if uic else "")
    out = [".control",
           "save " + " ".join(f"v({node})" for node in sorted(nodes))]
    for group in groups:
        out.append(f"let pass_{group} = {passing}")
        out.append(f"let fail_{group} = {failing}")
        out.append(f"let time_{group} = 0")
        out.append(f"let seen_{group} = 0")
    out.append("let step = 0")
    out.append(f"while step le {steps}")
    for group in groups:
        out.append(f"  if step eq 0")
        out.append(f"    let try_{group} = pass_{group}")
        out.append("  else")
        out.append(f"    let try_{group} = (pass_{group} + fail_{group}) / 2")
        out.append("  end")
        out.append(f"  set try_{group} = \"$&try_{group}\"")
        out.append(f"  alterparam shift_{group} = $try_{group}")
    out.append("  reset")
    out += checked_run(stop, analysis, "  ")
    out.append("  let half = 0.5 * v(vdd)[1]")
    for group in groups:
        out.append(f"  let bad_{group} = 0")
    out += ["  " + line for line in measures]
    for group, (pin, edges) in offsets.items():
        out.append(f"  * {group}: pin against the clk pin at its moved edges")
        names = []
        for k in edges:
            out.append(f"  meas tran oc_{group}{k} when v(clk)=$&half rise=1 "
                       f"from={edge(k) - 0.5:.3f}n to={edge(k) + 0.5:.3f}n")
            out.append(f"  meas tran op_{group}{k} when v({pin})=$&half cross=1 "
                       f"from={edge(k) - 2.0:.3f}n to={edge(k) + 1.5:.3f}n")
            sign = "-" if mode == "setup" else ""
            out.append(f"  let off_{group}{k} = {sign}(op_{group}{k} - oc_{group}{k})")
            names.append(f"off_{group}{k}")
        # Every edge passes at its own offset or more, and the run does not
        # tell which edge binds, so the largest offset bounds the group's time.
        out.append(f"  let off_{group} = {names[0]}")
        for name in names[1:]:
            out.append(f"  let off_{group} = ({name} gt off_{group}) ? {name} : off_{group}")
    for group in groups:
        out.append(f"  if bad_{group} eq 0")
        out.append(f"    let pass_{group} = try_{group}")
        out.append(f"    let time_{group} = off_{group}")
        out.append(f"    let seen_{group} = seen_{group} + 1")
        out.append("  else")
        out.append("    if step eq 0")
        out.append(f"      echo \"{mode}: {group} fails at the passing end of its span\"")
        out.append("      let void = no_such_vector")
        out.append("    end")
        out.append(f"    let fail_{group} = try_{group}")
        out.append("  end")
        out.append(f"  echo \"step $&step: {group} at $try_{group} ns, $&bad_{group} wrong\"")
    out.append("  let step = step + 1")
    out.append("end")
    return out


# -----------------------------------------------------------------------------
# Write slice: data, control and sleep groups
# -----------------------------------------------------------------------------

def write_cycles(mode):
    """Pin values at E0..E6 and, per group, the changes that its parameter moves."""
    a, b = FIRST, FIRST ^ ref.FULL
    new = dict(waddr=ROW, wvalue=a, wcare=ref.FULL)
    old = dict(waddr=OTHER_ROW, wvalue=b, wcare=0)
    if mode == "hold":
        cycles = [ref.Pins(**new, label="idle, awake and ready"),
                  ref.Pins(we=1, **new, label="write the row, data moves after the edge"),
                  ref.Pins(we=1, **old, label="write the other row, control moves after the edge"),
                  ref.Pins(se=1, **old, label="search, control moves after the edge"),
                  ref.Pins(we=1, **old, label="write the other row, sleep rises after the edge"),
                  ref.Pins(we=1, sleep=1, **old, label="sleep sampled, sleep falls after the edge"),
                  ref.Pins(we=1, **old, label="wake E0")]
        moves = {"data": {2: 1}, "control": {3: 2, 4: 3}, "sleep": {5: 4, 6: 5}}
        edges = {"data": [1], "control": [2, 3], "sleep": [4, 5]}
        stop = edge(5) + READY_SETTLED + 0.2
    else:
        cycles = [ref.Pins(**old, label="idle, awake and ready"),
                  ref.Pins(we=1, **new, label="write the row, data arrives before the edge"),
                  ref.Pins(se=1, **new, label="search, control arrives before the edge"),
                  ref.Pins(we=1, **new, label="write the row, control arrives before the edge"),
                  ref.Pins(we=1, sleep=1, **new, label="sleep sampled, sleep rises before the edge"),
                  ref.Pins(we=1, **new, label="wake E0, sleep falls before the edge"),
                  ref.Pins(we=1, **new, label="wake E1")]
        moves = {"data": {1: 1}, "control": {2: 2, 3: 3}, "sleep": {4: 4, 5: 5}}
        edges = {"data": [1], "control": [2, 3], "sleep": [4, 5]}
        stop = edge(6) + 3.0
    return cycles, moves, edges, stop


def cell(column, node):
    return f"xdut.xrow.xcell{column}.{node}"


def row_check(check, group, word, care, at):
    """Every storage node of the full row at one time against the written word."""
    for column in range(ref.BITS):
        cared = (care >> column) & 1
        bit = (word >> column) & 1
        check.level(group, cell(column, "d0"), at, cared and not bit)
        check.level(group, cell(column, "d1"), at, cared and bit)


def write_checks(mode):
    check = Check()
    e = edge
    wl_row, wl_other, phase = f"xdut.wl{ROW}", f"xdut.wl{OTHER_ROW}", "xdut.sp"
    if mode == "hold":
        # data: E1 writes FIRST into the row and never opens the other word line
        row_check(check, "data", FIRST, ref.FULL, e(2) - CHECK_LEAD)
        check.below("data", wl_other, CLOSED, e(1), e(2))
        # control: E2 is a write and E3 a search
        check.above("control", wl_other, "$&half", e(2), e(3))
        check.below("control", phase, CLOSED, e(2), e(3))
        check.above("control", phase, "$&half", e(3), e(4))
        check.below("control", wl_other, CLOSED, e(3), e(4))
        check.below("control", wl_row, CLOSED, e(2), e(4))
        # sleep: E4 samples 0 and E5 samples 1
        check.low_throughout("sleep", "ready", e(4), e(5))
        check.level("sleep", "ready", e(5) + READY_SETTLED, high=False)
    else:
        row_check(check, "data", FIRST, ref.FULL, e(2) - CHECK_LEAD)
        check.below("data", wl_other, CLOSED, e(1), e(2))
        # control: E2 is a search and E3 a write
        check.above("control", phase, "$&half", e(2), e(3))
        check.below("control", wl_row, CLOSED, e(2), e(3))
        check.above("control", wl_row, "$&half", e(3), e(4))
        check.below("control", phase, CLOSED, e(3), e(4))
        # sleep: E4 samples 1 and E5 samples 0, so ready is back after E6
        check.level("sleep", "ready", e(4) + 2.5, high=False)
        check.level("sleep", "ready", e(6) + 2.5, high=True)
    nodes = {wl_row, wl_other, phase, "ready", "clk", "vdd"}
    nodes |= {cell(column, node) for column in range(ref.BITS) for node in ("d0", "d1")}
    return check.lines, nodes


def write_deck(mode, title, span, steps):
    cycles, moves, edges, stop = write_cycles(mode)
    groups = list(WRITE_GROUPS)

    out = slice_includes(title, "tools/gen_timing.py")
    out.append("* moved edges, ns after the bench clock's edge")
    out.append(".param " + " ".join(f"shift_{group}={span[0]}" for group in groups))
    out.append("")
    out += bench_sources(vref=False, flops=False)
    out += launch_flop() if mode == "hold" else []

    out.append("* pins; each group moves on its own parameter")
    buses = WRITE_BUSES
    for name in [pin for pin in pin_bits(cycles[0], buses) if pin in sum(WRITE_GROUPS.values(), [])]:
        group = next(g for g, pins in WRITE_GROUPS.items() if name in pins)
        levels = [pin_bits(pins, buses)[name] for pins in cycles]
        out.append(f"vp_{name} p_{name}_src 0 {moved_pwl(levels, moves[group], f'shift_{group}')}")
        out.append(f"rp_{name} p_{name}_src {name} 1k")
    out.append("")
    out += ready_load()
    out += awake_start()
    out.append("* the row starts as the complement of what the data group writes into it")
    for column in range(ref.BITS):
        bit = (FIRST >> column) & 1
        d0, d1 = 1 - bit, bit
        out.append(f".ic v({cell(column, 'd0')})={0 if d0 else '{vdd}'} "
                   f"v({cell(column, 'd0b')})={'{vdd}' if d0 else 0} "
                   f"v({cell(column, 'd1')})={0 if d1 else '{vdd}'} "
                   f"v({cell(column, 'd1b')})={'{vdd}' if d1 else 0}")
    out.append("")
    out.append("* write slice")
    out += fold(["xdut"] + slice_pins()[:-1] + ["0", "demkey_writeslice"], width=98)
    out.append("")

    measures, nodes = write_checks(mode)
    offsets = {group: (WRITE_GROUPS[group][0], edges[group]) for group in groups}
    nodes |= {pins[0] for pins in WRITE_GROUPS.values()}
    if mode == "hold":
        nodes |= {"fq"}
        flop_edges = [k for k in range(1, 6)]
        measures = measures + flop_measures(flop_edges)
    out += bisection(groups, mode, span, steps, measures, offsets, stop, nodes)
    out.append("")
    if mode == "hold":
        out += hold_figures(groups)
    else:
        out += setup_figures(groups)
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def hold_figures(groups):
    """Hold at the clk pin and the margin that the fastest launch flop leaves."""
    out = []
    for group in groups:
        out.append(f"let {group}_hold_ps = time_{group} * 1e12")
        out.append(f"let {group}_margin_ps = (tcq - time_{group}) * 1e12")
    out.append("let tcq_ps = tcq * 1e12")
    out.append("echo \"tcq_ps = $&tcq_ps\"")
    for group in groups:
        out.append(f"echo \"{group}_hold_ps = $&{group}_hold_ps\"")
    if "data" in groups:
        out.append("echo \"input_margin_ps = $&data_margin_ps\"")
        out.append("let control_margin_ps = (control_margin_ps lt sleep_margin_ps) ? "
                   "control_margin_ps : sleep_margin_ps")
        out.append("echo \"control_margin_ps = $&control_margin_ps\"")
    else:
        for group in groups:
            out.append(f"echo \"{group}_margin_ps = $&{group}_margin_ps\"")
    return out


def setup_figures(groups):
    out = []
    for group in groups:
        out.append(f"let {group}_setup_ps = time_{group} * 1e12")
        out.append(f"echo \"{group}_setup_ps = $&{group}_setup_ps\"")
    return out


# -----------------------------------------------------------------------------
# Whole macro: key and mask
# -----------------------------------------------------------------------------

KEY_OLD = (BASE ^ ref.FULL, 0xFF00)
KEY_NEW = (BASE, 0x00FF)


def key_deck(mode, title):
    """The search at E1 uses KEY_NEW; the group holds it after E1 (hold) or
    reaches it just before E1 (setup). KEY_OLD flips the key on the columns
    that KEY_NEW compares and masks the other byte, so a leak of either pin
    kind turns a match into a mismatch or the reverse."""
    entries = stored_pattern()
    before, after = (KEY_NEW, KEY_OLD) if mode == "hold" else (KEY_OLD, KEY_NEW)
    cycles = [ref.Pins(key=before[0], mask=before[1], label="idle, awake and ready"),
              ref.Pins(se=1, key=KEY_NEW[0], mask=KEY_NEW[1], label="timed search"),
              ref.Pins(key=after[0], mask=after[1], label="idle")]
    moves, edges = ({2: 1} if mode == "hold" else {1: 1}), [1]
    model = ref.TcamReference(sleep_q=0, waiting=1, ready=1)
    model.load(entries)
    expected = model.vector(*KEY_NEW)
    other = model.vector(*KEY_OLD)
    if expected in (0, ref.FULL) or expected == other:
        raise SystemExit("gen_timing: the timed search must give a mixed vector that the other key changes")
    span, steps = (KEY_HOLD_SPAN, KEY_HOLD_STEPS) if mode == "hold" else \
        (KEY_SETUP_SPAN, KEY_SETUP_STEPS)
    stop = edge(1) + CHECK_AT + 0.1

    out = harness(title, cycles)
    out.insert(1, "* Generated by tools/gen_timing.py; edit the generator, not this file.")
    out = awake_macro_start(out, entries)
    levels = {name: [pin_bits(pins)[name] for pins in cycles] for name in KEY_GROUP}
    for index, line in enumerate(out):
        name = line.split()[0][3:] if line.startswith("vp_") else None
        if name in levels:
            out[index] = f"vp_{name} p_{name}_src 0 {moved_pwl(levels[name], moves, 'shift_key')}"
    out.insert(out.index("* macro and its netlists"), f".param shift_key={span[0]}")
    out.insert(out.index("* macro and its netlists"), "")
    if mode == "hold":
        at = out.index("* output loads: one kit gate input and 10 fF each")
        out[at:at] = launch_flop()

    check = Check()
    for word in range(ref.WORDS):
        if (expected >> word) & 1:
            check.level("key", f"match{word}", edge(1) + CHECK_AT, high=True)
        else:
            check.below("key", f"match{word}", "$&half", edge(1), edge(1) + CHECK_AT)
    measures = check.lines
    nodes = {f"match{word}" for word in range(ref.WORDS)} | {"clk", "vdd", "key0"}
    if mode == "hold":
        measures = measures + flop_measures([1])
        nodes.add("fq")
    # Every run starts with uic from the awake state, because the operating
    # point takes minutes of gmin stepping. E0 stays idle, because a uic start
    # loses a search at E0.
    out += bisection(["key"], mode, span, steps, measures, {"key": ("key0", edges)}, stop, nodes,
                     uic=True)
    out.append("")
    out += hold_figures(["key"]) if mode == "hold" else setup_figures(["key"])
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "benches" / "timing").mkdir(parents=True, exist_ok=True)
    (root / "benches" / "hold.sp").write_text(
        write_deck("hold", "Demkey hold bench, write slice with one full row", SIGNOFF_SPAN, SIGNOFF_STEPS))
    (root / "benches" / "timing" / "hold_write.sp").write_text(
        write_deck("hold", "Demkey hold sweep, write slice with one full row", HOLD_SPAN, HOLD_STEPS))
    (root / "benches" / "timing" / "setup_write.sp").write_text(
        write_deck("setup", "Demkey setup sweep, write slice with one full row", SETUP_SPAN, SETUP_STEPS))
    (root / "benches" / "timing" / "hold_key.sp").write_text(
        key_deck("hold", "Demkey key and mask hold sweep, whole macro"))
    (root / "benches" / "timing" / "setup_key.sp").write_text(
        key_deck("setup", "Demkey key and mask setup sweep, whole macro"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
