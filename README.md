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

This release is a first cut: every block is transistors and the whole macro
runs in ngspice with the synthesised controller. No block is drawn yet, so the
latency and margin rows are met on the schematic sense core only.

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

Every figure below comes from the schematic: transistor netlists of every
block, the synthesised controller as kit cells, no drawn layout and no model.
Runs named `s5_BENCH_CORNER` are `signoff sim signoff/demkey.toml BENCH
--corner CORNER` runs of 2026-12-25 on this design with the project's options
(`method=trap reltol=1e-4 klu`); their folders are not kept. The CI run of
section 2.1 repeats every row at every corner of the row.

| Row (limit) | Figure | Corners | Runs | Status |
|---|---|---|---|---|
| function_typical (0 errors) | 0 errors, 624 bits checked | tt | s5_function_tt | met |
| function (0 errors, every corner) | 0 errors at every corner; restore 0.45 ns to 0.86 ns, R2 gap 512 ps to 1139 ps | all five | s5_function_* | met |
| function_coverage (at least 160 bits) | 624 bits | all five | s5_function_* | met |
| latency (at most 4.5 ns) | 3.82 ns at -40 C, 3.83 ns at 85 C; far-row search line 0.71 ns, sae 0.22 ns, resolve 0.32 ns | ss, 1.08 V | s5_latency_ss | met on the schematic sense core |
| margin_mismatch (at least 150 mV) | 544.2 mV to 612.0 mV | all five, 10 samples each | s5_margin_* | met |
| margin_match (at least 150 mV) | 387.8 mV to 718.2 mV | all five, 10 samples each | s5_margin_* | met |
| wake (at most 20 ns) | 17.79 ns (ff) to 18.47 ns (ss); VVDD at release below 0.44 mV; peak supply 2.4 mA to 6.0 mA | all five | s5_wake_* | met |
| search_energy (at most 5 pJ; stretch 3 pJ) | 3.13 pJ, largest VDD - VVDD 98 mV | tt | s5_energy_tt | met; stretch missed |
| sleep_current (at most 2 uA; stretch 1 uA) | 0.836 uA with the clock running (0.408 uA held), VVDD at 14 mV | ff, 1.32 V, 85 C | s5_sleep_ff | met, stretch met |
| powerup_ready (0 errors) | 0 errors | all five | s5_powerup_* | met |
| write_mismatch (0 errors) | 0 cells wrong in 5 samples each | tt, sf | s5_write_tt, s5_write_sf | met |
| write_bitline_hold (at least 0 ps) | 595 ps (tt), 716 ps (sf), 907 ps (ss) | tt, sf, ss | s5_write_* | met |
| input_hold (at least 0 ps) | 41.1 ps (ff) to 92.9 ps (ss) | all five | s5_function_* | met with the synthesised controller |
| control_hold (at least 0 ps) | 23.8 ps (ff) to 67.1 ps (ss) | all five | s5_function_* | met with the synthesised controller |

The leakage figures measured before sizing (one cell 2.41 nA at ff, 85 C) are
in the design notes, section 2. Rows not built yet (model, controller bench,
reset test, flow, datasheet, drawn sense core, planted faults) are listed in
`signoff/pending`.

### 2.1 CI run

Not run yet on this design.

## 3 Pins

The macro has the pins below. Every input is sampled at the rising edge of
clk and comes from a flip-flop clocked by clk.

| Pin          | Direction | Description                                                         |
|--------------|-----------|---------------------------------------------------------------------|
| clk          | input     | search clock, 200 MHz, 50 % duty                                    |
| key[15:0]    | input     | search key                                                          |
| mask[15:0]   | input     | a 1 masks that key bit, which then never mismatches                 |
| wvalue[15:0] | input     | value written into the addressed entry                              |
| wcare[15:0]  | input     | a 0 writes a don't-care into that bit                               |
| waddr[3:0]   | input     | addressed entry of a write                                          |
| we           | input     | write enable                                                        |
| se           | input     | search enable                                                       |
| sleep        | input     | sampled high, the periphery is off from that edge on; its fall wakes the macro at once |
| vref         | input     | fixed 0.8 V reference of the match-line threshold                   |
| match[15:0]  | output    | a 1 marks an entry that matched the last admitted search; all low in sleep |
| ready        | output    | searches and writes are admitted while it is high                   |
| vdd, vss     | supply    | main rail, 1.08 V to 1.32 V                                         |

A write stores D0 = wcare & ~wvalue and D1 = wcare & wvalue, so a stored 0 is
D0 = 1, a stored 1 is D1 = 1 and a don't-care is both low. A search drives
sl = key & ~mask and slb = ~key & ~mask.

## 4 Operation

Search lines are driven on the rising edge and discharge every mismatching
match line against its keeper. On the falling edge sense enable fires, the
search lines return low and each latch resolves. The output latch on VVDD
holds the result for the next cycle, and a VDD gate forces match low while the
periphery sleeps. Each precharge stays off until its own latch has resolved
(done = NAND of the latch outputs) and restores its line before the next
rising edge.

A write is admitted like a search into its own clock gate. One word line rises
for the high phase, and the bitlines keep their write values until the replica
word line has fallen below about 0.2 V. The input latches reopen only in the
low phase with both replica lines low.

The sleep flop samples sleep at a rising edge and turns the header off. The
fall of sleep clears it at once, the header turns on, and after one cycle of
wait ready rises. The first search is admitted at the edge after ready.

## 5 Building and running

The project needs the tools below on the path. The kit is read from
`$PDK_ROOT/ihp-sg13g2`.

| Tool      | Used for                                                              |
|-----------|-----------------------------------------------------------------------|
| signoff   | the project's sign-off: runs the benches at their corners and holds each figure to its limit |
| ngspice   | every bench, with the kit's OSDI device models                        |
| yosys     | synthesis of the controller to `sg13g2_stdcell` (read_slang)           |
| python3   | the netlist scripts in `tools/` and the tests (pytest)                 |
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

`make sim` takes any bench of `signoff/demkey.toml` (function, latency, margin,
wake, energy, sleep, powerup, write) and any corner (tt, ss, ff, sf, fs). `make` alone
synthesises the controller, converts it to SPICE under `build/` and checks that
every generated netlist and bench equals what its script writes now. The
whole sign-off, as CI runs it, is `.ci/run`.

## 6 Files

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| spice/     | one hand-written subcircuit a leaf block; row, array, slices and top typed out by `tools/` |
| rtl/       | the controller in SystemVerilog                                       |
| syn/       | the Yosys script                                                      |
| benches/   | the sign-off benches; `benches/blocks/` holds the block benches used for sizing |
| tools/     | netlist and bench generators, the controller netlist converter, the cycle reference model |
| tests/     | pytest tests of the measurement and the converter; inputs in `tests/cases/` |
| signoff/   | sign-off configuration, the copy of the locked limits and the open list |
| doc/       | design notes with every design failure, and the review table          |

The generated files start with a comment that names their script, and `make`
fails when one differs from what its script writes. The repeated device lines
of `row_decoder` and `clock_driver` were typed out by short loops that are not
kept; those two files are edited by hand since.
