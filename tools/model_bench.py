#!/usr/bin/env python3
# =============================================================================
# model_bench.py     Block runs, timed model and transistor reference
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402
from bench_harness import (MAX_STEP, RETRY_RELTOL, STEP, awake_macro_start, harness,  # noqa: E402
                           stored_pattern)
from gen_benches import LATENCY_KEYS, run_awake  # noqa: E402
from gen_top import WIRE_FF_PER_UM, wires  # noqa: E402
from model_measure import (MeasureError, charge, crossing, delay, error_pct, sense_time,  # noqa: E402
                           last_crossing, printed_figures, read_waveforms, signal, value_at,
                           worst_error_pct)

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CONTROLLER = ROOT / "build" / "controller" / "demkey_controller.spice"
ICARUS_CELLS = ROOT / "build" / "icarus" / "sg13g2_stdcell.v"
LATENCY_DECK = ROOT / "benches" / "latency.sp"

PERIOD = 5.0e-9
RISE = [1.0e-9 + k * PERIOD for k in range(5)]          # clock source, 50 % points
EDGE = 0.1e-9
PIN_DELAY = 0.2e-9
PIN_EDGE = 0.08e-9
SIM_SECONDS = 900


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------

def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def falls():
    """Falling edges of the bench clock: one before E0, then one in each cycle."""
    return [RISE[0] - 0.5e-9] + [rise + PERIOD / 2 for rise in RISE[:-1]]


def clock_source():
    """Bench clock from high, with its rising 50 % points at the RISE times."""
    points = [(0.0, 1)]
    for fall, rise in zip(falls(), RISE):
        points += [(fall - EDGE / 2, 1), (fall + EDGE / 2, 0),
                   (rise - EDGE / 2, 0), (rise + EDGE / 2, 1)]
    text = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in points)
    return [f"vclk ck_src 0 pwl({text})",
            "rclk ck_src ck_in 1k",
            "xclkpin clk ck_in vddb 0 sg13g2_buf_8"]


def pin_source(name, levels, node=None):
    """levels[k] is the pin value after clock source edge k, launched PIN_DELAY later."""
    node = node or name
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = RISE[k - 1] + PIN_DELAY
            points += [(at, levels[k - 1]), (at + PIN_EDGE, levels[k])]
    text = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in points)
    return [f"vp_{name} p_{name} 0 pwl({text})", f"rp_{name} p_{name} {node} 1k"]


def latched_source(name, levels):
    """levels[k] is the value searched at edge k, as the input latch hands it on
    in the low phase before that edge."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = falls()[k] + 0.5e-9
            points += [(at, levels[k - 1]), (at + PIN_EDGE, levels[k])]
    text = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in points)
    return [f"vp_{name} p_{name} 0 pwl({text})", f"rp_{name} p_{name} {name} 1k"]


def device(name, kind, drain, gate, source, width, length=0.13):
    bulk = "0" if kind == "nmos" else source
    area = width * 0.34
    perimeter = 2 * width + 0.68
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:.2f}u l={length:.2f}u "
            f"ng=1 ad={area:.3f}p as={area:.3f}p pd={perimeter:.2f}u ps={perimeter:.2f}u")


def gate_load(prefix, net, supply, nmos, pmos, count, wire):
    """count copies of an input of nmos and pmos gate width, and wire in fF."""
    out = []
    for index in range(count):
        if nmos:
            out.append(device(f"x{prefix}n{index}", "nmos", "0", net, "0", nmos))
        if pmos:
            out.append(device(f"x{prefix}p{index}", "pmos", supply, net, supply, pmos))
    if wire:
        out.append(f"cwire_{prefix} {net} 0 {wire}f")
    return out


def search_column(prefix, sl, slb, rows):
    """Compare stacks of the rows that are not simulated, as search-line load."""
    return [f"x{prefix}{row} {sl} {slb} ml{prefix}{row} 0 tcam_loadcell" for row in range(rows)] + \
           [f"c{prefix}{row} ml{prefix}{row} 0 12.8f" for row in range(rows)]


def stored_row(row, ml, word, sl0, slb0, supply="vdd"):
    """One entry of 16 cells; column 0 has its own search lines, the others are idle."""
    out = []
    for column in range(16):
        sl = sl0 if column == 0 else "0"
        slb = slb0 if column == 0 else "0"
        out.append(f"xr{row}c{column} {ml} {sl} {slb} 0 0 0 0 0 {supply} 0 tcam_cell")
    for column, bit in enumerate(word):
        d0, d1 = {"0": (1, 0), "1": (0, 1), "x": (0, 0)}[bit]
        cell = f"xr{row}c{column}"
        out.append(f".ic v({cell}.d0)={'{vdd}' if d0 else 0} v({cell}.d0b)={0 if d0 else '{vdd}'} "
                   f"v({cell}.d1)={'{vdd}' if d1 else 0} v({cell}.d1b)={0 if d1 else '{vdd}'}")
    return out


# the macro top's floorplan wire, in fF
WIRE = {net: round(length * WIRE_FF_PER_UM, 2) for net, length, _ in wires()}


def floorplan_wire(nets):
    return [f"cw_{net} {net} 0 {WIRE[net]}f" for net in nets]


SAE_LOAD = dict(nmos=3.30, pmos=0.90)      # sae gates of one sense line
CAPTURE_LOAD = dict(nmos=1.20, pmos=0.90)  # capn inverter of one sense pair
CLAMP_LOAD = dict(nmos=0.80, pmos=1.30)    # output latch and output gate of one line
SP_LOAD = dict(nmos=1.00, pmos=1.00)       # sp gates of one search-line driver
BLEN_LOAD = dict(nmos=2.00, pmos=1.60)     # blen gates of one bitline driver
COLUMNS = 16
OTHER_ROWS = 15


def controller_ic():
    """The controller awake and ready with no search pending, as the latency bench starts it."""
    if not LATENCY_DECK.is_file():
        raise BenchError(f"{LATENCY_DECK}: missing")
    lines = []
    for line in LATENCY_DECK.read_text().splitlines():
        if line.startswith(".ic v(xdut.xctrl") or line.startswith(".ic v(xdut.xhdr"):
            if "xhdr" in line:
                continue
            text = line.replace("xdut.xctrl.", "xctrl.").replace("xdut.", "")
            lines.append(text)
    if len(lines) < 10:
        raise BenchError(f"{LATENCY_DECK}: controller initial conditions not found")
    return lines


def kit_cells(netlist):
    """Kit standard cells that the signoff netlist does not define already."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), flags=re.M | re.I))
    out, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        match = re.match(r"^\.subckt\s+(\S+)", line, flags=re.I)
        if match:
            keep = match.group(1) not in defined
        if keep:
            out.append(line)
        if re.match(r"^\.ends", line, flags=re.I):
            keep = False
    return out


