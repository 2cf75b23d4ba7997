# ============================================================================
# abidqs_byte.sdc : timing constraints of the byte logic
# ============================================================================

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A pattern that matches nothing would drop its exception without a word,
# so every object list of an exception must be non-empty.
proc abidqs_need { objects what } {
    if { [llength $objects] == 0 } {
        error "abidqs_byte.sdc: no $what in the netlist"
    }
    return $objects
}

proc abidqs_ports { pattern } {
    return [abidqs_need [get_ports $pattern] "port $pattern"]
}

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# 10 ns covers the 20 ns of half speed as well.
create_clock -name clk  -period 10.0 [get_ports clk]
create_clock -name wclk -period 5.0  [get_ports wclk]

# clk and wclk are asynchronous, yet no clock group is declared: OpenSTA
# drops a path-delay bound between clocks of different asynchronous groups
# without a message. The crossings are bounded below instead.

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Word input from dq_deser
# ----------------------------------------------------------------------------

# dq_deser loads q on the rising edge of wclk and the FIFO writes it on the
# falling edge, so q has half a wclk period. The delays are the clock-to-output
# times of the dq_deser testbench: 527 ps latest at ss, and 228 ps earliest at
# ff (its earliest q edge, 2685 ps after a wclk fall, less the 2457 ps low
# phase of wclk).
set q_ports [abidqs_ports {q[*]}]
set_input_delay -clock wclk -max 0.527 $q_ports
set_input_delay -clock wclk -min 0.228 $q_ports

# ----------------------------------------------------------------------------
# Logic clock ports
# ----------------------------------------------------------------------------

# The register port and the read words belong to logic on clk outside the
# block, which is given 2 ns of each cycle on either side.
set host_inputs [concat [abidqs_ports {reg_addr[*]}] [abidqs_ports {reg_wdata[*]}] \
                        [abidqs_ports reg_we]]
set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

set host_outputs [concat [abidqs_ports {reg_rdata[*]}] [abidqs_ports {rd_data[*]}] \
                         [abidqs_ports rd_valid] [abidqs_ports train_done] \
                         [abidqs_ports train_fail]]
set_output_delay -clock clk -max 2.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# The memory samples read_req on the rising edge of clk.
set_output_delay -clock clk -max 2.0 [abidqs_ports read_req]
set_output_delay -clock clk -min 0.0 [abidqs_ports read_req]

# gate_en and its inverses rx_rst and div_rst are launched on both edges of
# clk. 2.5 ns outside leaves the falling-edge register half of its 5 ns grid
# step to reach the strobe gate.
set gate_outputs [concat [abidqs_ports gate_en] [abidqs_ports rx_rst] [abidqs_ports div_rst]]
set_output_delay -clock clk -max 2.5 $gate_outputs
set_output_delay -clock clk -min 0.0 $gate_outputs

# The analog codes change only in the static gap between bursts, at least
# 15 ns before the next strobe edge. They must reach the pins within half a
# cycle, which leaves the trip DACs, the deskew loads and the delay line
# 10 ns to settle.
set code_outputs [concat [abidqs_ports {tr[*]}] [abidqs_ports {tf[*]}] [abidqs_ports {dsk[*]}] \
                         [abidqs_ports {crs[*]}] [abidqs_ports {fin[*]}] [abidqs_ports half] \
                         [abidqs_ports en]]
set_output_delay -clock clk -max 5.0 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# ----------------------------------------------------------------------------
# Clock domain crossings
# ----------------------------------------------------------------------------

# The FIFO's Gray write pointer crosses through a two-flop synchroniser.
# OpenSTA has no -datapath_only, so the bound ignores clock latency, and it
# is one wclk period from the pointer flops to the first stage. The sources
# are every wclk register, because synthesis merges the top Gray bit with
# the top bit of the binary count.
set word_clocks [abidqs_need [all_registers -clock wclk -clock_pins] "wclk registers"]
set sync_inputs [abidqs_need [get_pins *write_pointer_sync.meta*/D] "first synchroniser stage"]
set_max_delay 5.0 -ignore_clock_latency -from $word_clocks -to $sync_inputs
set_false_path -hold -from $word_clocks -to $sync_inputs

# The FIFO rows are read only after their pointer has crossed, at least two
# clk cycles after the write, so the storage is bounded by one clk period to
# the read side.
set storage_clocks [abidqs_need [get_pins -of_objects [get_cells *read_fifo.memory*] -filter "is_clock"] \
                        "FIFO storage flops"]
set read_inputs [abidqs_need [all_registers -clock clk -data_pins] "logic clock registers"]
set_max_delay 10.0 -ignore_clock_latency -from $storage_clocks -to $read_inputs
set_false_path -hold -from $storage_clocks -to $read_inputs

# rst_n is asynchronous. It reaches only the reset synchroniser and the
# wclk side, which is stopped whenever rst_n changes (dqs_div is held in
# reset while the gate is closed). Its input delay only makes it a
# startpoint, and its paths are bounded by half a clk period.
set reset_port [abidqs_ports rst_n]
set_input_delay -clock clk 0.0 $reset_port
set_max_delay 5.0 -ignore_clock_latency -from $reset_port
set_false_path -hold -from $reset_port

# quiet, a falling-edge register on clk, sets the FIFO's first-byte flag
# asynchronously. Both of its edges fall while wclk is stopped, so the set
# is bounded by half a clk period, well inside the static preamble that
# precedes the first wclk edge.
set logic_clocks [abidqs_need [all_registers -clock clk -clock_pins] "clk registers"]
set word_async [abidqs_need [all_registers -clock wclk -async_pins] "asynchronous pins on wclk"]
set_max_delay 5.0 -ignore_clock_latency -from $logic_clocks -to $word_async
set_false_path -hold -from $logic_clocks -to $word_async
