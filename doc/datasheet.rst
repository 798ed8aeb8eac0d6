.. ============================================================================
.. datasheet.rst       Demkey ternary CAM macro datasheet
.. ============================================================================

=====================================
Demkey 16 x 16 ternary CAM datasheet
=====================================

1 Description
=============

Demkey is a 16-entry by 16-bit ternary CAM macro for the packet classifier of
a network switch chip, on IHP SG13G2 with the 1.2 V ``sg13_lv`` devices. Every
200 MHz cycle it compares a masked 16-bit key with all sixteen stored words and
returns one match bit per word, latched within 4.5 ns of the search edge. The
array of 16T NOR cells and the controller sit on the main rail VDD. The rest
of the periphery sits on the virtual rail VVDD behind a PMOS header, which is
turned off between search bursts. The stored words survive sleep.

Each match line is sensed by a clocked regenerative latch whose threshold,
Vt + (W2/W1)(VREF - Vt), is set by ratioed triode input devices against the
fixed reference VREF, after the built-in-threshold comparator of Lecture 400,
"Discrete-Time Comparators (Latches)", Fig. 8.5-6. Each line's precharge is
released by the completion of its own latch.

The block diagram shows the signal flow of one search.

::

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
    |driver x16| |drv x16 | |wordline_  |  |header  | |sae, latch    |         |
    +--+-------+ +-+------+ |driver x16 |  +---+----+ |enable        |         |
       | sl, slb   | bl     +-+---------+      | VVDD +-+------------+         |
    +--v-----------v----------v------+         v        | sae                   |
    | tcam_array 16 x 16 tcam_cell   | ml[15:0]   +-----v-------------------+   |
    | (VDD)                          |----------->| sense_pair x8           |<--+
    +--------------------------------+            | (VVDD, output gate VDD) |--> match[15:0]
                                                  +-------------------------+

Every block is a transistor netlist in ngspice. The sense core of two match
lines (``sense_pair``) is also drawn with the kit's PCells and signed off on
its own, clean in DRC and LVS, with its regeneration row simulated on the
extracted netlist. Section 4 states for every figure whether it comes from the
model, the schematic or an extracted layout.

2 Pins
======

The macro has the pins below. Every input is sampled at the rising edge of clk
and is expected from a flip-flop clocked by clk.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - search clock, 200 MHz, 50 % duty
   * - key[15:0]
     - input
     - search key
   * - mask[15:0]
     - input
     - a 1 masks that key bit, which then never mismatches
   * - wvalue[15:0]
     - input
     - value written into the addressed entry
   * - wcare[15:0]
     - input
     - a 0 writes a don't-care into that bit
   * - waddr[3:0]
     - input
     - addressed entry of a write
   * - we
     - input
     - write enable
   * - se
     - input
     - search enable
   * - sleep
     - input
     - sampled high, it turns the periphery off from that edge on; its fall
       wakes the macro at once
   * - vref
     - input
     - fixed 0.8 V reference of the match-line threshold
   * - match[15:0]
     - output
     - a 1 marks an entry that matched the last admitted search; all low in
       sleep
   * - ready
     - output
     - searches and writes are admitted while it is high
   * - vdd, vss
     - supply
     - main rail, 1.08 V to 1.32 V

