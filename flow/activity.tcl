# ACTIVITY AT 1 MHZ
# The clock toggles every period. A winner change flips two win bits, taken
# here as one change in 1000 clocks. pd is held low and rst_n high while the
# logic runs, so the gated clock is enabled throughout.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports {win[*]}] -activity 0.001 -duty 0.0625
set_power_activity -input_ports [get_ports pd] -activity 0.0 -duty 0.0
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
set_power_activity -input_ports [get_ports {settle_count[*]}] -activity 0.0 -duty 0.5
