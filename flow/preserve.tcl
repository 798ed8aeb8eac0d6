# =============================================================================
# preserve.tcl       Keep the controller's named cells
# =============================================================================

# The clock gates, the drivers of the gated clocks, the flops and the capture
# latch are the design, so the resizer may neither swap nor remove them.
# flow/release.tcl lifts the mark for the clock tree step, which must be
# free to reconnect clock pins, and flow/post_cts.tcl sets it again.
proc demkey_preserve { mark } {
    set named {
        flop_clock_gate gate_clock_gate search_gate write_gate search_drive
        write_drive capture_latch capture_gate sleep_flop ready_flop
    }
    foreach name $named {
        set cells [get_cells $name]
        if { [llength $cells] != 1 } {
            error "preserve: no single cell $name in the netlist"
        }
        lappend marked $cells
    }
    set waited [get_cells -hierarchical *waited_flop]
    if { [llength $waited] < 1 } {
        error "preserve: no wait-stage flop in the netlist"
    }
    foreach cell [concat $marked $waited] {
        if { $mark } {
            set_dont_touch $cell
        } else {
            unset_dont_touch $cell
        }
    }
}

demkey_preserve 1
