# Crossings

The crossings are corners outside the three of the specification, where process, supply,
temperature and the passives pull against each other. `make crossings` writes a scratch
configuration (build/crossings.toml) from the locked corners and these crossings, and runs each
block's short benches there with `signoff sim`, and the channel and inject benches once at
Cd 40 pF. The front end is the extracted layout in every run. This file is written by
`tools/crossings_report.py` from the logs of the run of 2026-12-24, and lists every figure that
the benches printed and every row verdict, failures too. A line that ends "and N more" was
shortened by `signoff sim`; the run folders hold the rest.

| Crossing | Process | VDDA | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| ss_hot_low | ss | 3.0 V | 85 C | bcs | 1.08 V |
| fs_hot_low | fs | 3.0 V | 85 C | wcs | 1.08 V |
| ff_hot_low | ff | 3.0 V | 85 C | wcs | 1.08 V |
| ff_cold_high | ff | 3.6 V | -20 C | wcs | 1.32 V |
| sf_cold_high | sf | 3.6 V | -20 C | bcs | 1.32 V |
| sf_cold_shift | sf | 3.6 V | -20 C | typical | 1.08 V |

Two crossing runs were made on 2026-12-24, and neither is of the front end of this landing. The
first, started at 17:07 UTC from commit d149655, gave the comparator_delay, rundown_current and
shifters logs (these benches do not simulate the front end); its channel run was stopped
unfinished. The second, started at 17:42 UTC from commit f12427f, gave the ac, noise, loop_ccii,
loop_peak, loop_null, null_hold, null_wake, bias_op and frontend_op logs; its front end still
stopped the null amplifier in the window, which this landing does not. peak_lag, channel and inject
were stopped before they ended, so no crossing figures exist for them. In an earlier run the ac bench's
operating point failed at several crossings without notice; the bench now prints z_op_mv, and in
the second run Z sat within 0.05 mV of VREF at every crossing.


## ac

Log last written at 17:43 UTC.

- `ac ss_hot_low cd=2p: z_op_mv=-0.027049, tz_1k_dbohm=89.532, f3db=2.7871e+05, f3db_khz=278.71`
- `ac ss_hot_low cd=40p: z_op_mv=-0.027049, tz_1k_dbohm=89.532, f3db=2.7892e+05, f3db_khz=278.92`
- `ac fs_hot_low cd=2p: z_op_mv=-0.033147, tz_1k_dbohm=91.256, f3db=1.8902e+05, f3db_khz=189.02`
- `ac fs_hot_low cd=40p: z_op_mv=-0.033147, tz_1k_dbohm=91.256, f3db=1.8916e+05, f3db_khz=189.16`
- `ac ff_hot_low cd=2p: z_op_mv=-0.035232, tz_1k_dbohm=91.254, f3db=1.8903e+05, f3db_khz=189.03`
- `ac ff_hot_low cd=40p: z_op_mv=-0.035232, tz_1k_dbohm=91.254, f3db=1.8917e+05, f3db_khz=189.17`
- `ac ff_cold_high cd=2p: z_op_mv=-0.049692, tz_1k_dbohm=91.095, f3db=1.9261e+05, f3db_khz=192.61`
- `ac ff_cold_high cd=40p: z_op_mv=-0.049692, tz_1k_dbohm=91.095, f3db=1.9276e+05, f3db_khz=192.76`
- `ac sf_cold_high cd=2p: z_op_mv=-0.044065, tz_1k_dbohm=89.367, f3db=2.8413e+05, f3db_khz=284.13`
- `ac sf_cold_high cd=40p: z_op_mv=-0.044065, tz_1k_dbohm=89.367, f3db=2.8437e+05, f3db_khz=284.37`
- `ac sf_cold_shift cd=2p: z_op_mv=-0.044066, tz_1k_dbohm=90.275, f3db=2.3172e+05, f3db_khz=231.72`
- `ac sf_cold_shift cd=40p: z_op_mv=-0.044066, tz_1k_dbohm=90.275, f3db=2.3191e+05, f3db_khz=231.91`
- `ac ss_hot_low: z_op_mv=-0.027049, tz_1k_dbohm=89.532, f3db=2.7892e+05, f3db_khz=278.92`
- `ac fs_hot_low: z_op_mv=-0.033147, tz_1k_dbohm=91.256, f3db=1.8916e+05, f3db_khz=189.16`
- `ac ff_hot_low: z_op_mv=-0.035232, tz_1k_dbohm=91.254, f3db=1.8917e+05, f3db_khz=189.17`
- `ac ff_cold_high: z_op_mv=-0.049692, tz_1k_dbohm=91.095, f3db=1.9276e+05, f3db_khz=192.76`
- `ac sf_cold_high: z_op_mv=-0.044065, tz_1k_dbohm=89.367, f3db=2.8437e+05, f3db_khz=284.37`
- `ac sf_cold_shift: z_op_mv=-0.044066, tz_1k_dbohm=90.275, f3db=2.3191e+05, f3db_khz=231.91`

