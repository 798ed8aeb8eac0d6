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
that made them are in the README.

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
     - function bench: "search, then sleep" and "write entry 5, then sleep",
       each followed by wake and a search, match checked 4.5 ns after the edge
   * - R2
     - Input latches reopened at the falling edge while the search lines and
       the word line were still high, so the next key pulsed the search lines
       as sae rose and the next address reached an open word line.
     - high
     - The input-latch enable is ``~clk`` and both replica lines (search and
       word line) below about 0.2 V.
     - function bench: key and complement back to back, writes to addresses
       that differ in every bit back to back, an idle cycle with changed pins
       after a write
   * - R3
     - Admission from a flip-flop falls 0.4 ns to 0.6 ns after the edge while
       the next phase rises after about 0.2 ns, so the next cycle's word line
       opened with the bitlines still driven.
     - high
     - Admission is decided in the low phase and held in ``sg13g2_lgcp_1``
       clock gates that drive ``search_phase`` and ``write_phase``.
     - function bench: write entry 7, a search cycle with ``waddr`` and
       ``wcare`` changed, then searches over every entry; latency bench prints
       the far-row search-line time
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
       alone; benches launch every pin from ``sg13g2_dfrbp_1``.
     - function bench prints the worst hold margin at the latches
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
       holds the clock for 10 us before it measures.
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
     - function bench prints the hold margin at the latches, held to 0 ps
       or more at every corner by the row ``input_hold``; the routed netlist
       is pending
