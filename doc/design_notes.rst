.. ============================================================================
.. design_notes.rst    Demkey design notes and failures
.. ============================================================================

===================
Demkey design notes
===================

1 Design
========

Demkey is built as first-cut transistors on the ``sg13_lv`` devices of
IHP SG13G2. Every leaf block is one hand-written subcircuit in ``spice/``. The
row, the array, the two-row slice and the macro top are typed out by scripts
in ``tools/`` and committed beside them. The controller is taken from
``rtl/demkey_controller.sv`` through the kit's stock OpenROAD flow
(``flow/run_flow.sh``), and its routed netlist is converted to SPICE under
``build/`` by ``tools/netlist_to_spice.py``, with each net's extracted
capacitance. The sense core is drawn by ``layout/sense_pair.py``, and every
bench that holds it simulates its extracted netlist.

The write bench runs a slice of its own, ``spice/demkey_writeslice.spice``
from ``tools/gen_write.py``: the controller, the clock driver, the header, all
68 input latches, the sixteen bitline drivers, the decoder and all sixteen
word-line drivers, and one full row (row 10). The other fifteen rows load each
bitline as one off access device of the summed width, junction area and
perimeter, and their wire. With the whole write path and one row in place the
bench runs in about a twentieth of the time of the macro, which lets the row
``write_mismatch`` run with cell mismatch.

2 Leakage before sizing
=======================

The off currents below were measured at ff, 1.32 V, 85 C before the array was
sized (deck ``benches/blocks/leakage.sp``, averaged over 60 ns to 100 ns of a
transient after settling). Word line, bitlines and search lines were at 0 V
and the match line at VDD, which is the sleep state of a cell. All figures of
this section are from the schematic. The deck was run with ngspice when the
array was sized, and that run was given no name and not kept. The
whole-macro sleep current that it was a budget for is measured by the sleep
bench (section 3 and the datasheet).

.. list-table::
   :header-rows: 1

   * - Item
     - Off current from VDD
   * - tcam_cell holding 0, 1 or X, every device minimum (first cut)
     - 3.55 nA
   * - tcam_cell holding 0, 1 or X, pull-ups at L = 0.50 um (as built)
     - 2.41 nA
   * - sg13g2_dfrbp_1, clock held, Q = 0 and Q = 1
     - 20.9 nA and 32.2 nA
   * - VDD output gate (VVDD at 0 V, clamp high)
     - 3.64 nA

The deck was run again at ff on the cell netlists of run CI 77dc9dd, with the
extracted sense core (run leak_ff, by hand on 2026-12-26 at 09:50 UTC). The
cell and the flip-flop read as above, and the output gate, now 1.5 um PMOS and
1.0 um NMOS, reads 5.04 nA.

The off current of a 0.15 um wide device against its length at the same
corner (Vgs = 0, Vds = 1.32 V) is given next. The NMOS leaks more as it is
lengthened, because its threshold falls with length in this kit, so every
storage NMOS stays at 0.13 um and only the pull-ups were lengthened.

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.13
     - 0.15
     - 0.20
     - 0.25
     - 0.30
     - 0.40
     - 0.50
   * - sg13_lv_nmos (nA)
     - 0.525
     - 0.719
     - 1.570
     - 2.559
     - 3.462
     - 4.783
     - 5.541
   * - sg13_lv_pmos (nA)
     - 0.705
     - 0.621
     - 0.428
     - 0.309
     - 0.236
     - 0.158
     - 0.119

One tcam_cell leaks 2.41 nA, which is above the 2.3 nA a cell that the plan
allowed before it changed. The floor is set by the two minimum NMOS devices
of each half (about 0.52 nA each), which cannot be shortened. Each 6T half
leaks 1.2 nA, so the 256 cells draw 0.62 uA, inside the array's share of
1.2 uA. The sleep budget is redone below with these figures.

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate at ff, 1.32 V, 85 C
   * - array, 256 cells at 2.41 nA
     - 0.62 uA
   * - controller, four sg13g2_dfrbp_1 and about eleven gates
     - 0.20 uA
   * - sixteen VDD output gates
     - 0.06 uA
   * - header off current (periphery block figures)
     - see section 4
   * - total before the header
     - 0.88 uA (limit 2 uA, stretch 1 uA)

3 Design failures
=================