- row transimpedance_1k, met on the schematic: 91.25589 dBohm (at least 88.3, at most 92.3) at fs_hot_low cd=40p; 12 values from 89.367 to 91.256
- row ac_operating_point, met on the schematic: -0.04969235 mV (at least -5, at most 5) at ff_cold_high; 6 values from -0.049692 to -0.027049

## noise

Log last written at 17:45 UTC.

- `noise ss_hot_low: z_op_mv=0.027049, n2_uv=134.86, n40_uv=134.92, noise_change_pct=0.045233, rppd_4ktr_ratio=1, rlone_kohm=29.854`
- `noise fs_hot_low: z_op_mv=0.033147, n2_uv=161.82, n40_uv=161.89, noise_change_pct=0.04264, rppd_4ktr_ratio=1, rlone_kohm=36.474`
- `noise ff_hot_low: z_op_mv=0.035232, n2_uv=160.3, n40_uv=160.37, noise_change_pct=0.041173, rppd_4ktr_ratio=1, rlone_kohm=36.474`
- `noise ff_cold_high: z_op_mv=0.049692, n2_uv=154.3, n40_uv=154.34, noise_change_pct=0.029812, rppd_4ktr_ratio=1, rlone_kohm=35.822`
- `noise sf_cold_high: z_op_mv=0.044065, n2_uv=128.46, n40_uv=128.5, noise_change_pct=0.029581, rppd_4ktr_ratio=1, rlone_kohm=29.322`
- `noise sf_cold_shift: z_op_mv=0.044066, n2_uv=142.21, n40_uv=142.25, noise_change_pct=0.030238, rppd_4ktr_ratio=1, rlone_kohm=32.572`

- row noise_cd_change, met on the schematic: 0.04523343 % (at most 10) at ss_hot_low; 6 values from 0.029581 to 0.045233
- row noise_cd_change_stretch, met on the schematic: 0.04523343 % (at most 5) at ss_hot_low; 6 values from 0.029581 to 0.045233
- row noise_operating_point, met on the schematic: 0.0270489 mV (at least 0, at most 5) at ss_hot_low; 6 values from 0.027049 to 0.049692

## loop_ccii

Log last written at 17:45 UTC.

