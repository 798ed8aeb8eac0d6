#!/usr/bin/env python3
# =============================================================================
# gen_top.py       Types out the Demkey macro top netlist
# =============================================================================
"""Writes spice/demkey.spice, the macro top, from the leaf pin lists, and
spice/demkey_split.spice, the same top with each kind of block on a supply
branch of its own for the block runs of the energy and sleep-current split.

The top is a regular netlist, so it is generated rather than typed.
Run it from the project root: python3 tools/gen_top.py
"""

import sys
from pathlib import Path

WORDS = 16
BITS = 16
ADDRESS_BITS = 4


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def bitlines(column):
    return [f"bl0_{column}", f"bl0b_{column}", f"bl1_{column}", f"bl1b_{column}"]


def top_pins():
    return (["clk"] + bus("key", BITS) + bus("mask", BITS) + bus("wvalue", BITS)
            + bus("wcare", BITS) + bus("waddr", ADDRESS_BITS)
            + ["we", "se", "sleep", "vref"] + bus("match", WORDS) + ["ready", "vdd", "vss"])


def fold(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


# supply branches of the split top: (kind, rail), each behind a 0 V ammeter
BRANCHES = (("controller", "vdd"), ("header", "vdd"), ("array", "vdd"), ("output", "vdd"),
            ("clock", "vvdd"), ("latch", "vvdd"), ("searchline", "vvdd"), ("bitline", "vvdd"),
            ("decoder", "vvdd"), ("wordline", "vvdd"), ("sense", "vvdd"))


def rail(kind, name, split):
    if not split:
        return name
    if (kind, name) not in BRANCHES:
        raise ValueError(f"no supply branch {kind} on {name}")
    return f"{name}_{kind}"


def core_blocks(split=False):
    """The controller, the clock driver and the header, as every slice holds them."""
    return ["* controller and clocks",
            "xctrl clk se we sleep header_on ready sp wp capture clamp awake "
            f"{rail('controller', 'vdd', split)} vss demkey_controller",
            f"xclk clk awake sp wp sae len blen {rail('clock', 'vvdd', split)} vss clock_driver",
            f"xhdr header_on vvdd {rail('header', 'vdd', split)} vss power_header",
            ""]


# -----------------------------------------------------------------------------
# Floorplan wire
# -----------------------------------------------------------------------------
# Until the macro is drawn as a whole, every net that crosses the floorplan
# carries its estimated wire as one capacitor to vss. The floorplan is that
# of the present drawn sense core, eight cores stacked beside the array, with the corner blocks below the column periphery.

WIRE_FF_PER_UM = 0.2
CELL_WIDTH = 4.0             # um, array column pitch
CELL_HEIGHT = 3.0            # um, array row pitch
SENSE_WIDTH = 40.56          # um, drawn sense_pair, build/layout/sense_pair.gds
SENSE_HEIGHT = 31.43
SENSE_ML_PIN = 1.14          # um above the core's lower edge; ml0 on the array side, ml1 on the far side
SENSE_STRAP = (WORDS // 2 - 1) * SENSE_HEIGHT   # sae, capture, clamp and vref from core to core
CORNER_FEED = 30.0           # um, corner block to the foot of the sense column
ARRAY_WIDTH = BITS * CELL_WIDTH
ARRAY_HEIGHT = WORDS * CELL_HEIGHT
DRIVER_ROW = 8.0             # um, height of a bitline or searchline driver row
LATCH_ROW = 5.0              # um, height of one row of input latches
ROW_PERIPHERY = 15.0         # um, word-line driver and decoder beside the array


def match_line_length(row):
    """Array edge to the core's pin: along the column to the pin's height, and
    round the core for the odd line, whose pin is on the far side."""
    # the column is placed so that its pins straddle the rows evenly
    first_pin = ARRAY_HEIGHT / 2 - SENSE_STRAP / 2
    pin = first_pin + row // 2 * SENSE_HEIGHT
    length = abs(pin - (row + 0.5) * CELL_HEIGHT)
    return length + (SENSE_WIDTH if row % 2 else 0.0)


def wires():
    """(net, length in um, route) of every net that crosses the floorplan."""
    out = [("sae", SENSE_STRAP + CORNER_FEED, "through the sense column and from the clock driver"),
           ("capture", SENSE_STRAP + CORNER_FEED, "through the sense column and from the controller"),
           ("clamp", SENSE_STRAP + CORNER_FEED + CORNER_FEED + ARRAY_HEIGHT + ROW_PERIPHERY,
            "through the sense column, and up the word-line drivers beside the array"),
           ("vref", SENSE_STRAP + CORNER_FEED, "through the sense column from its pin and capacitor"),
           ("len", 4 * ARRAY_WIDTH + 4 * LATCH_ROW + CORNER_FEED + ROW_PERIPHERY,
            "four latch rows across the columns, and the address latches by the decoder"),
           ("sp", ARRAY_WIDTH + 2 * DRIVER_ROW + 4 * LATCH_ROW + CORNER_FEED / 2,
            "across the searchline drivers, fed past the latch rows"),
           ("blen", ARRAY_WIDTH + DRIVER_ROW + 4 * LATCH_ROW + CORNER_FEED,
            "across the bitline drivers, fed past the latch rows"),
           ("wp", CORNER_FEED + ARRAY_HEIGHT / 2 + ROW_PERIPHERY,
            "to the decoder beside the array")]
    for row in range(WORDS):
        out.append((f"ml{row}", match_line_length(row), "array edge to its sense core"))
    for column in range(BITS):
        out.append((f"sl{column}", DRIVER_ROW, "across the bitline driver row"))
        out.append((f"slb{column}", DRIVER_ROW, "across the bitline driver row"))
    for row in range(WORDS):
        out.append((f"dec{row}", ROW_PERIPHERY, "decoder to its word-line driver"))
    return out


def wire_lines():
    lines = [f"* floorplan wire, {WIRE_FF_PER_UM} fF/um"]
    for net, length, route in wires():
        lines.append(f"cw_{net:<8} {net:<8} vss {length * WIRE_FF_PER_UM:6.2f}f  "
                     f"$ {length:5.1f} um {route}")
    return lines


def netlist(split=False):
    out = []
    out.append("* " + "=" * 77)
    if split:
        out.append("* demkey_split.spice  Demkey macro top with split supply branches")
    else:
        out.append("* demkey.spice      Demkey macro top, 16 x 16 ternary CAM")
    out.append("* " + "=" * 77)
    out.append("* Generated by tools/gen_top.py; edit the generator, not this file.")
    out.append("")
    out.append(fold([".subckt", "demkey"] + top_pins()))
    out.append("")

    if split:
        out.append("* 0 V ammeters, one a supply branch; the block runs read i(v.xdut.vam_KIND)")
        for kind, name in BRANCHES:
            out.append(f"vam_{kind} {name} {name}_{kind} 0")
        out.append("")

    out += core_blocks(split)

    out.append("* input latches")
    for name, width in (("key", BITS), ("mask", BITS), ("wvalue", BITS), ("wcare", BITS),
                        ("waddr", ADDRESS_BITS)):
        for index in range(width):
            out.append(f"xl{name}{index} {name}{index} len {name}_l{index} "
                       f"{rail('latch', 'vvdd', split)} vss input_latch")
    out.append("")

    out.append("* column drivers")
    for column in range(BITS):
        out.append(f"xsld{column} key_l{column} mask_l{column} sp sl{column} slb{column} "
                   f"{rail('searchline', 'vvdd', split)} vss searchline_driver")
    for column in range(BITS):
        out.append(f"xbld{column} wvalue_l{column} wcare_l{column} blen "
                   + " ".join(bitlines(column)) + f" {rail('bitline', 'vvdd', split)} vss bitline_driver")
    out.append("")

    out.append("* row decoder and word lines")
    out.append(fold(["xdec"] + bus("waddr_l", ADDRESS_BITS) + ["wp"] + bus("dec", WORDS)
                    + [rail("decoder", "vvdd", split), "vss", "row_decoder"]))
    for row in range(WORDS):
        out.append(f"xwld{row} dec{row} clamp wl{row} {rail('wordline', 'vvdd', split)} vss "
                   "wordline_driver")
    out.append("")

    out.append("* array")
    array_nets = (bus("ml", WORDS) + bus("wl", WORDS) + bus("sl", BITS) + bus("slb", BITS)
                  + [net for column in range(BITS) for net in bitlines(column)])
    # supplies first, see tools/gen_array.py
    out.append(fold(["xarray", rail("array", "vdd", split), "vss"] + array_nets + ["tcam_array"]))
    out.append("")

    out.append("* match-line senses")
    for pair in range(WORDS // 2):
        even, odd = 2 * pair, 2 * pair + 1
        out.append(f"xsense{pair} ml{even} ml{odd} vref sae capture clamp match{even} match{odd} "
                   f"{rail('sense', 'vvdd', split)} {rail('output', 'vdd', split)} vss sense_pair")
    out.append("")

    out.append("* vref reservoir against the kickback of sixteen latches")
    out.append("xcref vref vss cap_cmim w=26u l=26u")
    out.append("")
    out += wire_lines()
    out.append("")
    out.append(".ends demkey")
    return "\n".join(out) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    (root / "spice" / "demkey.spice").write_text(netlist())
    (root / "spice" / "demkey_split.spice").write_text(netlist(split=True))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
