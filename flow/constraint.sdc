# ---------------------------------------------------------------------------
# constraint.sdc    kc_logic clocks, ports and derate (ps)
# ---------------------------------------------------------------------------

current_design kc_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

set ref_period 4000
set fb_period  1000

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]

# FB runs from the oscillator with no phase relation to REF. The gate enters
# the FB domain through a two-flop synchroniser and the count returns by a
# hold-then-read handshake, so no path between the domains is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set io_delay [expr {0.2 * $ref_period}]

set_input_delay  $io_delay -clock ref_clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock ref_clk [all_outputs]

# Both go straight into two-flop synchronisers
set_false_path -from [get_ports {rstn phok}]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
