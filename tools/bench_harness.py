#!/usr/bin/env python3
# =============================================================================
# bench_harness.py   Shared parts of the Demkey benches
# =============================================================================
"""Only pins whose hold margin a bench measures are launched from an
sg13g2_dfrbp_1, because bench cells cost simulation time like the macro's own.
The other pins are PWL sources through 1 kohm whose 80 ps edges start about
150 ps after the clk pin, a flip-flop's clock-to-Q. The clk pin follows the
clock source by about 50 ps through the bench's sg13g2_buf_8.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_reference as ref  # noqa: E402

PERIOD = 5.0          # ns
FIRST_EDGE = 1.0      # ns, 50 % of the first rising edge at the clock source
EDGE = 0.1            # ns, source edges of the clock and the flop D inputs
PIN_DELAY = 0.20      # ns after the clock source edge, about 150 ps after the clk pin
PIN_EDGE = 0.08       # ns, edge of a PWL pin
D_LEAD = 2.0          # ns, D of a bench flop settles this long before its edge
CHECK_AT = 4.5        # ns after the search edge, the specification's latency
STEP = 0.01           # ns, transient print step and linearized grid
MAX_STEP = 0.05       # ns, largest transient step; at reltol 1e-3 a 0.2 ns bound let
                      # steps of 0.11 ns cross a len edge and stop the integration
RETRY_RELTOL = "1e-4" # tolerance of a run repeated after an integration stop
CLOCK_GROUPS = 4

INPUT_BUSES = (("key", ref.BITS), ("mask", ref.BITS), ("wvalue", ref.BITS),
               ("wcare", ref.BITS), ("waddr", 4))
CONTROL_PINS = ("we", "se", "sleep")


def edge(k):
    return FIRST_EDGE + k * PERIOD


def checked_run(stop, command="run", indent=""):
    """The analysis, repeated once at RETRY_RELTOL when its integration stopped
    before stop (ns) with "timestep too small". The log says so; the measures
    then read the repeated run, and a second stop leaves them unmeasured, so
    the bench fails."""
    lines = [command,
             "let run_end = time[length(time) - 1]",
             f"if run_end lt {stop - 0.001:.3f}e-9",
             "  echo \"integration stopped at $&run_end s; the run is repeated at reltol "
             f"{RETRY_RELTOL}\"",
             f"  option reltol={RETRY_RELTOL}",
             f"  {command}",
             "end"]
    return [indent + line for line in lines]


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


def bench_sources(vref=True, flops=True):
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
    if not flops:
        out.append("")
        return out
    for group in range(CLOCK_GROUPS):
        out.append(f"xclkb{group} bclk{group} ck_in vddb 0 sg13g2_buf_8")
    out.append("")

    out.append("* launch flops, cleared before the first edge so that every pin starts low")
    out.append("vrst rst_src 0 pwl(0 0 0.4n 0 0.5n {vdd})")
    out.append("rrst rst_src rstb 1k")
    out.append("")
    return out


def pin_pwl(levels):
    """levels[k] is the pin value at E_k, set just after E_(k-1)."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = edge(k - 1) + PIN_DELAY
            points.append((at, levels[k - 1]))
            points.append((at + PIN_EDGE, levels[k]))
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


def instance(words):
    """One instance line, folded below 100 characters."""
    line, lines = "", []
    for word in words:
        if line and len(line) + len(word) > 98:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def generated(deck, script):
    """A deck with the comment that names its generator after its title line."""
    title, _, rest = deck.partition("\n")
    if rest.startswith("* Generated by "):
        return deck
    return f"{title}\n* Generated by {script}; edit the generator, not this deck.\n{rest}"


