# durix_ctrl constraints, in ps and fF

set ref_period 4000
set fb_period 1400

# Clocks
create_clock -name ref -period $ref_period [get_ports clk]

# FB runs in its own domain and only clocks the Gray counter. Its period is the fastest divider
# output the controller can meet, the ring's top band over N = 12 (8.1 GHz at ff in the oscillator
# bench, schematic).
create_clock -name fb -period $fb_period [get_ports fb]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set bus_outputs [get_ports {rdata[*] lock lol cal_fail}]
set analog_outputs [get_ports {p[*] s[*] bandt[*] icp[*] pump_en hold ph_en div_rst}]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 $bus_outputs
set_load 4 $analog_outputs

# Register bus
# The host is a block on REF that launches on the same edge, so 40 % of the period is left for its
# clock-to-output and the wire, and it samples rdata with the same budget.
set_input_delay -clock ref -max 1600 $bus_inputs
set_input_delay -clock ref -min 50 $bus_inputs
set_output_delay -clock ref -max 1600 $bus_outputs
set_output_delay -clock ref -min 0 $bus_outputs

# LATE from the analog top
# Its flip-flop is clocked by REF delayed by about 200 ps, so LATE moves no earlier than that and
# settles well within the period.
set_input_delay -clock ref -max 1000 [get_ports late]
set_input_delay -clock ref -min 200 [get_ports late]

# Reset from the system's synchroniser on REF
set_input_delay -clock ref -max 1000 [get_ports rst_n]
set_input_delay -clock ref -min 50 [get_ports rst_n]

# Analog controls
# The divider takes DIV_RST, and the PFD takes PUMP_EN, within the same reference period, so a
# quarter period is kept for the wire across the analog top and the receiving gate.
set_output_delay -clock ref -max 1000 $analog_outputs
set_output_delay -clock ref -min 0 $analog_outputs

# Gray code into the REF synchroniser
# FB is asynchronous to REF. Only one Gray bit changes per FB edge, so the bits must reach the
# first synchroniser stage within one FB period. The bound leaves clock latency out because the two
# trees are unrelated, and a hold check across the crossing has no meaning.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Reset release into the FB counter
# DIV_RST resets high, so the divider is held and FB is still whenever rst_n rises. No recovery or
# removal check against FB applies.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
