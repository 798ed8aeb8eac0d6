.. ============================================================================
.. design_review.rst   Findings of the Demkey plan review
.. ============================================================================

=========================
Demkey design review
=========================

1 Scope
=======

The plan was reviewed against the specification before any design work, by
working concrete cases through it: mode changes of the controller, the drive
windows of the array, the sleep and wake sequence, the budgets of latency,
margin, energy and sleep current, and the run time of the benches. A second
reading of the plan added three cases (C1 to C3). Every finding below held for
the plan and was fixed there, or is listed as open in ``signoff/pending``.

2 Findings
==========

The table gives each failing case, its severity, the fix and the run or test
that covers it. "Bench" names a deck in ``benches/``; its figures and the run
that made them are in the datasheet. The figures in the failing cases are those of
the plan review: estimates from the plan's budgets and figures of schematic
runs that were not kept and have no names; none is from a model or an
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sleep from a flip-flop reaches the pin about 0.2 ns after the edge that
       admitted a write or a search. An asynchronous sleep reset then cut the
       word-line pulse (a cell could end at D0 = D1 = 1) and cleared capture
       before the search resolved.
     - high
     - Sleep is sampled at the edge by a flop clocked by ``clk | sleep_q``
       and cleared at once when the pin falls. Admission needs ``~sleep``, and
       ready falls at the sampling edge.
     - sequence bench: "search the new entries, then sleep" and "write entry
       9, then sleep", each followed by a wake and a search, and a one-cycle
       sleep pulse; every match bit checked 4.5 ns after each edge
   * - R2
     - Input latches reopened at the falling edge while the search lines and
       the word line were still high, so the next key pulsed the search lines
       as sae rose and the next address reached an open word line.
     - high
     - The input-latch enable is ``~clk`` and both replica lines (search and
       word line) below about 0.2 V.
     - function bench: key and complement back to back, writes to addresses
       that differ in every bit back to back; sequence bench: an idle cycle
       with changed pins after a write; both print the R2 gap
       (``r2_gap_ps``)
   * - R3
     - Admission from a flip-flop falls 0.4 ns to 0.6 ns after the edge while
       the next phase rises after about 0.2 ns, so the next cycle's word line
       opened with the bitlines still driven.
     - high
     - Admission is decided in the low phase and held in ``sg13g2_lgcp_1``
       clock gates that drive ``search_phase`` and ``write_phase``.
     - function bench: port writes followed by searches over every entry;
       sequence bench: a write after a search, a write with search (refused)
       and an idle cycle after it; decode bench: port writes of the entries
       that no macro bench writes; latency bench prints the far-row
       search-line time
   * - R4
     - At ff, 1.32 V, 85 C the off current assumed from the process data left
       no margin under the 2 uA sleep limit.
     - high
     - Leakage of one cell, one flip-flop and one output gate measured at ff
       before sizing, with Ioff swept against L; output latches on VVDD behind
       VDD gates; four controller flip-flops.
     - leakage block bench (design notes, section 2); sleep bench
   * - R5
     - Bench drivers, the clock buffer and output loads on the macro supply
       added about 10 uA with the clock running.
     - high
     - Bench cells have a supply of their own, and figures read the macro
       supply source alone.
     - ``tests/test_supply_current.py``: 1 Mohm in place of the macro reads
       1.32 uA at 1.32 V
   * - R6
     - With VREF at 0.8 V and equal triode widths the trip sat at 0.8 V and a
       matching line kept 135 mV at 1.08 V.
     - medium
     - W2/W1 near 0.55 puts the trip between 0.6 V and 0.75 V; the matching
       level is taken against VVDD, with the header in the margin slice.
     - margin bench prints the trip point of each latch beside both margins
   * - R7
     - The input latches closed after the clock had passed the controller and
       its buffers, later than the fastest clock-to-Q of a launching flop.
     - medium
     - The latch enable comes from the clock pin through the clock driver
       alone. The function bench launches the pins whose hold it measures
       (key0, key15, waddr0, waddr3, wvalue0, wvalue15, se, we, sleep) from
       ``sg13g2_dfrbp_1``; every other pin of every bench is a PWL source
       through 1 kohm that moves about 150 ps after the clk pin.
     - hold bench: hold of the write group and of se, we and sleep found by
       moving their edges until the macro fails, at ff, 1.32 V, -40 C and
       85 C, against the fastest launch-flop clock-to-Q (rows
       ``input_hold`` and ``control_hold``, at least 50 ps)
   * - R8
     - 0.57 pC drawn in 0.5 ns through the header with 4 pF of decoupling
       drooped VVDD by up to 100 mV.
     - medium
     - About 8 pF of VVDD decoupling in MOS gate capacitance, no slew limit on
       the header.
     - energy bench prints the largest VDD - VVDD; wake bench prints the peak
       supply current
   * - R9
     - A short bench sleep never drains VVDD, so wake started from a full rail
       and a sleep bench that started awake saw no header drain voltage.
     - medium
     - The wake bench starts drained (VVDD, match lines and search lines at
       0 V by initial condition); the sleep bench starts VVDD drained and
       holds the clock low for 20 us before it measures, and prints the
       current with the clock held and running.
     - wake bench at all five corners; sleep bench
   * - R10
     - About 8,000 transistors made the function run close to the default
       time-out, and a fault aimed at the function or margin rows reruns them
       at every corner.
     - medium
     - Faults aim at the latency row and the drawn sense core; the function
       bench sets its minutes from a measured run.
     - wall time of the first full CI run (design notes)
   * - C1
     - The bitlines returned low on the edge that closed ``write_phase``
       while the word line was still open, so both bitlines were low with the
       access devices on and the written bit could collapse.
     - high
     - The bitline enable is ``write_phase`` or the replica word line still
       above about 0.2 V, so the bitlines hold their values until the word
       line has closed.
     - write bench on a slice with one full row: rows ``write_mismatch``
       (five writes read back, five mismatch samples each at tt and sf) and
       ``write_bitline_hold`` (bitline left after the word line closed, every
       corner); function bench (every write)
   * - C2
     - Power-up with ``sleep_q`` settled at 1 stops ``clk | sleep_q`` high,
       so only the sleep flop was initialised and ready could start at 1.
     - high
     - Every other controller flop is cleared asynchronously while
       ``sleep_q`` is 1; the clock gates take ``clk & ~sleep_q``, which stops
       low, so their latches clear.
     - powerup bench (row ``powerup_ready``, every corner), two controllers
       that start with ready, waited and capture at 1 and ``sleep_q`` at 0
       and at 1; the Icarus reset test is pending
   * - C3
     - The benches simulate the synthesised controller, while the routed one
       has clock-tree and port buffers that delay the input-latch clock.
     - medium
     - The input-latch enable ``len`` is made in ``clock_driver`` from the
       clk pin and does not pass through the controller, so routed buffers
       cannot delay it. The routed netlist with wire loads is still to
       replace the synthesised one in the function and latency benches once
       the flow runs.
     - hold bench with the routed controller, rows ``input_hold`` and
       ``control_hold`` at 50 ps or more at ff at both temperatures

