# Crossings

The crossings are corners outside the three of the specification, where process, supply,
temperature and the passives pull against each other. `make crossings` writes a scratch
configuration (build/crossings.toml) from the locked corners and these crossings, and runs each
block's short benches there with `signoff sim`, and the channel and inject benches once at
Cd 40 pF. The front end is the extracted layout in every run. This file, but for its last
section, is written by `tools/crossings_report.py` from the logs of the run of 2026-12-24, and lists every figure that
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

The run was made on a clean clone of commit c8ba391 with `make crossings JOBS=4`. The ac and frontend_op benches were then run again at every crossing with their decks of commits 93d5bc7 and 3f0a9f1, which give TRIM a start (Design failures, Channel), and loop_peak with its deck of f3a51e0, which starts the peak detector's operating point (Design failures, Peakhold). Their sections hold those runs.

What the run shows:

- Every crossing converts the six charges, in range and rising, with INL at most 0.67 LSB. The LSB reads 77.0 to 86.3 fC, so it leaves the specification's 74.2 to 82.0 fC, which binds at tt only, at sf, 3.6 V, -20 C with bcs passives (86.3 fC) and ss, 3.0 V, 85 C with bcs passives (85.9 fC). The channel is untrimmed, and its slope moves with Rf and the hold capacitor.
- The test injection reads 0.24 to 1.74 %, within the 3 % limit, but sf, 3.6 V, -20 C with bcs passives (1.74 %) is above the aim of half the limit.
- The Z null residual after wake (null_wake) is 47 to 49 nA at fs and ff at 3.0 V, 85 C and ff at 3.6 V, -20 C, above 30 nA as at ss_cold (pending row null_wake_residual).
- frontend_op still stops at its first time point at both sf, 3.6 V, -20 C crossings, on the channel whose TRIM is held for the DC transfer. It has no rows; its figures at the other four crossings are below.
- The loop margins (X follower, peak detector, Z null), the rundown current and the null residual at TRACK and HOLD are met at every crossing.


## ac

Log last written at 21:12 UTC.

- `ac ss_hot_low cd=2p: z_op_mv=-0.027049, tz_1k_dbohm=88.801, f3db=3.2136e+05, f3db_khz=321.36`
- `ac ss_hot_low cd=40p: z_op_mv=-0.027049, tz_1k_dbohm=88.801, f3db=3.2159e+05, f3db_khz=321.59`
- `ac fs_hot_low cd=2p: z_op_mv=-0.033147, tz_1k_dbohm=90.554, f3db=2.1146e+05, f3db_khz=211.46`
- `ac fs_hot_low cd=40p: z_op_mv=-0.033147, tz_1k_dbohm=90.554, f3db=2.1162e+05, f3db_khz=211.62`
- `ac ff_hot_low cd=2p: z_op_mv=-0.035232, tz_1k_dbohm=90.559, f3db=2.1012e+05, f3db_khz=210.12`
- `ac ff_hot_low cd=40p: z_op_mv=-0.035232, tz_1k_dbohm=90.559, f3db=2.1028e+05, f3db_khz=210.28`
- `ac ff_cold_high cd=2p: z_op_mv=-0.049692, tz_1k_dbohm=90.193, f3db=2.187e+05, f3db_khz=218.7`
- `ac ff_cold_high cd=40p: z_op_mv=-0.049692, tz_1k_dbohm=90.194, f3db=2.1887e+05, f3db_khz=218.87`
- `ac sf_cold_high cd=2p: z_op_mv=-0.044065, tz_1k_dbohm=88.443, f3db=3.3128e+05, f3db_khz=331.28`
- `ac sf_cold_high cd=40p: z_op_mv=-0.044065, tz_1k_dbohm=88.443, f3db=3.3156e+05, f3db_khz=331.56`
- `ac sf_cold_shift cd=2p: z_op_mv=-0.044066, tz_1k_dbohm=89.345, f3db=2.6745e+05, f3db_khz=267.45`
- `ac sf_cold_shift cd=40p: z_op_mv=-0.044066, tz_1k_dbohm=89.345, f3db=2.6766e+05, f3db_khz=267.66`
- `ac ss_hot_low: z_op_mv=-0.027049, tz_1k_dbohm=88.801, f3db=3.2159e+05, f3db_khz=321.59`
- `ac fs_hot_low: z_op_mv=-0.033147, tz_1k_dbohm=90.554, f3db=2.1162e+05, f3db_khz=211.62`
- `ac ff_hot_low: z_op_mv=-0.035232, tz_1k_dbohm=90.559, f3db=2.1028e+05, f3db_khz=210.28`
- `ac ff_cold_high: z_op_mv=-0.049692, tz_1k_dbohm=90.194, f3db=2.1887e+05, f3db_khz=218.87`
- `ac sf_cold_high: z_op_mv=-0.044065, tz_1k_dbohm=88.443, f3db=3.3156e+05, f3db_khz=331.56`
- `ac sf_cold_shift: z_op_mv=-0.044066, tz_1k_dbohm=89.345, f3db=2.6766e+05, f3db_khz=267.66`

- row transimpedance_1k, met on the schematic: 88.44343 dBohm (at least 88.3, at most 92.3) at sf_cold_high cd=2p; 12 values from 88.443 to 90.559
- row ac_operating_point, met on the schematic: -0.04969235 mV (at least -5, at most 5) at ff_cold_high; 6 values from -0.049692 to -0.027049

## noise

Log last written at 20:47 UTC.

- `noise ss_hot_low: z_op_mv=0.027049, n2_uv=124.37, n40_uv=124.42, noise_change_pct=0.045027, rppd_4ktr_ratio=1, rlone_kohm=29.854`
- `noise fs_hot_low: z_op_mv=0.033147, n2_uv=149.76, n40_uv=149.83, noise_change_pct=0.042734, rppd_4ktr_ratio=1, rlone_kohm=36.474`
- `noise ff_hot_low: z_op_mv=0.035232, n2_uv=148.46, n40_uv=148.52, noise_change_pct=0.040415, rppd_4ktr_ratio=1, rlone_kohm=36.474`
- `noise ff_cold_high: z_op_mv=0.049692, n2_uv=139.6, n40_uv=139.64, noise_change_pct=0.028652, rppd_4ktr_ratio=1, rlone_kohm=35.822`
- `noise sf_cold_high: z_op_mv=0.044065, n2_uv=115.88, n40_uv=115.91, noise_change_pct=0.027615, rppd_4ktr_ratio=1, rlone_kohm=29.322`
- `noise sf_cold_shift: z_op_mv=0.044066, n2_uv=128.21, n40_uv=128.25, noise_change_pct=0.028858, rppd_4ktr_ratio=1, rlone_kohm=32.572`

