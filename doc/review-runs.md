# Review runs

Runs that show the design review's findings, outside CI, on the netlists that signoff/vetref.toml simulates (the drawn core extracted where it has a layout, the rest schematic). Made by `make review-runs` (scripts/review_runs.py). Each table lists every figure that the bench printed.

## dr4_sweep

DR-4: the core loop opened at V2 / V2G with the start-up unpowered.

`signoff sim sweeps/runs.toml dr4_sweep --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/dr4_sweep`

Output saved 2026-12-25 12:53 UTC.

### tt

| figure | value |
|---|---|
| false_points | 0 |
| neutral_points | 24 |
| weakest_drive_mv | 6.1463 |
| neutral_idd_min_ua | 0.33549 |
| neutral_idd_max_ua | 3.4751 |
| changes | 1 |
| first_up | 0.905 |


### ss_cold

| figure | value |
|---|---|
| false_points | 0 |
| neutral_points | 23 |
| weakest_drive_mv | 2.7341 |
| neutral_idd_min_ua | 0.32941 |
| neutral_idd_max_ua | 3.1416 |
| changes | 1 |
| first_up | 0.965 |


### ff_hot

| figure | value |
|---|---|
| false_points | 0 |
| neutral_points | 23 |
| weakest_drive_mv | 15.862 |
| neutral_idd_min_ua | 0.33363 |
| neutral_idd_max_ua | 2.9104 |
| changes | 1 |
| first_up | 0.755 |


## startup

DR-4: start-up over 30 mismatch samples.

`signoff sim sweeps/runs.toml startup --corner tt -j 2 --out /work/main/build/review_runs/startup --samples 30`

Output saved 2026-12-25 12:51 UTC.

Read again from the run's saved output, whose exit code was not recorded.

### tt

| figure | cload=100p | cload=10p |
|---|---|---|
| vout_final | 0.6007..0.6007 | 0.60069..0.60069 |
| vout_max | 0.60143 | 0.60069 |
| isu | 2.8463e-08 | 2.8463e-08 |
| v5_end | 0.68053 | 0.68053 |
| vx_end | 0.48595 | 0.48595 |
| v6_end | 0.68053 | 0.68053 |
| ve1_end | 0.6261 | 0.6261 |
| vy_end | 0.48595 | 0.48595 |
| rdy_final | 1.8 | 1.8 |
| irep_nom | 7.3959e-08 | 7.3959e-08 |
| vsg_nom | 0.90015..0.90015 | 0.90015..0.90015 |
| vout_final_pd | 0.60072..0.60072 | 0.60072..0.60072 |
| vout_max_pd | 0.60203 | 0.60097 |
| v5_pd | 0.68053 | 0.68053 |
| vx_pd | 0.48595 | 0.48595 |
| v6_pd | 0.68053 | 0.68053 |
| ve1_pd | 0.6261 | 0.6261 |
| v5_held | 0.40006 | 0.40006 |
| vx_held | 0.27028 | 0.27028 |
| rdy_held | 5.0545e-09 | 5.0545e-09 |
| irep_held | 2.3741e-08 | 2.3741e-08 |
| vsg_hold | 0.83703 | 0.83703 |
| vout_final_ic | 0.6007 | 0.6007 |
| vout_max_ic | 0.6007 | 0.6007 |
| v5_ic | 0.68053 | 0.68053 |
| vx_ic | 0.48595 | 0.48595 |
| v6_ic | 0.68053 | 0.68053 |
| ve1_ic | 0.6261 | 0.6261 |
| v5_vx | 1.4004 | 1.4004 |
| vr1_mv | 54.425 | 54.425 |

- row startup_time: met on the schematic, 30.3049 us (at most 50) at tt cload=10p; 2 values from 26.785 to 30.305
- row startup_current: met on the schematic, 28.4628 nA (at most 50) at tt cload=10p; 2 values from 28.463 to 28.463
- row startup_margin: met on the schematic, 30.3049 us (at most 40) at tt cload=10p; 2 values from 26.785 to 30.305
- row startup_peak: met on the schematic, 0.2191218 % (at most 1) at tt cload=100p; 2 values from 0.042682 to 0.21912
- row startup_time_samples: met on the schematic, 35.0866 us (at most 50) at tt cload=10p sample 24; 60 values from 23.849 to 35.087