Each cell stores two bits D0 and D1, and the search lines follow the key and
mask as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 30 10 10

   * - Stored
     - D0
     - D1
     - Key bit and mask
     - sl
     - slb
   * - 0
     - 1
     - 0
     - 0, unmasked
     - 0
     - 1
   * - 1
     - 0
     - 1
     - 1, unmasked
     - 1
     - 0
   * - X (don't-care)
     - 0
     - 0
     - any, masked
     - 0
     - 0

A write stores D0 = wcare & ~wvalue and D1 = wcare & wvalue, so the pair
D0 = D1 = 1 is never written.

3 Operation and timing
======================

3.1 Search cycle
----------------

A search is admitted when se, ready and ~sleep are high and we is low. The
decision is taken in the low phase and held in a latch-type clock gate, so the
gated clock search_phase is stable across both of its edges. At the rising
edge the input latches close, the sense latches reset and every precharge
turns off. The search lines then drive, and each mismatching cell discharges
its match line against the line's weak keeper.

At the falling edge search_phase falls and sae rises. Each latch compares its
line with its built-in threshold and regenerates. The completion gate
(done = NAND of the latch outputs) turns the precharge back on, so the line is
restored before the next rising edge. The output latch takes the decision of
an admitted search while clk is low, and match holds that vector for the next
cycle. A bit that keeps its value does not move.

.. include:: datasheet_plots.rst
   :start-after: .. plot-latency-start
   :end-before: .. plot-latency-end

3.2 Write
---------

A write is admitted like a search, when we, ready and ~sleep are high, into
its own clock gate write_phase. One word line rises for the high phase, and
the bitlines of every column hold their values until the replica word line has
fallen below about 0.2 V. When we and se are both high the write is done and
the search is refused, so match holds. The input latches reopen only in the
low phase with both replica lines low.

3.3 Sleep and wake
------------------

sleep is sampled at a rising edge like every other input, so the operation
admitted at that edge completes. The header then turns off, the word-line
clamps on VDD hold every word line low, ready falls, and VDD gates hold every
match pin low. Nothing inside the macro toggles in sleep, although the clock
may keep running.

The fall of sleep turns the header on at once, without waiting for an edge.
At the next rising edge (E0) the controller starts a wait of one cycle. The
senses at the falling edges of E0 and E1 restore every match line from 0 V,
ready rises at E1, and the first search is admitted at E2. Searches and writes
before ready are refused, and match reads zero until the first search has
resolved. Power-up with sleep high reaches the sleep state at the first clock
edge.

.. include:: datasheet_plots.rst
   :start-after: .. plot-wake-start
   :end-before: .. plot-wake-end

3.4 Timing parameters
---------------------

The timing parameters of the macro are the figures below. Each is measured by
the bench named beside it, and its value at the worst corner is given under
its row name in section 4.

.. list-table::
   :header-rows: 1
   :widths: 16 44 14 14 12

   * - Parameter
     - Definition
     - Row
     - Bench
     - Limit
   * - Input hold margin
     - fastest ``sg13g2_dfrbp_1`` clock-to-Q from the clk pin less the hold
       time of wvalue, wcare and waddr at the clk pin (fast corner, 1.32 V,
       -40 C and 85 C)
     - ``input_hold``
     - hold
     - at least 50 ps
   * - Control hold margin
     - the same clock-to-Q less the larger hold time of se and we, or of
       sleep
     - ``control_hold``
     - hold
     - at least 50 ps
   * - Latency
     - rising search edge at the clk pin to the last match output settled at
       90 % of VDD. Every timing figure holds with one sg13g2 gate input and
       10 fF on each match pin and on ready; a heavier load lengthens the
       latency.
     - ``latency``
     - latency
     - at most 4.5 ns
   * - Wake
     - fall of sleep at the pin to the settled, correct match vector of the
       first admitted search
     - ``wake``
     - wake
     - at most 20 ns
   * - Write bitline hold
     - written word line below 0.2 V to the first high bitline leaving 90 %
       of VDD
     - ``write_bitline_hold``
     - write
     - at least 0 ps

3.5 Setup and hold
------------------

Setup and hold times are given at the clk pin, from its rising half-supply
crossing to the half-supply crossing of the input pin. Each was found by
moving the edges of one input group together, from a PWL source through
1 kohm with 80 ps edges, until the macro failed: a wrong match, a wrong
write, a wrong admission or ready one cycle early or late. The last passing
edge is given, so each figure is pessimistic by at most one bisection step:
9.4 ps for hold and 17 ps for setup on the write slice, 3.9 ps for hold and
5.5 ps for setup on the whole macro. A positive hold time means that the pin
must stay until that long after the clk pin, and a negative setup time that
the pin may arrive that long after it.

.. setup-hold-start

The setup and hold times below were found by the decks of ``make timing``,
one bench at one corner at a time with ``signoff sim
timing/input_timing.toml`` (runs named in the last column, 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 18 13 13 13 13 30

   * - Input group
     - Hold, ff, 1.32 V, -40 C
     - Hold, ff, 1.32 V, 85 C
     - Setup, ss, 1.08 V, -40 C
     - Setup, ss, 1.08 V, 85 C
     - Circuit and runs
   * - key, mask
     - 1.9 ps
     - 6.1 ps
     - 0.3 ps
     - -3.3 ps
     - whole macro; ``uic_hold_key_fast_cold``, ``uic_hold_key_fast_hot``, ``uic_setup_key_slow_cold``, ``uic_setup_key_slow_hot``
   * - wvalue, wcare, waddr
     - 9.8 ps
     - 10.0 ps
     - 37.5 ps
     - 50.8 ps
     - write slice; ``timing_hold_ffm40``, ``timing_hold_ff85``, ``timing_setup_write_slow_cold``, ``timing_setup_write_slow_hot``
   * - se, we
     - 17.2 ps
     - 17.7 ps
     - 202.7 ps
     - 199.1 ps
     - write slice; the same runs
   * - sleep
     - -12.0 ps
     - -11.4 ps
     - 668.5 ps
     - 664.6 ps
     - write slice; the same runs
   * - launch flop clock-to-Q, fastest
     - 99.7 ps
     - 106.0 ps
     - 
     - 
     - ``sg13g2_dfrbp_1`` beside the clk pin, both Q directions

These hold times are those of the fast corner. At ss, sf and fs the hold time
is longer, and inputs that changed shortly after the clk pin were taken into
the wrong cycle there, so every input must come from a flip-flop clocked by
clk.

The key and mask rows were run at reltol 1e-3, the project's tolerance, with
the macro started awake without an operating point, and the write-slice rows
at reltol 1e-4. The earlier key runs at reltol 1e-4 passed and failed at the
same edges in the steps that they share, and read within 1 ps of these
(design notes, section 3.6).

.. setup-hold-end

A flip-flop on the same clock launches its output no earlier than the
clock-to-Q in the last line of the table, measured from the clk pin, so each
input group keeps that clock-to-Q less its hold time as margin. The rows
``input_hold`` and ``control_hold`` hold that margin to at least 50 ps on the
hold bench at every run of CI.

4 Results
=========

The figures come from the two sign-off configurations: the whole macro, whose
rows are simulated on transistor netlists of every block at the corners of the
specification, and the drawn sense core alone. The corners are tt (1.20 V,
27 C), ss (1.08 V, -40 C, slow passives), ff (1.32 V, 85 C, fast passives), sf
(1.08 V, -40 C) and fs (1.08 V, 85 C). A row without its own corners holds at
all five.

The sense margins of the macro are the rows ``margin_macro_match``,
``margin_macro_mismatch`` and ``margin_macro_decision``. They are measured on
all sixteen latches of the whole macro, with the floorplan wire on its
top-level nets, over six fixed-seed mismatch samples at ss, 1.08 V, -40 C,
where the latch regenerates slowest. The rows ``margin_match``,
``margin_mismatch`` and ``margin_decision`` measure the two latches of the
two-row slice over ten samples at every corner. The slice carries no
top-level wire, so it serves as a check at the other corners and does not
stand for the macro. Each trip point is found after a decision of the same
latch one cycle earlier, a match for the match margin and a one-bit mismatch
for the other, because the latch's trip follows its last decision. In run CI
6685b96, on the extracted sense core, the trip after a match lies 49 to 138 mV
above the trip after a mismatch on the macro at ss, and at most 60 mV above it
on the slice at every corner. The whole macro's match margin of 153.2 mV
therefore has about 3 mV of room over its limit of 150 mV (open list).

The Source column follows from the configuration. A row is "extracted layout"
when its bench instantiates a cell that has a layout in its configuration, and
the rest of such a bench is still schematic. A row is "schematic" when every
block of its bench is a transistor netlist from ``spice/`` with estimated wire
loads. In every bench of the whole macro each net that crosses the floorplan
(sae, capture, clamp, vref, len, the search and write phases, blen, the match
lines, the search lines and the decoder outputs) carries its estimated wire
at 0.2 fF/um, from a floorplan with the eight drawn cores stacked beside the
array (section 7). In every bench of the whole macro the controller is the routed
netlist of the stock flow, as kit cells with the extracted capacitance of
each net. The rows of the
model bench are "model", those of the controller bench and reset test "RTL",
and those of the stock flow "routed netlist".

.. include:: datasheet_results.rst
   :start-after: .. results-rows-start
   :end-before: .. results-rows-end

The timed model is compared with the whole transistor macro inside the model
bench, on the latency bench's stored pattern and two searches, each corner at
its own temperature. Latency runs from the clk pin rise to the last output
settled (90 % rising, 10 % falling). The figures below are
``model.macro_latency_ns``, ``model.latency_ns`` and
``model.latency_error_pct`` of run CI 6685b96, with the extracted sense core
and the floorplan wire in the model's block decks and in the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole macro (ns)
     - Timed model (ns)
     - Error (%)
   * - tt
     - 3.439
     - 3.410
     - 0.83
   * - ss
     - 4.029
     - 3.979
     - 1.24
   * - ff
     - 3.162
     - 3.158
     - 0.12
   * - sf
     - 3.623
     - 3.601
     - 0.62
   * - fs
     - 3.714
     - 3.670
     - 1.19

At tt the model gives 4.604 pJ for the second search, against 4.902 pJ drawn
from vdd by the whole macro in the same run, an error of 6.1 %
(``model.energy_error_pct``, row ``model_energy``, run CI 6685b96).

The model ships one parameter set for each corner in ``model/``:
``demkey_timing_tt.svh``, ``demkey_timing_ss.svh``, ``demkey_timing_ff.svh``,
``demkey_timing_sf.svh`` and ``demkey_timing_fs.svh``. Each is written by the
model bench at its corner, the bench that holds ``model_agreement``, and
names its run in its first line. A simulation selects the set of its corner
with the define ``DEMKEY_TIMING`` and ``model/`` on the include path, for
instance ``iverilog -g2012 -I model -DDEMKEY_TIMING='"demkey_timing_ss.svh"'``;
without the define the model reads ``demkey_timing_tt.svh``.

.. include:: datasheet_plots.rst
   :start-after: .. plot-margin-start
   :end-before: .. plot-margin-end

5 Stretch rows
==============

Two rows of the specification are stretch goals: a search energy of at most
3 pJ and a sleep current of at most 1 uA. They are measured in the same runs
as their binding rows and printed in section 4 with the status "stretch", and
they gate nothing. A missed stretch row is not listed as an open item.

6 Sleep current and search energy
=================================

6.1 Sleep current
-----------------

The sleep current is measured on the whole macro at ff, 1.32 V, 85 C, with the
array retaining and VVDD settled at its sleep level. The bench cells have their
own supply, so the figure is the current of the macro's vdd pin alone.

The sleep bench reads 1.078 uA with the clock running and 2.375 uA in its
window with the clock held, with VVDD at 29 mV (run CI 6685b96, schematic
blocks with the extracted sense core). The split runs below were made on
earlier designs, before the sense latch was widened and the top-level wire
was added.

Each block's share comes from the block deck ``benches/blocks/sleep_split.sp``,
which runs the sleep bench on ``spice/demkey_split.spice``, the macro top
with each kind of block on a supply branch of its own behind a 0 V ammeter.
The table below gives the shares in run ``r7_ssplit_ff`` (ff, 1.32 V, 85 C,
9.8 CPU minutes), on the design of this datasheet before the search-line
drivers and the input latches' pass devices were narrowed (section 6.2). Its
total with the clock running equals the sleep bench's 1.083 uA on that design
(run ``r3_sleep_ff``). The
VVDD blocks draw their leakage through the header, so their sum is contained
in the header's branch.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Branch
     - Clock running
     - Clock held
   * - array
     - 0.439 uA
     - 0.440 uA
   * - controller
     - 0.310 uA
     - 0.264 uA
   * - header branch: header, its driver and the VVDD blocks below
     - 0.190 uA
     - 0.191 uA
   * - VDD output gates (16)
     - 0.144 uA
     - 0.144 uA
   * - word-line drivers (16), on VVDD
     - 0.050 uA
     - 0.050 uA
   * - sense cores (8), on VVDD
     - 0.051 uA
     - 0.048 uA
   * - search-line drivers (16) and input latches (68), on VVDD
     - 0.069 uA
     - 0.066 uA
   * - clock driver and decoder, on VVDD
     - -0.029 uA
     - 0.023 uA
   * - bitline drivers (16), on VVDD
     - 0.001 uA
     - -0.001 uA
   * - total at the vdd pin
     - 1.083 uA
     - 1.038 uA

Only the controller's share moves with the clock. The array draws 0.44 uA in
the macro, less than the 0.62 uA of 256 cells in the leakage deck
``benches/blocks/leakage.sp``, whose cells sit with every line at 0 V and
their match line at VDD. The 100 um header raised its branch from 0.053 uA
(run ``droop_ssplit_ff``, 25 um) to 0.190 uA.

The figure with the clock held is not a settled reading of the macro's
leakage. On this design the split run reads 1.038 uA and the sleep bench
0.820 uA for the same circuit and the same window (the last microsecond of a
20 us settling with the clock low), while their figures with the clock running
agree to 0.02 nA. Earlier runs read 0.409 uA (run CI bd6af20), 0.847 uA (run CI
f4bd069), 0.855 uA (run ``droop_ssplit_ff``), 0.568 uA (run
``droop_sleep_ff``), 0.836 uA (run CI c609b80), 2.352 uA (run CI 48c3c98) and
now 2.375 uA (run CI 6685b96) with the clock held, while the figure with the
clock running rose steadily with the leakage added. The cause was not found
(design notes, section 3.10). The figure of the sleep row is the one with the
clock running.

6.2 Search energy
-----------------

The search energy is the vdd charge of the energy bench's eight searches at
tt, 1.2 V, 27 C, times VDD and divided by eight, with estimated wire loads
(0.2 fF/um) on every schematic block, the floorplan wire on every top-level
net (section 7) and the extracted wiring of the sense core. Word a (0 to 15)
stores 0xC3A5 with bit a inverted and bit (a + 1) mod 16 stored as don't-care
(``stored_pattern`` in ``tools/bench_harness.py``). The eight searches follow
one idle cycle, in the order of ``ENERGY_KEYS`` in ``tools/gen_benches.py``;
a 1 in the mask masks that key bit, and four of the eight mask half the key.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Search
     - Key
     - Mask
   * - 1
     - 0xC3A5
     - 0x00FF
   * - 2
     - 0xC2A4
     - 0x0000
   * - 3
     - 0xC3A5
     - 0xFF00
   * - 4
     - 0x5A5A
     - 0x0000
   * - 5
     - 0xC3A7
     - 0x00F0
   * - 6
     - 0xC3A5
     - 0x0F0F
   * - 7
     - 0x3C5A
     - 0x0000
   * - 8
     - 0xC3A5
     - 0xF0F0

Other patterns, such as alternating all-match and all-mismatch searches, draw
more.

The energy bench reads 5.131 pJ with VVDD drooping by at most 42.5 mV below
VDD (run CI 6685b96, schematic blocks with the extracted sense core), the
figure of the tables of this datasheet, so the row of at most 5 pJ is still
missed (open list). Before the keeper and the sense
core's devices off the timed paths were made lighter (design notes, section
3.19) it read 5.389 pJ with 44.5 mV of droop (run CI 48c3c98). Without the
top-level wire and with the narrower sense latch of an earlier
design the same bench read 4.705 pJ (run CI c609b80).

Each block's share comes from the block deck
``benches/blocks/energy_split.sp``, the energy bench on the split top. Every
branch is paid at VDD, because the header passes VVDD's charge from vdd. The
present core has no block run of its own. The table below gives the shares on
the design before the keeper and the devices off the timed paths were made
lighter, in run ``r10_esplit_tt`` (tt, 4.0 minutes), whose total equals that
design's energy bench figure of 5.389 pJ to 0.002 pJ, and on the design before
the sense latch was widened and the top-level wire was added, in run
``r9_esplit_tt``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Branch
     - Energy, ``r10_esplit_tt``
     - Energy, ``r9_esplit_tt``
   * - sense cores, VVDD branch (8)
     - 3.25 pJ
     - 2.89 pJ
   * - clock driver
     - 0.78 pJ
     - 0.61 pJ
   * - search-line drivers (16)
     - 0.51 pJ
     - 0.47 pJ
   * - input latches (68)
     - 0.17 pJ
     - 0.15 pJ
   * - bitline drivers, decoder and word-line drivers
     - 0.00 pJ
     - 0.00 pJ
   * - header branch: the VVDD blocks above, the decoupling and the header driver
     - 4.71 pJ
     - 4.14 pJ
   * - controller
     - 0.55 pJ
     - 0.45 pJ
   * - VDD output gates (16)
     - 0.13 pJ
     - 0.12 pJ
   * - array
     - 0.00 pJ
     - 0.00 pJ
   * - total at the vdd pin
     - 5.39 pJ
     - 4.71 pJ

On that design the sense cores carried about 60 % of the energy. Their share
was the charge of 172 fF of extracted wiring a pair on out, outb, done, pren,
capn, set and reset, the sense latches themselves and the restore of the match
lines with their top-level wire. The clock driver's share grew with the wire
on sae and len, and the controller's with the wire on capture and the phases.
On the model bench's own two searches at tt the timed model gives 4.60 pJ a
search against 4.90 pJ from the whole transistor macro, 6.1 % apart (row
``model_energy``, run CI 6685b96).

7 Area
======

Only the sense core is drawn, so its area is measured on the layout and the
area of the macro is estimated.

.. include:: datasheet_results.rst
   :start-after: .. results-area-start
   :end-before: .. results-area-end

The sum is a lower bound. The input latches, the search-line and bitline
drivers, the decoder and word-line drivers, the clock driver, the header with
its 32 pF of MOS decoupling and the 1 pF MIM capacitor on vref have no layout
and no pitch in the plan, so they are not estimated, and the controller's cell
area leaves out its placement and wiring. Note that a drawn sense core is much
taller than the two array rows that it serves (6.0 um), so the cores cannot
sit on the row pitch as drawn. Until the core is redrawn on that pitch, the
benches take the wire of a floorplan with the eight cores stacked beside the
array, 220 um from the first core to the last, and the controller, clock
driver, header and vref capacitor below the column periphery. Each odd match
line enters its core on the far side, so the match lines carry 2.2 fF to
26.2 fF, and sae, capture and vref 50.0 fF each, as ``tools/gen_top.py``
estimates them from the drawn core's size (design notes, sections 3.18 and
3.19).

