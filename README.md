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

Every block is transistors and the whole macro runs in ngspice with the
synthesised controller. The sense core of two match lines is drawn by
`layout/sense_pair.py` from the kit's PCells. It is clean in DRC and LVS, and
its regeneration row is met on the extracted netlist in
`signoff/sense_pair.toml`. The whole-macro benches still simulate the
schematic of the sense core, because with the extracted core the macro misses
the latency row at the slow corner (design notes, section 3), so the latency
and margin rows below are met on the schematic sense core only.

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

All figures below come from one run, named "CI bd6af20" here: `.ci/run` on a
clean clone of commit bd6af20, started 2026-12-26 03:36 UTC on eight cores,
which took 2,834 s (47 minutes). `signoff/demkey.toml` ended `SIGNOFF OPEN`
with every failure on the open list, and `signoff/sense_pair.toml` ended
`SIGNOFF PASS`. The figures beside the rows (restore, R2 gap, shares of the
cycle, VVDD, trip points) are read from the same run's logs.

The rows of the whole macro come from the schematic: transistor netlists of
every block, the schematic of the sense core and the synthesised controller as
kit cells. No figure comes from a model.

| Row (limit) | Figure | Corners | Source | Status |
|---|---|---|---|---|
| function_typical (0 errors) | 0 errors, 624 bits checked | tt | schematic | met |
| function (0 errors, every corner) | 0 errors at every corner; restore of a discharged line 0.46 ns (ff) to 0.89 ns (ss); R2 gap 515 ps (ff) to 1145 ps (ss) | all five | schematic | met |
| function_coverage (at least 160 bits) | 624 bits | all five | schematic | met |
| latency (at most 4.5 ns) | 3.84 ns at -40 C, 3.86 ns at 85 C; far-row search line 0.71 ns, sae 0.22 ns after the falling edge, resolve 0.28 ns | ss, 1.08 V | schematic sense core | met on the schematic; missed with the extracted core (section 2.2) |
| margin_mismatch (at least 150 mV) | 544.3 mV (fs) to 612.1 mV | all five, 10 samples each | schematic sense core | met |
| margin_match (at least 150 mV) | 387.8 mV (ss) to 718.3 mV; trip points 578 mV to 684 mV | all five, 10 samples each | schematic sense core | met |
| wake (at most 20 ns) | 17.80 ns (ff) to 18.49 ns (ss); VVDD at release 1.7 uV to 0.43 mV; peak supply current 2.4 mA (ss) to 6.0 mA (ff) | all five | schematic | met |
| search_energy (at most 5 pJ; stretch 3 pJ) | 3.20 pJ; largest VDD - VVDD 102 mV | tt | schematic | met; stretch missed |
| sleep_current (at most 2 uA; stretch 1 uA) | 0.836 uA with the clock running, 0.409 uA with it held; VVDD in sleep 14 mV | ff, 1.32 V, 85 C | schematic | met; stretch met |
| powerup_ready (0 errors) | 0 errors | all five | schematic | met |
| write_mismatch (0 errors) | 0 cells wrong in every sample | tt and sf, 5 samples each | schematic | met |
| write_bitline_hold (at least 0 ps) | 444 ps (ff) to 907 ps (ss) | all five | schematic | met |
| input_hold (at least 0 ps) | 41.1 ps (ff) to 93.5 ps | all five | schematic | met with the synthesised, unrouted controller |
| control_hold (at least 0 ps) | 23.8 ps (ff) to 67.0 ps | all five | schematic | met with the synthesised, unrouted controller |

The widened completion gate of the sense core (section 2.2) raised the search
energy from 3.13 pJ (run CI 87c46da) to 3.20 pJ. Rows not built yet (model,
controller bench, reset test, flow, datasheet) are listed in `signoff/pending`
and read "not measured" below.

### 2.1 CI table