- `loop_ccii ss_hot_low cd=2p: ugf=1.377e+07, phase_at_ugf=-115.72, pm_deg=64.276, ugf_mhz=13.77, gate_pole=1.1544e+08, gate_pole_mhz=115.44`
- `loop_ccii ss_hot_low cd=40p: ugf=9.5544e+06, phase_at_ugf=-117.97, pm_deg=62.027, ugf_mhz=9.5544, gate_pole=1.1545e+08, gate_pole_mhz=115.45`
- `loop_ccii fs_hot_low cd=2p: ugf=1.443e+07, phase_at_ugf=-105.86, pm_deg=74.139, ugf_mhz=14.43, gate_pole=1.1655e+08, gate_pole_mhz=116.55`
- `loop_ccii fs_hot_low cd=40p: ugf=1.0061e+07, phase_at_ugf=-112.79, pm_deg=67.209, ugf_mhz=10.061, gate_pole=1.1656e+08, gate_pole_mhz=116.56`
- `loop_ccii ff_hot_low cd=2p: ugf=1.5265e+07, phase_at_ugf=-106.47, pm_deg=73.527, ugf_mhz=15.265, gate_pole=1.1832e+08, gate_pole_mhz=118.32`
- `loop_ccii ff_hot_low cd=40p: ugf=1.0642e+07, phase_at_ugf=-113.91, pm_deg=66.087, ugf_mhz=10.643, gate_pole=1.1833e+08, gate_pole_mhz=118.33`
- `loop_ccii ff_cold_high cd=2p: ugf=2.5884e+07, phase_at_ugf=-108.45, pm_deg=71.548, ugf_mhz=25.884, gate_pole=1.457e+08, gate_pole_mhz=145.7`
- `loop_ccii ff_cold_high cd=40p: ugf=1.7374e+07, phase_at_ugf=238.78, pm_deg=58.783, ugf_mhz=17.374, gate_pole=1.4572e+08, gate_pole_mhz=145.72`
- `loop_ccii sf_cold_high cd=2p: ugf=2.3944e+07, phase_at_ugf=-118.87, pm_deg=61.128, ugf_mhz=23.944, gate_pole=1.4445e+08, gate_pole_mhz=144.45`
- `loop_ccii sf_cold_high cd=40p: ugf=1.6518e+07, phase_at_ugf=-126.84, pm_deg=53.16, ugf_mhz=16.518, gate_pole=1.4446e+08, gate_pole_mhz=144.46`
- `loop_ccii sf_cold_shift cd=2p: ugf=2.4052e+07, phase_at_ugf=-112.63, pm_deg=67.368, ugf_mhz=24.052, gate_pole=1.4447e+08, gate_pole_mhz=144.47`
- `loop_ccii sf_cold_shift cd=40p: ugf=1.6421e+07, phase_at_ugf=-122.81, pm_deg=57.188, ugf_mhz=16.421, gate_pole=1.4448e+08, gate_pole_mhz=144.48`

- row ccii_phase_margin, met on the schematic: 53.1598 deg (at least 45) at sf_cold_high cd=40p; 12 values from 53.16 to 74.139

## loop_peak

Log last written at 17:46 UTC.

- `loop_peak ss_hot_low: ugf_slow=1.151e+07, ugf_mid=1.5026e+07, ugf_fast=1.7222e+07, phase_slow=-130.95, phase_mid=-120.71, phase_fast=-105.57, pm_deg=49.049, pm_slow_deg=49.049, pm_mid_deg=59.294, pm_fast_deg=74.432, ugf_slow_mhz=11.51, ugf_fast_mhz=17.222`
- `loop_peak fs_hot_low: ugf_slow=1.0088e+07, ugf_mid=1.3002e+07, ugf_fast=1.4577e+07, phase_slow=-125.94, phase_mid=-116.49, phase_fast=-104.12, pm_deg=54.065, pm_slow_deg=54.065, pm_mid_deg=63.507, pm_fast_deg=75.88, ugf_slow_mhz=10.088, ugf_fast_mhz=14.577`
- `loop_peak ff_hot_low: ugf_slow=9.6345e+06, ugf_mid=1.2677e+07, ugf_fast=1.4816e+07, phase_slow=-121.91, phase_mid=-114.59, phase_fast=-102.78, pm_deg=58.09, pm_slow_deg=58.09, pm_mid_deg=65.413, pm_fast_deg=77.216, ugf_slow_mhz=9.6345, ugf_fast_mhz=14.816`
- `loop_peak ff_cold_high: ugf_slow=1.2631e+07, ugf_mid=1.5755e+07, ugf_fast=1.7982e+07, phase_slow=-125.16, phase_mid=-115.5, phase_fast=-102.36, pm_deg=54.836, pm_slow_deg=54.836, pm_mid_deg=64.504, pm_fast_deg=77.643, ugf_slow_mhz=12.631, ugf_fast_mhz=17.982`
- `loop_peak sf_cold_high: ugf_slow=1.4427e+07, ugf_mid=1.8237e+07, ugf_fast=2.107e+07, phase_slow=-130.21, phase_mid=-119.71, phase_fast=-104.18, pm_deg=49.79, pm_slow_deg=49.79, pm_mid_deg=60.294, pm_fast_deg=75.817, ugf_slow_mhz=14.427, ugf_fast_mhz=21.07`
- `loop_peak sf_cold_shift: ugf_slow=1.5476e+07, ugf_mid=1.7294e+07, ugf_fast=1.898e+07, phase_slow=-123.45, phase_mid=-116.1, phase_fast=-102.83, pm_deg=56.549, pm_slow_deg=56.549, pm_mid_deg=63.903, pm_fast_deg=77.168, ugf_slow_mhz=15.476, ugf_fast_mhz=18.98`