- row noise_cd_change, met on the schematic: 0.0450273 % (at most 10) at ss_hot_low; 6 values from 0.027615 to 0.045027
- row noise_cd_change_stretch, met on the schematic: 0.0450273 % (at most 5) at ss_hot_low; 6 values from 0.027615 to 0.045027
- row noise_operating_point, met on the schematic: 0.0270489 mV (at least 0, at most 5) at ss_hot_low; 6 values from 0.027049 to 0.049692

## loop_ccii

Log last written at 20:47 UTC.

- `loop_ccii ss_hot_low cd=2p: ugf=1.38e+07, phase_at_ugf=-115.51, pm_deg=64.494, ugf_mhz=13.8, gate_pole=1.159e+08, gate_pole_mhz=115.9`
- `loop_ccii ss_hot_low cd=40p: ugf=9.5638e+06, phase_at_ugf=-117.78, pm_deg=62.218, ugf_mhz=9.5638, gate_pole=1.1591e+08, gate_pole_mhz=115.91`
- `loop_ccii fs_hot_low cd=2p: ugf=1.447e+07, phase_at_ugf=-105.64, pm_deg=74.363, ugf_mhz=14.47, gate_pole=1.1701e+08, gate_pole_mhz=117.01`
- `loop_ccii fs_hot_low cd=40p: ugf=1.0073e+07, phase_at_ugf=-112.59, pm_deg=67.406, ugf_mhz=10.073, gate_pole=1.1702e+08, gate_pole_mhz=117.02`
- `loop_ccii ff_hot_low cd=2p: ugf=1.5312e+07, phase_at_ugf=-106.24, pm_deg=73.755, ugf_mhz=15.312, gate_pole=1.1877e+08, gate_pole_mhz=118.77`
- `loop_ccii ff_hot_low cd=40p: ugf=1.0658e+07, phase_at_ugf=-113.7, pm_deg=66.296, ugf_mhz=10.658, gate_pole=1.1878e+08, gate_pole_mhz=118.78`
- `loop_ccii ff_cold_high cd=2p: ugf=2.5978e+07, phase_at_ugf=-108.38, pm_deg=71.618, ugf_mhz=25.978, gate_pole=1.4626e+08, gate_pole_mhz=146.26`
- `loop_ccii ff_cold_high cd=40p: ugf=1.7427e+07, phase_at_ugf=-121.2, pm_deg=58.803, ugf_mhz=17.427, gate_pole=1.4627e+08, gate_pole_mhz=146.27`
- `loop_ccii sf_cold_high cd=2p: ugf=2.4019e+07, phase_at_ugf=-118.81, pm_deg=61.193, ugf_mhz=24.019, gate_pole=1.45e+08, gate_pole_mhz=145`
- `loop_ccii sf_cold_high cd=40p: ugf=1.6566e+07, phase_at_ugf=-126.82, pm_deg=53.181, ugf_mhz=16.566, gate_pole=1.4501e+08, gate_pole_mhz=145.01`
- `loop_ccii sf_cold_shift cd=2p: ugf=2.4134e+07, phase_at_ugf=-112.56, pm_deg=67.44, ugf_mhz=24.134, gate_pole=1.4502e+08, gate_pole_mhz=145.02`
- `loop_ccii sf_cold_shift cd=40p: ugf=1.647e+07, phase_at_ugf=-122.78, pm_deg=57.218, ugf_mhz=16.47, gate_pole=1.4504e+08, gate_pole_mhz=145.04`

- row ccii_phase_margin, met on the schematic: 53.1806 deg (at least 45) at sf_cold_high cd=40p; 12 values from 53.181 to 74.363

## loop_peak

Log last written at 11:34 UTC on 2026-12-25.

- `loop_peak ss_hot_low: ugf_slow=1.1517e+07, ugf_mid=1.5026e+07, ugf_fast=1.7222e+07, phase_slow=-130.94, phase_mid=-120.71, phase_fast=-105.57, pm_deg=49.063, pm_slow_deg=49.063, pm_mid_deg=59.294, pm_fast_deg=74.433, ugf_slow_mhz=11.517, ugf_fast_mhz=17.222`
- `loop_peak fs_hot_low: ugf_slow=1.0088e+07, ugf_mid=1.3002e+07, ugf_fast=1.4577e+07, phase_slow=-125.93, phase_mid=-116.49, phase_fast=-104.12, pm_deg=54.065, pm_slow_deg=54.065, pm_mid_deg=63.507, pm_fast_deg=75.88, ugf_slow_mhz=10.088, ugf_fast_mhz=14.577`
- `loop_peak ff_hot_low: ugf_slow=9.6447e+06, ugf_mid=1.2677e+07, ugf_fast=1.4816e+07, phase_slow=-121.9, phase_mid=-114.59, phase_fast=-102.78, pm_deg=58.105, pm_slow_deg=58.105, pm_mid_deg=65.413, pm_fast_deg=77.216, ugf_slow_mhz=9.6447, ugf_fast_mhz=14.816`
- `loop_peak ff_cold_high: ugf_slow=1.2631e+07, ugf_mid=1.5755e+07, ugf_fast=1.7982e+07, phase_slow=-125.16, phase_mid=-115.5, phase_fast=-102.36, pm_deg=54.836, pm_slow_deg=54.836, pm_mid_deg=64.504, pm_fast_deg=77.643, ugf_slow_mhz=12.631, ugf_fast_mhz=17.982`
- `loop_peak sf_cold_high: ugf_slow=1.4427e+07, ugf_mid=1.8237e+07, ugf_fast=2.107e+07, phase_slow=-130.21, phase_mid=-119.71, phase_fast=-104.18, pm_deg=49.79, pm_slow_deg=49.79, pm_mid_deg=60.294, pm_fast_deg=75.817, ugf_slow_mhz=14.427, ugf_fast_mhz=21.07`
- `loop_peak sf_cold_shift: ugf_slow=1.3376e+07, ugf_mid=1.6728e+07, ugf_fast=1.9097e+07, phase_slow=-127.82, phase_mid=-117.44, phase_fast=-102.86, pm_deg=52.181, pm_slow_deg=52.181, pm_mid_deg=62.559, pm_fast_deg=77.141, ugf_slow_mhz=13.376, ugf_fast_mhz=19.097`

- row peakhold_phase_margin, met on the schematic: 49.0634 deg (at least 45) at ss_hot_low; 6 values from 49.063 to 58.105

## loop_null

Log last written at 20:47 UTC.