The table below is `spec/table.md` as `signoff run signoff/demkey.toml` wrote
it in run CI bd6af20. "Worst" is the worst value over the corners and samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong match bits and ready checks over the whole written pattern, full transistor macro | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong match bits and ready checks over the whole written pattern, full transistor macro | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| match bits compared against the expected vectors (16 a checked search) | at least 160 | 624 |  | tt | 624 | 624 | met on the schematic |
| rising search edge at the clk pin to the last match output settled, extracted sense core | at most 4.5 | 3.8566 | ns | ss temp=85 | 3.8374 | 3.8566 | met on the schematic |
| measured trip point minus a one-bit-mismatch match line at sense enable, untrimmed | at least 150 | 544.26 | mV | fs sample 3 | 544.26 | 612.07 | met on the schematic |
| matching match line at sense enable minus the measured trip point, untrimmed | at least 150 | 387.75 | mV | ss sample 9 | 387.75 | 718.25 | met on the schematic |
| sleep release at the pin to the settled, correct match vector of the first admitted search | at most 20 | 18.486 | ns | ss | 17.798 | 18.486 | met on the schematic |
| supply energy a search cycle, mixed pattern, schematic with wire loads | at most 5 | 3.1993 | pJ | tt | 3.1993 | 3.1993 | met on the schematic |
| search_energy_stretch | at most 3 | 3.1993 | pJ | tt | 3.1993 | 3.1993 | missed on the schematic (stretch) |
| main supply current in sleep with the array retaining and the clock running | at most 2 | 0.83555 | uA | ff | 0.83555 | 0.83555 | met on the schematic |
| sleep_current_stretch | at most 1 | 0.83555 | uA | ff | 0.83555 | 0.83555 | met on the schematic (stretch) |
| timed model latency against the transistors with the extracted sense core, same corner | at most 10 |  | % |  |  |  | not measured |
| failed checks of the self-checking controller bench around the model | at most 0 |  |  |  |  |  | not measured |
| controller output bits that are X or Z after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| router violations of the controller through the stock flow with sg13g2_stdcell | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| controller from power-up in sleep with ready, waited and capture at 1 and sleep_q at 0 or 1: early ready, admission or header errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cells of the full row read back wrong after five writes with mismatch in the cells; bitlines held until the word line has closed | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| time from the written word line falling below 0.2 V to the first high bitline leaving 0.9 vdd; the written value must stand until the word line has closed | at least 0 | 444.34 | ps | ff | 444.34 | 907.24 | met on the schematic |
| earliest launched pin change after the input latches have closed, whole macro with the synthesised controller; the routed controller is not in the bench yet | at least 0 | 41.1 | ps | ff | 41.1 | 93.46 | met on the schematic |
| earliest change of se, we or sleep at a controller sampling element (lgcp latch or flop master) after it has closed, whole macro with the synthesised controller; the routed controller is not in the bench yet | at least 0 | 23.8 | ps | ff | 23.8 | 67 | met on the schematic |

### 2.2 Drawn sense core

The sense core of two match lines is drawn by `layout/sense_pair.py` and
signed off in `signoff/sense_pair.toml` at the tt, ss and ff corners of the
limits. In run CI bd6af20 it passed the kit's DRC deck and LVS, and its
extracted netlist met the regeneration row below, with each match line held
150 mV below its measured trip point. The cell is 1,030 um2 (39.18 um by
26.35 um). `tools/rule_check.py` measured the largest distance from N+
active to a substrate tie as 3.08 um (LU.b, at most 20 um) and found no
neighbour within 2.2 um of a wide line.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sae rising to done rising with each match line held 150 mV below its measured trip point, sense core alone | at most 0.45 | 0.43118 | ns | ss | 0.19594 | 0.43118 | met |

The extracted trip point at ss is 0.696 V against 0.671 V on the schematic.
The whole-macro benches do not use the extracted core yet. With it, the macro
missed the latency row at ss (4.77 ns at 85 C; at -40 C no output settled
before the next edge) and the function bench gave 50 wrong bits at ss and 15
at sf (runs of 2026-12-26, design notes, section 3), because the core's
0.3 um output-latch gates were sized without its wiring and the latch of a
matching line resolves slowly at 1.03 V of VVDD with 12 fF on each output.
The latency row therefore stays met on the schematic sense core only, and the
open list says so.

### 2.3 Planted faults

Both planted faults were caught in run CI bd6af20.

| Fault | Slip | Caught by |
|---|---|---|
| `sae_buffer_narrow` | the sae buffer PMOS of `clock_driver` at 0.80 um instead of 8.00 um | latency row: 4.63 ns at -40 C and 4.62 ns at 85 C |
| `w2_finger_missing` | the gate of one W2 finger of line 0 left unconnected in the layout script | LVS of `signoff/sense_pair.toml` |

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
| python3   | the netlist scripts in `tools/` and the tests (pytest, klayout)        |
| klayout   | the layout script of the sense core, with the kit's PCells             |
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
synthesises the controller, converts it to SPICE under `build/`, checks that
every generated netlist and bench equals what its script writes now, draws the
sense core into `build/layout/sense_pair.gds` and prints its LU.b tie distance
and wide-metal spacing figures (`tools/rule_check.py`). The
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
| tests/     | pytest tests of the measurements and the converter; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| layout/    | the layout script of the sense core                                   |
| crossings/ | the configuration of the crossing runs (`make crossings`), outside CI  |
| signoff/   | sign-off configurations, the copy of the locked limits and the open list |
| doc/       | design notes with every design failure, and the review table          |

The generated files start with a comment that names their script, and `make`
fails when one differs from what its script writes. The repeated device lines
of `row_decoder` and `clock_driver` were typed out by short loops that are not
kept; those two files are edited by hand since.