- row peakhold_phase_margin, met on the schematic: 49.0491 deg (at least 45) at ss_hot_low; 6 values from 49.049 to 58.09

## loop_null

Log last written at 17:46 UTC.

- `loop_null ss_hot_low: ugf=3.6856e+06, phase_at_ugf=-134.36, loop_100k_db=54.586, pm_deg=45.637, ugf_mhz=3.6856`
- `loop_null fs_hot_low: ugf=4.5777e+06, phase_at_ugf=-130.45, loop_100k_db=53.717, pm_deg=49.548, ugf_mhz=4.5777`
- `loop_null ff_hot_low: ugf=5.1603e+06, phase_at_ugf=-130.92, loop_100k_db=54.945, pm_deg=49.082, ugf_mhz=5.1603`
- `loop_null ff_cold_high: ugf=9.5147e+06, phase_at_ugf=-131.5, loop_100k_db=60.786, pm_deg=48.503, ugf_mhz=9.5147`
- `loop_null sf_cold_high: ugf=7.684e+06, phase_at_ugf=-128.46, loop_100k_db=61.883, pm_deg=51.536, ugf_mhz=7.684`
- `loop_null sf_cold_shift: ugf=8.3407e+06, phase_at_ugf=-129.13, loop_100k_db=61.026, pm_deg=50.867, ugf_mhz=8.3407`

- row null_phase_margin, met on the schematic: 45.6371 deg (at least 45) at ss_hot_low; 6 values from 45.637 to 51.536

## null_hold

Log last written at 17:49 UTC.

- `null_hold ss_hot_low: i_track=-3.4868e-08, i_hold=-3.8824e-08, i_end=-4.2252e-08, z_residual_na=38.824, z_end_na=42.252, trim_release=1.1021, trim_end=1.1014, trim_drift_mv=-0.66821, zout_null_mv=-0.2737, trim_settle_mv=1103.5, trim_null_mv=1103.7, z_hold_mv=1.0227`
- `null_hold fs_hot_low: i_track=-2.942e-08, i_hold=-3.303e-08, i_end=-3.6139e-08, z_residual_na=33.03, z_end_na=36.139, trim_release=1.0187, trim_end=1.0182, trim_drift_mv=-0.44375, zout_null_mv=-0.57766, trim_settle_mv=1019.7, trim_null_mv=1020.2, z_hold_mv=0.78082`
- `null_hold ff_hot_low: i_track=-3.25e-08, i_hold=-3.6076e-08, i_end=-3.8141e-08, z_residual_na=36.076, z_end_na=38.141, trim_release=0.99058, trim_end=0.99024, trim_drift_mv=-0.34004, zout_null_mv=-0.79319, trim_settle_mv=992.01, trim_null_mv=992.31, z_hold_mv=0.86966`
- `null_hold ff_cold_high: i_track=-1.9353e-08, i_hold=-2.2905e-08, i_end=-2.5822e-08, z_residual_na=22.905, z_end_na=25.822, trim_release=0.97165, trim_end=0.97138, trim_drift_mv=-0.26632, zout_null_mv=-2.0662, trim_settle_mv=972.22, trim_null_mv=972.39, z_hold_mv=0.3695`
- `null_hold sf_cold_high: i_track=-3.9119e-08, i_hold=-4.3307e-08, i_end=-4.6462e-08, z_residual_na=43.307, z_end_na=46.462, trim_release=1.0529, trim_end=1.0523, trim_drift_mv=-0.55869, zout_null_mv=-1.2252, trim_settle_mv=1054.3, trim_null_mv=1054.4, z_hold_mv=1.1196`
- `null_hold sf_cold_shift: i_track=-2.9157e-08, i_hold=-3.3023e-08, i_end=-3.599e-08, z_residual_na=33.023, z_end_na=35.99, trim_release=1.0532, trim_end=1.0528, trim_drift_mv=-0.4148, zout_null_mv=-1.6136, trim_settle_mv=1054.2, trim_null_mv=1054.3, z_hold_mv=0.7908`