def deck_head(title, env):
    return [title, f".include {env['header']}", f".include {env['netlist']}",
            f".include {env['dir']}/kit_cells.spice",
            f".include {ROOT}/spice/tcam_loadrow.spice", ""]


def deck_tail(stop, signals, name):
    return ["", f".tran 2p {ns(stop)} 0 20p", ".control", "run",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.dat {' '.join(signals)}", "quit", ".endc", ".end"]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def clock_deck(env):
    """Controller and clock driver from the clk pin."""
    out = deck_head("Demkey model bench, clock path", env)
    out = [line for line in out if "tcam_loadrow" not in line]
    out += ["vdd vdd 0 {vdd}", "vvdd vvdd 0 {vdd}", "vbench vddb 0 {vdd}",
            "vvref vref_src 0 {vref}", "rvref vref_src vref 1k", ""]
    out += clock_source()
    # E0 idle, E1 search, E2 search or idle, E3 write
    out += pin_source("se", [0, 1, 0, 0, 0])
    out += pin_source("we", [0, 0, 0, 1, 0])
    out += pin_source("sleep", [0, 0, 0, 0, 0])
    out += ["",
            "xctrl clk se we sleep header_on ready sp wp capture clamp awake vdd 0 demkey_controller",
            "xclkdrv clk awake sp wp sae len blen vvdd 0 clock_driver"]
    out += controller_ic()
    out += [".ic v(vdd)={vdd} v(vvdd)={vdd} v(vddb)={vdd} v(clk)={vdd} v(ck_in)={vdd}", ""]

    # loads of the controller and clock driver outputs
    out += gate_load("hdr", "header_on", "vdd", 0.15, 0.30, 1, 2)
    out += ["xlready lo_ready ready vddb 0 sg13g2_inv_1", "clready ready 0 10f"]
    out += gate_load("wp", "wp", "vvdd", 0.0, 0.0, 0, WIRE["wp"])
    out += [f"xwpl{k} wpl{k} wp vvdd vvdd vvdd 0 sg13g2_nand3_1" for k in range(4)]
    out += gate_load("blen", "blen", "vvdd", BLEN_LOAD["nmos"], BLEN_LOAD["pmos"], COLUMNS, WIRE["blen"])
    out += gate_load("clamp", "clamp", "vdd", CLAMP_LOAD["nmos"], CLAMP_LOAD["pmos"], 16, WIRE["clamp"])
    out += gate_load("wlclamp", "clamp", "vdd", 0.30, 0.0, 16, 0)
    out += gate_load("cap", "capture", "vvdd", CAPTURE_LOAD["nmos"], CAPTURE_LOAD["pmos"],
                     8, WIRE["capture"])
    out += gate_load("sae", "sae", "vvdd", SAE_LOAD["nmos"], SAE_LOAD["pmos"],
                     16, WIRE["sae"])
    out += gate_load("sp", "sp", "vvdd", SP_LOAD["nmos"], SP_LOAD["pmos"],
                     16, WIRE["sp"])
    # 68 input latches on len, one of them with a changing input
    out += ["vpd d_src 0 pwl(0 0 4.500n 0 4.580n {vdd})", "rpd d_src d_in 1k",
            "xlatch0 d_in len q_in vvdd 0 input_latch"]
    out += [f"xlatch{k} 0 len q{k} vvdd 0 input_latch" for k in range(1, 68)]
    out += floorplan_wire(["len"])
    signals = ["v(clk)", "v(sp)", "v(sae)", "v(capture)", "v(len)", "v(xctrl.gate_clock)",
               "v(se)", "v(xctrl.search_go)", "v(d_in)", "v(q_in)", "v(wp)", "v(blen)",
               "i(vdd)", "i(vvdd)"]


    return out + deck_tail(RISE[4] + 0.5e-9, signals, "clock")


def searchline_deck(env):
    """Search-line drivers into a full column, sp through kit buffers."""
    out = deck_head("Demkey model bench, search-line drive", env)
    out += ["vvdd vvdd 0 {vdd}", "vbench vddb 0 {vdd}", "vsla vsla 0 {vdd}",
            "vslm vslm 0 {vdd}", ""]
    points = ["0 0"]
    for rise in RISE[1:3]:
        points += [f"{ns(rise + 0.2e-9)} 0", f"{ns(rise + 0.25e-9)} {{vdd}}",
                   f"{ns(rise + 2.7e-9)} {{vdd}}", f"{ns(rise + 2.75e-9)} 0"]
    out += [f"vsp sp_src 0 pwl({' '.join(points)})", "rsp sp_src sp_in 1k",
            "xsp1 sp_b sp_in vddb 0 sg13g2_buf_2", "xsp2 sp sp_b vddb 0 sg13g2_buf_8"]
    out += gate_load("sp", "sp", "vvdd", SP_LOAD["nmos"], SP_LOAD["pmos"], 14, WIRE["sp"])
    # one driver searches a 1 in E1 and a 0 in E2; one is masked
    out += latched_source("keya", [0, 1, 0, 0, 0])
    out += ["vmaska maska 0 0", "vkeym keym 0 0", "vmaskm maskm 0 {vdd}",
            "xsla keya maska sp sla slba vsla 0 searchline_driver",
            "xslm keym maskm sp slm slbm vslm 0 searchline_driver"]
    out += search_column("a", "sla", "slba", 16)
    out += search_column("m", "slm", "slbm", 16)
    out += [f"cw_{line} {line} 0 {WIRE['sl0']}f" for line in ("sla", "slba", "slm", "slbm")]
    signals = ["v(sp)", "v(sla)", "v(slba)", "i(vsla)", "i(vslm)"]
    return out + deck_tail(RISE[3], signals, "searchline")


SENSE_KEYS = LATENCY_KEYS


def compare_rows(entries):
    """The compare stacks of every cell, with the stored-bit devices on the
    rails that the stored pattern gives their gates."""
    out = []
    for row, (value, care) in enumerate(entries):
        for column in range(COLUMNS):
            cared, bit = (care >> column) & 1, (value >> column) & 1
            cell = f"r{row}c{column}"
            for half, stored, line in ((0, cared and not bit, "sl"), (1, cared and bit, "slb")):
                out.append(device(f"x{cell}d{half}", "nmos", f"ml{row}", "vdd" if stored else "0",
                                  f"{cell}m{half}", 0.15))
                out.append(device(f"x{cell}s{half}", "nmos", f"{cell}m{half}", f"{line}{column}",
                                  "0", 0.15))
        out.append(f"cml{row} ml{row} 0 {COLUMNS * 0.8:.1f}f")
    for column in range(COLUMNS):
        rows = len(entries)
        out += [f"csl{column} sl{column} 0 {rows * 0.6:.1f}f",
                f"cslb{column} slb{column} 0 {rows * 0.6:.1f}f"]
    return out


def sense_deck(env):
    """Sense, restore and output of all sixteen lines on a VVDD from the power
    header, loaded as in the macro: clock driver, 68 input latches, sixteen
    search-line columns and eight sense pairs. E0 is idle, and E1 and E2 are
    the reference's searches."""
    entries = stored_pattern()
    out = deck_head("Demkey model bench, sense and restore on the header", env)
    out = [line for line in out if "tcam_loadrow" not in line]
    out += ["vdd vdd 0 {vdd}", "vbench vddb 0 {vdd}", "vvref vref_src 0 {vref}",
            "rvref vref_src vref 1k", "xref vref 0 cap_cmim w=26u l=26u", ""]

    # header on the main rail, turned on by a kit buffer as the controller does
    out += ["vhon hon_src 0 {vdd}", "rhon hon_src hon_in 1k",
            "xhon header_on hon_in vddb 0 sg13g2_buf_1", "xhdr header_on vvdd vdd 0 power_header"]
    # start state as in the macro benches: header on, clk high, senses in reset
    out += [".ic v(xhdr.g1)=0 v(xhdr.g2)={vdd} v(xhdr.hg)=0 v(vvdd)={vdd} v(header_on)={vdd}",
            ".ic v(vref_src)={vref} v(vref)={vref} v(xref.1)={vref}",
            ".ic v(clk)={vdd} v(ck_in)={vdd} v(ck_src)={vdd} v(sae)=0"]
    # 0 V sources read the supply current of the pairs of lines 0 to 7 and of
    # lines 8 to 15 apart, because the two halves trade places in E2
    out += ["vilow vvdd_low vvdd 0", "vihigh vvdd_high vvdd 0",
            "vilowout vdd_low vdd 0", "vihighout vdd_high vdd 0"]
    out.append("")

    # sp and capture follow the clock; search edges E1 and E2
    sp, capture = ["0 0"], ["0 0"]
    for k, rise in enumerate(RISE):
        fall = rise + PERIOD / 2
        if 1 <= k <= len(SENSE_KEYS):
            sp += [f"{ns(rise + 0.2e-9)} 0", f"{ns(rise + 0.25e-9)} {{vdd}}",
                   f"{ns(fall + 0.1e-9)} {{vdd}}", f"{ns(fall + 0.15e-9)} 0"]
            capture += [f"{ns(fall)} 0", f"{ns(fall + 0.05e-9)} {{vdd}}",
                        f"{ns(rise + PERIOD)} {{vdd}}", f"{ns(rise + PERIOD + 0.05e-9)} 0"]
    out += clock_source()
    out += [f"vsp sp_src 0 pwl({' '.join(sp)})", "rsp sp_src sp_in 1k",
            "xsp1 sp_b sp_in vddb 0 sg13g2_buf_2", "xsp2 sp sp_b vddb 0 sg13g2_buf_8",
            f"vcap cap_src 0 pwl({' '.join(capture)})", "rcap cap_src cap_in 1k",
            "xcap capture cap_in vddb 0 sg13g2_buf_2",
            "vclamp clamp_src 0 0", "rclamp clamp_src clamp_in 1k",
            "xclamp clamp clamp_in vddb 0 sg13g2_buf_1",
            "vawake awake_src 0 {vdd}", "rawake awake_src awake 1k",
            "xclkdrv clk awake sp 0 sae len blen vvdd 0 clock_driver"]
    out += gate_load("blen", "blen", "vvdd", BLEN_LOAD["nmos"], BLEN_LOAD["pmos"], COLUMNS, 0)

    # key and mask pins through their latches to the search-line drivers
    out += ["", "* input latches and search-line drivers"]
    for column in range(COLUMNS):
        for name, word in (("key", 0), ("mask", 1)):
            levels = [0] + [(keys[word] >> column) & 1 for keys in SENSE_KEYS] + [0]
            levels[0] = levels[1]
            out += pin_source(f"{name}{column}", levels)
            out.append(f"xl{name}{column} {name}{column} len {name}_l{column} vvdd 0 input_latch")
            high, low = ("{vdd}", "0") if levels[0] else ("0", "{vdd}")
            out.append(f".ic v({name}_l{column})={high} v(xl{name}{column}.x)={low}")
        out.append(f"xsld{column} key_l{column} mask_l{column} sp sl{column} slb{column} vvdd 0 "
                   "searchline_driver")
    # the 36 write latches, whose inputs stay low
    out += [f"xlatch{k} 0 len q{k} vvdd 0 input_latch" for k in range(68 - 2 * COLUMNS)]

    out += ["", "* stored pattern"] + compare_rows(entries)
    out += ["", "* sense pairs and output loads"]
    for pair in range(COLUMNS // 2):
        a, b = 2 * pair, 2 * pair + 1
        group = "low" if pair < COLUMNS // 4 else "high"
        out += [f"xsense{pair} ml{a} ml{b} vref sae capture clamp match{a} match{b} vvdd_{group} "
                f"vdd_{group} 0 sense_pair",
                f".ic v(xsense{pair}.q0)=0 v(xsense{pair}.qb0)={{vdd}} "
                f"v(xsense{pair}.q1)=0 v(xsense{pair}.qb1)={{vdd}}"]
        for half in (0, 1):
            out.append(f".ic v(xsense{pair}.out{half})={{vdd}} v(xsense{pair}.outb{half})={{vdd}} "
                       f"v(xsense{pair}.done{half})=0 v(xsense{pair}.pren{half})={{vdd}}")
    for line in range(len(entries)):
        out += [f"xlm{line} lo_m{line} match{line} vddb 0 sg13g2_inv_1",
                f"clm{line} match{line} 0 10f", f".nodeset v(ml{line})={{vdd}}"]
    out += [f".nodeset v(sl{column})=0 v(slb{column})=0" for column in range(COLUMNS)]
    out += ["", "* floorplan wire of the macro top"]
    out += floorplan_wire(["sae", "capture", "clamp", "vref", "len", "sp", "blen"]
                          + [f"ml{line}" for line in range(len(entries))]
                          + [f"{name}{column}" for column in range(COLUMNS) for name in ("sl", "slb")])

    signals = ["v(clk)", "v(sp)", "v(sae)", "i(vilow)", "i(vihigh)", "i(vilowout)",
               "i(vihighout)"]
    signals += [f"v(ml{line})" for line in range(len(entries))]
    signals += [f"v(match{line})" for line in range(len(entries))]
    signals += [f"v({name}{column})" for column in range(COLUMNS) for name in ("sl", "slb")]
    signals += [f"v(xsense{line // 2}.{name}{line % 2})" for line in range(len(entries))
                for name in ("out", "outb")]
    stop = RISE[len(SENSE_KEYS) + 1] + LATE
    return out + ["", f".tran {STEP}n {ns(stop)} 0 {MAX_STEP}n", ".control",
                  "save " + " ".join(signals), "run", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata sense.dat {' '.join(signals)}", "quit", ".endc", ".end"]


def header_deck(env):
    """Sleep current of one row, one sense pair, the header and the sleeping controller,
    then the header's turn-on from a drained VVDD."""
    out = deck_head("Demkey model bench, sleep current and header turn-on", env)
    out = [line for line in out if "tcam_loadrow" not in line]
    out += ["vhdr vdd 0 {vdd}", "vrow vrow 0 {vdd}", "vpair vpair 0 {vdd}", "vctl vctl 0 {vdd}",
            "vbench vddb 0 {vdd}", "vvref vref_src 0 {vref}", "rvref vref_src vref 1k", ""]
    turn_on = 30.0e-9
    out += [f"vhon hon_src 0 pwl(0 0 {ns(turn_on)} 0 {ns(turn_on + 0.08e-9)} {{vdd}})",
            "rhon hon_src hon_in 1k", "xhon header_on hon_in vddb 0 sg13g2_buf_1",
            "xhdr header_on vvdd vdd 0 power_header", ".ic v(vvdd)=0", ""]
    out += stored_row(0, "ml0", "01x1" * 4, "0", "0", supply="vrow")
    out += ["xsense ml0 ml1 vref 0 0 vpair match0 match1 vvdd vpair 0 sense_pair",
            "cml1 ml1 0 13f", "clm0 match0 0 10f", "clm1 match1 0 10f",
            "vsleep sleep_src 0 {vdd}", "rsleep sleep_src sleep 1k",
            "xctrl vddb 0 0 sleep c_hon c_ready c_sp c_wp c_cap c_clamp c_awake vctl 0 "
            "demkey_controller"]
    flop = "xctrl.xsleep_flop"
    out += [f".ic v({flop}.net6)=0 v({flop}.net4)={{vdd}} v({flop}.net5)={{vdd}} v({flop}.net2)=0"]
    signals = ["v(header_on)", "v(vvdd)", "i(vhdr)", "i(vrow)", "i(vpair)", "i(vctl)"]
    return out + deck_tail(turn_on + 10.0e-9, signals, "header")


def level_source(name, node, changes, start):
    """A bench pin from level start, with each (time, level) in changes as a 50 ps edge."""
    points = [(0.0, start)]
    level = start
    for at, new in changes:
        if new != level:
            points += [(at - 0.025e-9, level), (at + 0.025e-9, new)]
            level = new
    text = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {name}_in 1k",
            f"x{name} {node} {name}_in vddb 0 sg13g2_buf_4"]


def write_deck(env, timing):
    """Write blocks of one row, E1 idle and a write at E3 after new pins in E2."""
    out = deck_head("Demkey model bench, write", env)
    out = [line for line in out if "tcam_loadrow" not in line]
    out += ["vrow vrow 0 {vdd}", "vcolc vcolc 0 {vdd}", "vcols vcols 0 {vdd}",
            "vbench vddb 0 {vdd}", ""]

    # len, wp and blen at the offsets that the clock run measured; len
    # starts open so that the operating point takes the latch states from
    # the pins
    write = RISE[3]
    len_changes = [(RISE[0] + timing["len_fall"], 0)]
    for rise in RISE[:-1]:
        len_changes += [(rise + timing["len_rise"], 1), (rise + PERIOD + timing["len_fall"], 0)]
    out += level_source("len", "len", len_changes, 1)
    out += level_source("wp", "wp", [(write + timing["wp_rise"], 1),
                                     (write + timing["wp_fall"], 0)], 0)
    out += level_source("blen", "blen", [(write + timing["blen_rise"], 1),
                                         (write + timing["blen_fall"], 0)], 0)
    out += gate_load("blen", "blen", "vddb", BLEN_LOAD["nmos"], BLEN_LOAD["pmos"],
                     COLUMNS - 2, 30)

    # the address moves from 0 to 5 in E2, so row 5 is written at E3
    out += ["", "* address latches, decoder and the word line of row 5"]
    for bit in range(4):
        out += pin_source(f"waddr{bit}", [0, 0, 0, (5 >> bit) & 1, (5 >> bit) & 1])
        out.append(f"xlwaddr{bit} waddr{bit} len waddr_l{bit} vrow 0 input_latch")
    out += ["xdec waddr_l0 waddr_l1 waddr_l2 waddr_l3 wp " +
            " ".join(f"dec{row}" for row in range(16)) + " vrow 0 row_decoder",
            "xwld dec5 0 wl vrow 0 wordline_driver"]

    # Column c changes from 0 to 1, which flips both of its storage bits, and
    # column s writes the 1 it holds again. Column s stands for each of the 16
    # columns and column c adds what a change costs; the code multiplies.
    # The other 14 cells of the row load the word line only, with bitlines
    # held at their stored 0 from the bench supply. The other 15 rows load
    # each bitline as one off access device of their summed size and wire.
    for column, before, after in (("c", 0, 1), ("s", 1, 1)):
        supply = f"vcol{column}"
        out += ["", f"* column {column}"]
        out += pin_source(f"wvalue{column}", [before, before, before, after, after])
        out += pin_source(f"wcare{column}", [1] * 5)
        out += [f"xlwvalue{column} wvalue{column} len wvalue_l{column} {supply} 0 input_latch",
                f"xlwcare{column} wcare{column} len wcare_l{column} {supply} 0 input_latch",
                f"xbld{column} wvalue_l{column} wcare_l{column} blen bl0{column} bl0b{column} "
                f"bl1{column} bl1b{column} {supply} 0 bitline_driver",
                f"xcell{column} mlw 0 0 wl bl0{column} bl0b{column} bl1{column} bl1b{column} "
                f"{supply} 0 tcam_cell"]
        for net in (f"bl0{column}", f"bl0b{column}", f"bl1{column}", f"bl1b{column}"):
            out += [f"xj{net} {net} 0 0 0 sg13_lv_nmos w={OTHER_ROWS * 0.15:.2f}u l=0.13u ng=1 "
                    f"ad={OTHER_ROWS * 0.051:.3f}p as={OTHER_ROWS * 0.051:.3f}p "
                    f"pd={OTHER_ROWS * 0.98:.2f}u ps={OTHER_ROWS * 0.98:.2f}u",
                    f"cw{net} {net} 0 {OTHER_ROWS * 0.6:.1f}f"]
        d1 = "{vdd}" if before else "0"
        d0 = "0" if before else "{vdd}"
        out.append(f".ic v(xcell{column}.d0)={d0} v(xcell{column}.d0b)={d1} "
                   f"v(xcell{column}.d1)={d1} v(xcell{column}.d1b)={d0}")
    out += ["", "* rest of the row", "rmlw mlw vddb 1k"]
    for column in range(COLUMNS - 2):
        cell = f"xload{column}"
        out += [f"{cell} mlw 0 0 wl vddb 0 0 vddb vddb 0 tcam_cell",
                f".ic v({cell}.d0)={{vdd}} v({cell}.d0b)=0 v({cell}.d1)=0 v({cell}.d1b)={{vdd}}"]
    signals = ["v(len)", "v(blen)", "v(wl)", "v(xcellc.d0)", "v(xcellc.d1)", "v(xcells.d0)",
               "v(xcells.d1)", "i(vrow)", "i(vcolc)", "i(vcols)"]
    return out + deck_tail(RISE[4] + 0.1e-9, signals, "write")


# -----------------------------------------------------------------------------
# Whole-macro reference
# -----------------------------------------------------------------------------

# An output that settles after the next edge is still timed, so that a slow
# circuit gives a figure: a search's window runs 0.4 period past the next edge,
# before the outputs of the next search can move, and the last search's runs
# to LATE past it.
LATE = 1.5e-9


def window_end(search, searches):
    if search + 1 < searches:
        return RISE[search + 1] + 0.4 * PERIOD
    return RISE[search + 1] + LATE - 0.05e-9


def reference_cycles():
    """An idle cycle from the awake start, then the latency bench's searches at
    E1 and E2: outputs rise, then fall and rise."""
    return [ref.Pins(label="idle, awake and ready")] + [
        ref.Pins(se=1, key=key, mask=mask, label="outputs rise and fall")
        for key, mask in LATENCY_KEYS]


def reference_deck(env):
    """The whole macro from the awake start with no operating point, timed and
    metered as the latency and energy benches do."""
    cycles = reference_cycles()
    lines = harness("Demkey model bench, whole-macro reference", cycles)
    lines = awake_macro_start(lines, stored_pattern())
    lines = [line.replace("$ROOT", str(ROOT)) for line in lines]
    out = [lines[0], f".include {env['header']}", f".include {env['netlist']}",
           f".include {env['dir']}/kit_cells.spice"] + lines[1:]
    stop = RISE[len(cycles)] + LATE
    signals = ["v(clk)"] + [f"v(match{word})" for word in range(ref.WORDS)] + ["i(vmacro)"]
    return out + ["", f".tran {STEP}n {ns(stop)} 0 {MAX_STEP}n uic", ".control",
                  "save " + " ".join(signals), "run", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata reference.dat {' '.join(signals)}", "quit", ".endc", ".end"]


def measure_reference(columns, vdd, cycles=None):
    """Latency from the clk pin rise to the last output settled (90 % rising,
    10 % falling) of each search, and the supply energy of each search cycle."""
    cycles = cycles or reference_cycles()
    outcomes = run_awake(cycles, stored_pattern())
    time = columns["time"]
    clk_wave = signal(columns, "v(clk)")
    latency = {"rise": None, "fall": None}
    energy = []
    for k in range(len(cycles)):
        if not cycles[k].se:
            continue
        clk = crossing(time, clk_wave, vdd / 2, "rise", RISE[k] - 0.5e-9, RISE[k] + 0.5e-9)
        before, after = outcomes[k - 1].match if k else 0, outcomes[k].match
        for word in range(ref.WORDS):
            wave = signal(columns, f"v(match{word})")
            wanted = (after >> word) & 1
            settled = value_at(time, wave, window_end(k, len(cycles)))
            if (settled > vdd / 2) != bool(wanted):
                raise MeasureError(f"match{word} reads {settled:.3f} V at the end of the "
                                   f"window of E{k}, {wanted} expected")
            if not ((before ^ after) >> word) & 1:
                continue
            name, level = ("rise", 0.9) if wanted else ("fall", 0.1)
            at = last_crossing(time, wave, level * vdd, name, RISE[k],
                               window_end(k, len(cycles))) - clk
            if latency[name] is None or at > latency[name]:
                latency[name] = at
        energy.append(vdd * charge(time, signal(columns, "i(vmacro)"), RISE[k], RISE[k + 1]))
    for name, value in latency.items():
        if value is None:
            raise MeasureError(f"no output of the reference searches makes a {name}")
    return {"rise": latency["rise"], "fall": latency["fall"], "energy": energy}


def simulate(work, name, lines):
    (work / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True,
                            text=True, timeout=SIM_SECONDS)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    return result, log


def run_deck(env, name, lines):
    work = Path(env["dir"])
    result, log = simulate(work, name, lines)
    tran = [k for k, line in enumerate(lines) if line.startswith(".tran")]
    if tran and re.search(r"Timestep too small", log, flags=re.I):
        # one repeat at the tighter tolerance, as the deck benches do
        (work / f"{name}.log").rename(work / f"{name}_stopped.log")
        print(f"model bench: the integration of {name}.sp stopped; it is repeated at "
              f"reltol {RETRY_RELTOL} (first log {name}_stopped.log)")
        retry = lines[:tran[0]] + [f".option reltol={RETRY_RELTOL}"] + lines[tran[0]:]
        result, log = simulate(work, name, retry)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {result.returncode}; see {name}.log")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"Timestep too small",
                    r"doAnalyses: .*failed", r"could not find", r"unknown subckt"):
        found = re.search(pattern, log, flags=re.M | re.I)
        if found:
            raise BenchError(f"ngspice {name}.sp: '{found.group(0)}'; see {name}.log")
    return read_waveforms(work / f"{name}.dat")


def measure_clock(columns, vdd):
    half = vdd / 2
    edge = RISE[1] - 0.2e-9
    time = columns["time"]
    clk_rise = crossing(time, signal(columns, "v(clk)"), half, "rise", edge)
    clk_fall = crossing(time, signal(columns, "v(clk)"), half, "fall", clk_rise)
    gate = delay(columns, "v(clk)", "rise", "v(xctrl.gate_clock)", "rise", half, edge)
    se_to_go = delay(columns, "v(se)", "rise", "v(xctrl.search_go)", "rise", half, 0.0)
    d_to_q = delay(columns, "v(d_in)", "rise", "v(q_in)", "rise", half, RISE[0] + 1.0e-9)
    len_close = delay(columns, "v(clk)", "rise", "v(len)", "fall", half, edge)
    cycle = {}
    for name, start in (("search", 1), ("idle", 2), ("write", 3)):
        begin = crossing(time, signal(columns, "v(clk)"), half, "rise", RISE[start] - 0.2e-9)
        end = crossing(time, signal(columns, "v(clk)"), half, "rise", RISE[start + 1] - 0.2e-9)
        cycle[name] = vdd * (charge(time, signal(columns, "i(vdd)"), begin, end)
                             + charge(time, signal(columns, "i(vvdd)"), begin, end))
    return {
        "clk_to_search": crossing(time, signal(columns, "v(sp)"), half, "rise", clk_rise) - clk_rise,
        "clk_to_sae": crossing(time, signal(columns, "v(sae)"), half, "rise", clk_fall) - clk_fall,
        "clk_to_capture": crossing(time, signal(columns, "v(capture)"), half, "rise", clk_fall)
        - clk_fall,
        "input_hold": len_close,
        "input_setup": max(0.0, d_to_q - len_close),
        "control_hold": gate,
        "control_setup": max(0.0, se_to_go - gate),
        "energy_cycle_clock": cycle["idle"],
        "energy_search": cycle["search"] - cycle["idle"],
        "energy_write_clock": cycle["write"] - cycle["idle"],
    }


def measure_searchline(columns, vdd):
    half = vdd / 2
    time = columns["time"]
    drive = max(delay(columns, "v(sp)", "rise", "v(sla)", "rise", half, RISE[1]),
                delay(columns, "v(sp)", "rise", "v(slba)", "rise", half, RISE[2]))
    begin, end = RISE[1], RISE[2]
    return {
        "search_line": drive,
        "energy_column": vdd * charge(time, signal(columns, "i(vsla)"), begin, end),
        "energy_masked_column": vdd * charge(time, signal(columns, "i(vslm)"), begin, end),
    }


def sense_outcomes():
    cycles = [ref.Pins(label="idle")] + [ref.Pins(se=1, key=key, mask=mask)
                                         for key, mask in SENSE_KEYS]
    return [outcome.match for outcome in run_awake(cycles, stored_pattern())]


def latest_line(columns, vdd, matches, rising):
    """Of the lines whose output rises (or falls) in E1 or E2, the one that
    settles last after its own clk pin rise: its search, clk pin rise, sae,
    decision, half-supply and settled times."""
    half = vdd / 2
    time = columns["time"]
    latest = None
    for search in (1, 2):
        changed = matches[search] ^ matches[search - 1]
        wanted = changed & matches[search] if rising else changed & ~matches[search]
        lines = [line for line in range(ref.WORDS) if wanted >> line & 1]
        if not lines:
            continue
        begin, end = RISE[search], window_end(search, len(SENSE_KEYS) + 1)
        clk = crossing(time, signal(columns, "v(clk)"), half, "rise", begin - 0.5e-9, begin + 0.5e-9)
        sae = crossing(time, signal(columns, "v(sae)"), half, "rise", clk + 0.25 * PERIOD, end)
        for line in lines:
            node = "outb" if rising else "out"
            decided = crossing(time, signal(columns, f"v(xsense{line // 2}.{node}{line % 2})"),
                               half, "fall", sae, end)
            wave = signal(columns, f"v(match{line})")
            edge = "rise" if rising else "fall"
            middle = crossing(time, wave, half, edge, decided, end)
            settled = last_crossing(time, wave, (0.9 if rising else 0.1) * vdd, edge, begin, end)
            if latest is None or settled - clk > latest[5] - latest[1]:
                latest = (search, clk, sae, decided, middle, settled)
    if latest is None:
        raise MeasureError(f"no line {'rises' if rising else 'falls'} in the sense run")
    return latest


def measure_sense(columns, vdd, matches=None):
    """Times of the lines that settle last in the reference's two searches, and
    the energy of the sense pairs in the idle cycle E0 and in each search.

    The model's clock is high for exactly half a period, so sae is timed from
    the clk pin rise less half a period, and each decision from that sae.
    """
    half = vdd / 2
    time = columns["time"]
    matches = matches or sense_outcomes()
    second = RISE[2]
    sp = crossing(time, signal(columns, "v(sp)"), half, "rise", second)
    changed = matches[2] ^ matches[1]
    falling = [line for line in range(ref.WORDS) if (changed & ~matches[2]) >> line & 1]
    rise = latest_line(columns, vdd, matches, True)
    fall = latest_line(columns, vdd, matches, False)
    clk_to_sae = max(rise[2] - rise[1], fall[2] - fall[1]) - PERIOD / 2

    # each falling line mismatches in one column, whose search line rises at E2
    key, mask = SENSE_KEYS[1]
    search_line, discharge = 0.0, 0.0
    for line in falling:
        value, care = stored_pattern()[line]
        differ = [column for column in range(COLUMNS)
                  if (care & ~mask & (value ^ key)) >> column & 1]
        for column in differ:
            name = f"v(sl{column})" if key >> column & 1 else f"v(slb{column})"
            raised = crossing(time, signal(columns, name), half, "rise", second)
            search_line = max(search_line, raised - sp)
            fell = crossing(time, signal(columns, f"v(ml{line})"), half, "fall", raised)
            discharge = max(discharge, fell - raised)
    if not falling or discharge <= 0.0:
        raise MeasureError("no mismatching line was timed in the sense run")

    # lines 0 to 7 rise in E1 and fall in E2, lines 8 to 15 mismatch in E1
    # and rise in E2; E0 is idle
    energy = {}
    for group in ("low", "high"):
        for start in range(3):
            begin, end = RISE[start], RISE[start + 1]
            energy[group, start] = vdd * (charge(time, signal(columns, f"i(vi{group})"), begin, end)
                                          + charge(time, signal(columns, f"i(vi{group}out)"),
                                                   begin, end))
    lines = ref.WORDS // 2
    rise_energy = (energy["low", 1] - energy["low", 0] + energy["high", 2]
                   - energy["high", 0]) / (2 * lines)
    mismatch_energy = (energy["high", 1] - energy["high", 0] + energy["low", 2]
                       - energy["low", 0]) / (2 * lines)
    for group, start, meaning in (("low", 1, "rise"), ("high", 2, "rise"),
                                  ("high", 1, "mismatch"), ("low", 2, "mismatch")):
        if energy[group, start] <= energy[group, 0]:
            raise MeasureError(f"the {meaning} of lines {group} in E{start} drew no charge "
                               "above the idle cycle")
    return {
        "clk_to_sae": clk_to_sae,
        "search_line": search_line,
        "discharge": discharge,
        "resolve_rise": rise[3] - rise[1] - PERIOD / 2 - clk_to_sae,
        "resolve_fall": fall[3] - fall[1] - PERIOD / 2 - clk_to_sae,
        "output_rise": rise[4] - rise[3],
        "output_fall": fall[4] - fall[3],
        "settle_rise": rise[5] - rise[4],
        "settle_fall": fall[5] - fall[4],
        "energy_pair_idle": (energy["low", 0] + energy["high", 0]) / (ref.WORDS // 2),
        "energy_mismatch": mismatch_energy,
        "energy_rise": rise_energy,
    }


def measure_header(columns, vdd):
    """Sleep current of the whole macro from one row and one pair, and the turn-on."""
    time = columns["time"]
    start, end = 20.0e-9, 29.0e-9
    current = {name: charge(time, signal(columns, f"i(v{name})"), start, end) / (end - start)
               for name in ("hdr", "row", "pair", "ctl")}
    on = crossing(time, signal(columns, "v(header_on)"), vdd / 2, "rise", end)
    up = crossing(time, signal(columns, "v(vvdd)"), 0.95 * vdd, "rise", on)
    return {"sleep_current": 16 * current["row"] + 8 * current["pair"] + current["hdr"]
            + current["ctl"], "header_on": up - on}


def write_timing(columns, vdd):
    """Offsets of len, wp and blen from the clk pin rise of the write at E3."""
    half = vdd / 2
    time = columns["time"]
    clk = crossing(time, signal(columns, "v(clk)"), half, "rise", RISE[3] - 0.2e-9)
    clk_fall = crossing(time, signal(columns, "v(clk)"), half, "fall", clk)
    timing = {"len_fall": crossing(time, signal(columns, "v(len)"), half, "fall", clk - 0.1e-9),
              "len_rise": crossing(time, signal(columns, "v(len)"), half, "rise", clk_fall)}
    for name in ("wp", "blen"):
        wave = signal(columns, f"v({name})")
        rise = crossing(time, wave, half, "rise", clk, clk + PERIOD)
        timing[f"{name}_rise"] = rise
        timing[f"{name}_fall"] = crossing(time, wave, half, "fall", rise, clk + PERIOD)
    timing = {name: at - clk for name, at in timing.items()}
    if not timing["wp_fall"] <= timing["blen_fall"] < timing["len_rise"] < PERIOD:
        raise MeasureError(f"write timing out of order: {timing}")
    return timing


def measure_write(columns, vdd):
    """Write energy of the row parts, one column and one flipped storage bit."""
    time = columns["time"]
    idle = (RISE[1], RISE[2])
    write = (RISE[2], RISE[4])
    wl = signal(columns, "v(wl)")
    if max(wl[index] for index, at in enumerate(time) if idle[0] <= at < idle[1]) > 0.2 * vdd:
        raise MeasureError("the word line moved in the idle cycle")
    crossing(time, wl, 0.9 * vdd, "rise", RISE[3], RISE[4])
    crossing(time, wl, 0.1 * vdd, "fall", RISE[3], RISE[4])
    for node, before, after in (("xcellc.d0", 1, 0), ("xcellc.d1", 0, 1),
                                ("xcells.d0", 0, 0), ("xcells.d1", 1, 1)):
        wave = signal(columns, f"v({node})")
        start = wave[max(index for index, at in enumerate(time) if at <= RISE[3])]
        for value, wanted, when in ((start, before, "before"), (wave[-1], after, "after")):
            if abs(value - wanted * vdd) > 0.1 * vdd:
                raise MeasureError(f"{node} is at {value:.3f} V {when} the write, "
                                   f"{wanted * vdd:.2f} V expected")

    added = {}
    for name in ("row", "colc", "cols"):
        current = signal(columns, f"i(v{name})")
        added[name] = vdd * (charge(time, current, *write) - 2 * charge(time, current, *idle))
    energy = {"energy_write_row": added["row"], "energy_write_column": added["cols"],
              "energy_write_flip": (added["colc"] - added["cols"]) / 2}
    for name, value in energy.items():
        if value <= 0.0:
            raise MeasureError(f"{name} is {value:.4g} J; a write must draw charge")
    return energy


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

PARAMETERS = (
    ("SUPPLY_V",                "supply of the corner, V",                                "vdd", 1.0),
    ("CLK_TO_SEARCH_NS",        "clk pin rise to search_phase, controller and its buffer", "clk_to_search", 1e9),
    ("SEARCH_LINE_NS",          "search_phase to sl or slb of a full column",             "search_line", 1e9),
    ("DISCHARGE_NS",            "slb to a one-bit-mismatch match line, against the keeper", "discharge", 1e9),
    ("CLK_TO_SAE_NS",           "half a period after the clk pin rise to sae, on the header", "clk_to_sae", 1e9),
    ("CLK_TO_CAPTURE_NS",       "clk pin fall to capture, controller",                    "clk_to_capture", 1e9),
    ("RESOLVE_RISE_NS",         "sae to the decision of a matching line",                 "resolve_rise", 1e9),
    ("RESOLVE_FALL_NS",         "sae to the decision of a mismatching line",              "resolve_fall", 1e9),
    ("OUTPUT_RISE_NS",          "decision to match rising through half supply",           "output_rise", 1e9),
    ("OUTPUT_FALL_NS",          "decision to match falling through half supply",          "output_fall", 1e9),
    ("SETTLE_RISE_NS",          "match from half supply to 90 %",                          "settle_rise", 1e9),
    ("SETTLE_FALL_NS",          "match from half supply to 10 %",                          "settle_fall", 1e9),
    ("INPUT_SETUP_NS",          "input latch D to Q less its closing delay",              "input_setup", 1e9),
    ("INPUT_HOLD_NS",           "clk pin rise to len low, input latches closed",          "input_hold", 1e9),
    ("CONTROL_SETUP_NS",        "se to search_go less the gate clock delay",              "control_setup", 1e9),
    ("CONTROL_HOLD_NS",         "clk pin rise to the gate clock, lgcp latches closed",    "control_hold", 1e9),
    ("HEADER_ON_NS",            "header_on to VVDD at 95 % from 0 V",                      "header_on", 1e9),
    ("ENERGY_CYCLE_PJ",         "awake cycle without an operation, clock path and 8 sense pairs", "energy_cycle", 1e12),
    ("ENERGY_SEARCH_PJ",        "added by an admitted search in the clock path",          "energy_search", 1e12),
    ("ENERGY_COLUMN_PJ",        "one unmasked search-line driver a search",               "energy_column", 1e12),
    ("ENERGY_MASKED_COLUMN_PJ", "one masked search-line driver a search",                 "energy_masked_column", 1e12),
    ("ENERGY_MISMATCH_PJ",      "one mismatching line and its restore, output falling or low", "energy_mismatch", 1e12),
    ("ENERGY_RISE_PJ",          "one rising output",                                      "energy_rise", 1e12),
    ("ENERGY_WRITE_PJ",         "added by a write that changes no stored bit",            "energy_write", 1e12),
    ("ENERGY_WRITE_FLIP_PJ",    "one storage bit (d0 or d1) that a write changes",        "energy_write_flip", 1e12),
    ("SLEEP_CURRENT_UA",        "16 rows, 8 sense pairs, header and controller in sleep", "sleep_current", 1e6),
)


def parameter_text(values, corner, source):
    width = max(len(name) for name, *_ in PARAMETERS)
    lines = [f"// Generated by tools/model_bench.py from {source}; do not edit.",
             "// " + "-" * 75,
             f"// demkey_timing_{corner}.svh    Timed model parameters, corner {corner}",
             "// " + "-" * 75, ""]
    for name, meaning, key, scale in PARAMETERS:
        if key not in values:
            raise BenchError(f"parameter {name} has no measured value")
        lines.append(f"localparam real {name:<{width}} = {values[key] * scale:10.5f};  // {meaning}")
    return "\n".join(lines) + "\n"


def parameters(clock, searchline, sense, header, write, vdd):
    values = {"vdd": vdd}
    for part in (clock, searchline, sense, header, write):
        values.update(part)
    values["energy_cycle"] = clock["energy_cycle_clock"] + 8 * sense["energy_pair_idle"]
    values["energy_write"] = (clock["energy_write_clock"] + write["energy_write_row"]
                              + COLUMNS * write["energy_write_column"])
    return values


# -----------------------------------------------------------------------------
# Timed model in Icarus
# -----------------------------------------------------------------------------

MODEL_FIGURES = ["model_tb.rise_ns", "model_tb.fall_ns", "model_tb.wake_ns", "model_tb.search_pj",
                 "model_tb.write_pj", "model_tb.errors"]
PATTERN_FIGURES = ["model_tb.pattern_rise_ns", "model_tb.pattern_fall_ns", "model_tb.pattern_pj",
                   "model_tb.errors"]


def pattern_text():
    """Stored entries and the reference's searches, for the model bench."""
    lines = [f"{value:04x} {care:04x}" for value, care in stored_pattern()]
    lines += [f"{pins.key:04x} {pins.mask:04x}" for pins in reference_cycles() if pins.se]
    return "\n".join(lines) + "\n"


def run_model(env, timing, pattern=None):
    """The model bench in Icarus, on its own sequence or on a pattern file."""
    work = Path(env["dir"])
    for path in (ICARUS_CELLS, ROOT / "rtl" / "demkey_controller.sv"):
        if not path.is_file():
            raise BenchError(f"{path}: missing (make controller icarus-cells)")
    command = ["iverilog", "-g2012", f"-DDEMKEY_TIMING=\"{timing}\"", "-o",
               str(work / "model.vvp"), str(ROOT / "benches" / "model_tb.sv"),
               str(ROOT / "model" / "demkey.sv"), str(ROOT / "rtl" / "demkey_controller.sv"),
               str(ICARUS_CELLS)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_SECONDS)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    name = "model_pattern" if pattern else "model"
    arguments = [f"+pattern={pattern}"] if pattern else []
    result = subprocess.run(["vvp", "-n", str(work / "model.vvp")] + arguments, cwd=work,
                            capture_output=True, text=True, timeout=SIM_SECONDS)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}; see {name}.log")
    figures = printed_figures(result.stdout, PATTERN_FIGURES if pattern else MODEL_FIGURES)
    if figures["model_tb.errors"] != 0:
        raise BenchError(f"the model bench found {figures['model_tb.errors']:.0f} errors; "
                         f"see {name}.log")
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        env[key] = os.environ[name]
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]}: missing")
    env["vdd"] = float(env["vdd"])
    return env