## leakage

DR-5: off devices on V1, V2G, V2 and V8, and on VOUT and VC beside them.

`signoff sim sweeps/runs.toml leakage --corner ff_hot,ff_hot_rhigh,ff_cold_hv -j 2 --out /work/main/build/review_runs/leakage`

Output saved 2026-12-25 16:32 UTC.

### ff_hot

| figure | value |
|---|---|
| leak_v1_pa | 2.4043 |
| leak_v2g_pa | 19.497 |
| leak_v2_pa | 3.2366 |
| leak_v8_pa | 37.955 |
| leak_vout_pa | 91.926 |
| leak_vc_pa | 7.6272 |
| leak_worst_pa | 37.955 |
| dvout_uv | 112.42 |
| bipolar_on | 1 |
| off_devices | 15 |

- row dr5_leakage: met on the schematic, 37.9549 pA (at most 50) at ff_hot; 3 values from 4.9155 to 37.955
- row dr5_dvout: met on the schematic, 159.011 uV (at most 200) at ff_hot_rhigh; 3 values from 8.4046 to 159.01

### ff_hot_rhigh

| figure | value |
|---|---|
| leak_v1_pa | 2.3863 |
| leak_v2g_pa | 19.479 |
| leak_v2_pa | 3.2557 |
| leak_v8_pa | 37.933 |
| leak_vout_pa | 91.923 |
| leak_vc_pa | 7.6272 |
| leak_worst_pa | 37.933 |
| dvout_uv | 159.01 |
| bipolar_on | 1 |
| off_devices | 15 |

- row dr5_leakage: met on the schematic, 37.9549 pA (at most 50) at ff_hot; 3 values from 4.9155 to 37.955
- row dr5_dvout: met on the schematic, 159.011 uV (at most 200) at ff_hot_rhigh; 3 values from 8.4046 to 159.01

### ff_cold_hv

| figure | value |
|---|---|
| leak_v1_pa | 0.95617 |
| leak_v2g_pa | 4.9155 |
| leak_v2_pa | 1.0301 |
| leak_v8_pa | 2.249 |
| leak_vout_pa | 3.4453 |
| leak_vc_pa | 0.50818 |
| leak_worst_pa | 4.9155 |
| dvout_uv | 8.4046 |
| bipolar_on | 1 |
| off_devices | 15 |

- row dr5_leakage: met on the schematic, 37.9549 pA (at most 50) at ff_hot; 3 values from 4.9155 to 37.955
- row dr5_dvout: met on the schematic, 159.011 uV (at most 200) at ff_hot_rhigh; 3 values from 8.4046 to 159.01

## tp_leak

Test multiplexer: leakage onto TP with the pin released.

`signoff sim sweeps/runs.toml tp_leak --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/tp_leak`

Output saved 2026-12-25 16:31 UTC.

### tt

| figure | value |
|---|---|
| v5_vx | 1.4004 |
| vr1_mv | 54.425 |
| bipolar_on | 1 |
| vout_op | 0.60075 |
| vout_high | 0.60075 |
| vout_ok | 1 |
| leak_low_pa | 5.3378 |
| leak_high_pa | 4.6142 |
| tp_leak_pa | 5.3378 |

- row tp_leakage: met on the schematic, 216.4058 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.41

### ss_cold

| figure | value |
|---|---|
| v5_vx | 1.4148 |
| vr1_mv | 49.518 |
| bipolar_on | 1 |
| vout_op | 0.59936 |
| vout_high | 0.59936 |
| vout_ok | 1 |
| leak_low_pa | 3.6172 |
| leak_high_pa | 3.26 |
| tp_leak_pa | 3.6172 |

- row tp_leakage: met on the schematic, 216.4058 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.41

### ff_hot

