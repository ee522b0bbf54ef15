current_design lumir_top

# NAMED REGISTERS
# Exceptions take registers and pins only through these two procedures, which stop the read on a
# pattern that matches nothing in the flat netlist, so a renamed register can never leave a
# crossing untimed without notice.
proc lumir_cells {patterns} {
  set found {}
  foreach pattern $patterns {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] == 0} {
      error "constraints: no cell matches $pattern"
    }
    lappend found {*}$cells
  }
  return $found
}

proc lumir_pins {patterns pin} {
  set found {}
  foreach pattern $patterns {
    set pins [get_pins -quiet "$pattern/$pin"]
    if {[llength $pins] == 0} {
      error "constraints: no pin matches $pattern/$pin"
    }
    lappend found {*}$pins
  }
  return $found
}

# Flat names after synthesis. The snapshots' held counts (hold in lumir_snapshot) take the name
# of the port that they drive, value.
set first_stages {
  reset_sync.meta* sweep_sync.meta* clear_meta.meta* clean_sync.meta* code_sync.meta*
  clk4_snapshot.req_meta* trk_snapshot.req_meta* error_snapshot.req_meta*
  clk4_snapshot.ack_meta* trk_snapshot.ack_meta* error_snapshot.ack_meta*
}
set ordered_stages {done_sync.meta* none_sync.meta*}
set ordered_sources {ctle_sel.done* ctle_sel.none*}
set handshake_holds {clk4_snapshot.value* trk_snapshot.value* error_snapshot.value*}
set sweep_results {ctle_sel.best* ctle_sel.pass_map*}
set gearbox_buffer {gearbox.buffer*}
set gearbox_word {gearbox.word*}
set word_reset {word_rst_n$*}
set trk_reset {trk_rst_n$*}

# CLOCKS
set ref_period 16.0
set ring_period 1.2
if {[info exists ::lumir_ring_period]} {
  set ring_period $::lumir_ring_period
}
set clk4_period [expr {4 * $ring_period}]
set clk10_period [expr {10 * $ring_period}]

# Chip reference, 62.5 MHz.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# ck at 833 MHz, 1% above the fastest ring that the search or tracking can visit: code 64 at
# ff_cold (824 MHz), the search's first trial. The search goes above code 64 only where code 64
# runs below 625 MHz, and there code 127 gives at most 650 MHz (ss_hot). Tracking keeps the ring
# near 625 MHz. A dac_override code above 64 can run it faster, up to 1043 MHz at code 127 at
# ff_cold, so flow/timing.tcl times the fast corner again with ::lumir_ring_period at 0.959 ns.
create_clock -name clk4 -period $clk4_period [get_ports clk4]

# Same divider as clk4, so both rise together every 20 ck and the gearbox's transfer from clk4
# to clk10 is timed as synchronous. High for 4 ck of 10.
create_clock -name clk10 -period $clk10_period -waveform [list 0 [expr {0.4 * $clk10_period}]] [get_ports clk10]

# The tracking ring runs on the same DAC code as the gated ring from the end of BIAS, the
# search's trials included, so trk takes clk4's period.
create_clock -name trk -period $clk4_period [get_ports trk]

# Jitter of the rings and the reference, and the trees' variation beyond the derate.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
# 5% on cells and nets, early and late, at both corners.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The demux loads q on the ck edge that takes clk4 low, and q and clk4 leave it through
# similar buffers. The 0.5 ns either way is a budget for that skew.
set word_inputs [get_ports {q[*]}]
set_input_delay -clock clk4 -clock_fall -max 0.5 $word_inputs
set_input_delay -clock clk4 -clock_fall -min -0.5 $word_inputs

# Register port, status and slice controls: a quarter of ref_clk outside.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max [expr {0.25 * $ref_period}] $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs

set ref_outputs [get_ports {dac_code[*] ctle_code[*] pd pdr gate_en demux_rst offset_fast
  reg_rdata[*] state[*] trained timeout lost range_low range_high}]
set_output_delay -clock ref_clk -max [expr {0.25 * $ref_period}] $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

set word_outputs [get_ports {rx_word[*] pattern[*]}]
set_output_delay -clock clk10 -max [expr {0.25 * $clk10_period}] $word_outputs
set_output_delay -clock clk10 -min 0 $word_outputs

# EXCEPTIONS
# rst_n is asynchronous and only reaches the reset synchroniser's clear pins. Its input delay only
# gives the port a clock.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The first flop of every two-flop synchroniser takes a level from another clock. Metastability
# is left to the second flop. reset_sync.meta has a constant D and is listed for completeness.
set_false_path -to [lumir_pins $first_stages D]

# done rises two clk10 cycles after none and best settle, and the order holds only while none
# reaches its synchroniser ahead of done. Each path is held to one clk10 period, so the skew
# between them leaves more than 7 ns of the two cycles even with the ring at 1043 MHz.
set_max_delay -ignore_clock_latency $clk10_period -from [lumir_cells $ordered_sources] -to [lumir_pins $ordered_stages D]
set_false_path -hold -from [lumir_cells $ordered_sources] -to [lumir_pins $ordered_stages D]

# clk4 and clk10 start from one divider, clk4 4 ck and clk10 10 ck after the demux reset falls,
# and rise together every 20 ck. Every half of the gearbox buffer is then read 8 ck after its last
# bit is written and 22 ck before it is written again. STA would time the transfer from each clk4
# edge to the next clk10 edge, 2 ck, so setup is bounded by the 8 ck instead, with the latency of
# both trees kept in. Hold keeps its default check, which is tighter than the 22 ck.
set_max_delay [expr {8 * $ring_period}] -from [lumir_cells $gearbox_buffer] -to [lumir_pins $gearbox_word D]

# The held count changes only while ready is low, and ref_clk reads it two flops after the
# acknowledge toggles. One ref_clk period bounds the bus at half of that.
set_max_delay -ignore_clock_latency $ref_period -from [lumir_cells $handshake_holds] -to [get_clocks ref_clk]
set_false_path -hold -from [lumir_cells $handshake_holds] -to [get_clocks ref_clk]

# best and the pass map settle two clk10 cycles before done rises. The pass map is taken two
# ref_clk edges after done_sync.meta first takes done, and best three, so both are read at least
# two clk10 and two ref_clk periods (56 ns) after they settle. One ref_clk period bounds them.
set_max_delay -ignore_clock_latency $ref_period -from [lumir_cells $sweep_results] -to [get_clocks ref_clk]
set_false_path -hold -from [lumir_cells $sweep_results] -to [get_clocks ref_clk]

# word_rst_n and trk_rst_n release one ref_clk cycle before demux_rst and pdr, and clk4, clk10
# and trk start only when those fall, so every register of the three domains leaves reset with
# its clock stopped.
set_false_path -from [lumir_cells $word_reset] -to [get_clocks {clk4 clk10}]
set_false_path -from [lumir_cells $trk_reset] -to [get_clocks trk]