Each failure met while building the design is listed with its cause and fix.
Figures are from the schematic unless a row names the drawn or extracted
sense core or the model. Rows that name a run give it as ``sN_BENCH_CORNER`` (a
``signoff sim`` run; ``s5`` runs are described in section 4). Rows of the
first cut that name no run come from the block benches in
``benches/blocks/`` or from whole-macro runs that were not kept and whose
names were not recorded.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - One tcam_cell leaked 3.55 nA at ff, 85 C.
     - The minimum PMOS pull-ups leaked 0.70 nA in each half.
     - Pull-ups at L = 0.50 um (0.12 nA). The NMOS stay at 0.13 um, because
       their off current grows with length in this kit.
   * - The match line jumped by +150 mV at latch reset and -160 mV at sense.
     - One sae foot was shared under W1 and W2, so its tail node swung 0 V to
       0.8 V each cycle and coupled through the W1 gate.
     - W1 and W2 sources go to VSS, with one sae switch per side between the
       triode device and the latch NMOS.
   * - The first latch regenerated with tau near 78 ps at tt.
     - Narrow triode pair and latch devices against the output load.
     - Wider W1, W2 and latch, longer latch NMOS, wider latch PMOS and
       0.3 um logic gates on the outputs (about 55 ps at tt).
   * - The trip point fell to 0.59 V at ff with W2/W1 = 0.545.
     - The wider pair moved the balance point.
     - W2/W1 = 0.60, which puts the trip at 0.61 V to 0.67 V over tt, ss and
       ff on the block bench.
   * - The replica search line ran at twice the delay of a real line.
     - The select PMOS of the replica gate had its gate at VSS, so it fought
       the pull-down.
     - Its gate goes to VVDD, as in the real driver.
   * - blen stayed high for 2.2 ns after the falling edge.
     - The word-line detector PMOS (0.15/2.0 um) pulled up too slowly.
     - 0.15/0.25 um; the static trip rose to 0.29 V to 0.38 V, and the line
       is near 0 V whenever len or blen switch.
   * - The input latches closed 0.121 ns after clk at tt, near the 0.13 ns
       fastest clock-to-Q of a launching flop.
     - Clock path too weak into 68 latch enables.
     - Wider clock pull-down and buffer devices (0.101 ns at tt, 0.075 ns at
       ff).
   * - The search-line phase from a bare ``sg13g2_lgcp_1`` took 0.30 ns at tt
       (0.59 ns at ss) into sixteen column drivers.
     - The clock gate's output stage drives about 90 fF.
     - ``sg13g2_buf_8`` after the search clock gate and ``sg13g2_buf_4``
       after the write clock gate, instantiated in the RTL.
   * - The synthesised controller joined ``header_on`` and ``awake`` into one
       net, which one SPICE node cannot name twice.
     - Yosys merges equal outputs.
     - ``splitnets -ports`` and ``insbuf`` give each port its own buffer, and
       the converter refuses a port-to-port assign.
   * - Yosys and Icarus refused the kit's Verilog cell models.
     - Conditional specify paths that neither parser accepts.
     - Synthesis reads the cells as black boxes from Liberty.
   * - Whole-macro transients started with ``uic`` left every stored 1 at
       about 0.72 V, so a one-bit mismatch line only fell to 0.70 V at sense
       enable at tt, -40 C and read as a match.
     - With ``uic`` the inner nodes of the PSP devices start at 0 V, and the
       storage nodes did not recover within the run. A lone cell recovered,
       the 16 x 16 array did not.
     - No ``uic``: the operating point is solved with the stored pattern as
       ``.ic``, the launch flops held clear, sleep launched from Q_N so that
       it is high at power-up, and a ``.nodeset`` that puts the controller in
       its sleep state.
   * - Figures printed as ``bench.name`` were not read.
     - The sign-off command reads ``name = value`` and adds the bench name
       itself.
     - Benches print bare names.
   * - Measures taken before ``linearize`` were lost.
     - ``linearize`` and every new analysis open a new plot, which does not
       see the vectors of the old one.
     - Figures are copied to control variables with ``set`` first.
   * - The whole macro simulated at about 15 s a nanosecond.
     - reltol of 1e-4 and the default sparse solver.
     - reltol 1e-3 with gear (same match-line voltage to 0.3 mV over 8 ns)
       and KLU, which cut the factor time fivefold: about 6.5 s a nanosecond.
   * - At power-up with ``sleep_q`` at 0 and clk high, the controller pulsed
       ``search_phase`` or ``write_phase`` once before the first falling edge
       (powerup bench, ``powerup_pulse_sleepq0 = 1`` at tt).
     - The latch inside ``sg13g2_lgcp_1`` powers up at a random value and is
       transparent only while its clock is low, so with clk high it keeps
       that value until the first fall.
     - None needed in the circuit: the array holds no data at power-up and
       ``ready`` is 0, so no admitted operation is lost. The powerup bench
       counts errors from the first falling edge plus 0.5 ns and prints the
       pulse apart; with ``sleep_q`` at 1 the gate clock is held low and the
       latch clears (``powerup_pulse_sleepq1 = 0``).
   * - The whole-macro function bench read 21 wrong match bits at tt (run
       ``s2_function_tt``): entries with a one-bit mismatch read as matches.
       Their match lines fell only to 0.53 V to 0.64 V at sense enable,
       against a trip near 0.6 V, while the two-row slice took the same line
       to 0.06 V.
     - Every stored 1 of the array drifted off the rail: 1.28 V after the
       wake ramp, 1.09 V 12 ns after its write, so the compare stacks
       weakened. ``listing e`` showed the array pull-ups on a net
       ``xdut.{vdd}``: ngspice 45 turns a node past the 99th of an instance
       line into the parameter of the same name, and the array instance had
       vdd at node 129, so 1,024 pull-ups sat on a floating net. A lone cell,
       the slice and the write slice (100 nodes or fewer) were not hit.
     - The array subcircuit takes its supplies first (``vdd vss ml0 ...``),
       so no supply node is past the 99th; the rule is written in
       ``tools/gen_array.py``. Before the cause was found, trap in place of
       gear, reltol 1e-4, a 0.02 ns largest step and rshunt 1e12 were each
       tried on a run of 20 ns to 40 ns and changed nothing.
   * - Sleep current 2.10 uA at ff, 1.32 V, 85 C (run ``s3_sleep_ff``)
       against at most 2 uA, once the array drew its leakage from vdd.
     - The synthesised gate clock was an ``sg13g2_nor2b_1`` with clk on its
       inverted input, so the cell's inner inverter toggled every cycle in
       sleep; the budget of section 2 had also left out the header's off
       current.
     - Both clock gates are placed by name with clk on a plain input
       (``sg13g2_or2_1`` for the flop clock, ``sg13g2_and2_1`` for the gate
       clock). The sleep bench now reads 0.836 uA with the clock running and
       0.408 uA with it held low (run ``s5_sleep_ff``).
   * - The function bench stopped with "timestep too small, trouble with node
       vref" at sf (65.5 ns), the wake bench at ff (12.4 ns), margin sample 9
       at ss (4.26 ns, CI run) and write sample 5 at tt (13.3 ns, node
       ck_in), all with ``method=gear reltol=1e-3``.
     - The stops fall where a latch decides near its trip point or where the
       VVDD domain ramps up; an ideal capacitor or 50 ohm in series in place
       of the vref MIM gave the same stop, so it is the integration, not the
       capacitor model.
     - ``method=trap reltol=1e-3 klu`` ran those four through; see the next
       rows for the stops that trap at that tolerance still gave.
   * - The function operating point at ss spent 52 minutes in gmin and
       source stepping and failed (run ``s2_function_ss``).
     - The VVDD domain, held only by leakage at -40 C with the header off,
       has no well-defined operating point.
     - Benches that start asleep start from their stored state with ``uic``:
       the pattern, every controller node that could pulse the header or a
       clamp, the supplies, the sources and the charged vref capacitor are set
       by ``.ic``, and VVDD, the match lines and the search lines start at
       0 V. Benches that start awake solve the operating point with the
       header on.
   * - After an idle, write or wake cycle every sense latch still held a
       stale "match" decision when capture rose at the next search edge, so
       the output latches were set before the search was sensed; the wake
       bench at ff read that glitch as a 15.41 ns wake.
     - Capture rose with clk, before sense enable had reset and refired the
       latches.
     - Capture is NOR(clk, not searched): it opens the output latches only
       while clk is low. The wake and function benches count every crossing
       of every match bit in each cycle and take a glitch as an error.
   * - With se and we changing about 0.08 ns after the clk pin at fs, the
       search clock gate dropped a search that the capture flip-flop, which
       sampled the same decision apart, still admitted, so all sixteen match
       bits read 1.
     - Two elements sampled one decision.
     - Capture is taken from the search clock gate's own output through a
       latch (``sg13g2_dlhrq_1``), so a late pin can only refuse a search.
       The function bench has a search followed at once by a write and by an
       idle cycle, and prints the hold margin of se, we and sleep
       (``control_hold_ps``).
   * - With PWL pins, write samples 1 and 2 (operating-point start) and 4
       (uic start) at tt stopped with "timestep too small, trouble with node
       ck_in" at 13.2 ns.
     - The stop lay inside the wake ramp after sleep fell at 11.2 ns, with
       the decoder's VVDD nodes jumping from 0.27 V to 0.82 V; ck_in was not
       the cause. The device that failed to converge was not found.
     - The write row needs no wake, so the write bench starts awake and
       ready with the header on, and the wake is judged by the wake bench at
       every corner and by the function bench, which wakes three times.
   * - The wake bench read VVDD at 61 mV at release (run ``s5_wake_tt``,
       first try), above the 15 mV at which VVDD settles in sleep at ff.
     - The uic start charges every main-rail node from 0 V within its first
       0.1 ns, and that step couples into VVDD; the clock edge at E0 adds
       about 3 mV.
     - A bench switch holds VVDD at 0 V until 0.05 ns before sleep falls.
       VVDD at release is 1.7 uV to 0.44 mV (runs ``s5_wake_*``), and the
       wake time at tt moved by less than 0.02 ns.
   * - With trap at reltol 1e-3 the function bench stopped with "timestep too
       small, trouble with node vref" at ff (2.43 ns), fs (4.50 ns), sf
       (25.3 ns) and ss (25.8 ns) on its first uic start (runs
       ``s5_function_*``, first try), and the wake bench at ff at 2.64 ns
       once its switch opened after the clock edge.
     - The function start set only the sleep flop, the header and the
       pattern; vref and its capacitor started at 0 V and charged through
       1 kohm while the VVDD domain woke. With the start of the wake bench
       the function bench ran at tt, ff and fs, but still stopped at sf
       (35.3 ns) and ss (100.7 ns), and the wake bench at ff still stopped:
       the tolerance is too loose for the wake ramp at these corners.
     - The function bench takes the wake bench's start state, and the
       project's options are ``method=trap reltol=1e-4 klu``: the wake bench
       at ff runs through (17.79 ns, run ``s5_wake_ff``), and so does the
       function bench at every corner (runs ``s5_function_*``), at about 2
       to 2.2 times the run time of 1e-3.
   * - With reltol 1e-4 the margin bench at ss, sample 4, gave no figure:
       in its fifth trip run latch 0 read 0.22 V against 0.76 V 1.1 ns after
       the falling edge, which the bench took as a latch that never decided
       (run ``s5_margin_ss``, first try).
     - The forced level lay within a few millivolts of the trip point, so
       the latch was still leaving its metastable point; the tighter
       tolerance follows that slow start more closely than 1e-3 did.
     - A latch still undecided in a trip run is taken to sit at its trip
       point: the bisection closes on that level and prints a line saying
       so. A latch whose outputs were not measured still voids the run.
   * - The known-answer test of the supply measurement (1 Mohm in place of
       the macro) failed once the sleep bench took its new start state:
       ngspice refused an ``.ic`` line that named the vref capacitor inside
       the removed macro, and then the bench's own check voided the run,
       because ready and match0 floated up to 0.23 V with no macro to hold
       them.
     - The test dropped only ``.ic`` lines that began with a macro node,
       and left the outputs undriven.
     - The test drops every macro node from each ``.ic`` and ``.nodeset``
       line and holds the seventeen outputs low through 1 Mohm each, from no
       supply of their own; it reads 1.32 uA again.
   * - The first drawn sense core missed the regeneration row: 0.701 ns at
       ss against at most 0.45 ns (tt 0.474 ns, ff 0.367 ns; 0.252 ns on the
       schematic at ss), run ``signoff run signoff/sense_pair.toml`` of
       2026-12-26 02:30 UTC. In the whole macro at ss, -40 C, the same core
       let sae fall in about 1 ns and reset out and outb in about 1.5 ns, and
       no match bit reached 0.9 VDD before the next edge (latency bench by
       hand on a copy, 2026-12-26).
     - A row-and-riser floorplan (40.0 um by 41.1 um) with wiring bands and
       Metal4 risers across the whole cell put 18.6 fF of wiring on out0,
       16.7 fF on outb0 and 36.3 fF on sae. The schematic of the core held
       no estimate of its own wiring, so its 0.3 um gates were sized
       without it.
     - The core was placed again with the gate channel shared across the
       well edge and one Metal3 segment a net a channel (second attempt,
       below).
   * - The second drawn core (38.0 um by 26.35 um) still missed the row:
       0.601 ns at ss (tt 0.371 ns, ff 0.274 ns), and its trip point at ss
       moved from 0.672 V to 0.799 V (``signoff sim signoff/sense_pair.toml
       regen --corner ss``, 2026-12-26 03:25 UTC).
     - The two latch sides saw unequal wiring (out0 10.69 fF against outb0
       13.43 fF, la0 4.83 fF against lb0 3.34 fF), which sets a dynamic
       offset, and out and outb still carried more wiring than devices while
       the 0.3 um completion PMOS charged done. On the extracted netlist with
       every wiring capacitor removed the core gave 0.677 V and 0.223 ns;
       tripling the completion PMOS alone gave 0.462 ns, and upsizing or
       shortening the latch devices gave 0.53 ns to 0.58 ns (hand edits of
       the extracted ss netlist, outside the project).
     - Third attempt: the completion PMOS xdpa and xdpb at 0.90 um, the
       merged NAND devices split, and every channel track of the shorter of
       out and outb, and of la and lb, lengthened to match the other. The
       row reads tt 0.270 ns, ss 0.431 ns and ff 0.196 ns on the extracted
       core (39.18 um by 26.35 um), with the trip point at ss 0.696 V
       against 0.671 V on the schematic (``signoff run
       signoff/sense_pair.toml --only drc,lvs,pex,spec``, 2026-12-26 03:00
       UTC). out0 and outb0 carry 12.24 fF and 12.14 fF; the 25 mV left
       comes from 1.11 fF between out0 and sb0 with no partner on the other
       side.
   * - The own measurement of LU.b and the wide-metal space could not be a
       row of ``signoff/sense_pair.toml``: signoff voided its figures because
       the command never read the simulated netlist.
     - signoff holds every command bench to the netlist it simulates, and
       this measurement reads only the GDS.
     - ``make`` (target ``rules``, part of ``all``) runs
       ``tools/rule_check.py`` on the drawn core and prints its figures in
       every CI log. The kit's DRC deck, run by signoff's drc check, judges
       LU.b and the Metal1 spacing rules on the same GDS.
   * - Layout DRC on the way to a clean core: Metal1 minimum area (M1.d) on
       the inner stack nodes of 0.3 um fingers, shapes off the 5 nm grid,
       the ntap1 buried layer too close to the other well (NBL.d), and
       overlapping Via2 cuts and notches (V2.a, V2.b, M2.b) where two pins of
       one net met a track from both sides.
     - The PCell's Metal1 strip on an unconnected stack node is below the
       minimum area; device origins fell between grid points; ntap1 always
       draws a buried layer; close pins each got their own via.
     - Inner stack strips drawn 0.6 um tall, every coordinate and origin
       snapped to 5 nm, the VVDD well extended 0.66 um past its tie row, and
       one Via2 for each group of close pins joined on Metal2.
   * - A first test of the rule measurement expected -0.10 um of margin and
       read -0.37 um, and a folder given as the GDS was reported as a
       missing file.
     - The test's 0.23 um neighbour ran 11 um, so the 10 um rule (0.60 um)
       applied as well, and the script tested only for existence.
     - The neighbour's run was cut to 2 um, and the script reports "not a
       file" for anything but a regular file.
   * - The layout script ended with exit status 0 after an error.
     - ``raise SystemExit`` inside ``klayout -zz`` does not set the exit
       status.
     - The script raises ``RuntimeError``, which does.
   * - Intermediate layouts of the third attempt showed how little wiring
       moves the trip point: 2.33 fF from out0 to pren0 gave 0.896 V and
       0.612 ns at ss, and out and outb of equal total length but unequal
       length a channel (1.98 fF apart) gave 0.752 V. One version read
       0.672 V at ss only because two imbalances of opposite sign cancelled.
     - The latch decides from the first few tens of millivolts on out and
       outb, so a femtofarad on one side acts as an offset of tens of
       millivolts.
     - Balance is judged net by net (out against outb, la against lb, each
       within 0.3 fF), never from the trip point alone.
   * - With the third drawn core in the whole macro, the latency row was
       missed at ss: 4.77 ns at 85 C, and at -40 C no output settled before
       the next edge; the function bench gave 50 wrong bits at ss and 15 at
       sf, and the first search after wake missed 8 bits at ss (latency,
       function and wake benches with the layout key set, on copies of the
       tree, 2026-12-26 03:03 UTC).
     - In the macro the latch of a matching line resolved 0.80 ns after sae
       (0.32 ns on the schematic core): VVDD sits at about 1.03 V at ss,
       -40 C, so out and outb hover near 0.5 V, where both cross-coupled
       pairs are close to threshold, while each carries 12 fF of wiring and
       4.35 fF between them. The output latch path (0.3 um set and reset
       gates and latch devices, capn from a 0.3 um inverter) added 1.4 ns
       from done to match against 0.77 ns on the schematic.
     - Not mended at that point: the benches kept the schematic core.
       Hand edits of the extracted netlist at ss, -40 C (latency runs of
       2026-12-26 03:10 to 03:35 UTC, outside the project) show the way: the
       set and reset gates and capn inverter three to four times wider and
       the output latch devices two to three times wider give 4.39 ns (and
       4.39 ns at 85 C), and halving the out-outb coupling as well gives
       4.32 ns, while wider or longer latch PMOS did not help (4.42 ns and
       4.45 ns). That leaves about 0.1 ns to the limit, too little to land
       without the sense core redrawn around a smaller latch.
   * - Second attempt at the macro latency with the drawn core: the set and
       reset gates, the output latch and the capture inverter at 0.9 um to
       1.2 um in schematic and layout gave 4.520 ns at ss, -40 C and
       4.515 ns at 85 C, still over 4.5 ns (latency bench with the layout
       key, copies of the tree, 2026-12-26 05:20 UTC).
     - A deck of the extracted core alone at ss, -40 C with VVDD at 1.03 V
       showed a falling match taking 0.93 ns from done, against 0.52 ns for
       a rising one: reset pulls q low, then qb rises through a stack of two
       0.9 um PMOS, then a 0.5 um NMOS pulls match down into its load.
     - Third attempt, two rows below.
   * - Two ways of shortening the falling output in the drawn core missed
       the regeneration row: the cross-coupled NMOS at L = 0.13 um gave
       0.521 ns at ss, and an inverter on reset with a PMOS that lifts qb at
       once gave 0.495 ns and 0.505 ns, with the trip point at ss moving to
       0.654 V and 0.785 V (``signoff run signoff/sense_pair.toml``,
       2026-12-26 05:25 to 05:33 UTC).
     - Each added or shortened device moved the channel track assignment of
       the layout script, and the new routing loaded out0 with 14.06 fF
       against 13.16 fF on outb0, or la0 with 5.10 fF against 3.82 fF on
       lb0.
     - Both were dropped. Only finger widths change in the third attempt,
       so that every track stays where it was.
   * - Third attempt, met: the qb and q stacks of the output latch at
       1.5 um, the output gate at 1.0 um (NMOS) and 1.5 um (PMOS), and the
       completion PMOS at 1.2 um, which wins back the regeneration time that
       the taller PMOS row costs. The macro latency with the extracted core
       is 4.393 ns at ss, -40 C and 4.287 ns at 85 C (latency bench with the
       layout key, 2026-12-26 05:37 UTC), and the regeneration row reads
       0.431 ns at ss, 0.273 ns at tt and 0.197 ns at ff with the trip point
       at ss at 0.696 V (``signoff run signoff/sense_pair.toml``, same
       time). out0 and outb0 carry 12.57 fF and 12.47 fF of wiring.
     - Wider fingers make the core 27.33 um tall (26.35 um before) at the
       same width of 39.18 um.
     - ``signoff/demkey.toml`` gives sense_pair its layout key, so every
       bench simulates the extracted core.
   * - The controller RTL with the kit cell models from ``make
       icarus-cells`` kept sleep_q, ready and search_phase at x in Icarus
       (first model run, 2026-12-26).
     - The kit's flip-flops and latches take their inputs through
       ``delayed_`` nets that only the ``$setuphold`` and ``$recrem`` checks
       of the specify blocks drive, so stripping the blocks left them
       floating.
     - ``tools/strip_specify.py`` ties each ``delayed_`` net to its own pin
       where it is declared, with a test on a small flop.
   * - The first sense run of the model bench searched the wrong key: the
       key pin changed 0.2 ns after the search edge and drove slb instead of
       sl (``signoff sim`` model run at tt, 2026-12-26).
     - The search-line driver took the key pin directly, without the input
       latch that holds it through the high phase.
     - The model bench changes key in the low phase before its search
       edge, as the input latch hands it on.
   * - In the timed model only the last of several output bits of one
       search took its new value in Icarus 13.
     - Output bits were driven by ``fork ... join_none`` from an automatic
       task, and the forked calls shared their arguments.
     - One process per output bit, started by a request and dropped when a
       later request takes the bit over.
   * - The reference package of the logic bench did not compile in Icarus
       13 (syntax errors at a struct-typed parameter and at struct
       arguments).
     - Icarus 13 stopped at a named assignment pattern for a struct
       parameter and at struct-typed function ports in a package.
     - The reference uses plain functions of vectors and integers.
   * - A first test of the reference expected a search at an edge where we
       was high.
     - The test was wrong: a write wins over a search at that edge.
     - The test requests the write one edge later.
   * - The logic bench counted two failures (awake and header_on) at the
       sleep release 2.3 ns after an edge (run with a stand-in of the model,
       written for the bench before the model existed and not kept).
     - The release and a sample of the controller fell on the same instant,
       so the order of the two processes decided the result.
     - The release is at 2.2 ns, and no release falls on a sample time.
   * - The match glitch check of the logic bench passed while match went
       through X.
     - A comparison with an X bit is unknown, and an ``if`` on an unknown
       condition takes the else branch, so no failure was counted.
     - The check counts per bit with ``===``, and a bit settles when it
       reaches 0 or 1.
   * - With that fixed, the logic bench counted a "left their rail and came
       back" failure at each of the ten sleep entries (Icarus run of the
       logic bench with the committed tt parameter set and match read at
       each event). A first version also counted one at power-up.
     - The timed model drives match to X and back to 0 within one time step
       when clamp rises. No time passes, so no real output does this. At
       power-up the check started from 0, while match is X until the first
       edge.
     - The bench reads match 1 ps after each event, and its first cycle
       starts from X.
   * - The timed model's write energy covered the clock path alone, and
       that part read 0.378 pJ at tt (parameter set of commit 27b010f).
     - The model bench simulated no write block, and its clock run loaded
       blen with 0.30 um NMOS and 0.60 um PMOS a column, a quarter of the
       gate width of the four enable gates of a bitline driver (2.00 um NMOS
       and 1.60 um PMOS).
     - The clock run loads blen with the bitline driver's widths (0.478 pJ),
       and a write deck adds the address latches, decoder and word line
       (0.189 pJ) and sixteen columns of latches, bitline driver, cell and
       the bitline load of the other rows (0.076 pJ each), 1.884 pJ in all
       with 6.9 fJ for each storage bit that changes (``signoff sim`` model
       run at tt on commit c0cc7ea, 2026-12-26).
   * - With the extracted core, the fault sae_buffer_narrow (the sae buffer
       PMOS at 0.80 um) left every match output unsettled within the cycle
       at ss, so the latency bench gave no figure at -40 C or 85 C (latency
       runs on patched copies, 2026-12-26 06:05 UTC). signoff takes a run
       without a figure as a crash, which does not catch a fault.
     - The drawn core resolves later than the schematic one, so the same
       slip now pushes the decision past the end of the capture window.
     - The sense-enable pull-down at 0.16 um (saen_pulldown_narrow) is aimed
       at the latency row and gives 4.634 ns at -40 C and 4.595 ns at 85 C.
       The sae buffer PMOS is drawn at 1.60 um in its patch (the width of the
       NMOS above it) and aimed at the model's latency row.
   * - The model did not follow sae faults: with the sae buffer PMOS at
       2.40 um or 1.60 um the transistor reference at ss read 4.41 ns and
       4.66 ns, the model 4.15 ns and 4.29 ns (errors 5.9 % and 8.0 %), and
       the sense-enable pull-down at 0.16 um moved the model from 3.98 ns to
       4.24 ns only (model runs on patched copies, 2026-12-26 06:10 UTC).
     - The sense deck of the model bench drove sae from a kit buffer, so a
       slower sae edge of the clock driver reached CLK_TO_SAE_NS but never
       the resolve time.
     - The sense deck takes sae from clock_driver on a supply of its own. At
       ss the model reads 4.00 ns against 4.04 ns (0.95 %), and with the
       sae buffer PMOS at 1.60 um 4.618 ns against 4.660 ns (1.04 %), which
       misses the model latency row.
   * - The function bench at ss with the extracted core gave 0 errors but no
       figures: the measure of the latched waddr3 after the write of cycle
       26 found nothing in its window of one period (run on a copy,
       2026-12-26 05:46 UTC, 25.8 CPU minutes).
     - At ss the written word line falls below 0.2 V 3.55 ns after the edge
       and the input latches open about 1.3 ns later, so the latched write
       pins change 0.07 ns to 0.15 ns before the next edge, and one bit just
       after it. The latches stay transparent until len falls about 0.38 ns
       after that edge, so the change still lands.
     - The window of the latched-change measures reaches 1 ns past the next
       edge. Note that at ss the latched write pins reach the decoder only
       about 0.1 ns before the next edge; the back-to-back writes of the
       bench pass at every corner.
   * - The search energy rose from 3.20 pJ on the schematic core to
       4.569 pJ with the extracted core and the wider output path, with
       VVDD drooping by up to 131 mV (energy bench at tt on a copy,
       2026-12-26 06:30 UTC, 8.2 CPU minutes). The row (at most 5 pJ) is met
       and the stretch row (3 pJ) is missed, as before.
     - Every cycle the sense core charges about 167 fF of extracted wiring
       on sae, out, outb, done and pren, and the output latch and capn
       inverter are three to five times wider than in the first cut.
     - Not mended. The margin to the row is 0.43 pJ.

   * - The stock flow's clock tree step put twelve buffers, two dummy loads
       and seven delay buffers on clk, flop_clock and gate_clock, around the
       named clock gates (the first ``make flow`` run that passed the tree
       step).
     - The tree builder treats the three gates on clk and the flops and lgcp
       cells behind them as sinks to balance, although no net has more than
       three sinks.
     - The builder is given only ``search_clock`` (``CTS_ARGS`` in
       ``flow/config.mk``), a net of one sink that it leaves alone, so the
       clock network stays as the RTL places it.
   * - The clock tree step stopped with ODB-0370 on a dont-touch cell, and the
       repair after it with ODB-0445 (the first ``make flow`` runs).
     - The builder must reconnect clock pins of the named cells, and the
       non-default routing rule that it applies has no undo in the repair.
     - ``flow/release.tcl`` lifts the dont-touch mark for the tree step alone
       and ``flow/post_cts.tcl`` sets it again; the tree is built with
       ``-apply_ndr none``.
   * - Without a dont-touch mark the flow resized the sleep flop to
       ``sg13g2_dfrbp_2``, which the platform lists as don't-use.
     - Not traced. The platform's don't-use list did not stop the swap.
     - Every cell that the RTL places by name keeps a dont-touch mark outside
       the tree step (``flow/preserve.tcl``).
   * - With only the inferred clock-gating check on the gate clock's and2
       disabled, the routed controller missed setup by 0.864 ns at slow:
       awake from the sleep flop reached search_phase through the and2's B
       pin at 1.214 ns against 0.35 ns (``flow/sta.tcl`` run alone on that
       run's routed result). With nothing disabled, hold is -1.990 ns at
       slow and -2.281 ns at fast on the and2's gating check, and setup
       -0.676 ns at slow (``flow/sta.tcl`` run alone, with the disable line
       removed from a copy of the constraints, on the routed result that the
       benches use).
     - OpenSTA has no command that disables the gating check alone, and the
       same change of awake is a late gated-clock edge to the outputs. Both
       are the truncated pulse of the architecture's exception.
     - The timing from B to X of ``gate_clock_gate`` is disabled in
       ``flow/constraint.sdc`` with its reason beside it. Nothing else is
       waived.
   * - The first output budgets, written against the falling edge for
       capture and against the rising edge for both transitions of
       search_phase, failed by 4.5 ns.
     - search_phase, write_phase and capture are clocks to the analog
       blocks, so one budget per port paired the falling-edge transition with
       the wrong edge.
     - Each port's rising and falling transitions get budgets of their own
       against the rising edge (``output_budget`` in ``flow/constraint.sdc``).
   * - The routed netlist lists the controller's ports alphabetically, so a
       plain conversion would have joined the macro's clk to the
       controller's awake pin.
     - OpenROAD's ``write_verilog`` sorts the ports; the macro instantiates
       the controller in the RTL order.
     - ``tools/netlist_to_spice.py --ports`` writes the subcircuit in the
       RTL order and refuses a list that does not name every port.
   * - In the CI run of a clean clone (2026-12-28 05:01 UTC) the stock flow
       stopped in global routing on signal 11. Twelve more runs on two
       threads on that machine, three at a time, ended normally.
     - A race in OpenSTA's threaded arrival search: the stack ends in
       ``CheckCrpr::findCrpr`` under ``Latches::latchBorrowInfo``, run from
       its dispatch queue.
     - ``flow/run_flow.sh`` runs the flow on one thread (its default
       ``NUM_CORES``). Twelve such runs,
       six at a time, gave the same routed netlist and SPEF as a run on two
       threads, but for the date lines, in 68 to 75 s each.

   * - The first CI run with the extracted core ended SIGNOFF FAIL on the
       function rows at tt and sf: ngspice had not finished after the bench's
       35-minute time-out (run CI 93bf6a3). The three other function runs
       took about 34 minutes each.
     - The time-out was set from 25 to 28 CPU minutes measured with part of
       the machine idle. With all eight cores busy a run slows by about a
       quarter, and one more function run was sharing the cores.
     - The function time-out is 45 minutes. The margin trip search takes
       five bisection steps instead of six (12.5 mV of resolution), and the
       two sign-off configurations run side by side in ``.ci/run``, so that
       the run stays under 60 minutes.

   * - In run CI f4bd069 the sleep bench read 0.847 uA with the clock held,
       against 0.409 uA in run CI bd6af20, while the figure with the clock
       running moved only from 0.836 uA to 0.894 uA (both rows still met).
     - Not measured. Between the two runs the controller became the routed
       netlist of the stock flow, with its buffers and wire capacitance, and
       the VDD output gates of the sense core became 1.5 times (PMOS) and
       twice (NMOS) as wide.
     - Not mended. Each part must be measured on a supply of its own before
       the split in the datasheet can be trusted.
   * - The timed model gives 5.33 pJ a search at tt against 4.58 pJ from the
       energy bench (run CI f4bd069), 16 % high.
     - The model adds its per-cycle and per-column energies for its own mixed
       pattern, which is not the energy bench's pattern; the parts have not
       been compared one by one.
     - Not mended. No row holds the model's energy; the datasheet gives both
       figures.

3.1 Timed model against the whole macro
---------------------------------------

The model bench simulates the whole macro as its reference: the latency
bench's stored pattern and two searches, at E0 and E1, from the latency
bench's awake start with se already high and the key and mask latches holding
the first search. The model runs the same pattern in Icarus. The sense deck
that gives the model its sense, restore and output parameters has the power
header with its driver and decoupling, and on VVDD the clock driver, all 68
input latch enables, sixteen search-line drivers into columns of compare
stacks that hold the stored pattern, and all eight sense pairs. The runs of
this section are ``signoff sim signoff/demkey.toml model --corner CORNER -j 1``
on 2026-12-26, named ``model_ref_CORNER``, ``model_fault_ss`` and
``model_timing_tt``, and hand runs of single decks on copies (``scratch``),
whose folders were not kept.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - The model read 3.414 ns at tt against 3.553 ns for the whole macro on
       the same searches, 3.9 % fast (attempt 1, parameters from the block
       decks of commit 411b87a, run model_base_tt, against the reference of
       run model_ref_tt).
     - The sense deck had an ideal VVDD and one driven column, and the sae
       load was gate capacitance and wire. No line restored and no other
       column drew current while the lines decided.
     - Attempt 2: the sense deck on the power header with the full VVDD
       load. 0.136 % at tt (run model_ref_tt, commit a10193d).
   * - Attempt 2's sense deck found no operating point at ss, -40 C
       (``Transient op failed, timestep too small`` in the first
       model_ref_ss run).
     - The header gate, vref, the sense outputs, done and pren and the input
       latches had no start state.
     - The deck starts them as the macro benches do, and its latches hold the
       first search's key and mask.
   * - With attempt 2, the model read 4.267 ns at ss against 4.405 ns for the
       macro, 3.1 % fast (scratch decks of commit a10193d).
     - The rising outputs of the first search settle 0.33 ns later than those
       of the second (4.405 ns and 4.070 ns in the macro, 4.349 ns and
       4.055 ns in the sense deck), and attempt 2 timed the second search
       alone. Why the first search rises later was not traced.
     - Attempt 3: the rising and falling parameters come from the line that
       settles last in either search, and sae is timed from the clk pin rise
       less half a period, because the model's clock is high for exactly
       half a period. At ss the model then read 4.349 ns against 4.405 ns
       (1.27 %, the first model_ref_ss run, commit a1821ae). The figures of
       the committed bench at every corner are in the table below.
   * - The first search of the reference drew 4.73 pJ against 4.42 pJ for
       the second at tt (scratch reference deck of commit a10193d).
     - The first search starts from the operating point, and its window
       holds the settling of the start state.
     - Energy is compared on the second search. The model gives 4.249 pJ
       against 4.420 pJ at tt (3.9 %, run model_timing_tt).
   * - The fault sae_buffer_narrow, with the sae buffer PMOS at 1.60 um, gave
       no figure at ss: sae rose 0.75 ns after the clk pin fall and the
       rising outputs of the sense deck's first search missed their cycle
       (model bench on a patched copy).
     - The sense deck now drives all eight sense pairs from the clock
       driver on a drooping VVDD, where the old deck drove one pair and gate
       loads from an ideal rail.
     - At 2.40 um the first search's outputs still missed their cycle at
       ss (model bench on a patched copy), and the bench refused outputs
       that settled after the next edge. The patch draws the PMOS at 3.00 um,
       then the width of the first sae stage's PMOS, and the reference and sense
       runs time an output until 0.4 period past the next edge (1.45 ns for
       the last search). With the fault the model reads 4.749 ns at ss
       against 4.578 ns for the macro, so ``model_latency_slow`` (at most
       4.5 ns) fails (run model_fault_ss on a patched copy of commit 3ef93b4,
       7.5 CPU minutes); without it the row reads 4.341 ns (run
       model_ref_ss).
   * - With the 75 um header, the wider output path and the wider first
       sae stage, the fault sae_buffer_narrow no longer failed
       ``model_latency_slow``: the model read 4.391 ns at ss against 4.5 ns
       (run lead_model_fault_ss on a patched copy of commit d182d62), and
       4.082 ns without the fault (run lead_model_ss).
     - The faster design left 0.42 ns of the 4.5 ns limit, more than the
       fault's 0.31 ns.
     - The fault is aimed at ``model_sense``, the model's falling clock
       edge to its slower latch decision at ss against the latency budget's
       0.70 ns (0.25 ns to sae and 0.45 ns of regeneration): 0.565 ns
       without the fault and 0.840 ns with it, from the parameters of the
       same two runs. ``model_latency_slow`` was dropped with it.
   * - At ff the sense deck with the 36 write latches as gate loads and 0 V
       meters on the search-line drivers had not finished after 10 minutes
       (the first model_ref_ff run, commit 3e610c3, and a scratch run stopped
       after 9 CPU minutes).
     - Not traced. The same deck with all 68 latches and the drivers on VVDD
       ran in 2.4 CPU minutes at ff (scratch).
     - The sense deck keeps the latches and drivers as the macro has them, and
       the column energies come from the search-line deck again.
   * - The first sf run stopped when its reference deck passed the deck
       time-out of 10 minutes, with the cores shared by other runs (commit
       4947a99).
     - The deck time-out was set for the block decks alone.
     - Each deck of the bench has 15 minutes and the bench 22, twice its
       longest run. The rerun took 9.2 CPU minutes (run model_ref_sf).
   * - The model bench takes 6.9 to 11.0 CPU minutes a corner, against an
       aim of 6.
     - The reference deck takes 4.3 CPU minutes at tt, 2.6 of them in its
       operating point, which ngspice reaches by gmin stepping after a
       singular matrix at a bitline-driver node (the scratch deck stopped at
       0.3 ns). With ``rshunt=1e12`` it took 2.7 minutes, with a start state
       for every input latch it still went into gmin stepping, and source
       stepping had not finished after 2.4 minutes (three scratch runs, the
       last two stopped). The sense deck takes 2.0 to 3.7 minutes, and its
       operating point also needs gmin stepping.
     - Not mended. The bench's time-out is set from the measured time.

The model's latency against the macro at each corner, after attempt 3, is
listed below, from runs on commits 4947a99 (tt, ff) and a718f16 (ss, sf, fs),
which differ only in the deck time-outs. Every corner is within the 3 % goal
(``[[goal]]`` on ``model.latency_error_pct``), so attempt 3 stands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (ns)
     - Model (ns)
     - Error (%)
     - Run
   * - tt
     - 3.553
     - 3.564
     - 0.30
     - model_timing_tt
   * - ss
     - 4.405
     - 4.341
     - 1.45
     - model_ref_ss
   * - ff
     - 3.242
     - 3.251
     - 0.29
     - model_ref_ff
   * - sf
     - 3.789
     - 3.799
     - 0.26
     - model_ref_sf
   * - fs
     - 3.888
     - 3.897
     - 0.24
     - model_ref_fs


3.2 Free-line trip point
------------------------

The margin bench and the regeneration deck found the trip point on a match
line forced through 1 to 10 ohm. In a search the line is free: only its
keeper holds a matching line, and the sense latch's kickback and the rising
sae move it while the latch decides. Both decks now hold the line at the
forced level and let it go 0.2 ns before sae, and the trip is the line's
level at sae, which is the level that the margins compare with it. The
search lines of the slice start to fall (90 % of VDD) only 0.30 ns after sae
at tt and 0.48 ns after it at ss, so the release cannot wait for them
(``searchline_lag_ps``).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Trip, forced line
     - Trip, free line
   * - ``lead_margin_tt0`` and ``lead_margin_tt6`` (margin bench)
     - tt
     - 656.3 mV
     - 647.1 mV
   * - ``lead_regen_ss2`` (regeneration deck)
     - ss
     - 696 mV (design review)
     - 681.6 mV

At sae the free-line trip lies 9 to 15 mV below the forced one. The larger
differences of the design review (49 mV at ss, 56 mV at tt) compare the
levels at which the line was let go, before the keeper lifts it by about
80 mV/ns. Regeneration at ss is unchanged at 0.430 ns (``lead_regen_ss2``).

Each margin sample also checks the decisions of its two real searches
(``margin.decision_errors``, row ``margin_decision``): the latch of the
matching line must read high and that of the one-bit mismatch low, 3.5 ns
after the search edge.

Two failures came up on the way:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With the trip runs cut to a clock that falls 0.8 ns after E0
       (``lead_margin_tt4``), the trip read 790 mV at tt, 140 mV above the
       655 mV of a run that senses 2.5 ns after E0; with no start-up edges
       at all (``lead_margin_tt3``) every latch decided low up to 0.84 V.
     - Found later (section 3.17). A uic start drains VVDD, which recovers
       over about 3 ns, and the latch keeps part of its last decision.
     - The trip runs sense at the same falling edge after E0 as the search
       run does.
   * - At ss every trip run after the first collapsed on 0.65 V
       (``lead_margin_ss2``): the bench took a latch still undecided at its
       read as lying within a few millivolts of its trip.
     - On a free line a latch near its trip holds both outputs near 0.46 V
       for over a nanosecond (``out0`` 0.45 V, ``outb0`` 0.48 V 0.8 ns after
       sae, parted only 1.5 ns after it), while the keeper lifts the line.
     - Each trip run decides by the sign of out - outb at its read, 1.0 ns
       after the falling edge, and the bisection always takes its five steps.
   * - The model bench read 39.7 % between its search energy and the
       macro's at tt (run lead_model_tt), against 3.9 % before, with a
       column energy of 0.318 pJ against 0.057 pJ.
     - The first merged load row put m = 14 on ``tcam_loadcell`` itself,
       which the model bench's search-line deck also instances once a row,
       so its column carried 224 rows.
     - ``tcam_loadcell`` is one row's cell again, and the slice's load row
       is made of ``tcam_loadstack``, the fourteen rows in one.

3.3 Margin sample run time
--------------------------

A margin sample must take at most 1.2 CPU minutes. It took 2.55 minutes at
tt (``lead_margin_tt0``), of which about 49 s went to the search run, 17 s to
each of the five trip runs and 21 s to reading the netlist and models.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Run
     - CPU minutes at tt
   * - The fourteen load rows of the slice, alike in every node, become one
       row of kit devices with m = 14 and fourteen times the wire load, the
       same circuit. In hand runs of the tt deck (``lead_slice_a`` before,
       ``lead_slice_b`` after) the search run fell from 49 s to 36 s and a
       trip run from 17 s to 13 s.
     - ``lead_slice_a``, ``lead_slice_b``
     - about 2.0
   * - The first search is admitted in the low phase before E0, which takes
       the idle cycle out of the search run (9.55 ns instead of 14.5 ns).
     - ``lead_margin_tt5``
     - 1.49
   * - Trip runs cut to fall 0.8 ns after E0, or with no start-up edges.
     - ``lead_margin_tt4``, ``lead_margin_tt3``
     - 1.40 and 1.27, with wrong trips (above)

With the free line and five steps a sample takes 1.49 CPU minutes at tt
(``lead_margin_tt6``) and 1.55 at ss (``lead_margin_ss3``), with four other
simulations on the machine. The target of 1.2 minutes is missed after three
attempts; the open list carries it.

3.4 Function bench over its time budget
---------------------------------------

The whole-macro function bench of 39 cycles (196 ns) took 25 to 28 CPU
minutes alone and about 33 minutes with every core busy (run CI f4bd069),
against at most 20 minutes for a run at any corner. Each cycle of the whole
macro costs about 40 s of CPU at reltol 1e-4, and the sixteen port writes of
the pattern alone took 80 ns.

The bench was split into two whole-macro benches and one write-slice bench,
and every case that it checked is still checked:

- function (17 cycles, 86 ns): sleep, wake with the refused search at E1,
  port writes of entries 0, 15, 1, 14, 2, 13, 3 and 12 (every address bit
  written at both values, each entry starting as its complement), and the six
  searches over the pattern. The other eight entries are stored at the
  start.
- sequence (18 cycles, 91 ns): sleep and wake, a search, and then the
  fourteen cycles of admission, writes between searches, sleep sampled, a
  one-cycle sleep pulse and the searches after each wake, on the whole
  pattern stored at the start.
- decode (write slice, 9 cycles, 41 ns): a port write to each of the entries
  4, 5, 6, 7, 8, 10 and 11, which neither macro bench writes. Only the
  addressed word line may rise above 0.2 V, and the full row (entry 10) must
  hold its own write and nothing else.

The launch flops left the function bench with the hold measurement, which
moved to a bench of its own (next subsection). The function bench read 0
errors over 272 bits at tt and at ss (runs ``timing_function_tt`` and
``timing_function_ss``) in 14.6 and 13.9 CPU minutes, each with a second
simulation of this work beside it on the shared machine. The sequence bench
read 0 errors over 288 bits at tt and at ss in 14.2 CPU minutes each (runs
``timing_sequence_tt`` and ``timing_sequence_ss``), and the decode bench 0
errors over its seven writes at tt, ss and ff in 2.3 to 2.6 minutes (runs
``timing_decode_tt``, ``timing_decode_ss`` and ``timing_decode_ff``). With
every core of a CI run busy, function and sequence are expected near 18
minutes a run, inside the 20 minutes allowed, and both carry a 25-minute
time-out. A run with no other simulation of this work beside it was not
made. The split costs about 2 CPU minutes more a corner than the single
bench, and decode and hold add about 33 CPU minutes to a CI run.

3.5 Input hold measured at the enable's half supply
---------------------------------------------------

``input_hold`` and ``control_hold`` were taken from the half-supply point of
the latch enable (enb) or of the controller's sampling element to the
half-supply change at its data node, at the five corners of the function
bench only (38.4 ps at ff, 85 C). A transmission gate passes a stored 1
through its PMOS until enb nears VDD less the PMOS threshold, so that figure
is not the close of the latch, and the fastest clock path, ff at -40 C, was
never run.

The hold bench (``benches/hold.sp``) runs the write slice, which carries all
68 input latches on len, the whole controller and the write path. It moves
the edges of three pin groups, each from its own PWL source through 1 kohm
with 80 ps edges, and bisects each edge with a fixed count of steps until
the macro goes wrong: wvalue, wcare and waddr until the row is written wrong
or the other word line rises above 0.2 V, se and we until a write turns into
a search or back, and sleep until ready falls one cycle early or late. The
hold time is the pin's half-supply crossing after that of the clk pin in the
last passing run. An ``sg13g2_dfrbp_1`` clocked by its own ``sg13g2_buf_8``
beside the clk pin, with an input latch as its load, gives the fastest
clock-to-Q from the clk pin over five edges of both directions, and each row
is that clock-to-Q less the hold time.

The bench reads the figures below (runs ``timing_hold_ci_ffm40`` and
``timing_hold_ci_ff85``, ``signoff sim signoff/demkey.toml hold --corner ff
--at temp=...``). Both rows are met with more than 25 ps to spare, so no delay
was added before the latches or in the controller.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.32 V, -40 C
     - ff, 1.32 V, 85 C
   * - fastest clock-to-Q from the clk pin (``tcq_ps``)
     - 99.6 ps
     - 106.4 ps
   * - hold of wvalue, wcare and waddr (``data_hold_ps``)
     - 12.9 ps
     - 13.1 ps
   * - hold of se and we (``control_hold_ps``)
     - 20.5 ps
     - 20.8 ps
   * - hold of sleep (``sleep_hold_ps``)
     - -12.0 ps
     - -11.4 ps
   * - ``input_margin_ps`` (row ``input_hold``, at least 50 ps)
     - 86.7 ps
     - 93.3 ps
   * - ``control_margin_ps`` (row ``control_hold``, at least 50 ps)
     - 79.1 ps
     - 85.6 ps

The sign-off bench bisects over 0.4 ns in four steps, so each hold time is
at most 25 ps pessimistic. The sweep deck ``benches/timing/hold_write.sp``
takes six steps over 0.6 ns (9.4 ps). Its first version, which read ready
2.5 ns after the sleep edge instead of 1.0 ns, gave 9.8 ps, 17.2 ps and
-12.0 ps at -40 C and 10.0 ps, 17.7 ps and -11.4 ps at 85 C for the three
groups, with the same clock-to-Q (runs ``timing_hold_ffm40`` and
``timing_hold_ff85``).

At the moved-edge point where wvalue just passed (ff, -40 C), the latch
node x rose to 0.89 V after its input had changed and was pulled back by the
clocked feedback once len fell, and q dipped to 0.73 V (run on a copy of
``timing_hold_ffm40`` with one transient at 0.04 ns). The hold is therefore
decided by the latch's feedback against the late input, well before enb has
risen fully.

3.6 Setup and hold sweep
------------------------

``make timing`` runs the sweep decks of ``timing/input_timing.toml`` (outside
``all`` and CI): hold at ff, 1.32 V and setup at ss, 1.08 V, each at -40 C
and 85 C. The write-slice decks move the same three groups as the hold
bench. The key and mask group runs on the whole macro, because the two-row
slice carries only 32 of the 68 latches on len, which would close the
latches early and show too short a hold. It moves every key and mask pin at
once between a key that matches entries 0 to 7 with the low byte masked and
its complement with the high byte masked, so that a leak of either pin kind
turns a match into a mismatch or the reverse at the 4.5 ns check.

The first key decks bisected in six steps over the spans of the write slice.
A step on the whole macro took 7 to 9 CPU minutes at ff, -40 C and about
6.5 minutes at ss, -40 C, mostly in the operating point, so the runs were
stopped after 15 and 7 minutes (runs ``timing_hold_key_fast_cold`` and
``timing_setup_key_slow_cold``, first try) and the key decks were cut to
four steps over narrower spans (0.25 ns for hold, 0.7 ns for setup).

The write-slice rows of the setup and hold table of the datasheet (section
3.5) come from the write-slice decks at reltol 1e-4. At ss, -40 C the write slice needs
wvalue, wcare and waddr 37.5 ps before the clk pin, se and we 202.7 ps
before it and sleep 668.5 ps before it (run ``timing_setup_write_slow_cold``,
12.6 CPU minutes). The long sleep setup is read from the controller
netlist, not measured apart, as that of its fall: sleep clears the sleep flop
through its reset, and sleep_q must then fall and release the flop clock
(``clk | sleep_q``) before the edge at which the wait starts. A later fall
still wakes the macro, one cycle later, which the deck counts as a failure.
At ss, 85 C the write slice gave 50.8 ps, 199.1 ps and 664.6 ps for the same
three groups (run ``timing_setup_write_slow_hot``, 10.9 CPU minutes).

The four-step key decks, also at reltol 1e-4, solved the operating point of
the awake macro by gmin stepping in every run. At ff, -40 C the key and mask
group held for 6.8 ps after the clk pin and failed with 8 wrong outputs
16 ps earlier (run ``timing_hold_key_fast_cold``, 31 CPU minutes). The key
setup run at ss, -40 C was stopped after its second run, which passed with
the pins 26.6 ps before the clk pin, to leave the cores to the write-slice
decks (run ``timing_setup_key_slow_cold``, 21 CPU minutes). The key hold run
at ff, 85 C was stopped in its fifth and last run, after its fourth had
passed with the pins 6.9 ps after the clk pin and its third had failed 31 ps
earlier (run ``timing_hold_key_fast_hot``, about 30 CPU minutes). The key
setup at ss, 85 C was not run.

The key decks now start without an operating point, as the latency bench
does (section 3.15). Every bisection run inside the control loop starts with
``uic`` from the awake controller, the stored pattern and the periphery at
rest (``awake_ic``, ``pattern_ic`` and ``periphery_ic`` of
``tools/bench_harness.py``), and the timed search stays at E1 after the idle
cycle E0. The configuration's options are now the project's,
``method=trap reltol=1e-3 klu`` with the 0.05 ns largest step. A run of the
10.6 ns deck then costs 1.2 to 1.4 CPU minutes, against 6 to 9 minutes
before, so the hold deck takes six steps over its 0.25 ns span (3.9 ps) and
the setup deck seven over its 0.7 ns span (5.5 ps). Their first four steps
are those of the four-step decks. The write-slice decks are unchanged and
were not run again at the new tolerance.

The new start was checked against run ``timing_hold_key_fast_cold``. In its
first five runs at ff, -40 C the new hold deck passed and failed at the same
moved edges as that run: it passed at 0.2 ns, 0.075 ns and 0.04375 ns after
the bench clock's edge and failed at 0.0125 ns and 0.028125 ns, each time
with the same 8 wrong outputs (run ``uic_hold_key_fast_cold``). The deck
prints only its last passing time. That pass, at 0.0398 ns, reads 1.9 ps at
the clk pin, which puts the run at 0.04375 ns at about 5.8 ps against 6.8 ps
before. At ff, 85 C the earlier deck's last completed pass was at
0.04375 ns, and so is the new deck's last pass, because its three later
steps failed. It reads 6.1 ps there against 6.9 ps before (run
``uic_hold_key_fast_hot``). The two starts differ by 1 ps or less, and the
clk pin's crossing alone moved by up to 1.8 ps between the runs of one deck.

The four runs give the key and mask rows of the table. Every failing run
read the eight entries that the timed search matches as mismatches, and no
run repeated its integration at reltol 1e-4. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Last pass at the clk pin
     - First failure
     - CPU minutes
   * - ``uic_hold_key_fast_cold`` (hold, ff, 1.32 V, -40 C)
     - 1.9 ps after
     - 3.9 ps earlier
     - 9.8
   * - ``uic_hold_key_fast_hot`` (hold, ff, 1.32 V, 85 C)
     - 6.1 ps after
     - 3.9 ps earlier
     - 9.5
   * - ``uic_setup_key_slow_cold`` (setup, ss, 1.08 V, -40 C)
     - 0.3 ps before
     - 5.5 ps later
     - 10.4
   * - ``uic_setup_key_slow_hot`` (setup, ss, 1.08 V, 85 C)
     - 3.3 ps after
     - 5.5 ps later
     - 9.9

The key and mask group needs less hold than wvalue, wcare and waddr at both
temperatures. Against the launch flop's clock-to-Q at E1 (101.1 ps at -40 C
and 103.5 ps at 85 C, from the same runs) it keeps 99.2 ps and 97.4 ps of
hold margin.