def harness(title, cycles, macro=MACRO, flopped=(), nodeset=True):
    """Bench supply, clock, pin sources, output loads and the macro."""
    out = [title, ""]
    out.append("* macro and its netlists")
    for path in macro["includes"]:
        out.append(f".include $ROOT/{path}")
    out.append("")

    out += bench_sources(flops=bool(flopped))
    names = list(pin_bits(cycles[0], macro["buses"]).keys())
    unknown = set(flopped) - set(names)
    if unknown:
        raise ValueError(f"no such pins to launch from flops: {sorted(unknown)}")
    levels = {name: [pin_bits(pins, macro["buses"])[name] for pins in cycles] for name in names}
    for index, name in enumerate(names):
        group = index % CLOCK_GROUPS
        if name not in flopped:
            if not out[-1].startswith("vp_") and not out[-1].startswith("rp_"):
                out.append("* pins")
            out.append(f"vp_{name} p_{name}_src 0 {pin_pwl(levels[name])}")
            out.append(f"rp_{name} p_{name}_src {name} 1k")
            continue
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

    out.append("* output loads: one kit gate input and 10 fF each")
    outputs = [f"match{index}" for index in range(macro["words"])] + ["ready"]
    for name in outputs:
        out.append(f"xl_{name} lo_{name} {name} vddb 0 sg13g2_inv_1")
        out.append(f"cl_{name} {name} 0 10f")
    out.append("")

    out.append("* the controller starts in its sleep state, as after a long sleep: master and")
    out.append("* slave of the sleep flop hold 1, which clears every other flop")
    flop = "xdut.xctrl.xsleep_flop"
    out.append(f".ic v({flop}.net6)=0 v({flop}.net4)={{vdd}} v({flop}.net5)={{vdd}} v({flop}.net2)=0")
    if nodeset:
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
    out += instance(["xdut"] + macro_pins(macro) + [macro["name"]])
    out.append("")
    return out


# -----------------------------------------------------------------------------
# Start states
# -----------------------------------------------------------------------------

CONTROLLER = "xdut.xctrl"
CONTROLLER_NETLIST = Path(__file__).resolve().parents[1] / "build/controller/demkey_controller.spice"
WAITED_FLOP = "xwait_stage_1__waited_flop"
READY_FLOP = "xready_flop"


# -----------------------------------------------------------------------------
# Controller netlist
# -----------------------------------------------------------------------------

def liberty_functions():
    """Output pin functions of every kit cell, from the typical Liberty file."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    try:
        text = path.read_text()
    except OSError:
        raise SystemExit(f"bench_harness: cannot read {path}; set PDK_ROOT")
    functions = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text):
        cell = match.group(1)
        end = text.find("\n  cell", match.end())
        body = text[match.end():end if end > 0 else len(text)]
        for pin in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*?function\s*:\s*\"([^\"]+)\")", body):
            functions.setdefault(cell, {})[pin.group(1)] = pin.group(3)
    return functions


def evaluate(function, levels):
    expression = function.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
    expression = re.sub(r"\b([A-Z][A-Z0-9_]*)\b", lambda m: f"levels[{m.group(1)!r}]", expression)
    return int(bool(eval(expression, {"levels": levels})))


def controller_instances(path=CONTROLLER_NETLIST):
    """(name, cell, {pin: node}) of every cell in the controller subcircuit, and its ports."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SystemExit(f"bench_harness: cannot read {path}; run make controller first")
    cells_path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pin_order = {}
    for line in re.sub(r"\n\+", " ", cells_path.read_text()).splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            pin_order[fields[1]] = [f for f in fields[2:] if "=" not in f]
    instances, ports = [], None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "xX":
            cell = fields[-1]
            if cell not in pin_order:
                raise SystemExit(f"bench_harness: unknown cell {cell} in {path}")
            instances.append((fields[0], cell, dict(zip(pin_order[cell], fields[1:-1]))))
    if ports is None:
        raise SystemExit(f"bench_harness: no subcircuit in {path}")
    return instances, ports


