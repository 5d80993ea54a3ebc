current_design mdll_logic

set ref_period 4000

# ring_div is the ring over N in the band search; 800 ps covers the fastest band at the
# window top with N = 12 (10.63 GHz at ff, 125 C and 0.735 V, so 1129 ps) with about 30 % to spare
set ring_period 800
# the host's register bus and the core's flags are given a fifth of a ref_clk cycle outside
set io_delay [expr 0.2 * $ref_period]

create_clock -name ref_clk -period $ref_period [get_ports clk]
create_clock -name ring_div -period $ring_period [get_ports ring_div]
# 20 ps covers the deterministic jitter of either clock (at most 3 ps in the specification)
# several times over
set_clock_uncertainty 20 [all_clocks]

# crossings
# Each crossing lands on a two-flop synchroniser, so its data path is bounded to one ring_div
# period rather than cut. On the ring counter's Gray bus this also keeps every bit within one
# ring_div period of the others, since OpenSTA has no set_bus_skew. -ignore_clock_latency is
# OpenSTA's form of -datapath_only.
set_max_delay -ignore_clock_latency -from [get_clocks ring_div] -to [get_clocks ref_clk] $ring_period
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks ring_div] $ring_period
set_false_path -hold -from [get_clocks ring_div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks ring_div]

# The watchdog's missing flag (ring_div) reaches lock, pfd_reset and STATUS.lock with no
# synchroniser, since ref_clk stops in a reference gap. OpenSTA still takes the port's output
# delay off a max delay, so these ports get one ring_div period beyond it.
set_max_delay -ignore_clock_latency -from [get_clocks ring_div] -to [get_ports {lock pfd_reset reg_rdata[*]}] \
  [expr $ring_period + $io_delay]

# ports
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock ref_clk $inputs
set_input_delay 0 -min -clock ref_clk $inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_output_delay 0 -min -clock ref_clk [all_outputs]
# drivers
# The host's clock tree and register bus drive clk, rst_n and reg_* through a buffer of about
# BUFx2's strength. The core's flags come from its own small stages, each given the kit's cell
# of the same fins: phase_err from a 2-fin inverter (INVxp67); vc_high and ref_quiet from
# 1-fin inverters, early from a 2-fin latch whose pull-down is two high, and ring_div from an
# AOI whose pull-up is two high at 2 fins and whose pull-down is 1 fin or two high at 2 fins,
# each about one fin (INVxp33). vc_low comes from the window comparator's second stage, whose
# rise is a 2-fin 84 nm source of one bias unit (about 0.25 uA), far weaker than INVxp33, the
# weakest inverter of the kit, which stands in for it here.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_driving_cell -lib_cell INVxp67_ASAP7_75t_R -pin Y [get_ports phase_err]
set_driving_cell -lib_cell INVxp33_ASAP7_75t_R -pin Y [get_ports {vc_high vc_low ref_quiet early ring_div}]

# loads
# The codes drive gates in the analog core, at most 16 fins (band[2], both cap banks), at about
# 0.103 fF a fin (the kit's INVx1, 0.62 fF over 6 fins) and about 1 fF of wire to the core.
# preset[0] and preset[1] drive the loop filter's preset switches directly, 338 and 114 fins.
set_load 3.0 [all_outputs]
set_load 40.0 [get_ports {preset[0]}]
set_load 15.0 [get_ports {preset[1]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