.. figure:: sense_pair_layout.png
   :width: 70%

   The drawn sense core of two match lines, drawn by ``make layout-png`` from
   the GDS that ``make layout`` writes.

8 Planted faults
================

Each planted fault is a patch applied to a copy of the project, whose first
lines say that it is a deliberate test bug. signoff reruns the row that the
fault names at every corner of that row, or the layout check it names, and the
fault must make it fail. The four faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Fault
     - Slip
     - Row it must fail
   * - ``saen_pulldown_narrow``
     - pull-down NMOS of the first sense-enable buffer stage in
       ``clock_driver`` at 0.16 um instead of 1.60 um
     - ``sae_share`` (whole macro)
   * - ``sae_buffer_narrow``
     - output PMOS of the sense-enable buffer in ``clock_driver`` at 3.00 um
       instead of 8.00 um
     - ``model_sense`` (timed model at ss)
   * - ``admission_without_sleep``
     - search and write admission in the controller RTL without ~sleep
     - ``logic_bench``
   * - ``w2_finger_missing``
     - the Via1 of one W2 finger gate of line 0 left out of the layout
       script
     - LVS of the drawn core

The figures with which each was caught in the named run are the following.

.. include:: datasheet_results.rst
   :start-after: .. results-faults-start
   :end-before: .. results-faults-end

9 Open items
============

A figure or part not yet met is listed in ``signoff/pending`` and printed at
the end of every CI run. No release is cut while one stands.

.. include:: datasheet_results.rst
   :start-after: .. results-open-start
   :end-before: .. results-open-end
