<!-- ======================================================================
     README.md          Demkey ternary CAM macro
     ====================================================================== -->

# Demkey

Demkey is a 16-entry by 16-bit ternary CAM macro for the packet classifier of
a network switch chip, on IHP SG13G2 with the 1.2 V `sg13_lv` devices. Every
200 MHz cycle it compares a masked 16-bit key with all sixteen stored words and
returns one match bit per word, latched within 4.5 ns of the search edge. The
array of 16T NOR cells and the controller sit on the main rail. The rest of the
periphery sits behind a PMOS header that is switched off between search
bursts, and the stored words survive sleep.

Each match line is sensed by a clocked regenerative latch whose threshold,
Vt + (W2/W1)(VREF - Vt), is set by ratioed triode input devices against the
fixed reference VREF, after the built-in-threshold comparator of Lecture 400,
"Discrete-Time Comparators (Latches)", Fig. 8.5-6. Each line's precharge is
released by the completion of its own latch.

Every block is transistors, and the whole macro runs in ngspice with the
controller as it comes out of the kit's stock OpenROAD flow, with its routed
wire capacitance. The sense core of two match lines is drawn by
`layout/sense_pair.py` from the kit's PCells. It is clean in DRC and LVS, and
every bench that holds a sense core simulates its extracted netlist. A timed
SystemVerilog model of the macro (`model/demkey.sv`) serves the switch chip's
simulations. Its timing and energy come from block runs at each corner, and
its latency is held to the transistors of the same path at every corner.

![Drawn sense core, from tools/plot_layout.py](doc/sense_pair_layout.png)

## 1 Block diagram

The diagram shows the signal flow of one search.

```
 key mask wvalue wcare waddr      se  we   clk  sleep                   vref
  |    |    |      |     |         |   |    |     |                       |
 +v----v----v------v-----v-+      +v---v----v-----v----+                  |
 | input_latch x68 (VVDD)  |      | demkey_controller  |--> ready         |
 +--+----------+--------+--+      | (sg13g2 cells, VDD)|                  |
    |          |        |         +-+-----+------+-----+                  |
    |          |        |  header_on|  clamp|  search_phase, write_phase,  |
    |          |        |           |       |  capture, awake              |
 +--v-------+ +v-------+ +v---------+  +---v----+ +v-------------+         |
 |searchline| |bitline | |row_decoder|  |power_  | |clock_driver  |         |
 |driver x16| |drv x16 | |wordline_  |  |header  | |sae, len,     |         |
 +--+-------+ +-+------+ |driver x16 |  +---+----+ |blen, replicas|         |
    | sl, slb   | bl     +-+---------+      | VVDD +-+------------+         |
 +--v-----------v----------v------+         v        | sae                   |
 | tcam_array 16 x 16 tcam_cell   | ml[15:0]   +-----v-------------------+   |
 | (VDD)                          |----------->| sense_pair x8           |<--+
 +--------------------------------+            | (VVDD, output gate VDD) |--> match[15:0]
                                               +-------------------------+
```

## 2 Results

<!-- headline-start -->
<!-- headline-end -->

## 3 Datasheet

The pins, the operation and timing, the figures of every row with the corner
where each is worst and its source (model, schematic or extracted layout), the
area, the planted faults and the open items are in the datasheet,
`doc/datasheet.rst`. Its tables and plots are
generated from a finished sign-off by

```
make datasheet RUN="CI 1a2b3c4" BUILD=build
```

which runs `tools/datasheet_tables.py` and `tools/plot_datasheet.py` on
`build/signoff/demkey/` and `build/signoff/sense_pair/`, and writes the
results table above from the same run. The target is not
part of `make` or CI. The design notes (`doc/design_notes.rst`) keep every
design failure, the run times and the crossing runs.

## 4 Building and running

The project needs the tools below on the path. The kit is read from
`$PDK_ROOT/ihp-sg13g2`.

| Tool      | Used for                                                              |
|-----------|-----------------------------------------------------------------------|
| signoff   | the project's sign-off: runs the benches at their corners and holds each figure to its limit |
| ngspice   | every bench, with the kit's OSDI device models                        |
| yosys     | synthesis of the controller to `sg13g2_stdcell` (read_slang)           |
| python3   | the netlist scripts in `tools/`, the tests and the datasheet plots (pytest, klayout, matplotlib, fetched by `make test`) |
| klayout   | the layout script of the sense core, with the kit's PCells             |
| openroad, sta | the stock flow of the controller (OpenROAD-flow-scripts in `$FLOW_HOME`) and its timing at the slow and fast corners |
| iverilog, vvp | the timed model, the controller bench and the reset test            |
| make, git | the build and the check that generated files match their scripts      |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failure is on the open list in `signoff/pending`, which is
printed at the end of every CI run.

The main job, the whole transistor macro through the function bench at the
typical corner, is run by

```
make sim BENCH=function CORNER=tt
```

and the tests pass with

```
make test
```

`make sim` takes any bench of `signoff/demkey.toml` (function, sequence, decode,
hold, latency, margin, wake, energy, sleep, powerup, write, model, flow, logic,
reset) and any corner
(tt, ss, ff, sf, fs), and first builds what the configuration reads: the
routed controller, the Icarus cell models and the drawn sense core. `make`
alone takes the controller through the stock flow
(`flow/run_flow.sh`, under a minute), converts the routed netlist with its wire
capacitance to SPICE under `build/`, strips the kit's cell models of their
specify blocks for Icarus, checks that
every generated netlist and bench equals what its script writes now, draws the
sense core into `build/layout/sense_pair.gds` and prints its LU.b tie distance
and wide-metal spacing figures (`tools/rule_check.py`). The
whole sign-off, as CI runs it, is `.ci/run`.

## 5 Files

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| spice/     | one hand-written subcircuit a leaf block; row, array, slices and top typed out by `tools/` |
| rtl/       | the controller in SystemVerilog                                       |
| model/     | the timed model of the macro and its generated typical parameter set  |
| flow/      | the stock-flow script of the controller, its settings and constraints |
| syn/       | the Yosys script of the stand-alone synthesis                         |
| benches/   | the sign-off benches; `benches/blocks/` holds the block benches used for sizing |
| tools/     | netlist and bench generators, the controller netlist converter, the cycle reference model, the datasheet table and plot scripts |
| tests/     | pytest tests of the measurements and the converter; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| layout/    | the layout script of the sense core                                   |
| crossings/ | the configuration of the crossing runs (`make crossings`), outside CI  |
| signoff/   | sign-off configurations, the copy of the locked limits and the open list |
| doc/       | datasheet with its generated tables and plots, design notes with every design failure, and the review table |

The generated files start with a comment that names their script, and `make`
fails when one differs from what its script writes. The repeated device lines
of `row_decoder` and `clock_driver` were typed out by short loops that are not
kept; those two files are edited by hand since.
