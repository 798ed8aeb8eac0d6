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
in ``tools/`` and committed beside them. The controller is synthesised from
``rtl/demkey_controller.sv`` to ``sg13g2_stdcell`` and converted to SPICE under
``build/`` by ``tools/netlist_to_spice.py``.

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
bench (section 3 and the README, run CI 87c46da).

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

Each failure met while building the first cut is listed with its cause and fix.
Every figure in the table is from the schematic; none is from a model or an
extracted layout. Rows that name a run give it as ``sN_BENCH_CORNER`` (a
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
   * - function (whole macro, 39 cycles)
     - 196 ns
     - 25.4 to 27.6
     - 35
   * - latency (whole macro, one run a temperature)
     - 21.2 ns
     - 8.4
     - 15
   * - margin (two-row slice, one search run and six trip runs a sample)
     - 14.5 ns and 6 x 5 ns
     - 2.1 to 2.5
     - 10
   * - wake (whole macro, drained start)
     - 25.6 ns
     - 2.6 to 3.1
     - 10
   * - energy (whole macro, eight searches)
     - 46.2 ns
     - 10.1
     - 20
   * - sleep (whole macro asleep)
     - 20.06 us
     - 3.0
     - 15
   * - powerup (controller alone)
     - 30 ns
     - 0.2
     - 5
   * - write (write slice with one full row)
     - 36 ns
     - 1.6 to 1.7
     - 10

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
