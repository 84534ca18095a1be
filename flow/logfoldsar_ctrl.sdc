# ---------------------------------------------------------------------------
# logfoldsar_ctrl.sdc  controller timing, slow and fast corners
# ---------------------------------------------------------------------------

current_design logfoldsar_ctrl

set clk_period 4.0

# CMP_READY to DAC_EN, as the co-simulation bridges assume it: 0.83 ns at
# the slow corner after routing, rounded up
set bridge_delay 0.9

# ===========================================================================
# Clocks
# ===========================================================================
create_clock -name clk -period $clk_period [get_ports CLK]

# The SAR comparator decides within 0.7 ns of the rising edge at the slow
# corner, and its ready falls when it resets on the falling edge.
create_clock -name cmp_ready -period $clk_period -waveform {0.7 2.0} [get_ports CMP_READY]

# The decision registers are clocked by CMP_READY gated with CLK, so both
# clocks reach them.  Between these registers the two are one edge of the
# gate, and their pairs are not real.
set_false_path -rise_from [get_clocks clk] -to [get_clocks cmp_ready]
set_false_path -from [get_clocks cmp_ready] -rise_to [get_clocks clk]

set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# ===========================================================================
# Drive and load
# ===========================================================================
# The comparator's ready and outputs are NAND gates of 2 um a device.
set_driving_cell -lib_cell sg13g2_buf_2   -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_nand2_2 -pin Y [get_ports {CMP_READY CMP_P CMP_N}]

# DAC_EN of R drives the en inputs of its P and N drivers (2 x 4.2 um of
# gate) and DAC_UP of R the up input of one driver and the complement for
# the other (5.4 + 3.0 um).  8.4 um at the 1.45 fF/um of the kit's slow
# inv_1 is 12.2 fF, and 200 um of wire to the driver pair at 0.173 fF/um
# adds 34.6 fF.  The 47 fF of R is set on all twelve outputs.
set_load 0.047 [get_ports {DAC_EN[*] DAC_UP[*]}]

# SAR drives 10 um of clock-gating inputs over the same wire
set_load 0.050 [get_ports {TRACK FLASH SAR}]

# A register and 100 um of wire on the digital side
set_load 0.020 [get_ports {DOUT[*] DRDY TDO TSYNC}]

# ===========================================================================
# Inputs
# ===========================================================================
# The later of CMP_P and CMP_N follows CMP_READY by up to 0.12 ns at ss_cold.
set_input_delay -clock cmp_ready -max 0.12 [get_ports {CMP_P CMP_N}]
set_input_delay -clock cmp_ready -min 0    [get_ports {CMP_P CMP_N}]

# SIGN and THERM hold the flash decisions, which settle within 2.9 ns of
# the sign clock at ss_cold and no sooner than 0.6 ns after it.  They are
# read on the next rising edge.
set_input_delay -clock clk -max 3.0 [get_ports {SIGN THERM[*]}]
set_input_delay -clock clk -min 0.6 [get_ports {SIGN THERM[*]}]

# TEST comes from the tester half a clock ahead of the edge that takes it
set_input_delay -clock clk 2.0 [get_ports TEST]

# RST_N asserts at once and is released through the synchroniser
set_false_path -from [get_ports RST_N]

# ===========================================================================
# Outputs
# ===========================================================================
# The phases leave on the rising edge and pass latches in the clock gating
# that open on the falling edge.  They must be there 0.3 ns ahead of that
# edge, so that the phase edges come from CLK, and must not reach a latch
# before it has closed on their own rising edge.
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports {TRACK FLASH SAR}]
set_output_delay -clock clk -min -0.1 [get_ports {TRACK FLASH SAR}] -add_delay

# The digital side takes the code on the next rising edge
set_output_delay -clock clk 2.0 [get_ports {DOUT[*] DRDY}]

# The tester samples the frame on the falling edge
set_output_delay -clock clk -clock_fall 0.5 [get_ports {TDO TSYNC}]

# A decision reaches the CDAC drivers within the bridge delay of its ready
# edge, CMP_P and CMP_N included.  The default of a missed decision and the
# clear at track come from the falling edge and settle as the phases do.
set_max_delay $bridge_delay -from [get_clocks cmp_ready] -to [get_ports {DAC_EN[*] DAC_UP[*]}]
set_max_delay 1.5           -from [get_clocks clk]       -to [get_ports {DAC_EN[*] DAC_UP[*]}]
