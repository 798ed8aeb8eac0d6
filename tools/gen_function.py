#!/usr/bin/env python3
# =============================================================================
# gen_function.py    Demkey whole-macro function bench
# =============================================================================
"""Writes benches/function.sp, benches/sequence.sp and benches/decode.sp from
the project root. The stimulus and the expected vectors come from
tools/tcam_reference.py.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from bench_harness import (  # noqa: E402
    BASE, CHECK_AT, MAX_STEP, PERIOD, STEP, asleep_ic, bench_sources, checked_run, drained_ic,
    edge, generated, harness, pattern_ic, with_start)
from gen_benches import Measures, droop_measures, largest  # noqa: E402
from gen_write import (BUSES as WRITE_BUSES, CONTROLS, ROW, awake_start, fold,  # noqa: E402
                       pin_levels, pin_sources, ready_load, save_lines, slice_includes,
                       slice_pins)

LOW, HIGH = 0x00FF, 0xFF00
COMPLEMENT = ~BASE & ref.FULL

# Entries written through the port, each address followed by its complement,
# so that every address bit is written at both values. The other entries are
# stored at the start, to keep the run inside its time budget.
WRITE_ORDER = (0, 15, 1, 14, 2, 13, 3, 12)


# -----------------------------------------------------------------------------
# Pattern and sequence
# -----------------------------------------------------------------------------

def written_pattern():
    """Entries 0-7 sit one bit from BASE in each byte, entries 8-15 one bit from
    its complement, so four half-masked searches give a one-bit mismatch of
    both key polarities at every column. Each entry holds one don't-care."""
    entries = []
    for address in range(ref.WORDS):
        if address < 8:
            value = BASE ^ (1 << address) ^ (1 << (address + 8))
            loose = (address + 4) % 8
        else:
            value = COMPLEMENT ^ (1 << (address - 8)) ^ (1 << address)
            loose = 8 + (address - 4) % 8
        entries.append((value, ref.FULL & ~(1 << loose)))
    return entries


def rewrite(old_value, old_care, key, mask, column):
    """A new word that matches key on the unmasked columns with a don't-care at
    column, where the old word cared and differed from key, and the complement
    of the old word on the masked columns."""
    if not ((old_care >> column) & 1 and ((old_value ^ key) >> column) & 1):
        raise ValueError(f"column {column} would not show the written don't-care")
    value = (key & ~mask | ~old_value & mask) & ref.FULL
    # the data pin at that column disagrees with key too, so a written care bit would show
    return value ^ (1 << column), ref.FULL & ~(1 << column)


def wake_cycles():
    return [ref.Pins(sleep=1, label="in sleep"),
            ref.Pins(label="wake E0"),
            ref.Pins(se=1, mask=ref.FULL, label="wake E1, search refused")]


def pattern_searches():
    return [
        ref.Pins(se=1, key=BASE, mask=HIGH, waddr=0xA, wcare=0x5A5A, wvalue=0xA5A5,
                 label="one-bit mismatch, low byte, key polarity"),
        ref.Pins(se=1, key=COMPLEMENT, mask=HIGH, label="complement, low byte"),
        ref.Pins(se=1, key=BASE, mask=LOW, label="one-bit mismatch, high byte, key polarity"),
        ref.Pins(se=1, key=COMPLEMENT, mask=LOW, label="complement, high byte"),
        ref.Pins(se=1, key=0x5A5A, mask=ref.FULL, label="all masked, all match"),
        ref.Pins(se=1, key=BASE, mask=0x0F0F, label="alternate nibbles masked"),
    ]


def function_sequence():
    """Wake, the port writes of the pattern and the searches over it."""
    pattern = written_pattern()
    cycles = wake_cycles()
    for address in WRITE_ORDER:
        value, care = pattern[address]
        cycles.append(ref.Pins(we=1, waddr=address, wvalue=value, wcare=care,
                               key=value, label=f"write entry {address}"))
    return cycles + pattern_searches()


def function_contents():
    """Entries stored at the start: the complement of each written word, and
    the pattern itself where the port does not write it."""
    pattern = written_pattern()
    return [(~pattern[address][0] & ref.FULL, ref.FULL) if address in WRITE_ORDER
            else pattern[address] for address in range(ref.WORDS)]


