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
runs in ngspice with the synthesised controller. No block is drawn yet.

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