- `loop_null ss_hot_low: ugf=3.738e+06, phase_at_ugf=-127.28, loop_100k_db=54.594, pm_deg=52.722, ugf_mhz=3.738`
- `loop_null fs_hot_low: ugf=4.6636e+06, phase_at_ugf=-122.29, loop_100k_db=53.705, pm_deg=57.709, ugf_mhz=4.6636`
- `loop_null ff_hot_low: ugf=5.2564e+06, phase_at_ugf=-122.86, loop_100k_db=54.923, pm_deg=57.143, ugf_mhz=5.2564`
- `loop_null ff_cold_high: ugf=9.7016e+06, phase_at_ugf=-124.81, loop_100k_db=60.743, pm_deg=55.19, ugf_mhz=9.7016`
- `loop_null sf_cold_high: ugf=7.7933e+06, phase_at_ugf=-122.81, loop_100k_db=61.871, pm_deg=57.189, ugf_mhz=7.7933`
- `loop_null sf_cold_shift: ugf=8.4774e+06, phase_at_ugf=-123.04, loop_100k_db=61.005, pm_deg=56.958, ugf_mhz=8.4774`

- row null_phase_margin, met on the schematic: 52.722 deg (at least 45) at ss_hot_low; 6 values from 52.722 to 57.709

## null_hold

Log last written at 20:49 UTC.

- `null_hold ss_hot_low: i_track=-4.6928e-09, i_hold=-4.8482e-09, i_end=-4.8373e-09, z_residual_na=4.8483, z_end_na=4.8373, trim_release=1.1037, trim_end=1.1036, trim_drift_mv=-0.15472, zout_null_mv=1.4682, trim_settle_mv=1103.6, trim_null_mv=1103.7, z_hold_mv=0.14161`
- `null_hold fs_hot_low: i_track=-1.5755e-09, i_hold=-1.6969e-09, i_end=-1.6954e-09, z_residual_na=1.6969, z_end_na=1.6954, trim_release=1.0202, trim_end=1.0201, trim_drift_mv=-0.098138, zout_null_mv=1.1472, trim_settle_mv=1019.9, trim_null_mv=1020.1, z_hold_mv=0.059473`
- `null_hold ff_hot_low: i_track=-1.2038e-09, i_hold=-1.1863e-09, i_end=-1.1751e-09, z_residual_na=1.2038, z_end_na=1.1751, trim_release=0.99228, trim_end=0.99224, trim_drift_mv=-0.042346, zout_null_mv=0.75511, trim_settle_mv=992.12, trim_null_mv=992.27, z_hold_mv=0.036816`
- `null_hold ff_cold_high: i_track=1.5193e-08, i_hold=1.487e-08, i_end=1.4801e-08, z_residual_na=15.193, z_end_na=14.801, trim_release=0.97313, trim_end=0.97312, trim_drift_mv=-0.0062454, zout_null_mv=-1.5963, trim_settle_mv=972.26, trim_null_mv=972.39, z_hold_mv=-0.51386`
- `null_hold sf_cold_high: i_track=1.739e-09, i_hold=1.8263e-09, i_end=1.8237e-09, z_residual_na=1.8263, z_end_na=1.8236, trim_release=1.0544, trim_end=1.0545, trim_drift_mv=0.078968, zout_null_mv=-0.75455, trim_settle_mv=1054.2, trim_null_mv=1054.3, z_hold_mv=-0.054151`
- `null_hold sf_cold_shift: i_track=7.3995e-09, i_hold=7.3426e-09, i_end=7.3292e-09, z_residual_na=7.3995, z_end_na=7.3292, trim_release=1.0547, trim_end=1.0547, trim_drift_mv=0.040504, zout_null_mv=-1.1544, trim_settle_mv=1054.2, trim_null_mv=1054.3, z_hold_mv=-0.23728`

- row null_residual_corners, met on the schematic: 1.20377 nA (at least 0, at most 30) at ff_hot_low; 6 values from 1.2038 to 15.193
- row null_held_window, met on the schematic: 1.17507 nA (at least 0, at most 30) at ff_hot_low; 6 values from 1.1751 to 14.801

## null_wake

Log last written at 20:49 UTC.

- `null_wake ss_hot_low: i_track=-9.1871e-09, i_hold=-9.2487e-09, z_wake_residual_na=9.2487, trim_release=1.1034, zout_null_mv=2.3153`
- `null_wake fs_hot_low: i_track=-4.8915e-08, i_hold=-4.7858e-08, z_wake_residual_na=48.915, trim_release=1.0175, zout_null_mv=8.6032`
- `null_wake ff_hot_low: i_track=-4.8248e-08, i_hold=-4.7123e-08, z_wake_residual_na=48.248, trim_release=0.98961, zout_null_mv=6.8479`
- `null_wake ff_cold_high: i_track=-4.7409e-08, i_hold=-4.6031e-08, z_wake_residual_na=47.409, trim_release=0.97026, zout_null_mv=2.5226`
- `null_wake sf_cold_high: i_track=1.0344e-09, i_hold=1.1365e-09, z_wake_residual_na=1.1365, trim_release=1.0544, zout_null_mv=-0.67927`
- `null_wake sf_cold_shift: i_track=-2.6943e-09, i_hold=-2.5072e-09, z_wake_residual_na=2.6943, trim_release=1.0542, zout_null_mv=-0.31424`

- row null_wake_residual, missed on the schematic: 48.9146 nA (at least 0, at most 30) at fs_hot_low; 6 values from 1.1365 to 48.915, 3 outside

## bias_op

Log last written at 20:50 UTC.

- `bias_op ss_hot_low: i_pd=-6.5528e-12, i_in_pd=3.1406e-12, vbn_on=1.1101, vbnc_on=1.7743, vbp_on=1.8922, vbpc_on=0.9786, in_unit=-1.0135e-05, ip_unit=1.0232e-05, in_04=-1.0135e-05, ip_04=1.0232e-05, i_active=-4.0664e-05`
- `bias_op fs_hot_low: i_pd=-1.1226e-11, i_in_pd=3.2596e-11, vbn_on=1.0248, vbnc_on=1.6561, vbp_on=1.9214, vbpc_on=1.0171, in_unit=-1.0168e-05, ip_unit=1.0275e-05, in_04=-1.0168e-05, ip_04=1.0275e-05, i_active=-4.0839e-05`
- `bias_op ff_hot_low: i_pd=-5.5797e-11, i_in_pd=7.2264e-11, vbn_on=0.99587, vbnc_on=1.6173, vbp_on=2.0103, vbpc_on=1.1346, in_unit=-1.0185e-05, ip_unit=1.0315e-05, in_04=-1.0185e-05, ip_04=1.0315e-05, i_active=-4.1008e-05`
- `bias_op ff_cold_high: i_pd=-1.9049e-11, i_in_pd=1.1015e-13, vbn_on=0.99694, vbnc_on=1.508, vbp_on=2.5713, vbpc_on=1.8514, in_unit=-1.0223e-05, ip_unit=1.0521e-05, in_04=-1.0223e-05, ip_04=1.0521e-05, i_active=-4.183e-05`
- `bias_op sf_cold_high: i_pd=-4.1631e-12, i_in_pd=1.1823e-14, vbn_on=1.0815, vbnc_on=1.6186, vbp_on=2.5426, vbpc_on=1.8163, in_unit=-1.0184e-05, ip_unit=1.0464e-05, in_04=-1.0184e-05, ip_04=1.0464e-05, i_active=-4.1608e-05`
- `bias_op sf_cold_shift: i_pd=-4.1631e-12, i_in_pd=1.1823e-14, vbn_on=1.0815, vbnc_on=1.6186, vbp_on=2.5426, vbpc_on=1.8163, in_unit=-1.0184e-05, ip_unit=1.0464e-05, in_04=-1.0184e-05, ip_04=1.0464e-05, i_active=-4.1608e-05`

