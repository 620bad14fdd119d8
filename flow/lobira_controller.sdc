# Lobira controller constraints, 1 MHz CLK

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# WINDOW, MODE and SEL stay still through a conversion and are sampled once after reset release, but they
# come from a host register on CLK, so we time them as plain inputs and need no exception. A fifth of the
# period covers the register's clock-to-output and the wiring.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {window[*] mode[*] sel[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {window[*] mode[*] sel[*]}]

# COUNT and VALID go to host registers on CLK, and RUN, SLEEP and the sampled SEL to the channel. A fifth of
# the period covers the wiring and the host's setup.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {count[*] valid run sleep sel_sampled[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {count[*] valid run sleep sel_sampled[*]}]

# FOUT and REF_READY have no relation to CLK and enter two-flop synchronisers, and EN and READY clear every
# flop at once and are released through the reset synchroniser. We bound them at 1% of the period instead of
# a false path, so a long detour from the pins cannot hide, and take no hold check.
set_input_delay 0.0 -clock clk [get_ports {fout ref_ready en ready}]
set_max_delay [expr {0.01 * $clk_period}] -ignore_clock_latency -from [get_ports {fout ref_ready en ready}]
set_false_path -hold -from [get_ports {fout ref_ready en ready}]