3.7 Supply droop in the droop searches
--------------------------------------

The latency bench now also times an all-match search, a key that matches
entry 0 alone, an all-mismatch search and the same key again, beside its two
split searches, and prints the largest VDD - VVDD while the search lines are
driven (``drive_droop_mv``) and while the lines are sensed and restored
(``droop_mv``). On the 25 um header with 8 pF of decoupling, VVDD drooped by
107.6 mV during sense and 117.6 mV while the lines were driven at ss, -40 C
(run ``droop_lat0_ssm40``), and by 130.2 mV at tt (run ``droop_esplit_tt``),
against the plan's 60 mV. At ss, -40 C, VVDD was still 27 mV low when the
falling edge came 2.5 ns after the search edge, so the header's recovery time
constant with 8 pF was near 2 ns and the droop of each edge added to that of
the last.

The droop matters most to the sense latch. At ss, -40 C the latch works near
Vtn + |Vtp|, and with VVDD at 1.02 V to 1.03 V the latch of a matching line
let both outputs fall to about 0.5 V and stay there for about 0.4 ns before it
regenerated, so its completion came 0.82 ns after sae, against 0.53 ns for a
mismatching line.

The header is now 75 um (thirty fingers at L = 0.15 um) with 16 pF of MOS
decoupling (eight 80 um by 2 um NMOS). On the final design the droop is
48.1 mV during sense and 45.4 mV while driving at ss, -40 C (run
``droop_lat4_ssm40``), 53.0 mV and 51.3 mV at ss, 85 C (run
``droop_lat4_ss85``) and 57.8 mV at tt (run ``droop_energy3_tt``). The header's off current at ff grows with its
width. The sleep bench at ff reads 1.037 uA with the clock running (run
``droop_sleep_ff``, 0.894 uA before), so the limit of 2 uA is met and the
stretch row of 1 uA is missed. The wake bench at ss reads 18.92 ns (run
``droop_wake_ss``, 19.23 ns before), because the wider header charges the
16 pF well before the first search and that search resolves sooner. The
droop at ff, sf and fs was not measured, because the latency bench runs at ss
and the energy bench at tt only. The droop rows ``droop_sense``,
``droop_drive`` and ``droop_energy`` hold the 60 mV of the plan.