def controller_levels(inputs, state):
    """Every controller node's level for the port inputs and the named
    sequential cells' outputs, found by evaluating the combinational cells."""
    instances, ports = controller_instances()
    functions = liberty_functions()
    levels = {"vdd": 1, "vss": 0}
    levels.update(inputs)
    for (instance, pin), level in state.items():
        match = [pins for name, _, pins in instances if name == instance]
        if len(match) != 1:
            raise SystemExit(f"bench_harness: no instance {instance} in the controller netlist")
        levels[match[0][pin]] = level
    # cells whose outputs the state already gives are not evaluated
    pending = [(name, cell, pins) for name, cell, pins in instances
               if not any(pins.get(pin) in levels for pin in functions.get(cell, {}))]
    for _ in range(len(instances) + 1):
        progress = False
        for name, cell, pins in list(pending):
            outputs = functions.get(cell)
            if not outputs:
                raise SystemExit(f"bench_harness: {name} ({cell}) has no known state or function")
            inputs_known = {pin: levels.get(node) for pin, node in pins.items()
                            if pin not in outputs and pin not in ("VDD", "VSS")}
            if None in inputs_known.values():
                continue
            for pin, function in outputs.items():
                try:
                    levels[pins[pin]] = evaluate(function, inputs_known)
                except (KeyError, SyntaxError):
                    raise SystemExit(f"bench_harness: cannot evaluate {cell} {pin} = {function} "
                                     f"at {name}; give its state") from None
            pending.remove((name, cell, pins))
            progress = True
        if not progress:
            break
    if pending:
        raise SystemExit("bench_harness: controller levels undecided at "
                         + ", ".join(name for name, _, _ in pending))
    inner = {}
    for name, cell, pins in instances:
        if cell.startswith("sg13g2_buf"):
            inner[f"{name}.net1"] = 1 - levels[pins["A"]]
    return levels, inner, ports


def controller_ic(inputs, state):
    """.ic lines for every inner controller net and buffer stage."""
    levels, inner, ports = controller_levels(inputs, state)
    settings = [f"v({CONTROLLER}.{node})={'{vdd}' if level else 0}"
                for node, level in sorted(levels.items()) if node not in ports and node not in ("vdd", "vss")]
    settings += [f"v({CONTROLLER}.{node})={'{vdd}' if level else 0}" for node, level in sorted(inner.items())]
    return [".ic " + " ".join(settings[start:start + 5]) for start in range(0, len(settings), 5)]


def flop_ic(instance, q):
    """Master and slave of an sg13g2_dfrbp_1 holding q."""
    high, low = ("{vdd}", "0") if q else ("0", "{vdd}")
    flop = f"{CONTROLLER}.{instance}"
    return (f".ic v({flop}.net5)={high} v({flop}.net4)={high} "
            f"v({flop}.net6)={low} v({flop}.net2)={low}")


def awake_state(awake):
    """Outputs of the controller's sequential cells, awake and ready or asleep."""
    level = 1 if awake else 0
    return {("xsleep_flop", "Q"): 1 - level, ("xsleep_flop", "Q_N"): level,
            (WAITED_FLOP, "Q"): level, (WAITED_FLOP, "Q_N"): 1 - level,
            (READY_FLOP, "Q"): level, (READY_FLOP, "Q_N"): 1 - level,
            ("xcapture_latch", "Q"): 0, ("xsearch_gate", "GCLK"): 0, ("xwrite_gate", "GCLK"): 0}