## frontend_op

Log last written at 22:26 UTC.

- `frontend_op ss_hot_low: idd_ua=341.37, x_offset_mv=2.1051, pd_current_na=0.13962, gain_085=0.9756, gain_dc=0.99828, rf_switch_ohm=69.555, gf_5mhz_ms=6.6873, en_10k_nv=28.183, en_100k_nv=10.909, za_track=0.00010958, ia_track=-4.6878e-09, z_offset_track_mv=0.10958, z_rest_na=4.6878, peak_a=0.67101, peak_b=0.66863, t50_a=2.3773e-06, t50_b=2.3831e-06, qa=-1.7766e-11, qb=-1.777e-11, lag_diff_ns=5.746, peak_diff_lsb=0.81171, peak_a_mv=671.01, charge_gain_a=0.98701, charge_gain_b=0.9872, zd_before=4.8455e-09, zd_start=-0.0018641, zd_end=-0.0014197, zt_start=-0.0018641, zt_end=0.097928, z_drift_test_mv=0.44438 and 8 more`
- `frontend_op fs_hot_low: idd_ua=343.64, x_offset_mv=2.163, pd_current_na=0.26336, gain_085=0.97941, gain_dc=0.99788, rf_switch_ohm=54.559, gf_5mhz_ms=7.7864, en_10k_nv=25.344, en_100k_nv=10.002, za_track=5.5016e-05, ia_track=-1.6328e-09, z_offset_track_mv=0.055016, z_rest_na=1.6328, peak_a=0.61258, peak_b=0.61143, t50_a=2.3886e-06, t50_b=2.3938e-06, qa=-1.7702e-11, qb=-1.7705e-11, lag_diff_ns=5.243, peak_diff_lsb=0.39447, peak_a_mv=612.58, charge_gain_a=0.98346, charge_gain_b=0.98361, zd_before=4.0757e-09, zd_start=-0.0015033, zd_end=-0.001273, zt_start=-0.0015033, zt_end=0.10022, z_drift_test_mv=0.23027 and 8 more`
- `frontend_op ff_hot_low: idd_ua=347.37, x_offset_mv=2.2766, pd_current_na=0.78527, gain_085=0.98172, gain_dc=0.99789, rf_switch_ohm=48.182, gf_5mhz_ms=8.2481, en_10k_nv=23.861, en_100k_nv=9.5537, za_track=1.1638e-05, ia_track=-1.2658e-09, z_offset_track_mv=0.011638, z_rest_na=1.2658, peak_a=0.61309, peak_b=0.61218, t50_a=2.3879e-06, t50_b=2.3928e-06, qa=-1.7706e-11, qb=-1.7709e-11, lag_diff_ns=4.919, peak_diff_lsb=0.3101, peak_a_mv=613.09, charge_gain_a=0.98366, charge_gain_b=0.98381, zd_before=4.3328e-09, zd_start=-0.0016094, zd_end=-0.0014022, zt_start=-0.0016094, zt_end=0.10011, z_drift_test_mv=0.20725 and 8 more`
- `frontend_op ff_cold_high: idd_ua=359.04, x_offset_mv=2.6084, pd_current_na=0.11958, gain_085=0.99341, gain_dc=0.99823, rf_switch_ohm=25.124, gf_5mhz_ms=13.533, en_10k_nv=18.38, en_100k_nv=7.0932, za_track=-0.00040961, ia_track=1.5111e-08, z_offset_track_mv=-0.40961, z_rest_na=-15.111, peak_a=0.61246, peak_b=0.61251, t50_a=2.3842e-06, t50_b=2.3876e-06, qa=-1.747e-11, qb=-1.7472e-11, lag_diff_ns=3.363, peak_diff_lsb=-0.01802, peak_a_mv=612.46, charge_gain_a=0.97053, charge_gain_b=0.97068, zd_before=1.9587e-10, zd_start=-0.0019485, zd_end=-0.0016061, zt_start=-0.0019485, zt_end=0.098478, z_drift_test_mv=0.34239 and 8 more`
- `frontend_op sf_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vtrimg#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/sf_cold_high/run.log`
- `frontend_op sf_cold_shift: ngspice: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "v.xg.vrefmeter#branch", tran simulation(s) aborted and 1 more; see build/crossings/frontend_op/spec/frontend_op/sf_cold_shift/run.log`

## peak_lag

Log last written at 21:05 UTC.