3.8 Latency goal of 4.05 ns
---------------------------

The latency of the extracted core at ss, -40 C was 4.394 ns with the droop
searches (run ``droop_lat0_ssm40``), set by the eight outputs that rise in
the first split search. The path of that search splits as follows: the
falling clock edge at the clk pin to sae 0.26 ns, sae to the completion of a
matching line 0.82 ns, and completion to the output at 90 % of VDD 0.80 ns.
The waveforms inside the core come from the deck of that run, rerun by hand
through the first split search with the latch, output latch and capture
nodes saved (run ``droop_diag_ssm40``, 5.2 CPU minutes).
The review's reading that the output latch and output gate were slow on a
drooping VVDD held only in part: in the latch's output stage the set gate
follows outb, which falls slowly from 0.45 V to 0.1 V while the latch ends its
regeneration, and the rising output waits on the 1.5 um PMOS stack of the
output gate for 0.36 ns.

Three attempts were made, each timed by the latency bench at ss, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Change
     - Latency
     - Droop in sense
     - Run
   * - none (25 um header, 8 pF)
     - 4.394 ns
     - 107.6 mV
     - ``droop_lat0_ssm40``
   * - header 75 um, 16 pF
     - 4.176 ns
     - 45.9 mV
     - ``droop_lat1_ssm40``
   * - and the output gate PMOS at 3.0 um (1.5 um)
     - 4.129 ns
     - 46.7 mV
     - ``droop_lat2_ssm40``
   * - and the output latch PMOS stacks at 2.0 um (1.5 um)
     - 4.098 ns
     - 48.0 mV
     - ``droop_lat3_ssm40``

The wider output gate moved the rising outputs of the first split search from
4.176 ns to 4.055 ns, but its larger gate on qb slowed the fifteen outputs
that fall after the all-match search from 4.093 ns to 4.129 ns, which became
the worst. The output latch stacks at 2.0 um brought the falling outputs to
4.098 ns and left the rising ones at 4.081 ns, so the goal of 4.05 ns is
missed by 48 ps. With the first sense-enable stage widened (section 3.11) the
latency is 4.092 ns at ss, -40 C (run ``droop_lat4_ssm40``) and 4.116 ns at
ss, 85 C (run ``droop_lat4_ss85``), so the goal is missed by 66 ps at 85 C
and stays open. The regeneration row of the drawn core reads
0.435 ns at ss with these sizes (``signoff run signoff/sense_pair.toml``,
SIGNOFF PASS, 2026-12-26 15:22 UTC), against 0.431 ns before. The third run
was made on a copy of the worktree that held the same design files. In that
run the shares of the one-match search after all-match were: sae 0.25 ns after
the falling edge, completion of the last line 0.68 ns after sae, and the last
output 0.65 ns after that. The cell grew to 39.18 um by 29.39 um for the
wider output gate and output latch fingers.

A fourth and a fifth change met the goal. At reltol 1e-3 the wider
sense-enable buffer of section 3.13 gave 4.067 ns at ss, 85 C (run
``r2_lat2_ss85``), and the 100 um header with 32 pF of section 3.14 gave
4.032 ns at 85 C and 3.998 ns at -40 C (runs ``r3_lat_ss85`` and
``r3_lat_ssm40``).

3.9 Search energy goal of 3.5 pJ
--------------------------------

The block run of the search energy at tt (run ``droop_esplit_tt``, deck
``benches/blocks/energy_split.sp``, 25 um header) put 2.68 pJ of the 4.58 pJ
in the sense cores' VVDD branch, 0.58 pJ in the clock driver, 0.57 pJ in the
search-line drivers, 0.48 pJ in the controller, 0.17 pJ in the input latches
and 0.12 pJ in the VDD output gates. With the 75 um header the energy rose to
4.74 pJ (run ``droop_energy1_tt``), as VVDD stays higher during a search
(droop 56.5 mV against 130.2 mV), so the periphery's nodes swing further. The
sense cores' share is set by their 168 fF of wiring a pair, charged and
discharged every cycle on out, outb, done, pren, capn, set and reset, and by
the restore of the match lines. Device sizes cannot remove that charge, and
the core's wiring belongs to its redraw on the row pitch. The clock driver's
share is the sae and len loads of sixteen latches and 68 input latches with
their estimated wire. With the wider output gate and output latch stacks the
energy bench reads 4.80 pJ (run ``droop_energy3_tt``).

Three changes aimed at the energy were then made outside the sense core, each
timed by the energy bench at tt and by the latency bench at ss, 85 C. They
build on each other in the order of the table below. The baseline is the
design before them at the present integration settings (trap at reltol 1e-3
with a 0.05 ns largest step), which move every figure a little. On it the
energy bench reads 4.849 pJ (run ``energy0_tt``) against 4.839 pJ in run
CI 345d1d0, and the latency bench reads 4.123 ns with a sae share of
0.2552 ns (run ``latency0_ss85``, on a copy of the commit before these
changes) against 4.116 ns and 0.2498 ns there. The sae share therefore misses its row of
0.25 ns at ss, 85 C before any of these changes, and none of them moves it by
more than 0.1 ps. The sense-enable chain and its load were not changed. A
change was kept when the latency and the sae share at ss, 85 C were no worse
than on the baseline, both droop figures stayed at or below 60 mV, the
function bench at tt read no errors, and the margin bench at ss made no wrong
decision.

The block run of the baseline (run ``esplit0b_tt``) is given beside that of
the first three changes further below. Through ``signoff sim`` the block run spent
18 CPU minutes in gmin stepping of its operating point and was stopped (run
``esplit0_tt``). Its run folder was then run by hand with a ``.nodeset`` of
every node from the operating point of run ``energy0_tt``, and its total
equals the energy bench's to 0.1 fJ.

The attempts gave the figures below. The energy droop is the energy bench's
``droop_mv``, and the latency figures are from ss, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 32 11 9 11 10 14 13

   * - Change
     - Energy
     - Droop
     - Latency
     - sae share
     - Drive and sense droop
     - Runs
   * - none (baseline)
     - 4.849 pJ
     - 56.9 mV
     - 4.1228 ns
     - 0.2552 ns
     - 50.9 mV, 52.9 mV
     - ``energy0_tt``, ``latency0_ss85``
   * - 1: search-line driver pull-ups 4.0 um to 1.5 um, gating NMOS
       1.0 um to 0.5 um, and the replica search line's driver with them
       (kept)
     - 4.651 pJ
     - 58.9 mV
     - 4.1205 ns
     - 0.2551 ns
     - 44.6 mV, 54.1 mV
     - ``energy1_tt``, ``latency1_ss85``
   * - 2: pull-up of the input-latch enable's output stage 6.0 um to
       2.0 um (reverted)
     - 4.641 pJ
     - 55.4 mV
     - 4.1204 ns
     - 0.2552 ns
     - 44.8 mV, 52.0 mV
     - ``energy2_tt``, ``latency2_ss85``
   * - 3: pass PMOS of the input latch 0.30 um to 0.15 um, on the second
       change (kept)
     - 4.620 pJ
     - 55.4 mV
     - 4.1203 ns
     - 0.2552 ns
     - 44.6 mV, 52.0 mV
     - ``energy3_tt``, ``latency3_ss85``

