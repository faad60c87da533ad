# =============================================================================
# io_pins.tcl  Analog-side pins together on the top edge
# =============================================================================

# The decision registers and the DAC output gates sit between comp_q and the
# DAC pins, so every pin of a decision's path lies on one short stretch of
# the top edge. Each bit's two sides are neighbours; CMP_CLK, Q and CLK are
# in the middle.
set analog_pins {
    dac_p[9] dac_n[9] dac_p[8] dac_n[8] dac_p[7] dac_n[7] dac_p[6] dac_n[6]
    dac_p[5] dac_n[5] sample   comp_q   cmp_clk  clk      dac_p[4] dac_n[4]
    dac_p[3] dac_n[3] dac_p[2] dac_n[2] dac_p[1] dac_n[1] dac_p[0] dac_n[0]
}

# Metal2 tracks lie on a 0.48 um pitch; six tracks between pins
set pitch 2.88
set die   [ord::get_die_area]
set top   [lindex $die 3]
set first [expr {0.48 * round(([lindex $die 2] / 2.0 - $pitch * ([llength $analog_pins] - 1) / 2.0) / 0.48)}]

set x $first
foreach pin $analog_pins {
    place_pin -pin_name $pin -layer Metal2 -location [list $x $top] -force_to_die_boundary
    set x [expr {$x + $pitch}]
}