| figure | value |
|---|---|
| v5_vx | 1.3504 |
| vr1_mv | 67.757 |
| bipolar_on | 1 |
| vout_op | 0.60025 |
| vout_high | 0.60025 |
| vout_ok | 1 |
| leak_low_pa | 70.491 |
| leak_high_pa | 216.41 |
| tp_leak_pa | 216.41 |

- row tp_leakage: met on the schematic, 216.4058 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.41

## mode

DR-7: the tester's wait after a code step.

`signoff sim sweeps/runs.toml mode --corner tt,ss_cold,ff_hot -j 6 --out /work/main/build/review_runs/mode --at cload=10p,100p`

Output saved 2026-12-25 17:09 UTC.

### tt

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.56878..0.63057 | 0.56878..0.63057 |
| vout_final | 0.56878..0.56878 | 0.56878..0.56878 |
| tp_before | 0.68045..0.68046 | 0.68045..0.68045 |
| tp_peak | 0.63057 | 0.63057 |
| tp_final_down | 0.56878 | 0.56878 |
| state_ok | 1 | 1 |
| wait_down_us | 22.322 | 24.803 |
| vout_wait_down_us | 22.302 | 24.763 |
| wait_up_us | 25.768 | 27.891 |
| tp_overshoot_mv | 0.0006 | 0.0007 |
| wait_us | 25.768 | 27.891 |


### ss_cold

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.5675..0.62891 | 0.5675..0.62891 |
| vout_final | 0.56751..0.56751 | 0.56751..0.56751 |
| tp_before | 0.72954..0.72954 | 0.72953..0.72953 |
| tp_peak | 0.62891 | 0.62893 |
| tp_final_down | 0.5675 | 0.5675 |
| state_ok | 1 | 1 |
| wait_down_us | 30.651 | 33.179 |
| vout_wait_down_us | 30.611 | 33.119 |
| wait_up_us | 33.672 | 35.413 |
| tp_overshoot_mv | 0.008 | 0.0181 |
| wait_us | 33.672 | 35.413 |


### ff_hot

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.56838..0.62999 | 0.56838..0.62999 |
| vout_final | 0.56838..0.56838 | 0.56838..0.56838 |
| tp_before | 0.54354..0.54354 | 0.54354..0.54354 |
| tp_peak | 0.62999 | 0.62999 |
| tp_final_down | 0.56838 | 0.56838 |
| state_ok | 1 | 1 |
| wait_down_us | 15.021 | 18.127 |
| vout_wait_down_us | 15.001 | 18.107 |
| wait_up_us | 19.362 | 22.265 |
| tp_overshoot_mv | 0 | 0 |
| wait_us | 19.362 | 22.265 |


## brownout

B-10: supply dips to 0.9 V and 0.3 V and a 1 ms supply ramp, 100 pF.

`signoff sim sweeps/runs.toml brownout --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/brownout`

Output saved 2026-12-25 16:41 UTC.

### tt

| figure | value |
|---|---|
| vf_a | 0.60076 |
| vmax_a | 0.60103 |
| v5_a | 0.68053 |
| vx_a | 0.48595 |
| vf_b | 0.60075..0.60075 |
| vmax_b | 0.60354 |
| v5_b | 0.68053 |
| vx_b | 0.48595 |
| vf_c | 0.60071 |
| vmax_c | 0.60376 |
| v5_c | 0.68053 |
| vx_c | 0.48595 |
| ratio_a | 1.4004 |
| ratio_b | 1.4004 |
| ratio_c | 1.4004 |
| final_ok | 1 |
| dip_settle_us | 21.432 |
| dip_peak_pct | 0.04536 |
| deep_settle_us | 14.469 |
| deep_peak_pct | 0.46452 |
| ramp_settle_us | 0 |
| ramp_peak_pct | 0.50823 |
| brownout_settle_us | 21.432 |
| brownout_peak_pct | 0.50823 |

- row b10_brownout_settle: missed on the schematic, 59.675 us (at most 40) at ss_cold; 3 values from 16.642 to 59.675, 1 outside
- row b10_brownout_peak: met on the schematic, 0.657999 % (at most 1) at ff_hot; 3 values from 0.070267 to 0.658

### ss_cold