The first change saved 0.198 pJ. A search line itself carries about 13 fF
(sixteen cells of 0.6 fF of wire and a 0.15 um compare gate), so the drivers'
4 um pull-ups and the gates that sp and sln switched were a large part of each
line's charge. The sl pull-down stays at 1.5 um, because a line that is still
high when its row's precharge opens draws current through the mismatching
cells. The rise to 90 % at the far row now takes 0.817 ns from the clk pin at
ss, 85 C, against 0.719 ns on the baseline and the budget's 0.6 ns, which the
baseline already missed. The discharge of a mismatching line has until the
falling edge, so the latency did not grow, and the drive droop fell from
50.9 mV to 44.6 mV. The replica search line has the new driver on its heavier
load (0.5 um gates for the cells' 0.15 um), so it falls after the real lines,
as before.

The second change saved 0.010 pJ, but the margin bench at ss then read the
one-bit mismatch line as a match in both samples (``mismatch_mv`` -412 mV and
``decision_errors`` 1, run ``margin3_ss``, with the third change on it), so it
was reverted (section 3.16). The third change saved 0.021 pJ, because enb
toggles in all 68 latches every cycle. The hold bench at ff, -40 C reads
85.1 ps for ``input_hold`` and 77.5 ps for ``control_hold`` on the second and
third changes together (run ``hold3_ffm40``), and the function bench at tt
reads 0 errors over 272 checked bits on them (run ``function3_tt``).

The design as kept holds the first and third changes. On it the energy bench
reads 4.628 pJ with 58.4 mV of droop (run ``energy5_tt``), the latency bench
at ss, 85 C reads 4.1204 ns, 0.2552 ns for the sae share and 44.4 mV and
53.7 mV of drive and sense droop (run ``latency5_ss85``), and the margin bench
at ss with two samples reads 488.0 mV to 498.8 mV for the mismatch margin,
386.2 mV to 396.8 mV for the match margin and no decision errors (run
``margin5_ss``), against 510.5 mV to 520.4 mV, 385.7 mV to 396.1 mV and none
on the baseline (run ``margin0_ss``). The function bench at tt reads 0 errors
over 272 checked bits (run ``function5_tt``), the hold bench at ff, -40 C
reads 84.5 ps for ``input_hold`` and 76.9 ps for ``control_hold`` (run
``hold5_ffm40``), and the wake bench at ss reads 18.92 ns with the second
change still in (run ``wake3_ss``).

At ss, -40 C the second and third changes together read 4.090 ns of
latency, 0.2428 ns for the sae share and 47.3 mV and 38.9 mV of droop (run
``latency3_ssm40``).

The block run of the first three changes (run ``esplit3_tt``, by hand as
before, with the nodesets from the operating point of run ``energy3_tt``)
gives the shares below beside those of the baseline. Its total equals the
energy bench's.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Branch
     - ``esplit0b_tt``
     - ``esplit3_tt``
   * - sense cores, VVDD branch (8)
     - 2.857 pJ
     - 2.832 pJ
   * - search-line drivers (16)
     - 0.608 pJ
     - 0.474 pJ
   * - clock driver
     - 0.602 pJ
     - 0.580 pJ
   * - controller
     - 0.481 pJ
     - 0.446 pJ
   * - input latches (68)
     - 0.192 pJ
     - 0.167 pJ
   * - VDD output gates (16)
     - 0.126 pJ
     - 0.127 pJ
   * - header branch: the VVDD blocks, the decoupling and the header driver
     - 4.241 pJ
     - 4.046 pJ
   * - total at the vdd pin
     - 4.849 pJ
     - 4.620 pJ

The controller's part of the saving is the lighter search_phase. The block
run was made on the baseline and on the three changes only, so the sense
cores' 0.025 pJ is not assigned to one change.

A fourth change moved the 36 write-data latches (wvalue, wcare and waddr)
onto an enable of their own, wlen = len & we, made in the clock driver by a
NOR of lenn and the inverted we pin, so that they stay closed in every cycle
without a write. It saved a further 0.107 pJ, to 4.513 pJ with 55.4 mV of
droop (run ``energy4_tt``, on a copy of the first three changes with the two new
clock-driver pins wired through the macro top). It was not kept, because
``tools/model_bench.py`` instantiates the clock driver with its present nine
pins in its clock and sense decks, and ``tools/gen_write.py`` connects the
write slice's write-data latches to len, so the write, decode and hold benches
would not exercise wlen. The latency and hold benches were not run on it.

The search-phase buffer of the controller was also tried as
``sg13g2_buf_4`` in place of ``sg13g2_buf_8``, because the first change takes
16 um of gate off search_phase. The flow bench then read -0.035 ns of setup
slack at the slow corner, because the flow's constraints still load
search_phase with 0.115 pF, so that change was not simulated and is not
counted as an attempt.

The best figure of the design as kept is 4.628 pJ (run ``energy5_tt``), and
the goal of 3.5 pJ is missed by 1.13 pJ after three recorded attempts. With
the fourth change on the first three it would still be missed by 1.01 pJ. The blocks outside the sense
cores drew about 2.0 pJ on the baseline, so the goal cannot be reached
without a large cut of the sense cores' share, which belongs to the core's
redraw on the row pitch. The row limit of 5 pJ is met.

These changes were made on the 75 um header with 16 pF. Merged with the
100 um header and 32 pF of section 3.14 and the sense-enable buffer of section
3.13, the energy bench reads 4.705 pJ with 38.95 mV of droop (run
``r8_energy_tt``), against 4.941 pJ on that design without them (run
``r5_energy_tt``). On the merged design the latency bench reads 4.028 ns at
ss, 85 C and 3.996 ns at -40 C (runs ``r8_lat_ss85`` and ``r8_lat_ssm40``),
and the margin bench at ss with two samples 387.8 mV to 466.2 mV for the
mismatch margin and 389.2 mV to 401.8 mV for the match margin (run
``r8_mar_ss``).

These runs shared the machine with other work, one ngspice process each. The
energy bench took 5.9 to 7.9 CPU minutes a run, the latency bench at ss
5.9 to 7.0, the function bench at tt 7.6 to 8.1, the hold bench at ff, -40 C
4.8 to 5.3, the margin bench at ss with two samples 1.8 to 2.0, the wake
bench at ss 2.5, and the two block runs by hand 10.5 and 12.0.

3.10 Sleep current with the clock held
--------------------------------------

The block run of the sleep current at ff (run ``droop_ssplit_ff``, deck
``benches/blocks/sleep_split.sp``, 25 um header) read 0.855 uA with the clock
held, of which the array drew 0.458 uA, the controller 0.264 uA, the sixteen
VDD output gates 0.080 uA and the header branch 0.053 uA. Only the
controller's share moves with the clock (0.303 uA running). The array alone
draws more than the 0.409 uA that run CI bd6af20 read for the whole macro
with the clock held, and the array's cell and netlist did not change between
that run and run CI f4bd069. With the 75 um header and the 3.0 um output gate
the sleep bench read 0.568 uA with the clock held and 1.037 uA with it running
(run ``droop_sleep_ff``): the held reading fell by 0.29 uA although leakage
was only added. The held window, the last microsecond of 20 us with the clock
low, is therefore not a settled reading, and the rise from 0.409 uA to
0.847 uA is not a doubling of any part. Its cause was not found. The same
block run on a copy of commit bd6af20 with the split top did not end within
its 25-minute time-out (run ``droop_old_ssplit_ff``), and the block run of
the new design did not end within 15 minutes (run ``droop_ssplit2_ff``), so
neither was split.

At reltol 1e-3 the block run of the design with the 100 um header ended in
9.8 CPU minutes (run ``r7_ssplit_ff``, through a scratch configuration under
``build/`` that names the block deck). With the clock running it reads
1.08314 uA against the sleep bench's 1.08316 uA (run ``r3_sleep_ff``), but
with the clock held it reads 1.038 uA against the sleep bench's 0.820 uA, for
the same circuit and window. The held window therefore depends on the run and
not only on the circuit, and its cause is still not found.

3.11 The sense-enable fault no longer failed the latency row
------------------------------------------------------------

With the sense-enable pull-down at 0.16 um (fault ``saen_pulldown_narrow``)
the latency at ss, -40 C was 4.389 ns with the wider header and output latch,
inside the specification's 4.5 ns, so the fault no longer failed the latency
row (run ``droop_fault_ssm40``, on a patched copy of the worktree). Its slip
moves the falling edge to sae from 0.25 ns to 0.54 ns. The latency budget
gives that share 0.25 ns, so the latency bench's ``sae_ns`` is now held by
the row ``sae_share`` at both temperatures of ss, and the fault is aimed at
it.

The share itself missed its budget at ss, 85 C: 0.258 ns (run
``droop_lat3_ss85``). The series pull-up of the first sense-enable stage
(``xpsa1``, ``xpsa2``) was widened from 3.0 um to 6.0 um, which gives
0.2498 ns at 85 C (run ``droop_lat4_ss85``) and 0.2458 ns at -40 C (run
``droop_lat4_ssm40``). The row is met with well under a picosecond at 85 C,
so any later change of the clock driver or of sae's load must be checked
against it. On the final design the fault gives 0.557 ns for the share and
4.425 ns of latency at ss, 85 C (run ``droop_fault2_ss85``, on a patched
copy), so it fails ``sae_share`` and still meets the latency row.

3.12 Integration tolerance for the run-time budget
---------------------------------------------------

At reltol 1e-4 a whole-macro run cost about 10 s of CPU a nanosecond, and
run CI 345d1d0 used 435 CPU minutes. The function deck of that run at sf was
rerun by hand with other options (runs ``tol_sf_*``, each with up to six other
simulations on the machine):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Options
     - Outcome
     - CPU seconds
   * - reltol 1e-3, largest step 0.2 ns (``tol_sf_a``)
     - "timestep too small, trouble with node vref" at 20.29 ns
     - 153 to the stop
   * - reltol 1e-3 and itl4 = 100 (``tol_sf_c``)
     - the same stop at 20.29 ns
     - about 150 to the stop
   * - reltol 1e-3 and xmu = 0.4 (``tol_sf_d``)
     - stop at 25.28 ns
     - about 190 to the stop
   * - reltol 3e-4 (``tol_sf_e``)
     - 0 errors over 272 bits
     - 602
   * - reltol 1e-3 and trtol = 2 (``tol_sf_v2``)
     - 0 errors
     - 579
   * - reltol 1e-3, trtol = 3 and a 0.1 ns largest step (``tol_sf_v3``)
     - 0 errors
     - 533
   * - reltol 1e-3 and a 0.05 ns largest step (``tol_sf_v1``)
     - 0 errors, restore 0.912 ns against 0.907 ns at 1e-4
     - 490

The waveforms of the stopped run, saved whole up to the stop (run
``tol_sf_diag2``), show why: the latch enable len rose from 0 V to 1.09 V in
three steps of 0.11 ns, as the error estimate at 1e-3 let the step grow, and
the step after that did not converge at any size. The stop is not the vref
capacitor's (section 3, the first table). The project's options are now
``method=trap reltol=1e-3 klu`` with a largest step of 0.05 ns in every deck
(``MAX_STEP`` in ``tools/bench_harness.py``). A deck whose integration still
stops before its end repeats the run once at reltol 1e-4 and says so in its
log, and the model bench does the same for each of its decks. With these
options the function bench read 0 errors at ff in 8.5 CPU minutes (run
``r1_fn_ff``), the sequence bench 0 errors at sf in 8.3 minutes
(``r1_seq_sf``), a margin sample took 1.07 minutes at tt (``r1_mar_tt``, two
samples) and the model bench 10.4 minutes at ss (``r1_model_ss``), all with six
or seven simulations on the eight cores. The function deck at ss ran through at
reltol 1e-3 in 410 s (``tol_ss_itl4``) and the wake deck at ff in 115 s with
17.906 ns against 17.884 ns at 1e-4 (``tol_wake_ff``).

3.13 Sense-enable share under the new tolerance
-----------------------------------------------

With the new options the latency bench read 0.2552 ns for the sense-enable
share at ss, 85 C (run ``r1_lat_ss85``), against 0.25 ns and against 0.2498 ns
at reltol 1e-4, so the row ``sae_share`` failed. The stage that carried the
most effort was the saen pull-down (1.6 um) driving the 10.4 um of gate of the
output stage. The model bench's clock deck at ss, 85 C on an ideal VVDD gave
these delays from the falling clk pin to sae (runs ``sae_*``):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Sizes
     - Falling clk to sae
   * - as drawn: xnsb1 1.6 um, xpsb2 8 um
     - 244 ps
   * - xnsb1 2.4 um
     - 233 ps
   * - xnsb1 3.2 um
     - 230 ps
   * - first stage 8 um (xpsa1, xpsa2)
     - 247 ps
   * - xnsb1 2.4 um, xpsb2 10 um
     - 222 ps
   * - xnsb1 2.4 um, xpsb2 12 um
     - 215 ps
   * - xnsb1 3.2 um, xpsb2 12 um
     - 210 ps
   * - xnsb1 3.2 um, xpsb2 14 um
     - 206 ps

xnsb1 is now 2.4 um and xpsb2 12 um. The latency bench at ss, 85 C reads a
share of 0.2198 ns, a latency of 4.067 ns against 4.123 ns before, and droops
of 53.3 mV and 51.2 mV (run ``r2_lat2_ss85``). The planted faults were resized
with the stage. The pull-down at a tenth of its width (0.24 um) gives the
model's sense time as 0.869 ns at ss against 0.70 ns (run ``f2_saen``), so it
now aims at ``model_sense``, and its rerun is one model run in place of two
latency runs. The output PMOS at 4.5 um gave 0.692 ns and was not caught (run
``f2_buf``); at 3.0 um, a quarter of its width, it gives 0.847 ns (run
``f3_buf``).

3.14 Supply droop at ff
-----------------------

The function bench now prints the largest VDD - VVDD over each admitted
search cycle (``droop_mv``). With the 75 um header and 16 pF it read 66.3 mV
at ff (run ``r1_fn_ff``) and 36.4 mV at sf (``r1_seq_sf``, sequence bench),
and the latency bench's droop searches read 76.9 mV during sense and 58.6 mV
while driving at ff, 85 C (run ``r2_lat2_ff``), against 60 mV at every
corner. At ff the sense cores and the match-line restore draw their charge
fastest, so the decoupling gives up the most before the header replaces it.
Each change was timed by the latency bench at ff, 85 C on a copy of the
worktree:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Header and decoupling
     - Droop in sense
     - Droop in drive
     - Run
   * - 75 um, 16 pF
     - 76.9 mV
     - 58.6 mV
     - ``r2_lat2_ff``
   * - 75 um, 24 pF
     - 63.9 mV
     - 48.4 mV
     - ``d_fault``
   * - 100 um, 24 pF
     - 56.3 mV
     - 42.4 mV
     - ``d_droopa``
   * - 125 um, 24 pF
     - 50.8 mV
     - 38.6 mV
     - ``d2_droopa``
   * - 100 um, 32 pF
     - 49.0 mV
     - 36.9 mV
     - ``d2_fault``

The header is now 100 um in forty fingers and the decoupling 32 pF (2560 um2
of inverted NMOS gate), the choice with the most margin at the smaller header
leakage. On the main worktree the latency bench reads 36.3 mV and 35.3 mV at
ss, 85 C and 33.2 mV and 31.3 mV at -40 C, the energy bench 38.5 mV at tt,
the wake bench 18.80 ns at ss against 18.92 ns before, and the sleep bench
1.083 uA at ff against 1.034 uA (runs ``r3_lat_ss85``, ``r3_lat_ssm40``,
``r3_energy_tt``, ``r3_wake_ss`` and ``r3_sleep_ff``). The search energy rose
from 4.84 pJ to 4.92 pJ at tt, because VVDD now stays higher during a search.
The function bench's droop is held to 60 mV at every corner by the row
``droop_search``. Its measures are those of the latency bench
(``droop_measures`` in ``tools/gen_benches.py``). After the function and
sequence decks were regenerated with them, the function bench at tt and the
sequence bench at ff read the same figures as run CI c609b80: 0 errors, and
36.2668 mV and 40.953 mV of droop (runs ``r10_fn_tt`` and ``r10_seq_ff``).

The smaller droop also brings the latency under its goal of 4.05 ns at ss,
with the sense-enable stage of section 3.13: 4.032 ns at 85 C and 3.998 ns at
-40 C (runs ``r3_lat_ss85`` and ``r3_lat_ssm40``), against 4.116 ns and
4.092 ns in run CI 345d1d0.

3.15 Awake benches without an operating point
---------------------------------------------

The latency, energy and model reference runs started from the awake state
through an operating point, which ngspice reached only by dynamic gmin
stepping after a singular matrix at a bitline driver node: 156 s of the
reference's 292 s at ss at reltol 1e-4, and 188 s at 1e-3 (run ``mop_op_a``).
Neither itl1, gminfactor, noopiter, pivtol nor source stepping shortened it
(runs ``mop_op_b`` to ``mop_op_i``), and rshunt of 1e12 ohm left the singular
matrix in place (run ``mop_ref_rs``). These benches now start with uic from the awake initial
conditions, as the margin bench's trip runs already did, with the VVDD
periphery set at rest as well (``periphery_ic`` in
``tools/bench_harness.py``): every match line precharged, the decoder's
outputs and every word-line driver's first stage set so that no word line can
open, and sae's buffer set low. Without that a word-line driver whose input
starts at 0 V would pull its line up for the first picoseconds. The latency
bench at ss, 85 C reads 4.03166 ns against 4.03167 ns with the operating point
and the same droops to 0.01 mV, in 3.6 CPU minutes against 6.5 (runs
``r4_lat_ss85_uic`` and ``r3_lat_ss85``).

The model reference first searched at E0 from a start with se high. With uic
that search was lost: every output still read 0 V at the end of E0 (run
``r4_model_ss``). The latency bench, whose searches start at E1, was not hit,
and the controller's state at that first edge was not traced. The reference
now has an idle cycle E0 from the plain awake start and searches at E1 and E2,
as the latency bench does.

The energy block run starts the same way. Through ``signoff sim`` with its
operating point it had spent 18 CPU minutes in gmin stepping when it was
stopped (run ``esplit0_tt``). With the uic start it ended in 5.0 CPU minutes,
and its total equals the energy bench's to 0.001 pJ (run ``r9_esplit_tt``,
through the scratch configuration of section 3.10).

3.16 Input latches shut through the margin bench's first low phase
------------------------------------------------------------------

With the pull-up of the input-latch enable's output stage at 2.0 um, the
margin bench at ss read both samples' one-bit mismatch lines as matches
(``mismatch_mv`` -412 mV and -388 mV, ``decision_errors`` 1, run
``margin3_ss``). The margin bench searches at E0, after a first low phase of
only 0.5 ns. In that phase len rose to about 0.26 V and fell again, so the
mask latch kept its state from the operating point, the first search never
raised sl0 and the line stayed at VDD (deck of the run rerun by hand with
len, sp, the latch outputs and the search lines saved, run ``mdiag_ss``).
The whole-macro benches have a full 2.5 ns low phase before every search and
did not see it. The pull-up is back at 6.0 um, and the margin bench at ss
then reads 488.0 mV and no decision errors (run ``margin5_ss``).

3.17 Sense latch memory
-----------------------

The trip point of a sense latch depends on its previous decision. At ss the
source of the cross-coupled NMOS (la or lb) on the side that was pulled low
in the last decision still sits about 160 mV below the other when sae rises
again (la0 0.80 V, lb0 0.64 V after a match, hand run of the trip deck at ss,
seed 1, ``trip_wave_ss``). The latch then leans against repeating its last
decision, so its trip after a match is higher than after a mismatch. A
matching line is mostly sensed after a match and a one-bit mismatch after a
mismatch, so each margin must be read against the trip of its own history.
Most of that residue came from the wiring of the drawn core, whose routing
rule ran la0 beside outb0 (1.32 fF) and lb0 beside out0 (1.41 fF): the output
that rises in the reset lifts the source beside it. Grounding those two
couplings in a hand deck of the extracted core at ss halved the gap between
the two trips, from 107 mV to 51 mV (section 3.18).