- `peak_lag ss_hot_low: peak_1=0.038823, peak_4=0.17082, peak_18=0.69891, held_1=1.5365, held_4=1.6679, held_18=2.193, ref_held=1.4992, top_1=0.038578, top_4=0.16974, top_18=0.6945, early_1=0.037225, early_4=0.16378, early_18=0.67014, ramp_in_at=2.1331e-06, ramp_held_at=2.142e-06, zero_in=1.497, zero_held=1.4983, droop_start=2.193, droop_end=2.1929, supply_track=3.932e-05, supply_hold=3.9169e-05, lag_small_ns=2.6042, lag_large_ns=3.2056, lag_spread_ns=0.60131, lag_ramp_ns=8.864, offset_mv=1.319, droop_mv=0.115, leak_na=0.15709, slope_large_mv_ns=1.2182, deficit_large_mv=5.0637 and 2 more`
- `peak_lag fs_hot_low: peak_1=0.035496, peak_4=0.15618, peak_18=0.63898, held_1=1.5335, held_4=1.6535, held_18=2.1328, ref_held=1.4992, top_1=0.035218, top_4=0.15495, top_18=0.63398, early_1=0.033818, early_4=0.14879, early_18=0.60876, ramp_in_at=2.1331e-06, ramp_held_at=2.1437e-06, zero_in=1.4971, zero_held=1.4986, droop_start=2.1328, droop_end=2.1327, supply_track=3.9604e-05, supply_hold=3.9487e-05, lag_small_ns=3.0754, lag_large_ns=3.6322, lag_spread_ns=0.55684, lag_ramp_ns=10.518, offset_mv=1.504, droop_mv=0.071, leak_na=0.096986, slope_large_mv_ns=1.2609, deficit_large_mv=5.3651 and 2 more`
- `peak_lag ff_hot_low: peak_1=0.035496, peak_4=0.15617, peak_18=0.63897, held_1=1.5336, held_4=1.6534, held_18=2.1325, ref_held=1.4992, top_1=0.035218, top_4=0.15495, top_18=0.63397, early_1=0.033818, early_4=0.14879, early_18=0.60875, ramp_in_at=2.1331e-06, ramp_held_at=2.1437e-06, zero_in=1.4971, zero_held=1.4991, droop_start=2.1325, droop_end=2.1325, supply_track=3.9751e-05, supply_hold=3.9601e-05, lag_small_ns=3.7821, lag_large_ns=3.829, lag_spread_ns=0.046837, lag_ramp_ns=10.55, offset_mv=2.008, droop_mv=0.014, leak_na=0.019124, slope_large_mv_ns=1.2609, deficit_large_mv=5.6619 and 2 more`
- `peak_lag ff_cold_high: peak_1=0.035369, peak_4=0.15562, peak_18=0.63667, held_1=1.8333, held_4=1.953, held_18=2.4313, ref_held=1.7992, top_1=0.035094, top_4=0.15441, top_18=0.63173, early_1=0.033705, early_4=0.1483, early_18=0.60672, ramp_in_at=2.1331e-06, ramp_held_at=2.1418e-06, zero_in=1.7969, zero_held=1.7982, droop_start=2.4313, droop_end=2.4313, supply_track=4.017e-05, supply_hold=3.9986e-05, lag_small_ns=2.3977, lag_large_ns=2.9397, lag_spread_ns=0.54197, lag_ramp_ns=8.685, offset_mv=1.269, droop_mv=0.008, leak_na=0.010928, slope_large_mv_ns=1.2504, deficit_large_mv=4.5886 and 2 more`
- `peak_lag sf_cold_high: peak_1=0.038616, peak_4=0.16991, peak_18=0.69515, held_1=1.8362, held_4=1.9671, held_18=2.49, ref_held=1.7992, top_1=0.038376, top_4=0.16885, top_18=0.69082, early_1=0.037039, early_4=0.16297, early_18=0.66676, ramp_in_at=2.1331e-06, ramp_held_at=2.1405e-06, zero_in=1.7969, zero_held=1.798, droop_start=2.49, droop_end=2.49, supply_track=3.993e-05, supply_hold=3.9745e-05, lag_small_ns=1.964, lag_large_ns=2.5334, lag_spread_ns=0.5694, lag_ramp_ns=7.356, offset_mv=1.14, droop_mv=0.014, leak_na=0.019124, slope_large_mv_ns=1.2028, deficit_large_mv=4.3049 and 2 more`
- `peak_lag sf_cold_shift: peak_1=0.037057, peak_4=0.16304, peak_18=0.66707, held_1=1.8349, held_4=1.9604, held_18=2.4617, ref_held=1.7992, top_1=0.036795, top_4=0.16189, top_18=0.66235, early_1=0.035415, early_4=0.15582, early_18=0.63751, ramp_in_at=2.1331e-06, ramp_held_at=2.1413e-06, zero_in=1.7969, zero_held=1.7981, droop_start=2.4617, droop_end=2.4617, supply_track=3.993e-05, supply_hold=3.9744e-05, lag_small_ns=2.2064, lag_large_ns=2.8235, lag_spread_ns=0.61706, lag_ramp_ns=8.149, offset_mv=1.197, droop_mv=0.013, leak_na=0.017758, slope_large_mv_ns=1.2421, deficit_large_mv=4.5244 and 2 more`

## rundown_current

Log last written at 21:05 UTC.

- `rundown_current ss_hot_low: sink_idle=-1.4676e-13, sink_low=1.006e-06, sink_mid=1.0061e-06, sink_high=1.0061e-06, bias_in=1.004e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.006, i_mid_ua=1.0061, i_high_ua=1.0061, change_pct=0.0038765, ratio_error_pct=0.20857, i_idle_na=-0.00014676, out_low_v=-0.050938, out_high_v=0.84906`
- `rundown_current fs_hot_low: sink_idle=-1.4786e-13, sink_low=1.0072e-06, sink_mid=1.0073e-06, sink_high=1.0073e-06, bias_in=1.0044e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.0072, i_mid_ua=1.0073, i_high_ua=1.0073, change_pct=0.0039712, ratio_error_pct=0.28345, i_idle_na=-0.00014786, out_low_v=-0.050939, out_high_v=0.84906`
- `rundown_current ff_hot_low: sink_idle=-2.1977e-13, sink_low=1.0083e-06, sink_mid=1.0083e-06, sink_high=1.0084e-06, bias_in=1.0051e-05, out_low=1.449, out_high=2.349, ref_level=1.4999, i_low_ua=1.0083, i_mid_ua=1.0083, i_high_ua=1.0084, change_pct=0.0038678, ratio_error_pct=0.32405, i_idle_na=-0.00021977, out_low_v=-0.05094, out_high_v=0.84906`
- `rundown_current ff_cold_high: sink_idle=-1.0167e-14, sink_low=1.0147e-06, sink_mid=1.0147e-06, sink_high=1.0148e-06, bias_in=1.0066e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.0147, i_mid_ua=1.0147, i_high_ua=1.0148, change_pct=0.010643, ratio_error_pct=0.81009, i_idle_na=-1.0167e-05, out_low_v=-0.050946, out_high_v=0.84905`
- `rundown_current sf_cold_high: sink_idle=8.1354e-15, sink_low=1.013e-06, sink_mid=1.013e-06, sink_high=1.0131e-06, bias_in=1.0061e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.013, i_mid_ua=1.013, i_high_ua=1.0131, change_pct=0.0093777, ratio_error_pct=0.68709, i_idle_na=8.1354e-06, out_low_v=-0.050944, out_high_v=0.84906`
- `rundown_current sf_cold_shift: sink_idle=-6.7329e-16, sink_low=1.013e-06, sink_mid=1.013e-06, sink_high=1.0131e-06, bias_in=1.0061e-05, out_low=1.749, out_high=2.649, ref_level=1.7999, i_low_ua=1.013, i_mid_ua=1.013, i_high_ua=1.0131, change_pct=0.0093777, ratio_error_pct=0.68709, i_idle_na=-6.7329e-07, out_low_v=-0.050944, out_high_v=0.84906`

- row rundown_ratio, met on the schematic: 0.8100866 % (at least -3, at most 3) at ff_cold_high; 6 values from 0.20857 to 0.81009
- row rundown_compliance, met on the schematic: 0.003867758 % (at least 0, at most 0.2) at ff_hot_low; 6 values from 0.0038678 to 0.010643

