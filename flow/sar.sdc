# ==============================================================================
# sar.sdc : constraints of the SAR logic
# ==============================================================================

current_design sar

set clk_period 1000

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# cmp_clk is the gated clock of the comparator, forwarded through the AND
# gate after the latch. It is a clock at its port and carries no output delay.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Each output drives one interface inverter and its wire to the analog, about
# 10 fF (the Liberty unit is pF).

set async_inputs [get_ports {cmp sleep rst_n}]
set data_outputs [get_ports {code[*] range ready pd cal_en half_en}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The outputs must settle within 50 ns of the clock edge, so the DAC keeps
# its 350 ns settling budget and the comparator its own time in the period.

set output_max [expr {$clk_period - 50}]

set_output_delay -clock clk -max $output_max $data_outputs
set_output_delay -clock clk -min 0           $data_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# cmp comes from the comparator's SR latch, sleep from the system and rst_n
# from the POR. None has a clock of its own here, so each path from them keeps
# a 10 ns bound instead of a clock check. The DAC follows cmp through code
# within that bound, and rst_n releases through the reset synchroniser.

set async_bound 10

set_input_delay -clock clk 0 $async_inputs

# Replaces the clock check on every path from the asynchronous inputs
set_max_delay -ignore_clock_latency $async_bound -from $async_inputs

# A bound to an output port counts the output delay against it, so the paths
# through to code and pd get it added back.
set_max_delay -ignore_clock_latency [expr {$output_max + $async_bound}] \
    -from $async_inputs -to $data_outputs

# Hold does not apply to a signal with no clock
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Clock gate of cmp_clk
# ------------------------------------------------------------------------------
# OpenSTA infers no gating check on the AND gate after the latch, because the
# gate drives a port and no register. The gate and its two inputs are found
# by walking back from cmp_clk through buffers, and the check is written as a
# data check. The enable must settle before clk rises and may change only
# once clk has fallen at the gate.

proc source_cell { net } {
    set driver [get_pins -quiet -of_objects $net -filter "direction==output"]
    if { [llength $driver] != 1 } {
        return ""
    }
    set cell [get_cells -of_objects $driver]
    if { [string match "sg13g2_buf_*" [get_property $cell ref_name]] } {
        return [source_cell [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==input"]]]
    }
    return $cell
}

set gate [source_cell [get_nets cmp_clk]]
if { $gate eq "" || ![string match "sg13g2_and2_*" [get_property $gate ref_name]] } {
    error "sar.sdc: no AND gate drives cmp_clk"
}

set gate_enable ""
set gate_clock  ""
foreach pin [get_pins -of_objects $gate -filter "direction==input"] {
    set cell [source_cell [get_nets -of_objects $pin]]
    if { $cell ne "" && [string match "sg13g2_dllrq_*" [get_property $cell ref_name]] } {
        set gate_enable $pin
    } else {
        set gate_clock $pin
    }
}
if { $gate_enable eq "" || $gate_clock eq "" } {
    error "sar.sdc: the latch does not reach the AND gate of cmp_clk"
}

set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0

# A data check is zero-cycle. These move its setup to the next rising edge
# and its hold to the falling edge that opens the latch.
set_multicycle_path -setup  1 -to $gate_enable
set_multicycle_path -hold  -1 -to $gate_enable