The old margin bench missed this in two ways. Each trip run started with uic,
and a uic start drains every node loaded by PSP gate capacitance in its first
step: VVDD read 0.054 V at 0.1 ps against its initial 1.08 V at ss (hand run
``uic_drain_ss``), and a lone 80 um MOS capacitor charged to 1.08 V through
10 kohm read 9.5 uV (``uic_moscap``). VVDD then recovered through the header
over about 3 ns, across the first falling edge. The only earlier decision
of a trip run was that edge's short sae pulse, taken on the trial level
itself, so the bisection landed between the two trips.

The margin bench, with the extracted sense core, now finds each trip in one
run from the operating point,
after the two searches. Every trial follows a whole cycle of the 50 % clock in
which the same latch decides on its own matching or one-bit-mismatch level
from the searches, let go 0.2 ns before sae, and the trial itself follows a
whole high phase of reset. The run stops after each trial's read and sets the
next levels while both forcing switches are open. Both latches take one trial
a step, line 0 after a match while line 1 follows a mismatch and then the
other way round, so ten steps give five bisection steps to each of the four
trips (0.40 V to 1.04 V, 20 mV apart). A sample fails if a latch did not take
the decision that its trial should follow. The trip run keeps the 0.05 ns
largest step of every deck: with 0.2 ns it stopped with "timestep too small"
at ff, sample 3 (run CI a5157f6). Its repeat at reltol 1e-4 then ran to the
end and printed every figure, but signoff still took the run as giving no
value, because its log holds ngspice's stop message (run ``retry_ff``). The
repeat that every deck makes after such a stop therefore cannot save a run
(open list).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run, design of run CI c609b80, ss, extracted sense core
     - Match margin
     - One-bit-mismatch margin
     - Trip after a match less the trip after a mismatch
   * - old bench, two samples (``m19_base_ss``)
     - 389.2 to 401.8 mV
     - 387.8 to 466.2 mV
     - not measured
   * - new bench, ten samples (``m19_pre_ss10``)
     - 288.6 mV (sample 5) to 344.5 mV
     - 367.0 mV (sample 2) to 520.5 mV
     - 78 to 135 mV

Both rows still hold at ss over the twenty latches of the ten samples, so the
bench shows the memory but no failing row. With the 0.05 ns step of the kept
bench, run CI 8cb74ef reads at least 306.4 mV for the match margin (ss,
sample 3) and 367.1 mV for the one-bit-mismatch margin (ss, sample 2), with
the trip after a match 77.7 to 116.3 mV above the trip after a mismatch at ss,
39.8 to 79.5 mV at tt, 19.7 to 39.5 mV at ff, 57.8 to 96.7 mV at sf and 59.7
to 99.5 mV at fs. The sixteen latches of one whole
macro are not measured (open list). A sample took 1.77 CPU minutes with four
samples at a time (``m19_pre_ss10``), against 1.07 minutes for the old bench.

The mends tried hold la and lb at one level through the reset with a PMOS
between them, gated by sae (``xeq``), drawn in the PMOS row beside the latch
quad. Its wire nearly doubles the capacitance of la and lb (4.3 fF and 4.5 fF
before, 7.6 fF and 8.6 fF in ``eq_sp``) and lengthens sae, which slowed
regeneration, and a reset that leaves no lean behind also slows a strong
match: with the trip at its old place the latency bench read 4.30 ns at ss
instead of 4.03 ns. The last attempt therefore also widened the latch PMOS to
1.6 um and the completion PMOS to 2.0 um, and set W2/W1 to 0.5 (W1 of twelve
0.22 um fingers) so that the trip lay midway between a matching and a
one-bit-mismatch line. The attempts, on copies of the drawn core, are listed
below. Regeneration is the row of ``signoff/sense_pair.toml`` at ss (0.431 ns
before any change, at most 0.45 ns), and the margin figures are the margin
bench at ss with two samples.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Run
     - Outcome
   * - Equaliser of 0.3 um; of 0.15 um; of 0.3 um beyond the set and reset
       PMOS
     - ``eq_sp``, ``eq_va``, ``eq_vb``
     - regeneration 0.460, 0.462 and 0.485 ns
   * - Equaliser of 0.3 um and completion PMOS of 1.6 um, or cross-coupled
       NMOS of 1.4 um, or both
     - ``eq_ve``, ``eq_vg``, ``eq_vh``
     - regeneration 0.445, 0.444 and 0.430 ns; with both, trips 20 to 39 mV
       apart and a matching latch of the first search at 0.70 V and 0.28 V
       1.0 ns after the falling edge (``vh_margin_ss``), so
       ``decision_errors`` is 1
   * - PMOS between out and outb, gated by sae
     - ``eq_vo``, ``vo_margin_ss``
     - regeneration 0.475 ns, trips 39 to 58 mV apart, ``decision_errors``
       1 and 2
   * - PMOS from VVDD to la and to lb, gated by sae
     - ``eq_vp``, ``vp_margin_ss``
     - regeneration 0.500 ns, trips equal, ``decision_errors`` 2
   * - Equaliser of 1.0 um and completion PMOS of 1.6 um
     - ``eq_vf``, ``vf_margin_ss``, ``vf_latency_ss``
     - regeneration 0.444 ns, trips equal, ``decision_errors`` 1 and 2,
       latency 4.30 ns and ``sae_share`` 0.246 ns
   * - The same with the latch PMOS at 1.6 um or 2.0 um
     - ``eq_fp``, ``eq_fq``
     - regeneration 0.451 and 0.458 ns, no decision errors
   * - Equaliser of 0.6 um or 1.0 um, completion PMOS of 2.0 um, latch
       PMOS of 1.6 um
     - ``eq_fr``, ``eq_ft`` with their margin and latency runs
     - regeneration 0.443 ns, trips equal, no decision errors, latency
       4.41 ns and 4.32 ns
   * - The same with W2/W1 of 0.5 (equaliser of 1.0 um) or 0.4 (0.6 um)
     - ``eq_fu``, ``eq_fw``
     - latency 4.15 ns and 4.24 ns; regeneration 0.449 and 0.506 ns
   * - Equaliser of 0.6 um, completion PMOS of 2.0 um, latch PMOS of 1.6 um,
       W2/W1 of 0.5, and run CI a0413ea of it
     - ``eq_fv``, ``fv_margin_*``, ``fv_latency_ss``, ``fv_energy_tt``,
       ``fv_model_ss``
     - regeneration 0.447 ns, latency 4.136 ns, ``sae_share`` 0.245 ns,
       search energy 4.971 pJ; in the CI run ``margin_decision`` 1 at ss,
       samples 3 and 10
   * - The same with the sense-enable buffer at 16 um and 3.2 um
     - ``fx_latency_ss``, ``fx_energy_tt``
     - latency 4.108 ns and ``sae_share`` 0.224 ns, but search energy
       5.034 pJ against at most 5 pJ, so not kept

With the last attempt the margin bench read, with two samples at each
corner, a match margin of at least 422.5 mV at ss, 599.9 mV at tt, 777.6 mV
at ff, 458.3 mV at sf and 511.1 mV at fs, and a one-bit-mismatch margin of at
least 307.5 mV at ss, 538.3 mV at tt, 479.0 mV at ff, 418.3 mV at sf and
488.2 mV at fs, with no decision errors (runs ``fv_margin_ss`` and
``fv_margin_tt`` to ``fv_margin_fs``). The trip after a match and the trip
after a mismatch of each latch agreed to 0.2 mV, except two latches at ss
whose two bisections ended one 20 mV step apart. Its CI run (``.ci/run`` on a
clean clone of commit a0413ea, eight cores) took 2,257 s and 263.9 CPU
minutes and ended SIGNOFF FAIL: with ten samples at ss, the matching latch of
the first search read out less outb 0.48 V and 0.52 V, against 0.54 V,
1.0 ns after the falling edge in samples 3 and 10, so ``margin_decision``
failed. Every other row was met, with the match margin at least 403.5 mV and
the one-bit-mismatch margin at least 307.5 mV over all fifty samples.

A faster match needs wider latch or completion devices, which the search
energy (4.971 pJ against at most 5 pJ) and regeneration (0.447 ns against
0.45 ns) did not allow, so that mend was not kept. The mend that was kept
widens the cross-coupled pairs instead (section 3.18).

The failures of this work, in the form of the table of section 3:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The margin bench read one trip a latch, 375.4 mV of match margin at
       ss in run CI c609b80, where the trip after a match reads 306.4 mV
       (run CI 8cb74ef).
     - The uic start drained VVDD, and the only earlier decision of a trip
       run fell on the trial level; the latch keeps part of its last decision.
     - Each trip after a whole cycle in which the same latch decides a
       match or a one-bit mismatch, in one run from the operating point.
   * - The first history deck decided nothing before its trial (latch 1
       "did not take the match", run ``m19_hist_ss``).
     - The same uic start: sae rose over 2.5 ns from the drained rail, with
       both latch outputs near 0.3 V.
     - The trip part starts from the operating point.
   * - Margin sample 3 at ff gave no figure (run CI a5157f6).
     - "Timestep too small" at a 0.2 ns largest step in the trip run; the
       deck's repeat at reltol 1e-4 ended, but signoff rejects the log.
     - The 0.05 ns step of every deck; the rejection is an open tool item.
   * - The equalised core failed ``margin_decision`` at ss (run CI a0413ea).
     - A reset with no lean slows a strong match, and wider devices exceed
       the energy and regeneration limits.
     - Not mended; the core of run CI c609b80 is kept (open list).

3.18 Sense margins on the whole macro
------------------------------------

The top netlist carries the estimated wire of every net that crosses the
floorplan, as one capacitor to vss at 0.2 fF/um with its length beside it
(``tools/gen_top.py``). The floorplan is the one that the drawn core forces:
eight cores stacked beside the array on its right, with their match-line pins
straddling the rows, and the controller, clock driver, header and vref
capacitor below the column periphery. The wire is listed below for the core
of 31.01 um by 39.18 um. Each odd match line enters its core on the far side,
so it runs 39 um further than the even line of the same core.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wire
     - Route
   * - sae, capture, vref
     - 49.4 fF
     - 217 um through the sense column and 30 um from the corner
   * - clamp
     - 68.0 fF
     - the same, and up the word-line drivers
   * - len
     - 64.2 fF
     - four latch rows across the columns and the address latches
   * - sp, blen, wp
     - 23.0, 24.4 and 13.8 fF
     - across the searchline and bitline driver rows, and to the decoder
   * - ml0 to ml15
     - 2.2 to 25.6 fF
     - array edge to the core's pin
   * - sl, slb, dec
     - 1.6 fF and 3.0 fF each
     - across the bitline driver row, decoder to word-line driver

With this wire the slice no longer stands for the macro, so the margins are
also measured on the whole macro at ss, 1.08 V, -40 C over six fixed samples
(bench ``margin_macro``, rows ``margin_macro_match``,
``margin_macro_mismatch`` and ``margin_macro_decision``). The deck is the
slice's margin deck on the whole macro. Its sixteen lines are forced and let
go together, each with its own bisection, and the even and odd lines swap
histories from step to step. Its runs start with uic, because the whole
macro's operating point was still in gmin stepping after eight minutes (first
deck, not kept), and the trip run holds the clock high for 5.5 ns while VVDD
recovers from that start. A latch that misses the decision before its trial
is counted in ``decision_errors`` instead of voiding the sample.

On the extracted core of run CI 8cb74ef the macro missed both margins (run
``mm_base_ss``, cell sizes of that core, 24.5 fF on ml1 and 19.8 fF on ml3
with the core 29.33 um tall). The worst match margin was 120.1 mV (sample 1,
line 11) and the worst one-bit-mismatch margin 107.5 mV (sample 1, line 3),
and 5 to 8 matching latches a sample had not parted out and outb by half the
supply 3.5 ns after the search edge. Over the 96 latches the trip after a
match was 782.8 mV on average with 41.6 mV of spread (one sigma) and at most
944.8 mV, and the trip after a mismatch 623.1 mV with 11.3 mV. Two causes
add up. At ss, -40 C the latch stalls with out and outb near 0.5 V, where the
cross-coupled NMOS (1.2 um, L 0.40 um) and PMOS (1.2 um) are both near
threshold, so the decision rests on the residue of the last decision on la
and lb and on the latch's own mismatch. The odd lines of cores 0 and 1 carry
the most wire, and their one-bit-mismatch level at sae reached 0.51 V against
a trip after a mismatch near 0.62 V.

A hand deck of the kit's devices at ss, -40 C, each 1.2 um wide at about
0.55 V of gate and drain bias, gave the figures below. The short devices have
the higher threshold in this kit, so the cross-coupled NMOS keep L 0.40 um.
With out and outb held equal the old latch balances at 0.478 V with 4.6 uA a
side.

.. list-table::
   :header-rows: 1

   * - Device
     - Vt
     - Drain current
   * - sg13_lv_nmos, L 0.13 um
     - 0.526 V
     - 2.5 uA
   * - sg13_lv_nmos, L 0.20 um
     - 0.466 V
     - 8.1 uA
   * - sg13_lv_nmos, L 0.40 um
     - 0.395 V
     - 14.6 uA
   * - sg13_lv_pmos, L 0.13 um
     - 0.524 V
     - 0.92 uA
   * - sg13_lv_pmos, L 0.40 um
     - 0.446 V
     - 1.53 uA

The variants were first compared in hand decks of the extracted core at ss
with fixed seeds, each latch deciding a line let go at 1.0 V or 0.35 V before
its trial, and then on the slice's margin bench at ss. The part time runs from
sae until out and outb are half the supply apart on a matching line at
1.069 V after a match. These runs were made on copies of the core of run CI
8cb74ef, before the top-level wire entered the slice's comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Variant
     - Trip after a match less the trip after a mismatch
     - Part time
     - Regeneration at ss
   * - core of run CI 8cb74ef
     - 107 mV
     - 0.568 ns
     - 0.435 ns
   * - cross-coupled NMOS at L 0.13 um; the same at W 3.6 um
     - 140 mV; 111 mV
     - 0.703 ns; 0.475 ns
     - not run
   * - cross-coupled PMOS, or NMOS, or both at 2.4 um
     - 93 mV, 86 mV, 82 mV
     - 0.501, 0.447, 0.400 ns
     - not run
   * - routing rule that keeps la, lb, sa and sb away from out and outb
       (channel of 11 tracks, core 31.43 um tall)
     - 32 mV
     - 0.460 ns
     - 0.435 ns
   * - the routing rule with the PMOS alone at 2.4 um
     - not run
     - not run
     - 0.460 ns, over the 0.45 ns allowed
   * - the routing rule with both pairs at 2.4 um (kept)
     - 25 mV
     - 0.354 ns
     - 0.433 ns
   * - the routing rule with the NMOS alone at 2.4 um
     - 27 mV
     - 0.387 ns
     - 0.411 ns

On ten slice samples at ss (run ``c1_ss``) the kept variant moved the trip
after a match from 743.8 mV on average (19.0 mV of spread, at most 774.3 mV)
to 696.5 mV (11.2 mV, at most 717.9 mV), and raised the least match margin of
the slice from 306.4 mV to 362.7 mV. Its search energy was 5.423 pJ at tt
with the core 31.43 um tall (``c1_energy_tt``), against 5.231 pJ for the
routing rule alone and 5.375 pJ with only the NMOS widened. The extracted
core also couples out0 and outb0 by 4.4 fF in every variant, and grounding
that coupling in a hand deck cut the part time from 0.57 ns to 0.38 ns. Its
source in the layout is not traced (open list).

The cross-coupled pairs were widened to 2.4 um and the routing rule keeps
every latch and triode source away from the latch outputs. The stronger latch
regenerates from the stall, and its trips moved together (run ``mm_c1_ss``,
whole macro): after a match 698.8 mV
on average with 17.3 mV of spread and at most 743.5 mV, after a mismatch
661.6 mV with 13.8 mV, and the match margin was at least 324.4 mV with no
decision errors. The one-bit-mismatch margin still missed at 138.9 mV on
line 3 of sample 1, whose line sat at 0.52 V at sae. W2/W1 was therefore
raised from 0.6 to 0.75, with W1 at eight fingers of 0.22 um and W2 at six,
which lifts the trip by about 30 mV. With both changes (run ``mm_c2_ss``, and run
CI 48c3c98 alike) the match margin is at least 293.4 mV (sample 4), the one-bit-mismatch margin at
least 177.9 mV (sample 1) and no latch decides wrong. The trip after a match
is 729.0 mV on average (19.6 mV of spread, at most 771.2 mV) and the trip
after a mismatch 688.9 mV (12.2 mV), 5 to 64 mV apart on each latch.

The wider core was 31.01 um tall and regenerated in 0.444 ns at ss against at most
0.45 ns (``signoff run signoff/sense_pair.toml``, DRC and LVS clean), and on
the slice held a match margin of at least 342.2 mV at ss and 359.0 mV at sf
over two samples at each corner (runs ``c2_margin_CORNER``). The latency was
4.182 ns at ss, 85 C (run ``c2_latency_ss``) against 4.098 ns with the wire
on the old core (``wire_latency_ss``), and the search energy 5.389 pJ at tt
(``c2_energy_tt``) against 5.174 pJ (``wire_energy_tt``) and 4.705 pJ before
the wire. The energy row was missed with the wire either way (section 3.19).

The timed model's block decks carry the same floorplan wire. Without it the
model's search energy lay 12.9 % below the macro's at tt (run
``wire_model_tt``, row ``model_energy`` at most 10 %), and with it 6.9 %
(``wire_model2_tt``).

