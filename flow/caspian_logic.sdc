# ============================================================================
# caspian_logic.sdc
# Constraints of the logic at 40 MHz
# ============================================================================
current_design caspian_logic

# ---- Clock ----
create_clock -name CLK -period 25.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads ----
# Loads are the gates of the switches and mirror legs that each line drives,
# with their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.150 [get_ports {TRK TRKB ENHI}]
set_load 0.050 [get_ports ENLO]
set_load 0.020 [get_ports {PRE READY}]

# ---- Asynchronous inputs ----
# SPEED and PD are static pins with no clock. Their paths into the
# synchronisers, the register clears and the decode are bounded to 5 ns, and
# their hold and removal checks are dropped.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {SPEED PD}]
set_false_path -hold -from [get_ports {SPEED PD}]

# READY's output budget counts against this bound, so 20 ns leaves 5 ns inside
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {SPEED PD}] -to [get_ports READY]

# ---- Outputs ----
# READY is sampled on the next rising edge of CLK, with 15 ns of the period
# spent outside the block.
set_output_delay -clock CLK -max 15.0 [get_ports READY]
set_output_delay -clock CLK -min  0.0 [get_ports READY]

# TRK and TRKB are CLK itself, gated by PD, and no register samples them. The
# switch drivers' delay from the CLK pin is bounded to 1 ns.
set_max_delay 1.0 -from [get_ports CLK] -to [get_ports {TRK TRKB}]