def awake_ic(pairs, se=0):
    """Controller awake and ready with no search pending, header on, clk high.

    The same conditions serve an operating point and a uic start. With se
    high from the start, the low phase before E0 admits a search at E0.
    """
    c = CONTROLLER
    out = ["* the controller starts awake and ready with no search pending, and the header on"]
    out.append(flop_ic("xsleep_flop", 0))
    out.append(f".ic v({c}.xsleep_flop.net1)={{vdd}} v({c}.xsleep_flop.clkneg)=0 "
               f"v({c}.xsleep_flop.clkpos)={{vdd}}")
    for flop in (WAITED_FLOP, READY_FLOP):
        out.append(flop_ic(flop, 1))
        out.append(f".ic v({c}.{flop}.net1)=0 v({c}.{flop}.Db)=0 "
                   f"v({c}.{flop}.clkneg)=0 v({c}.{flop}.clkpos)={{vdd}}")
    out.append(f".ic v({c}.xcapture_latch.qint)=0 v({c}.xcapture_latch.qint_b)={{vdd}} "
               f"v({c}.xcapture_latch.GATE_B)=0 v({c}.xcapture_latch.GATE_BB)={{vdd}}")
    for gate in ("xsearch_gate", "xwrite_gate"):
        out.append(f".ic v({c}.{gate}.int_GATE)=0 v({c}.{gate}.net1)={{vdd}} "
                   f"v({c}.{gate}.net3)={{vdd}} v({c}.{gate}.CLKB)=0 v({c}.{gate}.CLKBB)={{vdd}}")
    out.append(f".ic v({c}.xgate_clock_gate.net4)=0 v({c}.xcapture_gate.B)={{vdd}}")
    out.append(".ic v(xdut.awake)={vdd} v(xdut.header_on)={vdd} v(ready)={vdd} v(xdut.clamp)=0 "
               "v(xdut.capture)=0 v(xdut.sp)=0 v(xdut.wp)=0")
    out += controller_ic({"clk": 1, "se": se, "we": 0, "sleep": 0}, awake_state(awake=True))
    out.append(".ic v(xdut.xhdr.g1)=0 v(xdut.xhdr.g2)={vdd} v(xdut.xhdr.hg)=0 v(xdut.vvdd)={vdd}")
    out.append(".ic v(vdd)={vdd} v(vddb)={vdd} v(ck_src)={vdd} v(vref_src)={vref}")
    out.append(".ic v(clk)={vdd} v(ck_in)={vdd} v(vref)={vref} v(xdut.xcref.1)={vref}")
    out.append("* output latches cleared; with clamp low they have no unique operating point")
    for pair in range(pairs):
        out.append(" ".join([".ic"] + [f"v(xdut.xsense{pair}.{node}{line})={level}"
                                       for line in (0, 1)
                                       for node, level in (("q", "0"), ("qb", "{vdd}"))]))
    return out


def periphery_ic():
    """The whole macro's VVDD periphery at rest between operations, for a uic
    start from awake_ic: lines precharged, decoder and word lines shut, sae low.

    Without these the word-line drivers and sae would start from 0 V inputs and
    pulse before their first stage settles, so a uic start could disturb the
    array or fire the sense latches.
    """
    out = ["* periphery at rest: match lines precharged, word lines and sae held low"]
    lines = [f"v(xdut.ml{word})={{vdd}}" for word in range(ref.WORDS)]
    lines += [f"v(xdut.xdec.hi{group}n)={{vdd}} v(xdut.xdec.hi{group})=0" for group in range(4)]
    lines += [f"v(xdut.xdec.dec{word}n)={{vdd}} v(xdut.dec{word})=0 v(xdut.xwld{word}.wln)={{vdd}}"
              for word in range(ref.WORDS)]
    lines += ["v(xdut.xclk.saep)=0 v(xdut.xclk.saen)={vdd} v(xdut.sae)=0"]
    out += [".ic " + " ".join(lines[start:start + 4]) for start in range(0, len(lines), 4)]
    return out