## comparator_delay

Log last written at 21:05 UTC.

- `comparator_delay ss_hot_low: cross_high=7.8934e-06, cross_mid=4.8109e-06, cross_low=2.0707e-06, trip_high=7.9231e-06, trip_mid=4.8405e-06, trip_low=2.1004e-06, pedestal_v=0.0079791, out_pd_v=5.605e-09, out_rest_v=3, supply=4.0203e-05, delay_high_ns=29.667, delay_mid_ns=29.669, delay_low_ns=29.663, delay_spread_ns=0.006, pedestal_mv=7.9791, supply_ua=40.203`
- `comparator_delay fs_hot_low: cross_high=7.9093e-06, cross_mid=4.8268e-06, cross_low=2.0866e-06, trip_high=7.9377e-06, trip_mid=4.8551e-06, trip_low=2.115e-06, pedestal_v=0.0097519, out_pd_v=8.7946e-09, out_rest_v=3, supply=4.0382e-05, delay_high_ns=28.386, delay_mid_ns=28.388, delay_low_ns=28.385, delay_spread_ns=0.003, pedestal_mv=9.7519, supply_ua=40.382`
- `comparator_delay ff_hot_low: cross_high=7.9087e-06, cross_mid=4.8262e-06, cross_low=2.086e-06, trip_high=7.9366e-06, trip_mid=4.854e-06, trip_low=2.1139e-06, pedestal_v=0.0097633, out_pd_v=6.2407e-08, out_rest_v=3, supply=4.0527e-05, delay_high_ns=27.857, delay_mid_ns=27.857, delay_low_ns=27.857, delay_spread_ns=8.491e-13, pedestal_mv=9.7633, supply_ua=40.527`
- `comparator_delay ff_cold_high: cross_high=7.9093e-06, cross_mid=4.8267e-06, cross_low=2.0866e-06, trip_high=7.9349e-06, trip_mid=4.8524e-06, trip_low=2.1122e-06, pedestal_v=0.0096949, out_pd_v=5.3363e-09, out_rest_v=3.6, supply=4.0926e-05, delay_high_ns=25.608, delay_mid_ns=25.609, delay_low_ns=25.61, delay_spread_ns=0.002, pedestal_mv=9.6949, supply_ua=40.926`
- `comparator_delay sf_cold_high: cross_high=7.8935e-06, cross_mid=4.8109e-06, cross_low=2.0707e-06, trip_high=7.9201e-06, trip_mid=4.8375e-06, trip_low=2.0973e-06, pedestal_v=0.0079294, out_pd_v=1.3069e-09, out_rest_v=3.6, supply=4.0689e-05, delay_high_ns=26.589, delay_mid_ns=26.59, delay_low_ns=26.587, delay_spread_ns=0.003, pedestal_mv=7.9294, supply_ua=40.689`
- `comparator_delay sf_cold_shift: cross_high=7.9011e-06, cross_mid=4.8185e-06, cross_low=2.0784e-06, trip_high=7.9278e-06, trip_mid=4.8452e-06, trip_low=2.1051e-06, pedestal_v=0.0088021, out_pd_v=1.3069e-09, out_rest_v=3.6, supply=4.0689e-05, delay_high_ns=26.702, delay_mid_ns=26.702, delay_low_ns=26.702, delay_spread_ns=8.4555e-13, pedestal_mv=8.8021, supply_ua=40.689`

## shifters

Log last written at 21:05 UTC.

- `shifters ss_hot_low: up_rise=1.5913e-09, up_fall=2.9738e-09, upb_fall=2.7344e-09, upb_rise=1.834e-09, dn_rise=1.5426e-10, dn_fall=7.5918e-10, up_delay_ns=2.9738, dn_delay_ns=0.75918, up_high_v=3, upb_high_v=3, up_low_v=5.605e-09, upb_low_v=5.605e-09, dn_high_v=1.08, dn_low_v=9.0015e-08, up_a_high=-6.6805e-12, up_d_high=-1.8915e-11, up_a_low=-6.6805e-12, up_d_low=-1.4113e-11, dn_a_high=0, dn_d_high=-2.0633e-11, dn_a_low=0, dn_d_low=-3.9466e-11, up_static_na=0.025596, dn_static_na=0.039466, pulldown_current=7.1669e-05, latch_load_current=1.8266e-05, up_margin=3.9238`
- `shifters fs_hot_low: up_rise=1.5434e-09, up_fall=2.7403e-09, upb_fall=2.5324e-09, upb_rise=1.7552e-09, dn_rise=1.0563e-10, dn_fall=7.0679e-10, up_delay_ns=2.7403, dn_delay_ns=0.70679, up_high_v=3, upb_high_v=3, up_low_v=8.7948e-09, upb_low_v=8.7948e-09, dn_high_v=1.08, dn_low_v=1.6852e-07, up_a_high=-4.5501e-11, up_d_high=-3.9398e-11, up_a_low=-4.5502e-11, up_d_low=-3.3187e-10, dn_a_high=0, dn_d_high=-3.5792e-10, dn_a_low=0, dn_d_low=-9.2812e-11, up_static_na=0.37737, dn_static_na=0.35792, pulldown_current=0.00011353, latch_load_current=1.9401e-05, up_margin=5.8518`
- `shifters ff_hot_low: up_rise=1.2433e-09, up_fall=2.4559e-09, upb_fall=2.2878e-09, upb_rise=1.4158e-09, dn_rise=7.2972e-11, dn_fall=6.2594e-10, up_delay_ns=2.4558, dn_delay_ns=0.62594, up_high_v=3, upb_high_v=3, up_low_v=6.2409e-08, upb_low_v=6.2409e-08, dn_high_v=1.08, dn_low_v=1.2519e-06, up_a_high=-1.2907e-10, up_d_high=-3.9651e-10, up_a_low=-1.2907e-10, up_d_low=-7.8685e-10, dn_a_high=0, dn_d_high=-8.7065e-10, dn_a_low=0, dn_d_low=-6.6719e-10, up_static_na=0.91592, dn_static_na=0.87065, pulldown_current=0.0001303, latch_load_current=2.2754e-05, up_margin=5.7265`
- `shifters ff_cold_high: up_rise=7.9271e-10, up_fall=1.5106e-09, upb_fall=1.409e-09, upb_rise=8.9485e-10, dn_rise=-3.3263e-11, dn_fall=5.5041e-10, up_delay_ns=1.5106, dn_delay_ns=0.55041, up_high_v=3.6, upb_high_v=3.6, up_low_v=5.3363e-09, upb_low_v=5.3363e-09, dn_high_v=1.32, dn_low_v=9.7329e-08, up_a_high=-5.5547e-12, up_d_high=-2.9533e-12, up_a_low=-5.5547e-12, up_d_low=-4.6843e-11, dn_a_high=0, dn_d_high=-1.6925e-10, dn_a_low=0, dn_d_low=-6.9201e-11, up_static_na=0.052398, dn_static_na=0.16925, pulldown_current=0.00033256, latch_load_current=4.7073e-05, up_margin=7.0648`
- `shifters sf_cold_high: up_rise=7.6656e-10, up_fall=1.5735e-09, upb_fall=1.4644e-09, upb_rise=8.7666e-10, dn_rise=4.5645e-12, dn_fall=5.7001e-10, up_delay_ns=1.5735, dn_delay_ns=0.57001, up_high_v=3.6, upb_high_v=3.6, up_low_v=1.3069e-09, upb_low_v=1.3069e-09, dn_high_v=1.32, dn_low_v=3.8956e-08, up_a_high=-1.2107e-12, up_d_high=-1.0493e-12, up_a_low=-1.2106e-12, up_d_low=-2.2309e-11, dn_a_high=0, dn_d_high=-6.0129e-11, dn_a_low=0, dn_d_low=-1.1665e-11, up_static_na=0.02352, dn_static_na=0.060129, pulldown_current=0.00023702, latch_load_current=4.4672e-05, up_margin=5.3057`
- `shifters sf_cold_shift: up_rise=1.0844e-09, up_fall=1.9724e-09, upb_fall=1.7863e-09, upb_rise=1.2728e-09, dn_rise=1.6639e-11, dn_fall=7.0838e-10, up_delay_ns=1.9724, dn_delay_ns=0.70838, up_high_v=3.6, upb_high_v=3.6, up_low_v=1.3069e-09, upb_low_v=1.3069e-09, dn_high_v=1.08, dn_low_v=2.7444e-08, up_a_high=-1.2107e-12, up_d_high=-8.7292e-13, up_a_low=-1.2107e-12, up_d_low=-1.0434e-11, dn_a_high=0, dn_d_high=-2.6746e-11, dn_a_low=0, dn_d_low=-4.3751e-12, up_static_na=0.011645, dn_static_na=0.026746, pulldown_current=0.00011337, latch_load_current=4.4672e-05, up_margin=2.5379`