def keep(source, destination, run):
    """Copy a run's parameter set into the project under the name of that run."""
    lines = Path(source).read_text().splitlines(keepends=True)
    if not lines or not lines[0].startswith("// Generated by tools/model_bench.py"):
        raise BenchError(f"{source}: not a parameter set of this bench")
    lines[0] = f"// Generated by tools/model_bench.py from {run}; do not edit.\n"
    Path(destination).write_text("".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--keep", nargs=2, metavar=("RUN_FILE", "PROJECT_FILE"),
                        help="copy the parameter set of a finished run into the project")
    parser.add_argument("--run", help="name of that run, for the first line")
    arguments = parser.parse_args()

    if arguments.keep:
        if not arguments.run:
            print("model bench: --keep needs --run", file=sys.stderr)
            return 2
        try:
            keep(*arguments.keep, arguments.run)
        except (BenchError, OSError) as problem:
            print(f"model bench: {problem}", file=sys.stderr)
            return 1
        return 0

    try:
        env = environment()
        work = Path(env["dir"])
        (work / "kit_cells.spice").write_text("\n".join(kit_cells(env["netlist"])) + "\n")
        if not CONTROLLER.is_file():
            raise BenchError(f"{CONTROLLER}: missing (make controller)")
        env["controller"] = CONTROLLER
        vdd = env["vdd"]

        clock_lines = clock_deck(env)
        clock_lines.insert(4, f".include {CONTROLLER}")
        header_lines = header_deck(env)
        header_lines.insert(4, f".include {CONTROLLER}")

        clock_columns = run_deck(env, "clock", clock_lines)
        clock = measure_clock(clock_columns, vdd)
        write = measure_write(run_deck(env, "write", write_deck(env, write_timing(clock_columns,
                                                                                  vdd))), vdd)
        searchline = measure_searchline(run_deck(env, "searchline", searchline_deck(env)), vdd)
        sense = measure_sense(run_deck(env, "sense", sense_deck(env)), vdd)
        header = measure_header(run_deck(env, "header", header_lines), vdd)
        values = parameters(clock, searchline, sense, header, write, vdd)

        text = parameter_text(values, env["corner"], f"the model bench at corner {env['corner']}")
        timing = work / f"demkey_timing_{env['corner']}.svh"
        timing.write_text(text)

        model = run_model(env, timing)
        (work / "pattern.txt").write_text(pattern_text())
        pattern = run_model(env, timing, work / "pattern.txt")
        macro = measure_reference(run_deck(env, "reference", reference_deck(env)), vdd)

        latency = max(pattern["model_tb.pattern_rise_ns"], pattern["model_tb.pattern_fall_ns"])
        macro_latency = max(macro["rise"], macro["fall"]) * 1e9
        # the first search starts from the operating point, whose settling
        # draws charge of its own, so energy is compared on the last one
        macro_energy = macro["energy"][-1] * 1e12
        error = error_pct(latency, macro_latency)
        edge_error = worst_error_pct({"rise": pattern["model_tb.pattern_rise_ns"],
                                      "fall": pattern["model_tb.pattern_fall_ns"]},
                                     {name: macro[name] * 1e9 for name in ("rise", "fall")})
        energy_error = error_pct(pattern["model_tb.pattern_pj"], macro_energy)
        sense = sense_time(values)
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    print(f"latency_error_pct = {error:.3f}")
    print(f"latency_ns = {latency:.4f}")
    print(f"macro_latency_ns = {macro_latency:.4f}")
    print(f"edge_error_pct = {edge_error:.3f}")
    print(f"rise_ns = {pattern['model_tb.pattern_rise_ns']:.4f}")
    print(f"fall_ns = {pattern['model_tb.pattern_fall_ns']:.4f}")
    print(f"macro_rise_ns = {macro['rise'] * 1e9:.4f}")
    print(f"macro_fall_ns = {macro['fall'] * 1e9:.4f}")
    print(f"energy_error_pct = {energy_error:.3f}")
    print(f"pattern_pj = {pattern['model_tb.pattern_pj']:.4f}")
    print(f"macro_pattern_pj = {macro_energy:.4f}")
    print(f"wake_ns = {model['model_tb.wake_ns']:.4f}")
    print(f"search_pj = {model['model_tb.search_pj']:.4f}")
    print(f"write_pj = {model['model_tb.write_pj']:.4f}")
    print(f"write_fixed_pj = {values['energy_write'] * 1e12:.4f}")
    print(f"write_flip_pj = {values['energy_write_flip'] * 1e12:.4f}")
    print(f"sense_ns = {sense * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