3 Findings on the first landing
===============================

The first landing was read as netlists and as waveforms, and each failing
case was run again on the landed design. The table below gives each finding
in the same form as section 2. Its figures are from those runs, on the
schematic; they were not kept and have no names. The figures of the fixed
design are in the datasheet and the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With gear integration at reltol 1e-3 four runs stopped with "timestep
       too small" near a metastable latch decision (margin sample 9 at ss,
       wake at ff, function at sf, write sample 5 at tt).
     - high
     - The project's options are ``method=trap reltol=1e-4 klu``. Trap at
       reltol 1e-3 ran those four through, but still stopped in the wake
       ramp of the function bench at sf and ss and of the wake bench at ff
       (design notes, section 3).
     - every bench at every corner of its row runs to its end in CI
   * - L2
     - The sleep current read 2.10 uA at ff against at most 2 uA. The
       synthesised gate clock used ``sg13g2_nor2b_1`` with clk on the
       inverted input, whose inner inverter toggles every cycle in sleep.
     - high
     - Both clock gates are placed by name with clk on a plain input
       (``sg13g2_or2_1`` for the flop clock, ``sg13g2_and2_1`` for the gate
       clock).
     - sleep bench at ff with the clock running and held; function bench
       (one-cycle sleep pulse)
   * - L3
     - CI took 68 to 74 minutes against an aim of 30 and a hard stop at 120.
       Half of a slice run was bench flip-flops.
     - medium
     - Launch flip-flops only in the function bench, fewer function cycles,
       every bench's minutes from its measured time.
     - CI wall time and per-bench CPU minutes in the design notes
   * - L4
     - The function operating point at ss spent 52 minutes in gmin and
       source stepping and failed, with the VVDD domain held only by leakage.
     - medium
     - Benches start from their stored state with ``uic``, or solve the
       operating point awake with the header on.
     - function bench at ss in CI
   * - L5
     - The latency bench saved every node.
     - low
     - It saves only the measured nodes.
     - latency bench
   * - L6
     - README figures came from runs made before the array supply fix.
     - low
     - The results table comes from one named run of the current design.
     - datasheet results table, generated by ``tools/datasheet_tables.py``
       from one named run
   * - L7
     - After an idle, write or wake cycle, every sense latch still held the
       stale "match" decision when capture rose at the next search edge, so
       every output latch was set before the search was sensed (the wake run
       at ff read that glitch as a 15.41 ns wake).
     - high
     - Capture opens the output latches only while clk is low, after sense
       enable has reset and refired every latch.
     - wake and function benches take every crossing of every match bit and
       count a glitch as an error
   * - L8
     - OpenSTA infers a clock-gating check on ``sg13g2_and2_1`` of clk and
       awake, which fails by about 2.3 ns at fast.
     - medium
     - The flow's constraints disable the timing from awake through that one
       and2 (``set_disable_timing -from B -to X`` on ``gate_clock_gate``),
       which removes the gating check and the late gated-clock edge that the
       same change of awake gives, because awake changes only at edges where
       both clock-gate enables are already 0. Disabling the inferred gating
       check alone would leave that late edge to search_phase (1.28 ns
       against 0.6 ns at slow). Nothing else is waived.
     - ``flow_hold`` (flow bench, OpenSTA at slow and fast with 5 % derate);
       powerup and function benches for the sequences
   * - L9
     - The time budgets did not follow from the measured run times.
     - medium
     - 25 minutes for a function run, 2.5 minutes for a margin sample, 7
       minutes for energy, 5 minutes for every other run. At reltol 1e-4
       (L1) two runs are over their budget: function 25.4 to 27.6 minutes
       and energy 10.1; the latency bench takes 5.5 minutes with two
       searches (8.4 with three), the margin sample (2.1 to 2.5), wake,
       sleep, powerup and write runs are within theirs, and the whole CI
       run, with both planted faults and the drawn core's configuration,
       took 47 minutes against 60 (run CI bd6af20).
     - per-bench CPU minutes and the CI wall time in the design notes
   * - L10
     - A start with the header on begins with VVDD charged, so the wake row
       would again start from a full rail.
     - medium
     - The wake and sleep benches start drained, with the controller asleep
       and VVDD at 0 V by initial condition. In the wake bench a bench switch
       holds VVDD at 0 V until 0.05 ns before sleep falls, because the uic
       start and the clock edge at E0 couple about 60 mV into it.
     - wake bench at all five corners from VVDD below 1 mV
   * - L11
     - A circuit fault patched into the drawn sense core moves no figure,
       because every bench then simulates its extracted netlist.
     - low
     - Circuit faults go into blocks that stay schematic, and sense-core
       slips into the layout script.
     - planted faults ``sae_buffer_narrow`` (the sae buffer PMOS of
       clock_driver at a tenth of its width, latency row) and
       ``w2_finger_missing`` (one W2 gate left unconnected in the layout
       script, LVS)
   * - L12
     - With se and we changing about 0.08 ns after the clk pin at fs, the
       search clock gate dropped a search that the capture flip-flop, which
       sampled the same decision apart, still admitted, so all sixteen match
       bits read 1.
     - medium
     - Capture is taken from the search clock gate's own output through a
       latch (``sg13g2_dlhrq_1``), so a late pin can only refuse a search.
     - sequence bench: a search followed at once by a write and by an idle
       cycle; hold bench: the hold of se and we at ff at both temperatures
   * - L13
     - ``make test`` stopped with "No module named pytest" on a new checkout.
     - low
     - ``make test`` installs pytest, and klayout for the layout
       measurement tests, when they are missing.
     - a clean clone without pytest

