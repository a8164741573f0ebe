# ----------------------------------------------------------------------------
# constraint.sdc   Clocks, crossings and ports of cqc_logic
# ----------------------------------------------------------------------------

current_design cqc_logic

set ref_period 20.833
set fb_period  5.0
set mon_period 5.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb and mon are timed at 200 MHz, above the fastest they can run, not at
# their 48 MHz in lock. Through the bypass fb reaches the VCO's top (964 MHz
# at ff) over 8, and mon the prescaler's fastest free run (754 MHz) over 4
# during centring.
create_clock -name fb  -period $fb_period  [get_ports fb]
create_clock -name mon -period $mon_period [get_ports mon]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# fb and mon are divided from the VCO and bear no phase to ref outside lock.
# -allow_paths keeps the crossings below timed by their own exceptions.
set_clock_groups -asynchronous -allow_paths \
  -group [get_clocks ref_clk] -group [get_clocks fb] -group [get_clocks mon]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Gray counts into ref: every bit's path within one period of the counting
# clock, so the two-flop stage never sees two bits move at once. Hold has no
# meaning across the crossing.
set_max_delay -ignore_clock_latency $fb_period  -from [get_clocks fb]  -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $mon_period -from [get_clocks mon] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks mon] -to [get_clocks ref_clk]

# rst_n reaches only the clears of the reset synchronisers, and early, late
# and slip_state only the first stage of their synchroniser.
set async_inputs [get_ports {rst_n early late slip_state}]
set_false_path -from $async_inputs

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set host_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set host_outputs [get_ports {reg_rdata[*] locked}]
set core_outputs [get_ports {mode band[*] pre_cap[*] pre_cur[*] inj_en pump_trim[*] \
                             force_level[*] fb_sel samp_trim[*] pd settle}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register bus: a host flop on ref at each end, 30 % of the cycle outside
set_input_delay  -clock ref_clk -max [expr {0.3 * $ref_period}] $host_inputs
set_input_delay  -clock ref_clk -min 0.0 $host_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $host_outputs
set_output_delay -clock ref_clk -min 0.0 $host_outputs

# Analog controls are static codes, settled within half a cycle of ref
set_output_delay -clock ref_clk -max [expr {0.5 * $ref_period}] $core_outputs
set_output_delay -clock ref_clk -min 0.0 $core_outputs