The failures of this work:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The whole macro missed both margins at ss (120.1 mV and 107.5 mV,
       run ``mm_base_ss``), where the slice read 306.4 mV and 367.1 mV.
     - The latch stalled near threshold at -40 C and decided on its own
       mismatch and memory, and the slice carried no top-level wire.
     - Cross-coupled pairs of 2.4 um, W2/W1 of 0.75, and the margins
       measured on the whole macro with its floorplan wire.
   * - The first whole-macro margin deck was still in its operating point
       after eight minutes.
     - Gmin stepping of the whole macro.
     - A uic start, with the clock held high while VVDD recovers.
   * - ``model_energy`` read 12.9 % with the top-level wire.
     - The model's block decks had no wire on len and the sense deck none
       at all.
     - The block decks take the floorplan wire of the macro top.
   * - The latch's trip after a match lay 78 mV to 116 mV above its trip
       after a mismatch at ss (run CI 8cb74ef).
     - The layout's routing rule ran la beside outb and lb beside out, so the
       output that rose in the reset lifted the source beside it.
     - No latch or triode source runs beside a latch output.
   * - Widening the latch alone left a one-bit-mismatch margin of 138.9 mV
       (run ``mm_c1_ss``).
     - Odd lines with 21 fF to 26 fF of wire sat at 0.52 V at sae.
     - W2/W1 of 0.75 lifts the trip.
   * - ``search_energy`` read 5.174 pJ against at most 5 pJ once the top
       netlist carried its wire (run ``wire_energy_tt``), and 5.389 pJ with
       the wider latch (run CI 48c3c98). The latency goal of 4.05 ns was
       missed at 4.098 ns and then 4.182 ns.
     - The nets that cross the floorplan had carried no wire in any bench,
       and the wider latch charges more gate and junction.
     - Section 3.19 meets the latency goal and lowers the energy to
       5.131 pJ. The energy row stays open.

3.19 Search energy with the floorplan wire
------------------------------------------

With the floorplan wire of section 3.18 the energy bench read 5.389 pJ at tt
(run CI 48c3c98), and 3.25 pJ of it was the sense cores' VVDD branch. That
branch was split further by function in a hand run of the energy deck of run
``e0_tt``, which reads the same 5.389 pJ. In it the PMOS of each function of
the extracted core draws from VVDD through a 0 V source of its own (run
``sx1``), and the shares add up to the branch. They are given below for one
search, paid at VDD.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Function in the sense cores (8)
     - Energy
   * - precharge of the match lines
     - 0.906 pJ
   * - reset of out and outb
     - 0.672 pJ
   * - set and reset gates
     - 0.320 pJ
   * - precharge gate (pren)
     - 0.249 pJ
   * - capture inversion (capn)
     - 0.242 pJ
   * - keeper
     - 0.229 pJ
   * - cross-coupled PMOS
     - 0.222 pJ
   * - output latch
     - 0.211 pJ
   * - completion gate (done)
     - 0.198 pJ

The keeper's share is a direct current. A mismatching line stays low from
its discharge until the precharge after sae, and the keeper draws about
16 fC from VVDD for each discharged line and search. The other shares are the charge of nodes
that swing in every cycle, most of it on the core's wiring. Copies of the
extracted core with part of its wiring scaled show the weight of each net
(hand runs on the same deck). Halving every wiring capacitor of the core
saved 0.738 pJ, halving that of out and outb 0.243 pJ, of pren and done
0.218 pJ, of capn 0.164 pJ, of set and reset 0.130 pJ, of q and qb 0.120 pJ
and of the match lines 0.075 pJ. Removing the 4.48 fF between out and outb
alone saved 0.119 pJ.

Most devices of the core are on a timed path, the match path through the
latch, the set and reset gates, the output latch and the output gate, or the
completion path that the regeneration row times. The changes kept therefore
went to the keeper's current and to the devices off those paths.

- The keeper is two 0.15 um by 1.0 um PMOS in series, which halves its
  current on a discharged line.
- The set and reset pull-downs act only once the capture has ended, and the
  output latch's holding pull-downs and its clamp pull-down only hold the
  latch, so all of them are 0.3 um. The q side of the output latch rises
  after qb has fallen, so its pull-up stack is 0.6 um. The two pull-downs on
  the match path keep 0.9 um in a diffusion of their own.
- The cross-coupled PMOS are 1.2 um and the NMOS 1.8 um, from 2.4 um.

The drawn core is now 40.56 um by 31.43 um, clean in DRC and LVS, with
172.5 fF of extracted wiring a pair and 4.35 fF between out0 and outb0. It
regenerates in 0.427 ns at ss. On it the energy bench reads 5.131 pJ at tt
with 42.5 mV of droop (run ``a2_energy_tt``), and the latency bench
4.041 ns at ss, -40 C and 4.037 ns at 85 C (run ``a2_lat_ss``), against
5.389 pJ and 4.182 ns before. The latency goal of 4.05 ns is met, and the
energy row stays missed (open list). The slice's margin bench at ss read at
least 295.9 mV for the match margin and 509.2 mV for the one-bit mismatch
over three samples (``a2_mar_ss``), against 342.2 mV and 442.3 mV on the
design before (``m0_ss``), and over ten samples at ss at least 295.9 mV and
509.2 mV with no wrong decision (``k_mar_ss``). The sequence bench at tt
read no errors over 288 bits (``k_seq_tt``).

Run CI 8a60436 was made on this core with the write-data latches on an
enable of their own (wlen, below). 31 of its 36 rows were met, among them
function at every corner, latency, wake, sleep and the model rows. On the
whole macro at ss the match margin was at least 154.8 mV and the
one-bit-mismatch margin at least 269.9 mV over six samples, with no wrong
decision, against 293.4 mV and 177.9 mV before (run CI 48c3c98). Each
latch's trip after a match lies 49 mV to 138 mV above its trip after a
mismatch, against 5 mV to 64 mV before, and the one-bit-mismatch lines sat at
0.10 V to 0.39 V at sae (sample 6 of the same bench in run ``f_mm_ss``). The latch's memory of its last
decision has therefore grown. The wider cross-coupled pairs of section 3.18
had cut it, so their narrowing is the likely cause, but the changes were not
run apart on the whole macro. On the design as committed, without wlen, the
whole macro's match margin is at least 153.2 mV and its one-bit-mismatch
margin at least 228.5 mV at ss, with no wrong decision (run ``k_mm_ss``), so
the match margin has little room (open list).

The attempts, in the order in which they were made, are listed below. Hand
runs scale devices in copies of the extracted core of the run before, and the
others are ``signoff sim`` runs of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With the output latch, the set and reset gates and the completion
       PMOS at half width, the energy fell to 5.182 pJ but the latency rose
       to 4.524 ns at ss, 85 C (hand runs ``e4`` and ``Le4_85``).
     - The match path runs through the set and reset gates and the output
       latch.
     - Left out. Only devices off the timed paths were narrowed.
   * - The completion PMOS at 0.6 um gave a regeneration of 0.476 ns at ss
       against at most 0.45 ns (``signoff run signoff/sense_pair.toml``).
     - done rises through that PMOS, and the regeneration row ends at done.
     - Left out. The completion PMOS stays 1.2 um.
   * - The keeper, the devices off the match path and the cross-coupled
       PMOS, once drawn, read 5.170 pJ (run ``a1_energy_tt``) where the hand
       run had given 5.123 pJ (``w1``).
     - Three separate diffusions for the output latch's pull-downs widened
       the core to 41.60 um and added three tracks, so its wiring grew.
     - The holding pull-downs share the set and reset pull-downs'
       diffusion, with the cross-coupled NMOS at 1.8 um: 5.131 pJ and
       4.041 ns (runs ``a2_energy_tt`` and ``a2_lat_ss``).
   * - With the cross-coupled NMOS at 1.8 um, the output latch's
       match-path devices at 0.7 of their width saved a further 0.024 pJ,
       and the latency at ss, 85 C rose to 4.104 ns (hand runs ``hb`` and
       ``Lhb``).
     - They are the match path.
     - Left out.
   * - The energy was still 5.131 pJ, over the row.
     - The 36 write-data latches toggle their enables in every search.
     - wlen = len & we for those latches, made by a NAND of we with len's
       first stage and an inverter, read 4.977 pJ (run ``a3_energy_tt``)
       with ``input_hold`` at 86.0 ps at ff (``a3_hold_ff``). It was taken
       out again, see the next two rows.
   * - With wlen the slice's margin bench at ss stopped converging and read
       "latch 1 did not decide the mismatch before trial 0" in all ten
       samples, and at fs in sample 5 (run CI 8a60436).
     - The NAND loads len's first stage, whose pull-up is a series pair, so
       the key and mask latches open later. With the NAND taken out of a
       copy of ss sample 1 every trial decided (296.7 mV and 567.2 mV), and
       neither the old len buffer nor a 38.6 fF load on wlen helped.
     - wlen taken out. The clock driver is the one of run CI 48c3c98.
   * - With wlen the sequence bench's measures of the first latched change
       found nothing after the write of entry 12 (run CI 8a60436).
     - wlen keeps the write-data latches shut after a write that no write
       follows, and the measure expected them to move.
     - Taken out with wlen.
   * - With wlen, a capture inverter of 0.6 um and 0.8 um and the halved len
       buffer read 4.941 pJ but 4.052 ns at ss, -40 C (runs ``f_energy_tt``
       and ``f_latency_ss``).
     - capn then falls after the first latch output at ss, so the set and
       reset gates wait on it.
     - The capture inverter stays 0.9 um and 1.2 um: 4.039 ns at -40 C
       (hand run ``Lcap``) and 4.954 pJ (``g_energy_tt``). The len buffer
       went back with wlen.

The energy row stays missed at 5.131 pJ and the goal of 3.5 pJ open. The
sense cores still carry about 172 fF of extracted wiring a pair, and the
split above shows that the rest of their share is set by the match lines' own
capacitance and by nodes on the timed paths, so both belong to the redraw of
the core on the row pitch. A write-only enable for the write-data latches
would save about 0.15 pJ once it leaves len's first stage unloaded.

4 Run times
===========