## channel

Log last written at 21:32 UTC.

- `channel ss_hot_low cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=16, code_2=56, code_3=96, code_4=135, code_5=175, code_6=214, code_zero=4, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.66655, ready_edge=5.8282e-06, first_ready_us=3.8282, lsb_fc=85.859, inl_lsb=0.46667 and 2 more`
- `channel fs_hot_low cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=18, code_2=63, code_3=107, code_4=151, code_5=195, code_6=239, code_zero=5, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.60978, ready_edge=5.8682e-06, first_ready_us=3.8682, lsb_fc=77.023, inl_lsb=0.47619 and 2 more`
- `channel ff_hot_low cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=18, code_2=63, code_3=107, code_4=151, code_5=195, code_6=238, code_zero=5, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.6102, ready_edge=5.8682e-06, first_ready_us=3.8682, lsb_fc=77.273, inl_lsb=0.66667 and 2 more`
- `channel ff_cold_high cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=18, code_2=62, code_3=106, code_4=149, code_5=193, code_6=236, code_zero=5, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.6105, ready_edge=5.8682e-06, first_ready_us=3.8682, lsb_fc=77.982, inl_lsb=0.46667 and 2 more`
- `channel sf_cold_high cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=15, code_2=55, code_3=94, code_4=134, code_5=173, code_6=212, code_zero=4, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.66696, ready_edge=5.8085e-06, first_ready_us=3.8085, lsb_fc=86.294, inl_lsb=0.46667 and 2 more`
- `channel sf_cold_shift cd=40p: charge_1=1, charge_2=4.4, charge_3=7.8, charge_4=11.2, charge_5=14.6, charge_6=18, code_1=16, code_2=59, code_3=101, code_4=142, code_5=184, code_6=226, code_zero=4, ready_1=1, ready_2=1, ready_3=1, ready_4=1, ready_5=1, ready_6=1, overflow_1=0, overflow_2=0, overflow_3=0, overflow_4=0, overflow_5=0, overflow_6=0, held_6=0.63968, ready_edge=5.8282e-06, first_ready_us=3.8282, lsb_fc=81.173, inl_lsb=0.61905 and 2 more`

- row conversion_gain_typical, missed on the schematic: 86.2944 fC (at least 74.2, at most 82) at sf_cold_high cd=40p; 6 values from 77.023 to 86.294, 2 outside
- row conversions_every_corner, met on the schematic: 6 (at least 6) at ss_hot_low cd=40p; 6 values from 6 to 6
- row inl, met on the schematic: 0.466667 LSB (at least 0, at most 1.5) at ss_hot_low cd=40p; 6 values from 0.46667 to 0.66667

## inject

Log last written at 21:41 UTC.

- `inject ss_hot_low cd=40p: held_plain=-0.0021781, held_step=0.097559, code_plain=3, code_step=35, z_plain=-0.0022483, z_step=0.097397, z_step_mv=99.645, inject_mv=99.737, inject_error_pct=0.26342, ready_edge=5.5682e-06, first_ready_us=3.5682`
- `inject fs_hot_low cd=40p: held_plain=-0.0017241, held_step=0.099428, code_plain=5, code_step=44, z_plain=-0.0019378, z_step=0.099884, z_step_mv=101.82, inject_mv=101.15, inject_error_pct=1.1523, ready_edge=5.6082e-06, first_ready_us=3.6082`
- `inject ff_hot_low cd=40p: held_plain=-0.0015972, held_step=0.099654, code_plain=5, code_step=44, z_plain=-0.0020839, z_step=0.099702, z_step_mv=101.78, inject_mv=101.25, inject_error_pct=1.251, ready_edge=5.6082e-06, first_ready_us=3.6082`
- `inject ff_cold_high cd=40p: held_plain=-0.0019746, held_step=0.097784, code_plain=5, code_step=43, z_plain=-0.0022948, z_step=0.097981, z_step_mv=100.28, inject_mv=99.758, inject_error_pct=0.24163, ready_edge=5.6082e-06, first_ready_us=3.6082`
- `inject sf_cold_high cd=40p: held_plain=-0.0023601, held_step=0.095903, code_plain=3, code_step=34, z_plain=-0.0026336, z_step=0.094813, z_step_mv=97.446, inject_mv=98.263, inject_error_pct=1.7369, ready_edge=5.5682e-06, first_ready_us=3.5682`
- `inject sf_cold_shift cd=40p: held_plain=-0.0021397, held_step=0.097022, code_plain=4, code_step=38, z_plain=-0.0024823, z_step=0.096713, z_step_mv=99.195, inject_mv=99.162, inject_error_pct=0.83855, ready_edge=5.5882e-06, first_ready_us=3.5882`