- row null_residual_corners, missed on the schematic: 43.3074 nA (at least 0, at most 30) at sf_cold_high; 6 values from 22.905 to 43.307, 5 outside
- row null_held_window, missed on the schematic: 46.4621 nA (at least 0, at most 30) at sf_cold_high; 6 values from 25.822 to 46.462, 5 outside

## null_wake

Log last written at 17:50 UTC.

- `null_wake ss_hot_low: i_track=-3.4889e-08, i_hold=-3.8842e-08, z_wake_residual_na=38.842, trim_release=1.1021, zout_null_mv=0.32526`
- `null_wake fs_hot_low: i_track=-8.0778e-08, i_hold=-8.4682e-08, z_wake_residual_na=84.681, trim_release=1.0158, zout_null_mv=6.0044`
- `null_wake ff_hot_low: i_track=-8.4024e-08, i_hold=-8.7914e-08, z_wake_residual_na=87.913, trim_release=0.98777, zout_null_mv=5.358`
- `null_wake ff_cold_high: i_track=-8.8208e-08, i_hold=-9.2158e-08, z_wake_residual_na=92.158, trim_release=0.96868, zout_null_mv=2.1103`
- `null_wake sf_cold_high: i_track=-4.0573e-08, i_hold=-4.4764e-08, z_wake_residual_na=44.764, trim_release=1.0528, zout_null_mv=-1.0901`
- `null_wake sf_cold_shift: i_track=-4.2955e-08, i_hold=-4.689e-08, z_wake_residual_na=46.89, trim_release=1.0526, zout_null_mv=-0.57167`

- row null_wake_residual, missed on the schematic: 92.1584 nA (at least 0, at most 30) at ff_cold_high; 6 values from 38.842 to 92.158, 6 outside

## bias_op

Log last written at 17:50 UTC.

- `bias_op ss_hot_low: i_pd=-6.5528e-12, i_in_pd=3.1406e-12, vbn_on=1.1101, vbnc_on=1.7743, vbp_on=1.8922, vbpc_on=0.9786, in_unit=-1.0135e-05, ip_unit=1.0232e-05, in_04=-1.0135e-05, ip_04=1.0232e-05, i_active=-4.0664e-05`
- `bias_op fs_hot_low: i_pd=-1.1226e-11, i_in_pd=3.2596e-11, vbn_on=1.0248, vbnc_on=1.6561, vbp_on=1.9214, vbpc_on=1.0171, in_unit=-1.0168e-05, ip_unit=1.0275e-05, in_04=-1.0168e-05, ip_04=1.0275e-05, i_active=-4.0839e-05`
- `bias_op ff_hot_low: i_pd=-5.5797e-11, i_in_pd=7.2264e-11, vbn_on=0.99587, vbnc_on=1.6173, vbp_on=2.0103, vbpc_on=1.1346, in_unit=-1.0185e-05, ip_unit=1.0315e-05, in_04=-1.0185e-05, ip_04=1.0315e-05, i_active=-4.1008e-05`
- `bias_op ff_cold_high: i_pd=-1.9049e-11, i_in_pd=1.1015e-13, vbn_on=0.99694, vbnc_on=1.508, vbp_on=2.5713, vbpc_on=1.8514, in_unit=-1.0223e-05, ip_unit=1.0521e-05, in_04=-1.0223e-05, ip_04=1.0521e-05, i_active=-4.183e-05`
- `bias_op sf_cold_high: i_pd=-4.1631e-12, i_in_pd=1.1823e-14, vbn_on=1.0815, vbnc_on=1.6186, vbp_on=2.5426, vbpc_on=1.8163, in_unit=-1.0184e-05, ip_unit=1.0464e-05, in_04=-1.0184e-05, ip_04=1.0464e-05, i_active=-4.1608e-05`
- `bias_op sf_cold_shift: i_pd=-4.1631e-12, i_in_pd=1.1823e-14, vbn_on=1.0815, vbnc_on=1.6186, vbp_on=2.5426, vbpc_on=1.8163, in_unit=-1.0184e-05, ip_unit=1.0464e-05, in_04=-1.0184e-05, ip_04=1.0464e-05, i_active=-4.1608e-05`

