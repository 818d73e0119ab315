# Design point of the first MDAC stage for the budget model (model/budget.py)

[stage]
bits = 10                 # N, the ADC resolution
gain = 4                  # m + 1
cf_pf = 0.25              # Co, the feedback capacitor
cs_total_pf = 1.0         # Cf plus the six Cs half-units, per side
load_pf = 0.42            # next stage 0.25, its comparators 0.05, CMFB sense 0.10, wiring 0.02
band_limit_pf = 0.82      # 0.41 pF across the outputs, per side; holds the op-amp noise near 140 uV
vsig = "large"
driver_delay_ns = 3.0     # phase driver and DAC switch delay ahead of the step
settle_limit_ns = 80.0
settle_target_ns = 50.0

[corner]
name = "ss"
vdd = 1.7
temperature_c = -20.0

[opamp]
max_current_ma = 1.0      # tail plus both output branches, at the worst corner
current_spread = 1.8      # ff over ss current of the constant-gm bias (bias bench)
branch_ratio = 1.0        # output-branch current over input-device current
output_swing = 0.8        # single-ended peak to peak, 0.45 to 1.25 V
veff_min = 0.04
veff_max = 0.30
veff_points = 53
current_points = 60