4 Findings on the drawn design
==============================

The landing that drew the sense core was read again as netlists, benches,
layout and documents, and its cases were run outside CI on a clean clone.
The table gives each finding in the same form as section 2. The figures in
the failing cases are those of that reading; the figures of the mended design
name their runs in the design notes and the datasheet. The finding that the
drawn core does not fit beside the array is taken up with the drawing of the
array and the floorplan, and is not in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - model_agreement compared the model with a chain of block decks on an
       ideal VVDD with one column driven (0.965 % at worst), while the
       macro's own latency at ss, -40 C was 4.394 ns against the model's
       4.002 ns, 8.9 % apart.
     - high
     - The model bench simulates the whole macro's search latency at its
       corner as the reference, and the model's sense and restore
       parameters come from a deck with the real power_header and every
       line's load on VVDD. The model's search energy is held within 10 % of
       the macro's on the same searches. Both sense-enable faults are aimed
       at the model's sense time at ss alone.
     - model bench at all five corners (rows ``model_agreement``,
       ``model_sense``, ``model_energy``; goal of 3 %); faults
       ``sae_buffer_narrow`` and ``saen_pulldown_narrow``
   * - M3
     - No bench timed the search that droops VVDD most, and VVDD drooped
       130 mV at tt in the energy run against the plan's 60 mV.
     - medium
     - The latency bench adds an all-match and an all-mismatch search, each
       followed at once by a key that matches one entry, and prints the
       droop during sense and during drive, and the function bench prints
       the droop of every search at every corner. The header is 100 um with
       32 pF of decoupling, sized at ff, where the droop was largest, and
       the output latch, the output gate and the sense-enable buffer are
       wider.
     - latency bench at ss, -40 C and 85 C (rows ``droop_sense``,
       ``droop_drive``, ``sae_share``); energy bench (row
       ``droop_energy``); function bench at all five corners (row
       ``droop_search``)
   * - M4
     - The hold margins ran from the latch enable's half-supply crossing,
       inside the transmission gate's conduction, only at ff, 85 C, and were
       held at 0 ps.
     - low
     - Hold is found by moving each group's edge until the macro fails, at
       ff, 1.32 V, -40 C and 85 C, against the fastest ``sg13g2_dfrbp_1``
       clock-to-Q; setup the same way at ss. No circuit change was needed.
     - hold bench (rows ``input_hold`` and ``control_hold``, at least
       50 ps); ``make timing`` and the setup and hold table of the
       datasheet, whose key and mask cells are partly open
   * - M5
     - The trip point was found on a line forced through 1 to 10 ohm, while
       in a search the line is free.
     - medium
     - The margin bench and the regeneration deck let the line go 0.2 ns
       before sae and take the trip as its level at sae. Each margin sample
       also checks the decisions of its two real searches.
     - margin bench at five corners with ten samples (rows
       ``margin_mismatch``, ``margin_match``, ``margin_decision``);
       regeneration deck (row ``regeneration``)
   * - M6
     - The search energy was 2.9 pJ over its budget and not split by
       block; the model read 16 % high.
     - medium
     - Each block's share is measured on a supply of its own in a block run,
       and the split replaces the estimate in the datasheet. The largest
       share, the sense cores' wiring, waits for the core's redraw on the
       row pitch.
     - energy split run (datasheet, section 6); row ``model_energy``; the
       3.5 pJ goal is on the open list
   * - M7
     - CI used 335 CPU minutes and 47 to 52 minutes on 8 cores, with a
       function run of 33 to 34 minutes under load.
     - medium
     - The function bench is split into function, sequence and decode
       benches, the slice's load rows are one row of kit devices with
       m = 14, and the margin search starts at E0. The benches run at
       reltol 1e-3 with a 0.05 ns largest step and repeat a stopped run at
       1e-4, the awake whole-macro benches start without an operating
       point, and both sense-enable faults rerun one model run.
     - the CPU table and wall time of the CI run in the design notes; the
       budget of 240 CPU minutes is on the open list
   * - M8
     - The README had no results table, and the generated decks did not
       name their generator.
     - low
     - ``make datasheet`` writes the README's table of the binding rows from
       the same run as the datasheet, and every generated deck names its
       generator in its second line.
     - ``tests/test_datasheet_tables.py``; ``make check-generated``
   * - M9
     - The sleep current with the clock held doubled between two runs, and
       the datasheet split only estimates.
     - low
     - Each part is measured on a supply of its own at ff in a block run.
       The array alone draws more than the old total, and the held reading
       is not a settled figure; the cause was not found.
     - sleep split run (datasheet, section 6); the cause is on the open list
   * - M10
     - On a clean clone ``make sim BENCH=function CORNER=tt`` stopped with
       "there is no file build/layout/sense_pair.gds", and ``make test``
       failed on the missing controller and cell models.
     - medium
     - ``make sim`` and ``make test`` build what they read first: the
       routed controller, the Icarus cell models and the drawn core.
     - ``make sim`` and ``make test`` on a clean clone
   * - M11
     - The sense latch's trip followed its last decision, and the margin
       bench measured it after neither.
     - high
     - Each trip is measured after a decision of the same latch. With the
       wider latch of M12 the two trips of a latch lay within 64 mV at ss,
       and with the pair of M13 up to 138 mV apart.
     - margin bench
   * - M12
     - The margins were read on the two-row slice, and with the floorplan
       wire the whole macro missed both at ss.
     - high
     - Cross-coupled NMOS of 1.8 um and W2/W1 of 0.75. The margins are
       measured on all sixteen latches of the whole macro.
     - margin_macro bench
   * - M13
     - With the floorplan wire the search energy read 5.389 pJ at tt
       against at most 5 pJ.
     - medium
     - Keeper of two PMOS in series, off-path devices and the cross-coupled
       pair narrowed, 5.131 pJ; the rest is open.
     - energy bench
   * - M14
     - The model shipped the typical parameter set alone, so a switch chip
       saw typical latency at every corner.
     - low
     - ``make model-timing`` keeps the model bench's set of each corner;
       DEMKEY_TIMING selects one.
     - ``tests/test_model_sets.py``
   * - M15
     - The datasheet named no load on match and ready, gave hold times of
       the fast corner without saying that the slow corners' are longer, and
       did not name the energy bench's pattern.
     - low
     - The latency definition names the benches' load, section 3.5 asks for
       inputs from flip-flops clocked by clk, and section 6.2 lists the
       stored words and the eight searches.
     - ``tests/test_datasheet_text.py``
   * - M16
     - The results tables, the plots and the figures quoted in sections 4
       and 6 of the datasheet were those of the sense core before the
       energy changes, so they gave the whole macro's match margin as
       293.4 mV where the shipped core has 153.2 mV.
     - medium
     - Tables, plots and quoted figures written from run CI 6685b96, a
       whole run of the shipped core.
     - ``tests/test_datasheet_run.py``