## frontend_op

Log last written at 18:13 UTC.

- `frontend_op ss_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xw.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/ss_hot_low/run.log`
- `frontend_op fs_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xw.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/fs_hot_low/run.log`
- `frontend_op ff_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xw.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/ff_hot_low/run.log`
- `frontend_op ff_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xw.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/ff_cold_high/run.log`
- `frontend_op sf_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xw.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/sf_cold_high/run.log`
- `frontend_op sf_cold_shift: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/frontend_op/spec/frontend_op/sf_cold_shift/run.log`

## peak_lag

No figures: the run, last written at 18:13 UTC, was stopped before it ended.

## rundown_current

Log last written at 17:19 UTC.

- `rundown_current ss_hot_low: sink_idle=-1.4676e-13, sink_low=1.006e-06, sink_mid=1.0061e-06, sink_high=1.0061e-06, bias_in=1.004e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.006, i_mid_ua=1.0061, i_high_ua=1.0061, change_pct=0.0038765, ratio_error_pct=0.20857, i_idle_na=-0.00014676, out_low_v=-0.050938, out_high_v=0.84906`
- `rundown_current fs_hot_low: sink_idle=-1.4786e-13, sink_low=1.0072e-06, sink_mid=1.0073e-06, sink_high=1.0073e-06, bias_in=1.0044e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.0072, i_mid_ua=1.0073, i_high_ua=1.0073, change_pct=0.0039712, ratio_error_pct=0.28345, i_idle_na=-0.00014786, out_low_v=-0.050939, out_high_v=0.84906`
- `rundown_current ff_hot_low: sink_idle=-2.1977e-13, sink_low=1.0083e-06, sink_mid=1.0083e-06, sink_high=1.0084e-06, bias_in=1.0051e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.0083, i_mid_ua=1.0083, i_high_ua=1.0084, change_pct=0.0038678, ratio_error_pct=0.32405, i_idle_na=-0.00021977, out_low_v=-0.05094, out_high_v=0.84906`
- `rundown_current ff_cold_high: sink_idle=-1.0167e-14, sink_low=1.0147e-06, sink_mid=1.0147e-06, sink_high=1.0148e-06, bias_in=1.0066e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.0147, i_mid_ua=1.0147, i_high_ua=1.0148, change_pct=0.010643, ratio_error_pct=0.81009, i_idle_na=-1.0167e-05, out_low_v=-0.050946, out_high_v=0.84905`
- `rundown_current sf_cold_high: sink_idle=8.1354e-15, sink_low=1.013e-06, sink_mid=1.013e-06, sink_high=1.0131e-06, bias_in=1.0061e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.013, i_mid_ua=1.013, i_high_ua=1.0131, change_pct=0.0093777, ratio_error_pct=0.68709, i_idle_na=8.1354e-06, out_low_v=-0.050944, out_high_v=0.84906`
- `rundown_current sf_cold_shift: sink_idle=-6.7329e-16, sink_low=1.013e-06, sink_mid=1.013e-06, sink_high=1.0131e-06, bias_in=1.0061e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.013, i_mid_ua=1.013, i_high_ua=1.0131, change_pct=0.0093777, ratio_error_pct=0.68709, i_idle_na=-6.7329e-07, out_low_v=-0.050944, out_high_v=0.84906`

- row rundown_ratio, met on the schematic: 0.8100866 % (at least -3, at most 3) at ff_cold_high; 6 values from 0.20857 to 0.81009
- row rundown_compliance, met on the schematic: 0.003867758 % (at least 0, at most 0.2) at ff_hot_low; 6 values from 0.0038678 to 0.010643

## comparator_delay

Log last written at 17:19 UTC.