- row inject_error, met on the schematic: 0.241632 % (at least 0, at most 3) at ff_cold_high cd=40p; 6 values from 0.24163 to 1.7369
- row inject_fast_edge, met on the schematic: 0.241632 % (at least 0, at most 3) at ff_cold_high cd=40p; 6 values from 0.24163 to 1.7369

## controller_supply

The controller's supply switch (cell ctrlpower) was built after the run above. Its bench was run
alone at every crossing on commit 51258ab, with `signoff sim build/crossings.toml
controller_supply --samples 0 -j 6` after `tools/crossings.py`, on 2026-12-25. Every row holds.

- `controller_supply ss_hot_low: pd_supply_na=0.71166, vddc_sleep_mv=4.4111, pd_fall=1.01e-07, pdc_fall=1.1174e-07, wake_ns=10.739, vddc_at_wake=1.0408, vddc_at_wake_pct=96.368, inrush_ma=1.7846, vddc_min_v=1.0564, supply_drop_mv=23.558`
- `controller_supply fs_hot_low: pd_supply_na=5.4332, vddc_sleep_mv=0.81436, pd_fall=1.01e-07, pdc_fall=1.1089e-07, wake_ns=9.8922, vddc_at_wake=1.0411, vddc_at_wake_pct=96.4, inrush_ma=2.0798, vddc_min_v=1.0544, supply_drop_mv=25.618`
- `controller_supply ff_hot_low: pd_supply_na=13.875, vddc_sleep_mv=0.72044, pd_fall=1.01e-07, pdc_fall=1.0963e-07, wake_ns=8.628, vddc_at_wake=1.0635, vddc_at_wake_pct=98.476, inrush_ma=2.9443, vddc_min_v=1.0517, supply_drop_mv=28.325`
- `controller_supply ff_cold_high: pd_supply_na=1.8461, vddc_sleep_mv=2.2213, pd_fall=1.01e-07, pdc_fall=1.0623e-07, wake_ns=5.2345, vddc_at_wake=1.2869, vddc_at_wake_pct=97.493, inrush_ma=5.9261, vddc_min_v=1.2857, supply_drop_mv=34.312`
- `controller_supply sf_cold_high: pd_supply_na=0.37221, vddc_sleep_mv=11.935, pd_fall=1.01e-07, pdc_fall=1.0644e-07, wake_ns=5.4431, vddc_at_wake=1.2849, vddc_at_wake_pct=97.339, inrush_ma=5.2661, vddc_min_v=1.2895, supply_drop_mv=30.497`
- `controller_supply sf_cold_shift: pd_supply_na=0.13969, vddc_sleep_mv=5.5297, pd_fall=1.01e-07, pdc_fall=1.0917e-07, wake_ns=8.1654, vddc_at_wake=1.0436, vddc_at_wake_pct=96.628, inrush_ma=2.4072, vddc_min_v=1.057, supply_drop_mv=22.984`

- row controller_supply_droop, met on the schematic: 34.3118 mV (at least 0, at most 50) at ff_cold_high; 6 values from 22.984 to 34.312
- row controller_wake_supply, met on the schematic: 98.4758 % (at least 90, at most 100) at ff_hot_low; 6 values from 96.368 to 98.476
- row controller_wake_time, met on the schematic: 5.23451 ns (at least 0, at most 20) at ff_cold_high; 6 values from 5.2345 to 10.739

## Repairs of the built channel

The null amplifier parked in the window, the 153 fF centring unit and the longer null after a
wake (design review V1 and V3) changed the front end and the controller after the run above. The
benches they touch were run again at every crossing, on the content of commit 47f39ce, with
`signoff sim build/crossings.toml BENCH --samples 0` after `tools/crossings.py` on 2026-12-25
(the ac run holds tt, ss_cold and ff_hot as well, and null_wake holds tt and ff_hot). The front
end is the extracted layout in every run. The rows they printed:

- ac: transimpedance_1k met, 89.367 to 91.256 dBohm over the six crossings and three corners at
  both Cd values, lowest at sf_cold_high (88.44 before); ac_operating_point met, Z within 0.050 mV
  of VREF
- loop_ccii: ccii_phase_margin met, 53.3 to 74.4 degrees
- loop_null: null_phase_margin met, 54.4 to 61.6 degrees
- null_wake: null_wake_residual met, 10.7 to 19.7 nA (47 to 49 nA at three crossings before)
- inject (Cd 40 pF): inject_error met, 0.11 to 0.92 %, within the 1.5 % aim at every crossing
  (1.74 % at sf_cold_high before)
- wake: wake_code_error met, 0 LSB at every crossing; wake_ready_time met, 7.77 to 8.31 us


## Converter drawn

The peak detector, the rundown source and the comparator were then drawn, and their short
benches were run again at every crossing with the extracted blocks, with `signoff sim
build/crossings.toml BENCH --samples 0` after `tools/crossings.py` on 2026-12-25: rundown_current
and comparator_delay on commit c0df07b (the comparator decks as in 181e022, which adds the node
shunt), loop_peak and peak_lag on the content of 48e0fed. The rows and figures:

- loop_peak: peakhold_phase_margin met, 51.4 to 60.9 degrees (ss_hot_low 51.4, sf_cold_high
  52.6). The first drawn peak detector, with 20.2 fF on GATE, read 45.1 to 54.7 degrees, 45.1 at
  ss_hot_low (Design failures, Converter layout).
- peak_lag: lag spread 0.06 to 0.55 ns against the 2 ns budget, lag on the 3 mV/ns ramp 7.6 to
  10.9 ns, offset of the empty window 1.0 to 2.3 mV.
- rundown_current: rundown_ratio met, 0.21 to 0.81 %; rundown_compliance met, 0.004 to 0.011 %.
- comparator_delay: 25.4 to 29.6 ns, spread at most 0.01 ns, pedestal 7.9 to 9.8 mV. Without the
  node shunt the run at ff_cold_high fell back to a transient operating point and measured no
  delay (Design failures, Converter layout).
- channel (Cd 40 pF, content of 48e0fed): every crossing converts the six charges, in range and
  rising, with INL at most 0.69 LSB. The LSB reads 74.3 to 82.9 fC (82.9 at sf_cold_high and 82.2
  at ss_hot_low, outside the specification's band, which binds at tt only). The empty window
  reads 4 to 6, and 18 pC reads 221 to 248 (248 at fs_hot_low).
- inject (Cd 40 pF, content of 48e0fed): inject_error met, 0.06 to 1.31 %, within the 1.5 % aim
  at every crossing.
