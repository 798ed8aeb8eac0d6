# =============================================================================
# constraint.sdc     Demkey controller timing constraints
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.10 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# se, we and sleep come from sg13g2_dfrbp_1 flops on clk. The delays are the
# flop's clock-to-Q in the kit's Liberty: the fast corner's smallest entry
# (0.0186 ns clock slew, 1 fF, Q falling, fast_1p32V_m40C) and the slow
# corner's rising entry at 0.0966 ns clock slew and 23.4 fF (slow_1p08V_125C).
set input_min 0.118
set input_max 0.430

set control_inputs [get_ports {se we sleep}]
set_input_delay -clock clk -min $input_min $control_inputs
set_input_delay -clock clk -max $input_max $control_inputs
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q $control_inputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# Loads are the gate inputs of the analog blocks at about 2 fF per micron of
# gate width, plus their estimated wire at 0.2 fF/um.
#   search_phase  sixteen search-line drivers (3 um each) and the clock driver
#   write_phase   four decoder nand3 inputs and the clock driver
#   capture       sixteen output latches along eight sense pairs
#   clamp         sixteen output latches and gates, and sixteen word-line clamps
#   header_on     the header's driver inverter
#   awake         the clock driver's enable inverter
#   ready         one kit gate input and 10 fF at the pin
set_load 0.115 [get_ports search_phase]
set_load 0.030 [get_ports write_phase]
set_load 0.085 [get_ports capture]
set_load 0.160 [get_ports clamp]
set_load 0.010 [get_ports {header_on awake}]
set_load 0.015 [get_ports ready]

# Every output is timed against the rising edge, with the rising and the
# falling transition budgeted apart, because search_phase, write_phase and
# capture are clocks to the analog blocks and switch at both edges.
proc output_budget { ports rise_by fall_by } {
    global period
    set_output_delay -clock clk -max -rise [expr {$period - $rise_by}] $ports
    set_output_delay -clock clk -max -fall [expr {$period - $fall_by}] $ports -add_delay
    set_output_delay -clock clk -min 0.0 $ports
}

# search_phase and write_phase must reach the search-line drivers and the
# decoder within the search-line share of the cycle, 0.6 ns after the edge,
# and their fall must close the drive window within 0.6 ns of the falling
# edge. The drivers' own part of the share is confirmed on transistors by the
# latency bench.
output_budget [get_ports {search_phase write_phase}] 0.6 [expr {$period / 2 + 0.6}]

# capture must rise by the time the sense latches have regenerated after the
# falling edge, and after a cycle without a search it must be low again by
# the falling edge, so that an idle decision never reaches the output latches.
output_budget [get_ports capture] [expr {$period / 2 + 0.7}] [expr {$period / 2}]

# ready, clamp, header_on and awake change once at wake or sleep, and must
# settle within the high phase so that the next falling edge sees them.
output_budget [get_ports {ready clamp header_on awake}] [expr {$period / 2}] [expr {$period / 2}]

# -----------------------------------------------------------------------------
# Exception
# -----------------------------------------------------------------------------

# The timing from awake through the gate clock's and2 (gate_clock_gate, pin B)
# is disabled, and nothing else is waived. awake changes about 0.2 ns after a
# rising edge, inside the high phase, so the inferred clock-gating check there
# fails by about 2.3 ns, and the same change reaches search_phase and
# write_phase through the lgcp cells as a late gated-clock edge (1.28 ns
# against the 0.6 ns budget at the slow corner). Neither is real: awake
# changes only at edges where both lgcp enables are already 0 (at sleep entry
# they need ~sleep, at wake ready is still 0), so the truncated pulse reaches
# no lgcp output. set_disable_inferred_clock_gating would drop the gating
# check alone and leave the second path, so the arc from B is disabled.
set_disable_timing -from B -to X [get_cells gate_clock_gate]