- `comparator_delay ss_hot_low: cross_high=7.8934e-06, cross_mid=4.8109e-06, cross_low=2.0707e-06, trip_high=7.9231e-06, trip_mid=4.8405e-06, trip_low=2.1004e-06, pedestal_v=0.0079791, out_pd_v=5.605e-09, out_rest_v=3, supply=4.0203e-05, delay_high_ns=29.667, delay_mid_ns=29.669, delay_low_ns=29.663, delay_spread_ns=0.006, pedestal_mv=7.9791, supply_ua=40.203`
- `comparator_delay fs_hot_low: cross_high=7.9093e-06, cross_mid=4.8268e-06, cross_low=2.0866e-06, trip_high=7.9377e-06, trip_mid=4.8551e-06, trip_low=2.115e-06, pedestal_v=0.0097519, out_pd_v=8.7946e-09, out_rest_v=3, supply=4.0382e-05, delay_high_ns=28.386, delay_mid_ns=28.388, delay_low_ns=28.385, delay_spread_ns=0.003, pedestal_mv=9.7519, supply_ua=40.382`
- `comparator_delay ff_hot_low: cross_high=7.9087e-06, cross_mid=4.8262e-06, cross_low=2.086e-06, trip_high=7.9366e-06, trip_mid=4.854e-06, trip_low=2.1139e-06, pedestal_v=0.0097633, out_pd_v=6.2407e-08, out_rest_v=3, supply=4.0527e-05, delay_high_ns=27.857, delay_mid_ns=27.857, delay_low_ns=27.857, delay_spread_ns=8.491e-13, pedestal_mv=9.7633, supply_ua=40.527`
- `comparator_delay ff_cold_high: cross_high=7.9093e-06, cross_mid=4.8267e-06, cross_low=2.0866e-06, trip_high=7.9349e-06, trip_mid=4.8524e-06, trip_low=2.1122e-06, pedestal_v=0.0096949, out_pd_v=5.3363e-09, out_rest_v=3.6, supply=4.0926e-05, delay_high_ns=25.608, delay_mid_ns=25.609, delay_low_ns=25.61, delay_spread_ns=0.002, pedestal_mv=9.6949, supply_ua=40.926`
- `comparator_delay sf_cold_high: cross_high=7.8935e-06, cross_mid=4.8109e-06, cross_low=2.0707e-06, trip_high=7.9201e-06, trip_mid=4.8375e-06, trip_low=2.0973e-06, pedestal_v=0.0079294, out_pd_v=1.3069e-09, out_rest_v=3.6, supply=4.0689e-05, delay_high_ns=26.589, delay_mid_ns=26.59, delay_low_ns=26.587, delay_spread_ns=0.003, pedestal_mv=7.9294, supply_ua=40.689`
- `comparator_delay sf_cold_shift: cross_high=7.9011e-06, cross_mid=4.8185e-06, cross_low=2.0784e-06, trip_high=7.9278e-06, trip_mid=4.8452e-06, trip_low=2.1051e-06, pedestal_v=0.0088021, out_pd_v=1.3069e-09, out_rest_v=3.6, supply=4.0689e-05, delay_high_ns=26.702, delay_mid_ns=26.702, delay_low_ns=26.702, delay_spread_ns=8.4555e-13, pedestal_mv=8.8021, supply_ua=40.689`

## shifters

Log last written at 17:19 UTC.