def control_sequence():
    """Admission, writes between searches, sleep and a one-cycle sleep pulse,
    on the whole pattern stored at the start."""
    pattern = written_pattern()
    cycles = wake_cycles() + [pattern_searches()[0]]

    # entries 3 and 12 both match the search after them through a written don't-care
    old3, old12, old9 = pattern[3], pattern[12], pattern[9]
    key_new = ~old3[0] & ref.FULL
    new3 = rewrite(*old3, key_new, HIGH, 1)
    new12 = rewrite(*old12, key_new, HIGH, 4)
    new9 = rewrite(*old9, ~old9[0] & ref.FULL, 0, 6)
    cycles += [
        ref.Pins(we=1, waddr=3, wvalue=new3[0], wcare=new3[1], key=0x0FF0,
                 label="write entry 3 after a search"),
        ref.Pins(se=1, we=1, waddr=12, wvalue=new12[0], wcare=new12[1], key=0x1234,
                 mask=ref.FULL, label="write entry 12 with search, search refused"),
        ref.Pins(key=0xEDCB, mask=0x1111, wvalue=0x0F0F, wcare=0xF0F0, waddr=0x5,
                 label="idle with changed pins"),
        ref.Pins(se=1, key=key_new, mask=HIGH, label="search the new entries, then sleep"),
        ref.Pins(sleep=1, key=0x5555, waddr=0xF, label="sleep sampled"),
        ref.Pins(sleep=1, key=0xAAAA, label="asleep"),
        ref.Pins(label="wake E0"),
        ref.Pins(se=1, mask=ref.FULL, label="wake E1, search refused"),
        ref.Pins(we=1, waddr=9, wvalue=new9[0], wcare=new9[1], key=0x3C3C,
                 label="write entry 9, then sleep"),
        ref.Pins(sleep=1, label="one-cycle sleep pulse"),
        ref.Pins(label="wake E0"),
        ref.Pins(se=1, mask=ref.FULL, label="wake E1, search refused"),
        ref.Pins(se=1, key=~old9[0] & ref.FULL, label="search entry 9 after wake"),
        ref.Pins(key=0x6996, mask=0x00F0, waddr=0x6, label="idle after a search"),
    ]
    return cycles


def check_polarities(cycles, contents):
    """Raises unless some admitted search mismatches an entry in exactly one
    column, for every column and both key values at it."""
    model, previous_sleep, seen = ref.TcamReference(), 1, set()
    model.load(contents)
    for pins in cycles:
        values, cares = list(model.value), list(model.care)
        searched = model.step(pins, previous_sleep).searched
        previous_sleep = pins.sleep
        if not searched:
            continue
        for value, care in zip(values, cares):
            differ = (value ^ pins.key) & care & ~pins.mask & ref.FULL
            if differ and not differ & (differ - 1):
                column = differ.bit_length() - 1
                seen.add((column, (pins.key >> column) & 1))
    missing = {(column, bit) for column in range(ref.BITS) for bit in (0, 1)} - seen
    if missing:
        raise ValueError(f"no one-bit mismatch at (column, key bit) {sorted(missing)}")


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def changed(cycles, k, bus, width):
    before, after = getattr(cycles[k], bus), getattr(cycles[k + 1], bus)
    return [index for index in range(width) if ((before ^ after) >> index) & 1]


def earliest(target, names, latest=False):
    test = "gt" if latest else "lt"
    out = [f"let {target} = {names[0]}"]
    for name in names[1:]:
        out.append(f"let {target} = ({name} {test} {target}) ? {name} : {target}")
    return out


def crossing(name, node, k, direction="cross", before=1.0, after=2.0):
    return (f"meas tran {name} when v({node})=half {direction}=1 "
            f"from={edge(k) - before:.3f}n to={edge(k) + after:.3f}n")


def restore_measure(labels):
    k = labels.index("complement, low byte")
    return [
        "* restore of a fully discharged line after its latch resolved",
        "let mlgap = v(xdut.ml0) - v(xdut.vvdd)",
        f"meas tran resolved when v(xdut.xsense0.done0)=half rise=1 "
        f"from={edge(k) + PERIOD / 2:.3f}n to={edge(k + 1):.3f}n",
        "meas tran ml_sensed find v(xdut.ml0) at=$&resolved",
        f"meas tran restored when mlgap=-0.05 rise=1 from=$&resolved to={edge(k + 1):.3f}n",
        "if ml_sensed gt 0.1 * v(vdd)[1]",
        "  echo \"function: ml0 was not discharged when its latch resolved\"",
        "  let void = no_such_vector",
        "end",
        "let restore_ns = (restored - resolved) * 1e9",
    ], {"xdut.ml0", "xdut.vvdd", "xdut.xsense0.done0"}


