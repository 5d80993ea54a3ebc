# Block figures at tt for the loop model of the logic bench, fitted by analysis/fit.py, all
# from the schematic with cwire on every local net (0.15 fF). The ring and counter figures
# come from one run of `signoff sim signoff/mdll.toml model --corner tt` at commit 5e2b9d8.
# The pump and sampler figures come from the block benches of the loop bench's calibration at
# tt (`signoff sim signoff/mdll.toml loop --corner tt`) on the pump with the switched-capacitor
# bias, the 2 pF filter and the sampler whose tail is cleared until its clock is up.

# ring bench as the model bench runs it, next stages loaded
[ring]
vctrl = [0.15, 0.25, 0.35, 0.45, 0.55]
band0_ghz = [5.57647, 5.87229, 6.81021, 8.04093, 9.23822]
band1_ghz = [4.51871, 4.77376, 5.58782, 6.67224, 7.75434]
band2_ghz = [3.67429, 3.89030, 4.58644, 5.52624, 6.47731]
band3_ghz = [3.20213, 3.39400, 4.01712, 4.86498, 5.73431]
band4_ghz = [2.69318, 2.85632, 3.39051, 4.12818, 4.89274]
band5_ghz = [2.44594, 2.59440, 3.08235, 3.76075, 4.47054]
band6_ghz = [2.20255, 2.33604, 2.77682, 3.39396, 4.04501]
band7_ghz = [2.04333, 2.16664, 2.57473, 3.14983, 3.76030]

# pump bench at the window middle. The unranged currents, offset and trim step are those of
# range 2, the bench's reference range, which the leakage figures are also scaled to.
[pump]
pfd_reset_ps = 37.72
pfd_clear_ps = 68.88
icp_up_ua = 37.50
icp_dn_ua = 37.29
cf_pf = 2.0073
preset_error_pct = 3.56

# offset at code 32
pump_offset_ps = 0.460
pump_offset_r0_ps = 0.090
pump_offset_r1_ps = 0.359
pump_offset_r2_ps = 0.460
pump_offset_r3_ps = 0.488

# The fit uses the signed leakage of the whole idle vctrl node, which is negative because it
# discharges vctrl. The filter's own leakage is kept beside it, but the fit reads it only when
# the idle figure is absent.
idle_leak_offset_ps = -0.453
filter_leak_offset_ps = 0.051

[pump.ranges]
icp_up_ua = [19.074, 26.490, 37.504, 51.988]
icp_dn_ua = [18.858, 26.200, 37.295, 51.393]
trim_step_ps = [0.3324, 0.3248, 0.3179, 0.3095]

# counter bench, every injected case
[counter]
sel_delay_ps = 32.31
qualifier_skew_ps = -0.591
# the qualifiers' window, from a later run of the counter bench alone at tt on the counter
# with the ring-timed close (python3 -m benches.select_counter_bench, commit 175f0d2)
qualifier_window_frac = 0.724

# ring memory, from the N = 12 injected case
inject_memory_c_ps = 1.905
inject_memory_a_ps = 1.490
inject_memory_tau_ps = 6.755
inject_memory_d_low_ps = -5.550
inject_memory_d_high_ps = 19.861

# the offset is the middle of the flip window, and the delays come from the aligned deck
[sampler]
sampler_offset_ps = 0.5068
early_delay_ps = 40.03
ref_delay_ps = 25.81

# The lock detector's leaves, each from one run of its own bench alone at tt on the schematic:
# the window comparator's trip points (python3 -m benches.window_bench with trap at a 1 ns
# step, after its input pairs and mirrors were sized for offset), the phase check's trip
# points with fb late and with fb early (python3 -m benches.phase_check_bench, commit 5eae23e,
# the same to 0.01 ps with trap), and the reference timer's longer trip time (the reference
# stopped high) and its clear after the returning edge (python3 -m benches.ref_timer_bench,
# with ref_clk loaded as in the core). All three leaves are in mdll_core.
[lock_detector]
window_high_v = 0.54264
window_low_v = 0.14979
phase_check_late_ps = 17.03
phase_check_early_ps = 19.03
ref_timer_trip_ns = 13.46
ref_timer_clear_ns = 0.057
