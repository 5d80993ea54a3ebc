# block figures at tt for the loop model of the logic bench, fitted by analysis/fit.py.
# The ring table is the ring bench at tt on the schematic (cwire on every local net), the
# run whose extremes are the README's 1.977 and 7.833 GHz. The PFD, pump, trim, counter and
# sampler offset figures are the block figures at tt printed by the loop bench in the
# sign-off run. Figures that no tt run has printed yet are marked with their source.

[ring]
vctrl = [0.15, 0.25, 0.35, 0.45, 0.55]
band0_ghz = [5.08408, 5.33185, 6.09188, 7.01687, 7.83284]
band1_ghz = [4.21437, 4.43389, 5.12149, 5.99288, 6.79615]
band2_ghz = [3.48299, 3.67333, 4.27860, 5.06765, 5.82244]
band3_ghz = [3.06852, 3.24074, 3.79240, 4.52243, 5.23437]
band4_ghz = [2.59393, 2.74379, 3.22737, 3.87774, 4.52528]
band5_ghz = [2.36438, 2.50295, 2.95155, 3.55963, 4.17123]
band6_ghz = [2.13064, 2.25722, 2.66845, 3.23017, 3.80107]
band7_ghz = [1.97715, 2.09563, 2.48145, 3.01110, 3.55333]

[pump]
pfd_reset_ps = 40.1
pump_offset_ps = 5.5
icp_up_ua = 31.5
icp_dn_ua = 30.6
# Cf is 1 pF times cfactor, which is 1.0 at tt
cf_pf = 1.0
# the leakage budget of the loop filter at ss, taken as the tt figure
filter_leak_offset_ps = 0.5
# the preset ladder settles Cf within 2 % in 5 ns, its design bound at ss
preset_error_pct = 2.0

# the four pump codes at their nominal 20, 28, 40 and 56 uA, split into UP and DN as the
# measured 31.5 and 30.6 uA are. The trim step is the measured mean at every code, since the
# trim unit is a scaled copy of the pump bias.
[pump.ranges]
icp_up_ua = [20.29, 28.41, 40.58, 56.82]
icp_dn_ua = [19.71, 27.59, 39.42, 55.18]
trim_step_ps = [0.31, 0.31, 0.31, 0.31]

[counter]
sel_delay_ps = 42.8
qualifier_skew_ps = 0.28
# the ring's memory of the injected period, from the counter bench's injected case at tt
# (build/select_counter/tt/memory, N = 12, injected periods 20 ps long to 6 ps short)
inject_memory_c_ps = 1.905
inject_memory_a_ps = 1.490
inject_memory_tau_ps = 6.755
inject_memory_d_low_ps = -5.55
inject_memory_d_high_ps = 19.86

# the two delays are from the sampler bench's aligned deck at tt, the first of its runs.
[sampler]
sampler_offset_ps = -0.51
early_delay_ps = 46.94
ref_delay_ps = 26.75