- `shifters ss_hot_low: up_rise=1.5913e-09, up_fall=2.9738e-09, upb_fall=2.7344e-09, upb_rise=1.834e-09, dn_rise=1.5426e-10, dn_fall=7.5918e-10, up_delay_ns=2.9738, dn_delay_ns=0.75918, up_high_v=3, upb_high_v=3, up_low_v=5.605e-09, upb_low_v=5.605e-09, dn_high_v=1.08, dn_low_v=9.0015e-08, up_a_high=-6.6805e-12, up_d_high=-1.8915e-11, up_a_low=-6.6805e-12, up_d_low=-1.4113e-11, dn_a_high=0, dn_d_high=-2.0633e-11, dn_a_low=0, dn_d_low=-3.9466e-11, up_static_na=0.025596, dn_static_na=0.039466, pulldown_current=7.1669e-05, latch_load_current=1.8266e-05, up_margin=3.9238`
- `shifters fs_hot_low: up_rise=1.5434e-09, up_fall=2.7403e-09, upb_fall=2.5324e-09, upb_rise=1.7552e-09, dn_rise=1.0563e-10, dn_fall=7.0679e-10, up_delay_ns=2.7403, dn_delay_ns=0.70679, up_high_v=3, upb_high_v=3, up_low_v=8.7948e-09, upb_low_v=8.7948e-09, dn_high_v=1.08, dn_low_v=1.6852e-07, up_a_high=-4.5501e-11, up_d_high=-3.9398e-11, up_a_low=-4.5502e-11, up_d_low=-3.3187e-10, dn_a_high=0, dn_d_high=-3.5792e-10, dn_a_low=0, dn_d_low=-9.2812e-11, up_static_na=0.37737, dn_static_na=0.35792, pulldown_current=0.00011353, latch_load_current=1.9401e-05, up_margin=5.8518`
- `shifters ff_hot_low: up_rise=1.2433e-09, up_fall=2.4559e-09, upb_fall=2.2878e-09, upb_rise=1.4158e-09, dn_rise=7.2972e-11, dn_fall=6.2594e-10, up_delay_ns=2.4558, dn_delay_ns=0.62594, up_high_v=3, upb_high_v=3, up_low_v=6.2409e-08, upb_low_v=6.2409e-08, dn_high_v=1.08, dn_low_v=1.2519e-06, up_a_high=-1.2907e-10, up_d_high=-3.9651e-10, up_a_low=-1.2907e-10, up_d_low=-7.8685e-10, dn_a_high=0, dn_d_high=-8.7065e-10, dn_a_low=0, dn_d_low=-6.6719e-10, up_static_na=0.91592, dn_static_na=0.87065, pulldown_current=0.0001303, latch_load_current=2.2754e-05, up_margin=5.7265`
- `shifters ff_cold_high: up_rise=7.9271e-10, up_fall=1.5106e-09, upb_fall=1.409e-09, upb_rise=8.9485e-10, dn_rise=-3.3263e-11, dn_fall=5.5041e-10, up_delay_ns=1.5106, dn_delay_ns=0.55041, up_high_v=3.6, upb_high_v=3.6, up_low_v=5.3363e-09, upb_low_v=5.3363e-09, dn_high_v=1.32, dn_low_v=9.7329e-08, up_a_high=-5.5547e-12, up_d_high=-2.9533e-12, up_a_low=-5.5547e-12, up_d_low=-4.6843e-11, dn_a_high=0, dn_d_high=-1.6925e-10, dn_a_low=0, dn_d_low=-6.9201e-11, up_static_na=0.052398, dn_static_na=0.16925, pulldown_current=0.00033256, latch_load_current=4.7073e-05, up_margin=7.0648`
- `shifters sf_cold_high: up_rise=7.6656e-10, up_fall=1.5735e-09, upb_fall=1.4644e-09, upb_rise=8.7666e-10, dn_rise=4.5645e-12, dn_fall=5.7001e-10, up_delay_ns=1.5735, dn_delay_ns=0.57001, up_high_v=3.6, upb_high_v=3.6, up_low_v=1.3069e-09, upb_low_v=1.3069e-09, dn_high_v=1.32, dn_low_v=3.8956e-08, up_a_high=-1.2107e-12, up_d_high=-1.0493e-12, up_a_low=-1.2106e-12, up_d_low=-2.2309e-11, dn_a_high=0, dn_d_high=-6.0129e-11, dn_a_low=0, dn_d_low=-1.1665e-11, up_static_na=0.02352, dn_static_na=0.060129, pulldown_current=0.00023702, latch_load_current=4.4672e-05, up_margin=5.3057`
- `shifters sf_cold_shift: up_rise=1.0844e-09, up_fall=1.9724e-09, upb_fall=1.7863e-09, upb_rise=1.2728e-09, dn_rise=1.6639e-11, dn_fall=7.0838e-10, up_delay_ns=1.9724, dn_delay_ns=0.70838, up_high_v=3.6, upb_high_v=3.6, up_low_v=1.3069e-09, upb_low_v=1.3069e-09, dn_high_v=1.08, dn_low_v=2.7444e-08, up_a_high=-1.2107e-12, up_d_high=-8.7292e-13, up_a_low=-1.2107e-12, up_d_low=-1.0434e-11, dn_a_high=0, dn_d_high=-2.6746e-11, dn_a_low=0, dn_d_low=-4.3751e-12, up_static_na=0.011645, dn_static_na=0.026746, pulldown_current=0.00011337, latch_load_current=4.4672e-05, up_margin=2.5379`

## channel

No figures: the run, last written at 17:19 UTC, was stopped before it ended.

## inject

Not run: the crossing run ended before this bench.
