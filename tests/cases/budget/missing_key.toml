[stage]
bits = 10
gain = 4
cf_pf = 0.25
cs_total_pf = 1.0
band_limit_pf = 0.82
vsig = 0.65
driver_delay_ns = 3.0
settle_limit_ns = 80.0
settle_target_ns = 50.0

[corner]
name = "ss"
vdd = 1.7
temperature_c = -20.0

[opamp]
max_current_ma = 1.0
current_spread = 1.8
branch_ratio = 1.0
output_swing = 0.8
veff_min = 0.04
veff_max = 0.30
veff_points = 53
current_points = 60
