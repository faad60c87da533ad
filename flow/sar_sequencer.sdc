# =============================================================================
# sar_sequencer.sdc  Sequencer timing against the comparator and the CDAC
# =============================================================================

current_design sar_sequencer

# -----------------------------------------------------------------------------
# Budgets of the analog blocks
# -----------------------------------------------------------------------------
# comparator bench: decide, decide_mid and decide_cm06 rows, slowest corner
# and crossing
set decision_time 2.20
# cdac_settle bench at the slow-hot crossing, extracted CDAC
set settle_time   2.50

# -----------------------------------------------------------------------------
# Kit cells of the macro between the sequencer and the analog blocks
# -----------------------------------------------------------------------------
# Liberty delays at each library corner (OpenSTA report_dcalc, 0.10 ns input
# slew), in ns. CMP_CLK: sg13g2_buf_4, rising, into 8 fF of wire and the
# comparator's clocked gates (5.5 um at 0.13 um, 8.3 fF at the kit
# inverter's 1.51 fF/um), 16.3 fF in all. Q: sg13g2_buf_4, slower and faster
# edge and output slew, into 3 fF of wire and the comp_q pin, which
# set_max_capacitance below holds to 35 fF, so that comp_q reaches every
# capture register with no repair buffer.
#   corner  clk_buffer  q_late  q_early  q_slew
set macro_cells {
    slow    0.176       0.204   0.177    0.086
    typ     0.127       0.145   0.127    0.057
    fast    0.094       0.106   0.092    0.039
}

# The slowest library loaded sets the late figures, the fastest the early.
proc library_corner { order } {
    foreach corner $order {
        if { [llength [get_libs -quiet "sg13g2_stdcell_${corner}_*"]] > 0 } {
            return $corner
        }
    }
    error "sar_sequencer.sdc: no sg13g2 standard-cell library loaded"
}

proc macro_cell { corner column } {
    foreach {name clk_buffer q_late q_early q_slew} $::macro_cells {
        if { $name == $corner } {
            return [set $column]
        }
    }
}

set late  [library_corner {slow typ fast}]
set early [library_corner {fast typ slow}]

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set period 6.667
set half   [expr {$period / 2.0}]
create_clock -name clk -period $period -waveform [list 0 $half] [get_ports clk]

# CMP_CLK is CLK through the comparator's clock gate, forwarded to the
# comparator: data to and from the comparator and CDAC count from its port.
# Without -combinational OpenSTA traces its latency through the enable latch.
# The port's net is the gate's output; a second clock on the gate's pin
# would stop the tree builder (CTS-0114).
create_generated_clock -name cmp_clk -combinational -source [get_ports clk] \
    -master_clock clk [get_ports cmp_clk]

# The README allows each CLK half down to 3.25 ns (duty cycle 49 to 51 %).
# Paths between opposite edges lose that share of the half cycle for setup.
set duty_loss [expr {$half - 3.25}]
foreach {launch capture} {clk clk  clk cmp_clk  cmp_clk clk} {
    set_clock_uncertainty -setup $duty_loss -rise_from [get_clocks $launch] -fall_to [get_clocks $capture]
    set_clock_uncertainty -setup $duty_loss -fall_from [get_clocks $launch] -rise_to [get_clocks $capture]
}

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# Pins as in the whole circuit: kit buffers drive the inputs, and each output
# drives a kit buffer (Liberty input capacitance) plus an estimated wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# Q's buffer is in the input delay; its slew is the pin's transition.
set_input_transition [macro_cell $late q_slew] [get_ports comp_q]
set_max_capacitance  0.035 [get_ports comp_q]

set buf1 0.0021
set buf2 0.0025
set buf4 0.0035
set_load [expr {$buf4 + 0.015}] [get_ports sample]
set_load [expr {$buf4 + 0.008}] [get_ports cmp_clk]
set_load [expr {$buf1 + 0.004}] [get_ports {hold_en rail_en}]
set_load [expr {$buf4 + 0.005}] [get_ports {dac_p[0] dac_n[0]}]
set_load [expr {$buf2 + 0.005}] [get_ports {dac_p[1] dac_p[2] dac_n[1] dac_n[2]}]
set_load [expr {$buf1 + 0.005}] [get_ports {dac_p[3] dac_p[4] dac_p[5] dac_p[6] dac_p[7] dac_p[8] dac_p[9]}]
set_load [expr {$buf1 + 0.005}] [get_ports {dac_n[3] dac_n[4] dac_n[5] dac_n[6] dac_n[7] dac_n[8] dac_n[9]}]
set_load [expr {$buf1 + 0.005}] [get_ports {dout[*] done}]

# -----------------------------------------------------------------------------
# Comparator decision
# -----------------------------------------------------------------------------
# Q reaches comp_q after CMP_CLK's buffer, the decision and Q's buffer,
# counted from CMP_CLK rising at the cmp_clk port; the decision register
# takes it at the falling edge. Q holds until the next decision, so the
# early arrival counts the buffers alone.
set q_late  [expr {[macro_cell $late clk_buffer] + $decision_time + [macro_cell $late q_late]}]
set q_early [expr {[macro_cell $early clk_buffer] + [macro_cell $early q_early]}]
set_input_delay -clock cmp_clk -max $q_late  [get_ports comp_q]
set_input_delay -clock cmp_clk -min $q_early [get_ports comp_q]

# -----------------------------------------------------------------------------
# Outputs to the CDAC and the sampling switches
# -----------------------------------------------------------------------------
# The bottom plates and the top plates after SAMPLE falls settle before the
# next CMP_CLK rise leaves the cmp_clk port; none may change before CMP_CLK
# of the same edge leaves it.
set cdac_ports [get_ports {sample dac_p[*] dac_n[*]}]
set_output_delay -clock cmp_clk -max $settle_time $cdac_ports
set_output_delay -clock cmp_clk -min 0.0 $cdac_ports

# RAIL_EN closes the header once a wake-up. The first restore step of the
# bottom plates comes at a falling edge at least 1.5 cycles later, so 2.0 ns
# after the rising edge keeps it inside the high half.
set_output_delay -clock clk -max [expr {$period - 2.0}] [get_ports rail_en]
set_output_delay -clock clk -min 0.0 [get_ports rail_en]

# HOLD_EN leaves a falling-edge register and must open the hold switch before
# CMP_CLK of decision 3, half a cycle later: 2.0 ns after the falling edge.
set_output_delay -clock clk -clock_fall -max [expr {$period - 2.0}] [get_ports hold_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports hold_en]

# -----------------------------------------------------------------------------
# Outputs to the system
# -----------------------------------------------------------------------------
# DOUT and DONE are taken at the next rising edge: valid 2.0 ns after CLK rises.
set_output_delay -clock clk -max [expr {$period - 2.0}] [get_ports {dout[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] done}]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# PD and RST_N are asynchronous to CLK. Each register released by them either
# passes a synchroniser or holds its reset value for a cycle, so removal is
# not checked; recovery is held to the pins arriving 1.0 ns after CLK rises,
# which keeps a bound on every reset and set pin.
set_input_delay -clock clk -max 1.0 [get_ports {pd rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {pd rst_n}]
# asynchronous: no removal check
set_false_path -hold -from [get_ports {pd rst_n}]
# PD and RST_N reach the outputs through set and reset pins at no clock
# edge, and the outputs then stay put for cycles.
set_false_path -from [get_ports {pd rst_n}] -to [all_outputs]