def first_latched(cycles, k, buses):
    """The first change at the latched copies of the buses that move after E_k
    (six bits of each at the most), against the window that closed before it."""
    latched = []
    for bus, width in buses:
        latched += [f"xdut.{bus}_l{index}" for index in changed(cycles, k, bus, width)[:6]]
    names = [f"moved{k}_{index}" for index in range(len(latched))]
    # At the slow corner the latches of a write cycle open late in the low
    # phase and stay open until len falls about 0.4 ns after the next edge, so
    # an operand can land just after an edge. The window therefore runs from
    # 0.5 ns after edge k, once the latches have closed, to 1 ns past the next.
    out = [crossing(name, node, k, before=-0.5, after=PERIOD + 1.0) for name, node in zip(names, latched)]
    out += earliest(f"moved{k}", names)
    out.append(f"let gap{k} = moved{k} - shut{k}")
    return out, latched


def gap_measure(cycles):
    """Drive windows against the first latched change after them, for two
    writes and two searches followed by different pins."""
    labels = [pins.label for pins in cycles]
    out, nodes, gaps = ["* drive windows against the first change at the decoder and encoder inputs"], set(), []
    writes = [labels.index(label) for label in ("write entry 0", "write entry 12 with search, search refused")
              if label in labels]
    searches = [labels.index(label) for label in ("one-bit mismatch, low byte, key polarity",
                                                  "one-bit mismatch, high byte, key polarity")
                if label in labels]
    for k in writes:
        line = f"xdut.wl{cycles[k].waddr}"
        out.append(f"meas tran shut{k} when v({line})=0.2 fall=1 "
                   f"from={edge(k):.3f}n to={edge(k + 1):.3f}n")
        moved, latched = first_latched(cycles, k, (("waddr", 4), ("wvalue", ref.BITS),
                                                   ("wcare", ref.BITS)))
        out += moved
        gaps.append(f"gap{k}")
        nodes |= {line, *latched}
    for k in searches:
        pins = cycles[k]
        columns = [c for c in range(ref.BITS) if not (pins.mask >> c) & 1]
        lines = [f"xdut.sl{c}" if (pins.key >> c) & 1 else f"xdut.slb{c}"
                 for c in (columns[0], columns[-1])]
        for index, line in enumerate(lines):
            out.append(f"meas tran shut{k}_{index} when v({line})=0.2 fall=1 "
                       f"from={edge(k):.3f}n to={edge(k + 1):.3f}n")
        out += earliest(f"shut{k}", [f"shut{k}_{index}" for index in range(len(lines))],
                        latest=True)
        moved, latched = first_latched(cycles, k, (("key", ref.BITS), ("mask", ref.BITS)))
        out += moved
        gaps.append(f"gap{k}")
        nodes |= {*lines, *latched}
    out += earliest("gap", gaps)
    out.append("let r2_gap_ps = gap * 1e12")
    return out, nodes


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_cycles(cycles, outcomes):
    """Every match bit and ready at E + 4.5 ns, and every crossing of a match
    bit through half supply within each cycle, on the linearized grid."""
    last = int(round((edge(len(cycles) - 1) + CHECK_AT) / STEP))
    out = ["* the grid must reach the last check, or the run is void",
           f"if length(time) le {last}",
           "  echo \"function: transient ended before the last check\"",
           "  let void = no_such_vector",
           "end",
           "let half = 0.5 * v(vdd)[1]",
           "let errs = 0",
           "let bits = 0",
           "let points = length(time)",
           ""]
    out.append("* crossings between grid points")
    for word in range(ref.WORDS):
        out.append(f"let above{word} = v(match{word}) gt half")
        out.append(f"let flips{word} = abs(above{word}[1,points-1] - above{word}[0,points-2])")

    previous = 0
    for k, (pins, outcome) in enumerate(zip(cycles, outcomes)):
        sample = int(round((edge(k) + CHECK_AT) / STEP))
        first = 0 if k == 0 else int(round(edge(k) / STEP))
        stop = "points-2" if k == len(cycles) - 1 else str(int(round(edge(k + 1) / STEP)) - 1)
        out.append("")
        out.append(f"* cycle {k}, {pins.label}")
        out.append(f"if (v(ready)[{sample}] gt half) ne {outcome.ready}")
        out.append(f"  echo \"miss: cycle {k} ({pins.label}), ready not {outcome.ready} "
                   f"at E{k} + {CHECK_AT} ns\"")
        out.append("  let errs = errs + 1")
        out.append("end")
        out.append(f"let span = {stop} - {first} + 1")
        for word in range(ref.WORDS):
            expected = (outcome.match >> word) & 1
            moves = expected ^ ((previous >> word) & 1)
            out.append(f"if (v(match{word})[{sample}] gt half) ne {expected}")
            out.append(f"  echo \"miss: cycle {k} ({pins.label}), match{word} not {expected} "
                       f"at E{k} + {CHECK_AT} ns\"")
            out.append("  let errs = errs + 1")
            out.append("end")
            out.append(f"let extra = floor(mean(flips{word}[{first},{stop}]) * span + 0.5) - {moves}")
            out.append("if extra gt 0")
            out.append(f"  echo \"miss: cycle {k} ({pins.label}), match{word} glitched, "
                       f"$&extra crossings more than {moves}\"")
            out.append("  let errs = errs + extra")
            out.append("end")
        out.append(f"let bits = bits + {ref.WORDS}")
        previous = outcome.match
    return out


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def start_state(contents):
    """Stored state for uic: pattern, controller asleep, VVDD drained."""
    out = ["* start from the stored state, so that no operating point is solved"]
    out += drained_ic()
    out.append("* power-up contents")
    out += pattern_ic(contents)
    return out


