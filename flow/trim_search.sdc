current_design trim_search

# clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name carrier -period 1.667 [get_ports carrier]

# only stage 0 of the ripple prescaler is clocked by carrier. the later stages are clocked by
# flop outputs and get no generated clock, which would stop the clock tree builder, so their
# toggle loops and the last stage's path into the synchroniser are not timed. each later stage
# is the same flop as stage 0 at half the rate or less of the stage before it, so it works
# wherever stage 0 meets the carrier period.

# the prescaler reaches clk_ref only through the two-flop synchroniser. the groups also leave
# the release of rst_n at stage 0 untimed, which is harmless because the search clears every
# count made before the end of its settling time.
set_clock_groups -asynchronous -group clk_ref -group carrier

# ports
set inputs [get_ports {rst_n bypass trim_pin[*] tx_data}]
set outputs [get_ports {data tap_en trim[*] done fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# rst_n is timed like a strap. a release that misses a clk_ref edge at some flops is also
# harmless, because bypass_sync resets to ones and holds the search idle for two edges.
# tx_data is not launched by clk_ref but is budgeted the same way, because its only path is
# the multiplexer into data and the keying rows judge the edges from the data pin onward.
set_input_delay -clock clk_ref -max 6.25 $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max 6.25 $outputs
set_output_delay -clock clk_ref -min 0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
