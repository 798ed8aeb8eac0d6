#!/usr/bin/env python3
# =============================================================================
# gen_benches.py     Types out the whole-macro Demkey benches
# =============================================================================
"""Writes benches/function.sp, latency.sp, wake.sp, energy.sp and sleep.sp.

Every pin is launched from an sg13g2_dfrbp_1 on the bench clock, whose D input
follows a PWL source behind 1 kohm. The stimulus and the expected vectors come
from tools/tcam_reference.py. Run it from the project root.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402

PERIOD = 5.0          # ns
FIRST_EDGE = 1.0      # ns, 50 % of the first rising edge at the clock source
EDGE = 0.1            # ns, source edges
D_LEAD = 2.0          # ns, D of a bench flop settles this long before its edge
CHECK_AT = 4.5        # ns after the search edge, the specification's latency
STEP = 0.01           # ns, transient print step and linearized grid
MAX_STEP = 0.2        # ns, largest transient step
CLOCK_GROUPS = 4

INPUT_BUSES = (("key", ref.BITS), ("mask", ref.BITS), ("wvalue", ref.BITS),
               ("wcare", ref.BITS), ("waddr", 4))
CONTROL_PINS = ("we", "se", "sleep")


def edge(k):
    return FIRST_EDGE + k * PERIOD


def pin_bits(pins, buses=INPUT_BUSES):
    bits = {}
    for name, width in buses:
        word = getattr(pins, name)
        for index in range(width):
            bits[f"{name}{index}"] = (word >> index) & 1
    for name in CONTROL_PINS:
        bits[name] = getattr(pins, name)
    return bits


MACRO = {
    "name": "demkey",
    "includes": ("spice/demkey.spice", "spice/tcam_array.spice", "spice/tcam_row.spice",
                 "build/controller/demkey_controller.spice"),
    "buses": INPUT_BUSES,
    "words": ref.WORDS,
}

SLICE = {
    "name": "demkey_slice",
    "includes": ("spice/demkey_slice.spice", "spice/tcam_loadrow.spice", "spice/tcam_row.spice",
                 "build/controller/demkey_controller.spice"),
    "buses": (("key", ref.BITS), ("mask", ref.BITS)),
    "words": 2,
}


def macro_pins(macro):
    names = ["clk"]
    for name, width in macro["buses"]:
        names += [f"{name}{index}" for index in range(width)]
    names += ["we", "se", "sleep", "vref"]
    names += [f"match{index}" for index in range(macro["words"])]
    return names + ["ready", "vdd", "0"]


def pwl(levels):
    """levels[k] is the pin value at E_k, launched by the flop at E_(k-1)."""
    # the flops are held clear through cycle 0, so D may start at the cycle 1 value
    levels = [levels[1]] + list(levels[1:])
    points = [(0.0, levels[0])]
    for k in range(2, len(levels)):
        if levels[k] != levels[k - 1]:
            at = edge(k - 1) - D_LEAD
            points.append((at, levels[k - 1]))
            points.append((at + EDGE, levels[k]))
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


def clock_pwl():
    """The clock starts high, so every sense latch is in reset at the operating point."""
    half = EDGE / 2
    first = FIRST_EDGE
    points = [(0.0, 1), (first / 2 - half, 1), (first / 2 + half, 0), (first - half, 0),
              (first + half, 1), (first + PERIOD / 2 - half, 1), (first + PERIOD / 2 + half, 0),
              (first + PERIOD - half, 0), (first + PERIOD + half, 1)]
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text}) r={first + half:.3f}n"


def bench_sources(vref=True):
    """Bench supplies, the bench clock and its buffers, and the clear of the launch flops."""
    out = ["* supplies; bench cells have their own so that vmacro reads the macro alone",
           "vmacro vdd 0 {vdd}",
           "vbench vddb 0 {vdd}"]
    if vref:
        out += ["vvref vref_src 0 {vref}", "rvref vref_src vref 1k"]
    out.append("")

    out.append("* bench clock")
    out.append(f"vclk ck_src 0 {clock_pwl()}")
    out.append("rclk ck_src ck_in 1k")
    out.append("xclkpin clk ck_in vddb 0 sg13g2_buf_8")
    for group in range(CLOCK_GROUPS):
        out.append(f"xclkb{group} bclk{group} ck_in vddb 0 sg13g2_buf_8")
    out.append("")

    out.append("* launch flops, cleared before the first edge so that every pin starts low")
    out.append("vrst rst_src 0 pwl(0 0 0.4n 0 0.5n {vdd})")
    out.append("rrst rst_src rstb 1k")
    return out


def harness(title, cycles, macro=MACRO):
    """Bench supply, clock, launch flops, output loads and the macro."""
    out = [title, ""]
    out.append("* macro and its netlists")
    for path in macro["includes"]:
        out.append(f".include $ROOT/{path}")
    out.append("")

    out += bench_sources()
    names = list(pin_bits(cycles[0], macro["buses"]).keys())
    levels = {name: [pin_bits(pins, macro["buses"])[name] for pins in cycles] for name in names}
    for index, name in enumerate(names):
        group = index % CLOCK_GROUPS
        if name == "sleep":
            # launched from Q_N, so the pin is high while the flops are held clear
            inverted = [1 - level for level in levels[name]]
            out.append(f"vd_{name} d_{name}_src 0 {pwl(inverted)}")
            out.append(f"rd_{name} d_{name}_src d_{name} 1k")
            out.append(f"xf_{name} q_{name} {name} bclk{group} d_{name} rstb vddb 0 sg13g2_dfrbp_1")
            continue
        out.append(f"vd_{name} d_{name}_src 0 {pwl(levels[name])}")
        out.append(f"rd_{name} d_{name}_src d_{name} 1k")
        out.append(f"xf_{name} {name} qn_{name} bclk{group} d_{name} rstb vddb 0 sg13g2_dfrbp_1")
    out.append("")

    out.append("* output loads: one flop D pin and 10 fF each")
    outputs = [f"match{index}" for index in range(macro["words"])] + ["ready"]
    for index, name in enumerate(outputs):
        group = index % CLOCK_GROUPS
        out.append(f"xl_{name} lq_{name} lqn_{name} bclk{group} {name} rstb vddb 0 sg13g2_dfrbp_1")
        out.append(f"cl_{name} {name} 0 10f")
    out.append("")

    out.append("* the controller starts in its sleep state, as after a long sleep: master and")
    out.append("* slave of the sleep flop hold 1, which clears every other flop")
    flop = "xdut.xctrl.xsleep_flop"
    out.append(f".ic v({flop}.net6)=0 v({flop}.net4)={{vdd}} v({flop}.net5)={{vdd}} v({flop}.net2)=0")
    out.append("* idle lines as a starting point for the operating point")
    idle = [f"v(xdut.ml{row})={{vdd}}" for row in range(macro["words"])]
    idle += [f"v(xdut.{line}{column})=0" for line in ("sl", "slb") for column in range(ref.BITS)]
    if macro is MACRO:
        idle += [f"v(xdut.wl{row})=0" for row in range(ref.WORDS)]
        idle += [f"v(xdut.{line}_{column})=0" for column in range(ref.BITS)
                 for line in ("bl0", "bl0b", "bl1", "bl1b")]
    for start in range(0, len(idle), 8):
        out.append(".nodeset " + " ".join(idle[start:start + 8]))
    out.append("")
    out.append("* macro")
    words = ["xdut"] + macro_pins(macro) + [macro["name"]]
    line, lines = "", []
    for word in words:
        if line and len(line) + len(word) > 98:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    out += lines
    out.append("")
    return out


def check_block(cycles, outcomes, prefix, from_cycle=0):
    """Quiet checks on a linearized grid; every match bit and ready at E_k + 4.5 ns."""
    out = []
    last = int(round((edge(len(cycles) - 1) + CHECK_AT) / STEP))
    out.append("* the grid must reach the last check, or the run is void")
    out.append(f"if length(time) le {last}")
    out.append(f"  echo \"{prefix}: transient ended before the last check\"")
    out.append("  let void = no_such_vector")
    out.append("end")
    out.append("let thr = 0.5 * v(vdd)[1]")
    out.append("let errs = 0")
    out.append("let bits = 0")
    for k, (pins, outcome) in enumerate(zip(cycles, outcomes)):
        if k < from_cycle:
            continue
        index = int(round((edge(k) + CHECK_AT) / STEP))
        out.append(f"* cycle {k} {pins.label}".rstrip())
        out.append("let before = errs")
        out.append(f"let errs = errs + ((v(ready)[{index}] gt thr) ne {outcome.ready})")
        for word in range(ref.WORDS):
            expected = (outcome.match >> word) & 1
            out.append(f"let errs = errs + ((v(match{word})[{index}] gt thr) ne {expected})")
        out.append("let bits = bits + 16")
        # a listed miss names its cycle, so that one run shows where it failed
        out.append("if errs gt before")
        out.append("  let wrong = errs - before")
        out.append(f"  echo \"miss: cycle {k} ({pins.label}), $&wrong wrong at E{k} + {CHECK_AT} ns\"")
        out.append("end")
    return out


def function_sequence():
    base = 0xC3A5
    writes = []
    for address in range(ref.WORDS):
        value = base ^ (1 << address)
        care = ref.FULL & ~(1 << ((address + 1) % ref.BITS))
        writes.append((address, value, care))

    # address order puts pairs that differ in every bit back to back, entry 7 last
    order = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 8, 7]
    cycles = [ref.Pins(sleep=1, label="launch flops cleared")]
    cycles += [ref.Pins(sleep=1, label="power-up in sleep")] * 2
    cycles.append(ref.Pins(label="wake E0"))
    cycles.append(ref.Pins(key=0xFFFF, mask=0xFFFF, label="wake E1, refused search",
                           se=1))
    for address in order:
        _, value, care = writes[address]
        cycles.append(ref.Pins(we=1, waddr=address, wvalue=value, wcare=care,
                               key=value, label=f"write entry {address}"))
    cycles.append(ref.Pins(se=1, key=base, waddr=0xA, wcare=0x5A5A,
                           label="one-bit mismatch at every column"))
    cycles.append(ref.Pins(se=1, key=base ^ ref.FULL, label="complement, all mismatch"))
    for column in range(ref.BITS // 2):
        key = base ^ (1 << column) ^ (1 << (column + 8))
        cycles.append(ref.Pins(se=1, key=key,
                               label=f"opposite polarity at columns {column} and {column + 8}"))
    cycles.append(ref.Pins(se=1, key=base ^ ref.FULL, mask=ref.FULL,
                           label="all masked, all match"))
    cycles.append(ref.Pins(se=1, key=base, mask=0x00FF, label="low byte masked"))
    cycles.append(ref.Pins(se=1, key=base, mask=0xFF00, label="high byte masked"))
    cycles.append(ref.Pins(se=1, key=base, mask=0x0F0F, label="alternate nibbles masked"))
    cycles.append(ref.Pins(se=1, we=1, waddr=3, wvalue=base ^ 0x0408,
                           wcare=ref.FULL & ~0x0010, key=0x1234,
                           label="write entry 3 with search, search refused"))
    cycles.append(ref.Pins(key=0xEDCB, mask=0x1111, wvalue=0x0F0F, wcare=0xF0F0, waddr=0xC,
                           label="idle with changed pins"))
    cycles.append(ref.Pins(se=1, key=base ^ 0x0400, label="search after the new entry 3"))
    cycles.append(ref.Pins(se=1, key=base ^ 0x0001, label="search, then sleep"))
    cycles.append(ref.Pins(sleep=1, key=0x5555, label="sleep sampled"))
    cycles.append(ref.Pins(sleep=1, label="asleep"))
    cycles.append(ref.Pins(label="wake E0"))
    cycles.append(ref.Pins(label="wake E1"))
    cycles.append(ref.Pins(se=1, key=base ^ 0x0002, label="search after sleep and wake"))
    cycles.append(ref.Pins(we=1, waddr=5, wvalue=0xFFFF, wcare=0x00FF, key=0xAAAA,
                           label="write entry 5, then sleep"))
    cycles.append(ref.Pins(sleep=1, label="sleep sampled"))
    cycles.append(ref.Pins(sleep=1, label="asleep"))
    cycles.append(ref.Pins(label="wake E0"))
    cycles.append(ref.Pins(label="wake E1"))
    cycles.append(ref.Pins(se=1, key=0x00FF, mask=0xFF00, label="search entry 5 after wake"))
    cycles.append(ref.Pins(label="idle"))
    return cycles


def first_change(name, pins, k, levels):
    """Measures of the first pin or latch output that changes after E_k."""
    return [f"meas tran {name} when v({pin})=0.5*{{vdd}} cross=1 from={edge(k) + 0.02:.3f}n"
            for pin in pins]


def changed_bits(cycles, k, bus, width):
    before, after = getattr(cycles[k], bus), getattr(cycles[k + 1], bus)
    return [index for index in range(width) if ((before ^ after) >> index) & 1]


def earliest(target, names):
    out = [f"let {target} = {names[0]}"]
    for name in names[1:]:
        out.append(f"let {target} = ({name} lt {target}) ? {name} : {target}")
    return out


def function_measures(cycles):
    """Restore time, the gap of the drive windows and the input hold margin."""
    labels = [pins.label for pins in cycles]
    out, saved = [], set()
    mismatch = labels.index("complement, all mismatch")
    out.append("* restore of a fully discharged line after its latch resolved")
    out.append("let mlgap = v(xdut.ml0) - v(xdut.vvdd)")
    out.append(f"meas tran resolved when v(xdut.xsense0.done0)=0.5*{{vdd}} rise=1 "
               f"from={edge(mismatch) + PERIOD / 2:.3f}n")
    out.append("meas tran restored when mlgap=-0.05 rise=1 from=$&resolved")
    out.append("let restore_ns = (restored - resolved) * 1e9")
    saved |= {"xdut.ml0", "xdut.vvdd", "xdut.xsense0.done0"}

    out.append("* drive windows against the first change at the decoder and encoder inputs")
    write = labels.index("write entry 0")
    latched = []
    for bus, width in (("waddr", 4), ("wvalue", ref.BITS), ("wcare", ref.BITS)):
        latched += [f"xdut.{bus}_l{index}" for index in changed_bits(cycles, write, bus, width)]
    out.append(f"meas tran wl_closed when v(xdut.wl0)=0.2 fall=1 from={edge(write):.3f}n")
    names = [f"wchange{index}" for index in range(len(latched))]
    for name, node in zip(names, latched):
        out.append(f"meas tran {name} when v({node})=0.5*{{vdd}} cross=1 "
                   f"from={edge(write) + 0.3:.3f}n")
    out += earliest("wfirst", names)
    saved |= {"xdut.wl0", *latched}

    search = labels.index("one-bit mismatch at every column")
    key = cycles[search].key
    lines = [f"xdut.sl{c}" if (key >> c) & 1 else f"xdut.slb{c}" for c in (0, 15)]
    keys = [f"xdut.key_l{index}" for index in changed_bits(cycles, search, "key", ref.BITS)[:4]]
    for index, node in enumerate(lines):
        out.append(f"meas tran sl_low{index} when v({node})=0.2 fall=1 from={edge(search):.3f}n")
    out.append("let sl_low = (sl_low0 gt sl_low1) ? sl_low0 : sl_low1")
    names = [f"kchange{index}" for index in range(len(keys))]
    for name, node in zip(names, keys):
        out.append(f"meas tran {name} when v({node})=0.5*{{vdd}} cross=1 "
                   f"from={edge(search) + 0.3:.3f}n")
    out += earliest("kfirst", names)
    out.append("let gap_write = wfirst - wl_closed")
    out.append("let gap_search = kfirst - sl_low")
    out.append("let r2_gap_ps = ((gap_write lt gap_search) ? gap_write : gap_search) * 1e12")
    saved |= {*lines, *keys}

    out.append("* hold: the latches close before the launched pins move")
    margins = []
    for k in (write, search, search + 1):
        pins = []
        for bus, width in (("key", ref.BITS), ("waddr", 4), ("wvalue", ref.BITS)):
            pins += [f"{bus}{index}" for index in changed_bits(cycles, k, bus, width)[:2]]
        out.append(f"meas tran closed{k} when v(xdut.len)=0.5*{{vdd}} fall=1 "
                   f"from={edge(k) - 0.2:.3f}n")
        names = [f"launch{k}_{index}" for index in range(len(pins))]
        for name, pin in zip(names, pins):
            out.append(f"meas tran {name} when v({pin})=0.5*{{vdd}} cross=1 "
                       f"from={edge(k):.3f}n")
        out += earliest(f"launch{k}", names)
        out.append(f"let hold{k} = launch{k} - closed{k}")
        margins.append(f"hold{k}")
        saved |= set(pins)
    out += earliest("hold", margins)
    out.append("let hold_ps = hold * 1e12")
    saved.add("xdut.len")
    for name in ("restore_ns", "r2_gap_ps", "hold_ps"):
        out.append(f"set {name} = \"$&{name}\"")
    return out, sorted(saved)


def function_bench():
    cycles = function_sequence()
    outcomes = ref.run(cycles)
    stop = edge(len(cycles) - 1) + PERIOD
    measures, probes = function_measures(cycles)
    out = harness("Demkey function bench, whole transistor macro", cycles)
    out.append("* power-up contents: every entry the complement of what is written to it")
    written = {pins.waddr: pins.wvalue for pins in cycles if pins.we and not pins.sleep}
    out += pattern_ic([(~written[address] & ref.FULL, ref.FULL) for address in range(ref.WORDS)])
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")
    out.append(".control")
    saved = " ".join(f"v(match{index})" for index in range(ref.WORDS))
    out.append(f"save v(vdd) v(ready) {saved}")
    out.append("save " + " ".join(f"v({node})" for node in probes))
    out.append("run")
    out += measures
    out.append(f"linearize v(vdd) v(ready) {saved}")
    out += check_block(cycles, outcomes, "function", from_cycle=3)
    out.append("echo \"errors = $&errs\"")
    out.append("echo \"checked_bits = $&bits\"")
    out.append("echo \"restore_ns = $restore_ns\"")
    out.append("echo \"r2_gap_ps = $r2_gap_ps\"")
    out.append("echo \"hold_margin_ps = $hold_ps\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Benches with the pattern set by initial condition
# -----------------------------------------------------------------------------

BASE = 0xC3A5


def stored_pattern():
    entries = []
    for address in range(ref.WORDS):
        value = BASE ^ (1 << address)
        care = ref.FULL & ~(1 << ((address + 1) % ref.BITS))
        entries.append((value & care, care))
    return entries


def pattern_ic(entries):
    """Storage nodes of every cell; D0 = care & ~value, D1 = care & value."""
    lines = []
    for row, (value, care) in enumerate(entries):
        for column in range(ref.BITS):
            cared = (care >> column) & 1
            bit = (value >> column) & 1
            d0, d1 = cared and not bit, cared and bit
            cell = f"xdut.xarray.xrow{row}.xcell{column}"
            lines.append(f".ic v({cell}.d0)={'{vdd}' if d0 else 0} "
                         f"v({cell}.d0b)={0 if d0 else '{vdd}'} "
                         f"v({cell}.d1)={'{vdd}' if d1 else 0} "
                         f"v({cell}.d1b)={0 if d1 else '{vdd}'}")
    return lines


def settle_lines(name, nodes, outcome_match, k, final_edge_at):
    """Time at which each match output last crossed into its final rail band."""
    out = []
    for word in nodes:
        expected = (outcome_match >> word) & 1
        direction = "rise" if expected else "fall"
        level = "0.9*{vdd}" if expected else "0.1*{vdd}"
        out.append(f"meas tran {name}_{word} when v(match{word})={level} {direction}=last "
                   f"from={edge(k):.3f}n to={final_edge_at:.3f}n")
    return out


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
    benches = {"function": function_bench, "latency": latency_bench, "wake": wake_bench,
               "energy": energy_bench, "sleep": sleep_bench, "margin": margin_bench}
    for name, build in benches.items():
        (root / "benches" / f"{name}.sp").write_text(build())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
