#!/usr/bin/env python3
# =============================================================================
# gen_function.py    Demkey whole-macro function bench
# =============================================================================
"""Writes benches/function.sp. The stimulus and the expected vectors come from
tools/tcam_reference.py. Run it from the project root.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from bench_harness import (  # noqa: E402
    CONTROL_PINS, INPUT_BUSES, MAX_STEP, PERIOD, STEP, check_block, edge, harness,
    pattern_ic, pin_bits)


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
    flopped = list(pin_bits(cycles[0]).keys())
    out = harness("Demkey function bench, whole transistor macro", cycles, flopped=flopped)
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


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "benches").mkdir(exist_ok=True)
    (root / "benches" / "function.sp").write_text(function_bench())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