Runs named ``s5_BENCH_CORNER`` are ``signoff sim signoff/demkey.toml BENCH
--corner CORNER`` runs of 2026-12-25 with ``method=trap reltol=1e-4 klu`` on
the design of this change, made one bench at one corner at a time, with up to
sixteen ngspice processes sharing the eight cores; their folders are not kept.
The CPU minutes of one run, read from ``time``, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU minutes a run
     - Time-out (``minutes``)
   * - function (whole macro, 17 cycles; 39 cycles and 196 ns, 25.4 to 27.6
       minutes and a 45-minute time-out before 2026-12-26 14:00 UTC)
     - 86 ns
     - 14.6 at tt, 13.9 at ss
     - 25
   * - sequence (whole macro, 18 cycles)
     - 91 ns
     - 14.2 at tt and at ss
     - 25
   * - decode (write slice, 9 cycles)
     - 41 ns
     - 2.6 at tt, 2.4 at ss, 2.3 at ff
     - 10
   * - hold (write slice, five runs of 27.2 ns at ff)
     - 136 ns
     - 10.1 at -40 C, 10.4 at 85 C
     - 15
   * - latency (whole macro, one run a temperature, seven cycles with the
       droop searches; runs ``droop_lat4_ssm40`` and ``droop_lat4_ss85``)
     - 36.2 ns
     - 8.1 at -40 C, 8.4 at 85 C (8.2 to 17.4 on a loaded machine)
     - 25
   * - margin (two-row slice, one search run from E0 and five trip runs a
       sample; runs ``lead_margin_CORNER``, section 3.3)
     - 9.55 ns and 5 x 4.55 ns
     - 1.49 at tt, 1.55 at ss, 1.60 at sf, 1.69 at ff, 1.85 at fs
     - 10
   * - margin_macro (whole macro, a search run and a trip run a sample,
       both from uic; run CI 48c3c98, eight simulations on eight cores)
     - 14.55 ns and 90.45 ns
     - 9.0 to 9.6 at ss
     - 25
   * - wake (whole macro, drained start; runs ``droop_wake_ss`` and
       ``lead_wake_sf``)
     - 25.6 ns
     - 3.4 at ss
     - 10
   * - energy (whole macro, eight searches; runs ``droop_energy1_tt`` and
       ``droop_energy3_tt``)
     - 46.2 ns
     - 9.0 to 10.4
     - 20
   * - sleep (whole macro asleep; run ``droop_sleep_ff``)
     - 20.06 us
     - 4.8
     - 15
   * - powerup (controller alone)
     - 30 ns
     - 0.2
     - 5
   * - write (write slice with one full row)
     - 36 ns
     - 1.6 to 1.7
     - 10
   * - model (block decks, the sense deck on the header, the whole-macro
       reference and two Icarus runs; runs ``model_ref_CORNER`` of
       2026-12-26, section 3.1)
     - 12.5 ns reference, 17.5 ns sense, 99 ns of block decks
     - 6.9 to 11.0 (tt 10.5, ss 7.3, ff 11.0, sf 9.2, fs 6.9)
     - 22
   * - flow (``make flow``, the stock OpenROAD flow on the controller with
       two threads; the flow bench's two OpenSTA runs add 1 s)
     - none
     - 0.77 (46 s, 40 s wall)
     - 5

The function, sequence, decode and hold rows are from runs named
``timing_BENCH_CORNER`` (``signoff sim signoff/demkey.toml BENCH --corner
CORNER -j 1``, 2026-12-26 13:47 to 15:46 UTC), each with a second simulation
of the same work beside it on the shared machine. With every core of a CI
run busy a run takes about a quarter longer (section 3), so a function or
sequence run takes about 18 minutes there.

The flow row is from ``make flow`` on 2026-12-26 at 06:16 UTC, timed with
``time`` while one function run shared the cores. A second run gave the same
routed netlist and the same wire capacitance. Its resizer warns that it could
not repair setup (RSZ-0062) at every repair step. The only endpoint below its
margin is the capture latch's data pin, at 0 ns, where the latch borrows time
as designed. Signoff's own STA of the routed result is not run for this
configuration (kind models); the slack figures are those of the flow bench.

The latency figure of the two-search bench is from ``signoff sim
signoff/demkey.toml latency --corner ss --at temp=-40`` on 2026-12-26, with
other runs sharing the cores (3.82 ns, as with three searches). The drawn
core's configuration, ``signoff/sense_pair.toml``, takes about a minute and a
half: DRC 14 s on one thread, LVS 2 s, extraction 2 s, and about 20 s for
each regeneration run (tt, ss and ff), plus one LVS run for the layout fault.

One CI run holds five function runs, two latency runs, 55 margin runs, five
wake runs, one energy run, one sleep run, five powerup runs and the write runs
(nominal at every corner and five samples at tt and sf): about 370 CPU
minutes, or 46 minutes on eight cores at best, with a function run of up to
28 minutes as its longest single run.

The first full CI run (``.ci/run`` on a clean clone of commit 2a7b900, eight
cores, 2026-12-25) took 68 minutes from start to end, with gear integration
and a 48-cycle function bench that took about 35 minutes a corner; it ended
SIGNOFF FAIL, because margin sample 9 at ss stopped with "timestep too small"
and the margin rows were not on the open list.

The CI run of this design (``.ci/run`` on a clean clone of commit 87c46da,
eight cores, started 2026-12-25 23:42 UTC) took 2,479 s, 41 minutes, from
start to end, and ended SIGNOFF OPEN with every failure on the open list
(the six rows of parts not built yet). The five function runs started first
and ran side by side for about 25 minutes; the other runs filled the
other cores, and the energy run ended last.

A second CI run (``.ci/run`` on a fresh clone of commit 5d6ce79, with the
time-outs of the table above and the generators tidied so that every
generated bench is unchanged, started 2026-12-26 00:28 UTC) took 2,559 s,
43 minutes, and ended SIGNOFF OPEN with the same failures; its results table
was identical, line for line, to that of run CI 87c46da.

The CI run of the drawn sense core (``.ci/run`` on a clean clone of commit
bd6af20, eight cores, started 2026-12-26 03:36 UTC, run CI bd6af20) took
2,834 s, 47 minutes, from start to end. It ran the whole-macro benches, the
latency fault at both temperatures (287 s) and ``signoff/sense_pair.toml``
(about a minute, with its layout fault in 4 s). ``signoff/demkey.toml`` ended
SIGNOFF OPEN with every failure on the open list, and
``signoff/sense_pair.toml`` ended SIGNOFF PASS.

The first CI run with the extracted core, the routed controller, the model
bench and the four faults (``.ci/run`` on a clean clone of commit 93bf6a3,
started 2026-12-26 06:53 UTC, run CI 93bf6a3) took 3,542 s, 59 minutes, with
one more function run of the same design sharing the cores for its first 30
minutes. It ended SIGNOFF FAIL: the function runs took about 34 minutes each
with every core busy, and those at tt and sf reached their 35-minute time-out.
Every other row was met and all three faults of ``signoff/demkey.toml`` were
caught (faults 348 s); ``signoff/sense_pair.toml`` did not run, because the
script stops at the first failing configuration. The run used 367 CPU
minutes.

The CI run of this design (``.ci/run`` on a clean clone of commit f4bd069,
eight cores, empty HOME, started 2026-12-26 07:54 UTC, run CI f4bd069) took
2,846 s, 47 minutes, and used 335 CPU minutes. Both configurations ended
SIGNOFF PASS: every row of ``signoff/demkey.toml`` was met (spec 2,444 s) and
its three faults were caught (343 s), and ``signoff/sense_pair.toml``, run
beside it, passed with its layout fault caught. The five function runs took
about 33 minutes each.

The commit that generated the datasheet from that run and emptied the open
list was run once more (``.ci/run`` on a clean clone of commit 77dc9dd,
started 2026-12-26 08:47 UTC, run CI 77dc9dd). It took 3,052 s, 51 minutes,
and 352 CPU minutes, ended SIGNOFF PASS for both configurations, and gave a
results table identical to that of run CI f4bd069.


Runs named ``droop_*`` are ``signoff sim`` runs of 2026-12-26 with one
ngspice process each, made while the machine's other work kept every core
busy, so their times are high. The latency bench with its seven cycles
(36.2 ns) took 8.4 CPU minutes at ss, -40 C on the 25 um header (run
``droop_lat0_ssm40``) and 8.8 to 14.1 minutes on the later designs, against
5.5 minutes for the three cycles before; its time-out is 25 minutes. The
energy bench took 10.4 CPU minutes at tt (run ``droop_energy1_tt``), the
energy block run 10.9 to 11.3 minutes, the sleep bench 4.8 minutes at ff (run
``droop_sleep_ff``) and the sleep block run 11.3 minutes (run
``droop_ssplit_ff``); the sleep block run of the final design was stopped at
its 15-minute time-out. ``signoff run signoff/sense_pair.toml -j 1`` took
2.3 minutes.

The CI run of this design (``.ci/run`` on a clean clone of commit 345d1d0,
eight cores, empty HOME, started 2026-12-26 16:39 UTC, run CI 345d1d0) took
3,965 s, 66 minutes, and used 435 CPU minutes (``time``: 433.6 user, 1.5
system). ``signoff/demkey.toml`` ended SIGNOFF OPEN: all 32 rows were met
(spec 3,217 s), its three faults were caught (677 s), the model's 3 % goal
was met, and the latency and energy goals stand on the open list.
``signoff/sense_pair.toml`` ended SIGNOFF PASS with its layout fault caught.
The minutes of each bench's runs, read from the times of each run folder's
first and last files, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Minutes, longest run
   * - function
     - 5
     - 79.2
     - 16.4
   * - sequence
     - 5
     - 70.2
     - 14.5
   * - margin
     - 50
     - 83.8
     - 2.1
   * - model
     - 5
     - 58.4
     - 12.6
   * - write
     - 15
     - 32.0
     - 2.4
   * - latency
     - 2
     - 20.7
     - 10.5
   * - wake
     - 5
     - 19.6
     - 4.1
   * - hold
     - 2
     - 18.3
     - 9.1
   * - decode
     - 5
     - 12.4
     - 2.7
   * - energy
     - 1
     - 10.4
     - 10.4
   * - sleep
     - 1
     - 3.9
     - 3.9
   * - powerup
     - 5
     - 1.5
     - 0.3
   * - faults (latency twice, model at ss, logic)
     - 4
     - about 33
     - 12.6

The run misses the budget of 240 CPU minutes and 40 minutes of wall time
(open item ``ci_cpu_budget``). The function bench now takes at most 16.4
minutes a run, inside its 20, but its split into function, sequence and
decode benches costs more in all than the one bench did, the model bench's
whole-macro reference adds about 50 CPU minutes, and the latency bench's
droop searches double its cost. The three attempts of this change at the
budget were the function split, the merged load rows of the margin slice and
the margin search from E0 (section 3.3). On a machine of two cores the same
run would take about 220 minutes.

The CI run of this design (``.ci/run`` on a clean clone of commit c609b80,
eight cores, empty HOME, started 2026-12-26 21:18 UTC, run CI c609b80) took
2,304 s, 38.4 minutes, and used 250.8 CPU minutes (``time``: 14,976.7 s user,
73.4 s system), with the project's options at reltol 1e-3 and a 0.05 ns
largest step, the awake whole-macro benches started without an operating
point and both sense-enable faults aimed at the model bench at ss.
``signoff/demkey.toml`` ended SIGNOFF OPEN: all 33 rows were met (spec
1,882 s), its three faults were caught (360 s), the latency and model goals
were met, and the search energy goal stands on the open list.
``signoff/sense_pair.toml`` ended SIGNOFF PASS with its layout fault caught.
No run repeated its integration at reltol 1e-4. The minutes of each bench's
runs, read from the times of each run folder's first and last files, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Minutes, longest run
   * - margin
     - 50
     - 54.0
     - 1.5
   * - function
     - 5
     - 43.2
     - 8.8
   * - sequence
     - 5
     - 42.1
     - 8.7
   * - model
     - 5
     - 31.6
     - 6.7
   * - write
     - 15
     - 19.1
     - 1.5
   * - wake
     - 5
     - 13.4
     - 2.7
   * - hold
     - 2
     - 11.4
     - 5.8
   * - latency
     - 2
     - 7.8
     - 4.0
   * - decode
     - 5
     - 7.5
     - 1.6
   * - energy
     - 1
     - 4.8
     - 4.8
   * - sleep
     - 1
     - 2.9
     - 2.9
   * - powerup
     - 5
     - 1.0
     - 0.2
   * - faults (model at ss twice, logic)
     - 3
     - about 13
     - 6.5

The spec runs started in the order of the rows: function, latency and margin
at 21:19, wake, energy, sleep and model from 21:32, the controller commands,
powerup and write from 21:35, sequence at 21:41, decode at 21:42 and hold at
21:44, and the last ended at 21:50:55. The faults then ran until about
21:57. The wall time is inside the budget of 40 minutes, and the CPU time
misses the budget of 240 minutes by 11 minutes (open item ``ci_cpu_budget``).
On a machine of two cores the same work would take about 126 minutes. Of the
margin samples, 48 of 50 took at most 1.2 minutes; the first sample at tt,
which started beside the build of the other configuration, took 1.47 minutes,
and sample 3 at sf 1.21 minutes.

The CI run of the whole-macro margin bench and the wider sense latch
(``.ci/run`` on a clean clone of commit 48c3c98, eight cores, started
2026-12-27 16:22 UTC) took 3,042 s and 334.7 CPU minutes (user and system
time of ``.ci/run``). ``signoff/demkey.toml`` ended SIGNOFF OPEN: 35 of its 36
rows were met (spec 2,667 s), ``search_energy`` stands on the open list, its
three faults were caught, the model goal was met, and the latency and search
energy goals stand on the open list. ``signoff/sense_pair.toml`` ended SIGNOFF
PASS. The minutes of each bench's runs, read from the times of each run
folder's first and last files, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Minutes, longest run
   * - margin
     - 50
     - 110.0
     - 2.7
   * - margin_macro
     - 6
     - 55.5
     - 9.6
   * - function
     - 5
     - 40.5
     - 8.3
   * - sequence
     - 5
     - 36.7
     - 7.6
   * - model
     - 5
     - 27.2
     - 5.8
   * - write
     - 15
     - 15.6
     - 1.1
   * - wake
     - 5
     - 10.5
     - 2.2
   * - hold
     - 2
     - 10.2
     - 5.1
   * - latency
     - 2
     - 7.4
     - 3.8
   * - decode
     - 5
     - 5.7
     - 1.2
   * - energy
     - 1
     - 4.0
     - 4.0
   * - sleep
     - 1
     - 2.3
     - 2.3
   * - powerup
     - 5
     - 0.7
     - 0.1

The whole-macro margin runs started at 16:53 UTC, after the slice's fifty, and
ended at 17:08, and the faults ran until about 17:13. A slice margin sample
took 2.0 to 2.7 minutes. The run misses the wall-time budget of 40 minutes and
the CPU budget of 240 minutes (open item ``ci_cpu_budget``); on two cores it
would take about 167 minutes.

The CI run of the sense core of section 3.19, with the write-only latch
enable that was then taken out (``.ci/run`` on a clean clone of commit
8a60436, eight cores, started 2026-12-27 20:47 UTC), took 5,136 s and 577 CPU
minutes (user and system time of ``.ci/run``). ``signoff/demkey.toml`` ended
SIGNOFF FAIL: 31 of its 36 rows were met, the slice's margin rows and the
sequence rows gave no value (section 3.19), and its three faults were caught.
``signoff/sense_pair.toml`` ended SIGNOFF PASS. This machine is slower than
that of run CI 48c3c98: it ran the energy bench of that run's design in
7.5 minutes (run ``e0_tt``) against 4.0 minutes there. The minutes of each
bench's runs, read from the times of each run folder's first and last files,
were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Minutes, longest run
   * - margin
     - 50
     - 193.1
     - 6.9
   * - margin_macro
     - 6
     - 101.2
     - 17.4
   * - function
     - 5
     - 82.5
     - 17.0
   * - sequence
     - 5
     - 59.5
     - 12.3
   * - model
     - 5
     - 30.8
     - 6.5
   * - write
     - 15
     - 26.9
     - 1.9
   * - wake
     - 5
     - 17.8
     - 3.6
   * - latency
     - 2
     - 17.5
     - 8.8
   * - hold
     - 2
     - 17.2
     - 8.8
   * - decode
     - 5
     - 10.2
     - 2.2
   * - energy
     - 1
     - 7.0
     - 7.0
   * - sleep
     - 1
     - 3.8
     - 3.8
   * - powerup
     - 5
     - 1.3
     - 0.3

The whole-macro margin runs started at 21:40 UTC and ended at 22:07, and the
faults ran until 22:12.

The CI run of the sense core as committed, with the model's five parameter
sets and the flow on one thread (``.ci/run`` on a clean clone of commit
d301814, eight cores, started 2026-12-28 05:09 UTC, with no environment but
PATH, PDK_ROOT, FLOW_HOME and PYTHON_EXE), took 4,224 s and 476 CPU minutes
(user and system time of ``.ci/run``), over the budgets of 40 minutes and 240
CPU minutes (open item ``ci_cpu_budget``). ``signoff/demkey.toml`` ended
SIGNOFF OPEN: 35 of its 36 rows were met, the search energy read 5.131 pJ
against at most 5 pJ, on the schematic with the extracted sense core (open
list), and its three faults were caught. ``signoff/sense_pair.toml`` ended
SIGNOFF PASS. The minutes of each bench's runs, read as above, in that run
and in run CI 5f42d83 (below) were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs, CI d301814
     - Minutes, longest run, CI d301814
     - Minutes, all runs, CI 5f42d83
     - Minutes, longest run, CI 5f42d83
   * - margin
     - 50
     - 159.3
     - 4.2
     - 140.8
     - 3.4
   * - margin_macro
     - 6
     - 86.8
     - 14.6
     - 65.8
     - 11.1
   * - function
     - 5
     - 55.4
     - 11.4
     - 50.3
     - 10.3
   * - sequence
     - 5
     - 53.2
     - 10.9
     - 42.0
     - 8.7
   * - model
     - 5
     - 27.8
     - 5.9
     - 21.9
     - 4.5
   * - write
     - 15
     - 22.9
     - 1.6
     - 20.0
     - 1.5
   * - wake
     - 5
     - 16.6
     - 3.4
     - 12.7
     - 2.6
   * - hold
     - 2
     - 14.7
     - 7.5
     - 11.9
     - 6.1
   * - latency
     - 2
     - 9.9
     - 5.1
     - 8.6
     - 4.3
   * - decode
     - 5
     - 8.7
     - 2.0
     - 6.7
     - 1.5
   * - energy
     - 1
     - 6.1
     - 6.1
     - 5.0
     - 5.0
   * - sleep
     - 1
     - 3.6
     - 3.6
     - 2.9
     - 2.9
   * - powerup
     - 5
     - 1.4
     - 0.3
     - 1.1
     - 0.2

The whole-macro margin runs started at 05:52 UTC and ended at 06:14, and the
faults ran until 06:20. A slice margin sample took 2.4 to 4.2 minutes. Every
run ended within its time-out with room: the longest against its
``minutes`` were margin 4.2 of 8, margin_macro 14.6 of 25, function 11.4 of
25 and hold 7.5 of 15.

``.ci/run`` on a clean clone of commit 78e8b9e (the same design, with the
flow's thread count kept in its script alone; started 2026-12-28 06:26 UTC
with an empty HOME) took 4,278 s and 481.5 CPU minutes, also over both
budgets, and gave the same verdicts and the same figures for every row.

``.ci/run`` on a clean clone of commit 5f42d83 (the same design, with the
datasheet's output load, hold scope and energy pattern written out; eight
cores, started 2026-12-28 08:44 UTC with an empty HOME) took 3,451 s, 57.5
minutes, and 397.3 CPU minutes (``time``: 23,737 s user, 101 s system), over
the budgets of 40 minutes and 240 CPU minutes (open item ``ci_cpu_budget``).
It gave the same verdicts and the same worst figure for every row as run CI
d301814. Its whole-macro margin runs started at 09:22 UTC and ended at 09:38,
the faults ran until 09:42, and a slice margin sample took 2.3 to 3.4
minutes. Each bench's runs took 9 to 24 % fewer minutes than in run CI
d301814, with the same design and decks; the cause was not measured.

``.ci/run`` on a clean clone of commit 6685b96 (the same design, with the
datasheet's energy table and its test tidied; eight cores, started 2026-12-28
10:20 UTC with an empty HOME) took 3,576 s, 59.6 minutes, and 407.1 CPU
minutes (``time``: 24,330 s user, 101 s system). It gave the same verdicts and
the same worst figure for every row as run CI 5f42d83. Its slice margin
bench took 145.2 CPU minutes, a sample 2.6 to 3.5 minutes, and its
whole-macro margin bench 65.7. The datasheet's results tables, its plots and
the README's table are written from this run, the first whole run of the
committed sense core that they show.

``.ci/run`` on a clean clone of commit 3929a61 (the same design, with the
datasheet's tables, plots and quoted figures written from run CI 6685b96;
eight cores, started 2026-12-28 14:52 UTC with an empty HOME) took 4,000 s,
66.7 minutes, and 458.3 CPU minutes (``time``: 27,382 s user, 116 s system),
over both budgets. ``make test`` passed 287 cases. It gave the same verdicts
and the same worst figure for every row as run CI 6685b96, and its three
faults were caught. Its slice margin bench took 159.5 CPU minutes, a sample
2.8 to 3.7 minutes, and its whole-macro margin bench 75.8.

5 Crossings
===========

The shortest bench of each block was run once, outside CI, at corners where
the specification's ranges cross. They are set in ``crossings/crossings.toml``
and run by ``make crossings``, which is not part of ``all`` and lies outside
``signoff/``, so CI does not run it. That configuration repeats the locked
limits of the rows that its benches print, because including the limits file
would add its five corners to the four below. The margin and write rows run
without mismatch samples. Every corner takes ``vref`` = 0.8 V. The crossings
are listed next.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Resistors, capacitors and HBT
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

The benches were the margin bench (two-row slice with the controller, clock
driver, header, input latches, search-line drivers, sense pair and cells),
the write bench (write slice with decoder, word-line and bitline drivers and
one full row), the wake bench (whole macro from the drained state) and the
powerup bench (controller). The sleep bench was added at fast_hot_low alone,
where the retained array leaks most at the low supply.

Every block worked and every row was met at every crossing. The figures
below are from run ``make crossings, 2026-12-26`` (started 02:04 UTC, on the
netlists and benches of commit 4d53e01), all from the schematic with the
schematic sense core. It ended SIGNOFF PASS. The completion gate of the
sense core was widened after this run (section 3), and the crossings were not
run again since.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
     - Met
   * - margin_mismatch (``margin.mismatch_mv``)
     - at least 150 mV
     - 605.1
     - 556.1
     - 608.2
     - 556.7
     - yes
   * - margin_match (``margin.match_mv``)
     - at least 150 mV
     - 402.9
     - 480.1
     - 399.8
     - 713.3
     - yes
   * - wake (``wake.first_search_ns``)
     - at most 20 ns
     - 18.47
     - 18.00
     - 18.47
     - 17.79
     - yes
   * - powerup_ready (``powerup.errors``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - write_mismatch (``write.errors``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - write_bitline_hold (``write.bitline_hold_ps``)
     - at least 0 ps
     - 907
     - 628
     - 907
     - 444
     - yes
   * - sleep_current (``sleep.idd_ua``)
     - at most 2 uA
     - not run
     - 0.736
     - not run
     - not run
     - yes

At fast_hot_low the matching lines stood at 1.077 V to 1.080 V at sense
enable, against a 1.08 V supply, and the one-bit-mismatch lines at 41 mV, so
the keeper held each line against the leakage of its sixteen cells. The sleep
run there read 0.506 uA with the clock held and a VVDD drift of -0.71 mV.
The powerup bench printed ``powerup_pulse_sleepq0 = 1`` at three crossings,
which is the harmless power-up pulse of the gate-clock latch (section 3).

Note that the passives crossings do not test the periphery against its
wiring. The only kit passive in these benches is the ``cap_cmim`` on vref
(slice and macro), and the estimated wire loads are plain capacitors that
the corner does not move. slow_fast_passives therefore gave the match-line
voltages of slow_cold within 0.04 mV and the same wake time within 0.2 ps.
Its 3 mV of margin difference comes from the trip bisection, whose last step
is 3.1 mV. The margin and wake benches were also run at the ff corner of the
limits, which differs from fast_slow_passives only in its bcs passives
(``signoff sim signoff/demkey.toml margin --corner ff --samples 0`` and the
same for wake, 2026-12-26, on a copy of the same netlists). They gave
556.664 mV, 713.335 mV and 17.791 ns, equal to fast_slow_passives within
0.001 mV and 0.3 ps. slow_cold is the ss corner of the limits, repeated here
as a crossing.

The run used three simulations at a time (``-j 3``) beside other work on the
eight cores. It took 12 minutes 50 seconds from start to end and 30.7 CPU
minutes, read from ``time``. Each simulation is one thread, and its time from
deck to last log line was as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - margin
     - 142 s
     - 128 s
     - 145 s
     - 137 s
   * - write
     - 98 s
     - 101 s
     - 117 s
     - 114 s
   * - wake
     - 175 s
     - 163 s
     - 175 s
     - 163 s
   * - powerup
     - 11 s
     - 11 s
     - 10 s
     - 14 s
   * - sleep
     - not run
     - 228 s
     - not run
     - not run