| figure | value |
|---|---|
| vf_a | 0.59942..0.59942 |
| vmax_a | 0.59985 |
| v5_a | 0.72985 |
| vx_a | 0.51586 |
| vf_b | 0.59939..0.59939 |
| vmax_b | 0.59981 |
| v5_b | 0.72985 |
| vx_b | 0.51586 |
| vf_c | 0.59916 |
| vmax_c | 0.59916 |
| v5_c | 0.72985 |
| vx_c | 0.51586 |
| ratio_a | 1.4148 |
| ratio_b | 1.4148 |
| ratio_c | 1.4148 |
| final_ok | 1 |
| dip_settle_us | 39.712 |
| dip_peak_pct | 0.070267 |
| deep_settle_us | 26.816 |
| deep_peak_pct | 0.068669 |
| ramp_settle_us | 59.675 |
| ramp_peak_pct | 0 |
| brownout_settle_us | 59.675 |
| brownout_peak_pct | 0.070267 |

- row b10_brownout_settle: missed on the schematic, 59.675 us (at most 40) at ss_cold; 3 values from 16.642 to 59.675, 1 outside
- row b10_brownout_peak: met on the schematic, 0.657999 % (at most 1) at ff_hot; 3 values from 0.070267 to 0.658

### ff_hot

| figure | value |
|---|---|
| vf_a | 0.60024..0.60024 |
| vmax_a | 0.60051 |
| v5_a | 0.54337 |
| vx_a | 0.40238 |
| vf_b | 0.60024..0.60024 |
| vmax_b | 0.60039 |
| v5_b | 0.54337 |
| vx_b | 0.40238 |
| vf_c | 0.60027 |
| vmax_c | 0.60422 |
| v5_c | 0.54337 |
| vx_c | 0.40238 |
| ratio_a | 1.3504 |
| ratio_b | 1.3504 |
| ratio_c | 1.3504 |
| final_ok | 1 |
| dip_settle_us | 16.642 |
| dip_peak_pct | 0.045182 |
| deep_settle_us | 14.845 |
| deep_peak_pct | 0.024207 |
| ramp_settle_us | 0 |
| ramp_peak_pct | 0.658 |
| brownout_settle_us | 16.642 |
| brownout_peak_pct | 0.658 |

- row b10_brownout_settle: missed on the schematic, 59.675 us (at most 40) at ss_cold; 3 values from 16.642 to 59.675, 1 outside
- row b10_brownout_peak: met on the schematic, 0.657999 % (at most 1) at ff_hot; 3 values from 0.070267 to 0.658

## func

B-11: TP with TSEL = 10 against V5 over 30 mismatch samples at ss_cold.

`signoff sim sweeps/runs.toml func --corner ss_cold -j 2 --out /work/main/build/review_runs/func --samples 30`

Output saved 2026-12-25 16:50 UTC.

### ss_cold

| figure | value |
|---|---|
| vout_ramp | 0.5998 |
| v5_ramp | 0.72983 |
| vx_ramp | 0.51581 |
| v5_vx | 1.4148 |
| vr1_mv | 49.518 |
| bipolar_on | 1 |
| vout_err_mv | 0.639 |
| vout_mid_mv | -0.639 |
| vout_ramp_err_mv | 0.199 |
| slope_mv | 1.981 |
| slope_low_mv | 1.9907 |
| slope_high_mv | 1.9707 |
| code0_mv | -31.851 |
| code31_mv | 29.56 |
| tp_vbe_err_mv | 0.318 |
| vout_tvbe | 0.59936 |
| v2f_drop_uv | 3.2754 |
| tvbe_op_ok | 1 |

- row function_typ: met on the schematic, 0.639 mV (at most 5) at ss_cold
- row function: met on the schematic, 0.639 mV (at most 28) at ss_cold
- row tp_vbe_error: met on the schematic, 0.318 mV (at most 1) at ss_cold
- row tp_vbe_error_samples: not measured, 11 of 30 runs gave no value: at ss_cold sample 3, ngspice: Error: 1.01149e+160, 2 out of range for ^, Error: 5.33973e+172, 2 out of range for ^; see build/review_runs/func/spec/func/ss_cold_sample_3/run.log