def awake_macro_start(lines, entries):
    """The whole macro awake and ready with the periphery at rest, for a uic
    start: its operating point costs minutes of gmin stepping."""
    return with_start(lines, awake_ic(ref.WORDS // 2)) + pattern_ic(entries) + periphery_ic()


def asleep_ic(sleep_source="p_sleep_src"):
    """Every main-rail node that could move the header or a clamp in the first picoseconds of a uic start.

    sleep_source is the source node behind the sleep pin, high at t = 0, or None
    where the pin comes from a launch flop.
    """
    c = CONTROLLER
    out = ["* the controller starts asleep, as after a long sleep: the sleep flop holds 1"]
    out.append("* and clears every other flop. With uic every node without an initial")
    out.append("* condition starts at 0 V, so the main-rail nodes that could pulse the header")
    out.append("* gate or a clamp are set as well")
    out.append(flop_ic("xsleep_flop", 1))
    out.append(f".ic v({c}.xsleep_flop.net1)=0 v({c}.xsleep_flop.Db)=0 "
               f"v({c}.xsleep_flop.clkneg)=0 v({c}.xsleep_flop.clkpos)={{vdd}}")
    for flop in (WAITED_FLOP, READY_FLOP):
        out.append(flop_ic(flop, 0))
        out.append(f".ic v({c}.{flop}.net1)={{vdd}} v({c}.{flop}.Db)={{vdd}} "
                   f"v({c}.{flop}.clkneg)=0 v({c}.{flop}.clkpos)={{vdd}}")
    out.append(f".ic v({c}.xcapture_latch.qint)=0 v({c}.xcapture_latch.qint_b)={{vdd}} "
               f"v({c}.xcapture_latch.GATE_B)={{vdd}} v({c}.xcapture_latch.GATE_BB)=0")
    for gate in ("xsearch_gate", "xwrite_gate"):
        out.append(f".ic v({c}.{gate}.int_GATE)=0 v({c}.{gate}.net1)={{vdd}} "
                   f"v({c}.{gate}.net3)={{vdd}} v({c}.{gate}.CLKB)={{vdd}} v({c}.{gate}.CLKBB)=0")
    out.append(f".ic v({c}.xgate_clock_gate.net4)={{vdd}} v({c}.xcapture_gate.B)={{vdd}}")
    out.append(".ic v(xdut.awake)=0 v(xdut.header_on)=0 v(ready)=0 v(xdut.clamp)={vdd} v(xdut.capture)=0")
    out += controller_ic({"clk": 1, "se": 0, "we": 0, "sleep": 1}, awake_state(awake=False))
    out.append(".ic v(xdut.xhdr.g1)={vdd} v(xdut.xhdr.g2)=0 v(xdut.xhdr.hg)={vdd}")
    out.append("* supplies and sources at their t = 0 values, and the vref MIM charged, so that")
    out.append("* no step couples into the drained rail")
    source = f" v({sleep_source})={{vdd}}" if sleep_source else ""
    out.append(f".ic v(vdd)={{vdd}} v(vddb)={{vdd}} v(ck_src)={{vdd}}{source} v(vref_src)={{vref}}")
    out.append(".ic v(sleep)={vdd} v(clk)={vdd} v(ck_in)={vdd} v(vref)={vref} v(xdut.xcref.1)={vref}")
    return out


def drained_ic():
    out = ["* drained periphery: vvdd, match lines and search lines at 0 V"]
    nodes = ["xdut.vvdd"] + [f"xdut.ml{row}" for row in range(ref.WORDS)]
    nodes += [f"xdut.sl{column}" for column in range(ref.BITS)]
    nodes += [f"xdut.slb{column}" for column in range(ref.BITS)]
    out += [".ic " + " ".join(f"v({node})=0" for node in nodes[start:start + 6])
            for start in range(0, len(nodes), 6)]
    return out


def with_start(lines, start):
    """The harness starts the controller asleep; put another start state in its place."""
    first = next(index for index, line in enumerate(lines)
                 if line.startswith("* the controller starts in its sleep state"))
    last = next(index for index, line in enumerate(lines)
                if line.startswith(f".ic v({CONTROLLER}.xsleep_flop."))
    return lines[:first] + start + lines[last + 1:]


# -----------------------------------------------------------------------------
# Stored pattern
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