def droop_measure(outcomes):
    """Largest VDD - VVDD over each admitted search cycle, edge to edge."""
    windows = [(edge(k), edge(k) + PERIOD) for k, outcome in enumerate(outcomes)
               if outcome.searched]
    measures = Measures("function")
    out, names = droop_measures(measures, windows)
    return out + measures.check() + largest("droop_worst", names) + \
        ["let droop_mv = droop_worst * 1e3"]


def bench(title, cycles, contents):
    outcomes = ref.run(cycles, contents)
    labels = [pins.label for pins in cycles]
    stop = edge(len(cycles) - 1) + PERIOD

    measures, probes = [], set()
    figures = ["r2_gap_ps"]
    if "complement, low byte" in labels:
        restore, probes = restore_measure(labels)
        measures += restore + [""]
        figures.insert(0, "restore_ns")
    gaps, gap_nodes = gap_measure(cycles)
    measures += gaps + [""]
    measures += droop_measure(outcomes) + [""]
    figures.append("droop_mv")
    probes = sorted(probes | gap_nodes | {"xdut.vvdd"})

    out = harness(title, cycles, nodeset=False)
    out.insert(1, "* Generated by tools/gen_function.py; edit the generator, not this file.")
    out = with_start(out, asleep_ic())
    out += start_state(contents)
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n uic")
    out.append("")

    outputs = " ".join(f"v(match{index})" for index in range(ref.WORDS))
    out.append(".control")
    out.append(f"save v(vdd) v(ready) {outputs}")
    for start in range(0, len(probes), 8):
        out.append("save " + " ".join(f"v({node})" for node in probes[start:start + 8]))
    out += checked_run(stop)
    out.append("let half = 0.5 * v(vdd)[1]")
    out.append("")
    out += measures
    for name in figures:
        out.append(f"set {name} = \"$&{name}\"")
    out.append("")
    out.append(f"linearize v(vdd) v(ready) {outputs}")
    out += check_cycles(cycles, outcomes)
    out.append("")
    out.append("echo \"errors = $&errs\"")
    out.append("echo \"checked_bits = $&bits\"")
    for name in figures:
        out.append(f"echo \"{name} = ${name}\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def function_bench():
    cycles, contents = function_sequence(), function_contents()
    check_polarities(cycles, contents)
    return bench("Demkey function bench, whole transistor macro", cycles, contents)


def sequence_bench():
    return bench("Demkey sequence bench, whole transistor macro", control_sequence(), written_pattern())


# -----------------------------------------------------------------------------
# Decode bench
# -----------------------------------------------------------------------------

DECODE_CLOSED = 0.2       # V, a word line that must stay shut stays below this
DECODE_LEAD = 0.25        # ns, cells are read this long before the next edge


def macro_writes():
    """Addresses that the two whole-macro benches write through the port."""
    return sorted({pins.waddr for pins in function_sequence() + control_sequence() if pins.we})


def decode_sequence():
    """A write to every address that no whole-macro bench writes, and one to
    the full row of the write slice among them."""
    missing = [address for address in range(ref.WORDS) if address not in macro_writes()]
    addresses = [address for address in missing if address != ROW]
    addresses.insert(len(addresses) // 2, ROW)
    value = BASE
    cycles = [ref.Pins(waddr=addresses[0], wvalue=value, wcare=ref.FULL, label="idle, awake and ready")]
    for address in addresses:
        value = BASE if address == ROW else value ^ ref.FULL
        cycles.append(ref.Pins(we=1, waddr=address, wvalue=value, wcare=ref.FULL,
                               label=f"write entry {address}"))
    cycles.append(ref.Pins(waddr=addresses[-1], wvalue=value, wcare=ref.FULL, label="idle"))
    return cycles


def decode_bench():
    cycles = decode_sequence()
    stop = edge(len(cycles) - 1)
    cell = "xdut.xrow.xcell{}.{}".format
    out = slice_includes("Demkey decode bench, write slice with one full row", "tools/gen_function.py")
    out += bench_sources(vref=False, flops=False)
    out += pin_sources(pin_levels(cycles))
    out += ready_load()
    out += awake_start()
    out.append(f"* row {ROW} starts as the complement of what its write stores")
    for column in range(ref.BITS):
        bit = (BASE >> column) & 1
        out.append(f".ic v({cell(column, 'd0')})={0 if not bit else '{vdd}'} "
                   f"v({cell(column, 'd0b')})={'{vdd}' if not bit else 0} "
                   f"v({cell(column, 'd1')})={0 if bit else '{vdd}'} "
                   f"v({cell(column, 'd1b')})={'{vdd}' if bit else 0}")
    out.append("")
    out.append("* write slice")
    out += fold(["xdut"] + slice_pins()[:-1] + ["0", "demkey_writeslice"], width=98)
    out.append("")
    out.append(f".tran {STEP}n {stop:.3f}n 0 {MAX_STEP}n")
    out.append("")

    lines = [f"xdut.wl{row}" for row in range(ref.WORDS)]
    nodes = [cell(column, node) for column in range(ref.BITS) for node in ("d0", "d1")]
    out.append(".control")
    out.append("save v(vdd)")
    out += save_lines(lines, 8) + save_lines(nodes, 8)
    out += checked_run(stop)
    out.append("let half = 0.5 * v(vdd)[1]")
    out.append("let errs = 0")
    out.append("let writes = 0")
    stored = BASE ^ ref.FULL
    for k, pins in enumerate(cycles):
        if not pins.we:
            continue
        out.append("")
        out.append(f"* {pins.label} at E{k}: its word line alone opens")
        for row in range(ref.WORDS):
            name = f"wl{k}_{row}"
            out.append(f"meas tran {name} max v(xdut.wl{row}) from={edge(k):.3f}n to={edge(k + 1):.3f}n")
            if row == pins.waddr:
                out.append(f"if {name} lt half")
                out.append(f"  echo \"miss: {pins.label}, wl{row} did not open\"")
            else:
                out.append(f"if {name} gt {DECODE_CLOSED}")
                out.append(f"  echo \"miss: {pins.label}, wl{row} rose to $&{name} V\"")
            out.append("  let errs = errs + 1")
            out.append("end")
        if pins.waddr == ROW:
            stored = pins.wvalue
        at = edge(k + 1) - DECODE_LEAD
        out.append(f"* row {ROW} holds {stored:04X}")
        for column in range(ref.BITS):
            bit = (stored >> column) & 1
            for node, level in (("d0", 1 - bit), ("d1", bit)):
                name = f"c{k}_{column}{node}"
                out.append(f"meas tran {name} find v({cell(column, node)}) at={at:.3f}n")
                out.append(f"if ({name} gt half) ne {level}")
                out.append(f"  echo \"miss: {pins.label}, row {ROW} column {column} {node} wrong\"")
                out.append("  let errs = errs + 1")
                out.append("end")
        out.append("let writes = writes + 1")
    out.append("")
    out.append("echo \"errors = $&errs\"")
    out.append("echo \"checked_writes = $&writes\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "benches").mkdir(exist_ok=True)
    for name, build in (("function", function_bench), ("sequence", sequence_bench),
                        ("decode", decode_bench)):
        (root / "benches" / f"{name}.sp").write_text(generated(build(), "tools/gen_function.py"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
