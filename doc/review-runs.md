# Review runs

Runs that show the design review's findings, outside CI, on the netlists that signoff/vetref.toml simulates (the drawn core extracted where it has a layout, the rest schematic). Made by `make review-runs` (scripts/review_runs.py). Each table lists every figure that the bench printed.

## dr4_sweep

DR-4: the core loop opened at V2 / V2G with the start-up unpowered.

`signoff sim sweeps/runs.toml dr4_sweep --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/dr4_sweep`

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

Read again from the run's saved output, whose exit code was not recorded.

### ff_hot

| figure | value |
|---|---|
| leak_v1_pa | 2.4043 |
| leak_v2g_pa | 15.49 |
| leak_v2_pa | 3.2366 |
| leak_v8_pa | 37.955 |
| leak_vout_pa | 91.925 |
| leak_vc_pa | 7.6271 |
| leak_worst_pa | 37.955 |
| dvout_uv | 92.844 |
| bipolar_on | 1 |
| off_devices | 13 |

- row dr5_leakage: met on the schematic, 37.9548 pA (at most 50) at ff_hot; 3 values from 2.9355 to 37.955
- row dr5_dvout: met on the schematic, 130.067 uV (at most 200) at ff_hot_rhigh; 3 values from 5.3748 to 130.07

### ff_hot_rhigh

| figure | value |
|---|---|
| leak_v1_pa | 2.3863 |
| leak_v2g_pa | 15.472 |
| leak_v2_pa | 3.2557 |
| leak_v8_pa | 37.933 |
| leak_vout_pa | 91.921 |
| leak_vc_pa | 7.6271 |
| leak_worst_pa | 37.933 |
| dvout_uv | 130.07 |
| bipolar_on | 1 |
| off_devices | 13 |

- row dr5_leakage: met on the schematic, 37.9548 pA (at most 50) at ff_hot; 3 values from 2.9355 to 37.955
- row dr5_dvout: met on the schematic, 130.067 uV (at most 200) at ff_hot_rhigh; 3 values from 5.3748 to 130.07

### ff_cold_hv

| figure | value |
|---|---|
| leak_v1_pa | 0.95617 |
| leak_v2g_pa | 2.9355 |
| leak_v2_pa | 1.0301 |
| leak_v8_pa | 2.2489 |
| leak_vout_pa | 3.4453 |
| leak_vc_pa | 0.50818 |
| leak_worst_pa | 2.9355 |
| dvout_uv | 5.3748 |
| bipolar_on | 1 |
| off_devices | 13 |

- row dr5_leakage: met on the schematic, 37.9548 pA (at most 50) at ff_hot; 3 values from 2.9355 to 37.955
- row dr5_dvout: met on the schematic, 130.067 uV (at most 200) at ff_hot_rhigh; 3 values from 5.3748 to 130.07

## tp_leak

Test multiplexer: leakage onto TP with the pin released.

`signoff sim sweeps/runs.toml tp_leak --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/tp_leak`

Read again from the run's saved output, whose exit code was not recorded.

### tt

| figure | value |
|---|---|
| v5_vx | 1.4004 |
| vr1_mv | 54.425 |
| bipolar_on | 1 |
| vout_op | 0.60076 |
| vout_high | 0.60076 |
| vout_ok | 1 |
| leak_low_pa | 5.3378 |
| leak_high_pa | 4.6143 |
| tp_leak_pa | 5.3378 |

- row tp_leakage: met on the schematic, 216.399 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.4

### ss_cold

| figure | value |
|---|---|
| v5_vx | 1.4148 |
| vr1_mv | 49.518 |
| bipolar_on | 1 |
| vout_op | 0.59938 |
| vout_high | 0.59938 |
| vout_ok | 1 |
| leak_low_pa | 3.6172 |
| leak_high_pa | 3.26 |
| tp_leak_pa | 3.6172 |

- row tp_leakage: met on the schematic, 216.399 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.4

### ff_hot

| figure | value |
|---|---|
| v5_vx | 1.3504 |
| vr1_mv | 67.756 |
| bipolar_on | 1 |
| vout_op | 0.60024 |
| vout_high | 0.60024 |
| vout_ok | 1 |
| leak_low_pa | 70.49 |
| leak_high_pa | 216.4 |
| tp_leak_pa | 216.4 |

- row tp_leakage: met on the schematic, 216.399 pA (at most 1000) at ff_hot; 3 values from 3.6172 to 216.4

## mode

DR-7: the tester's wait after a code step.

`signoff sim sweeps/runs.toml mode --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/mode --at cload=10p,100p`

Read again from the run's saved output, whose exit code was not recorded.

### tt

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.5696..0.6298 | 0.5696..0.6298 |
| vout_final | 0.56961 | 0.56961 |
| tp_before | 0.68069..0.68069 | 0.68069..0.68069 |
| tp_peak | 0.6298 | 0.6298 |
| tp_final_down | 0.5696 | 0.5696 |
| wait_down_us | 263.1 | 263.22 |
| vout_wait_down_us | 263.08 | 263.2 |
| wait_up_us | 25.847 | 28.03 |
| tp_overshoot_mv | 0.0004 | 0.0005 |
| wait_us | 263.1 | 263.22 |


### ss_cold

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.56833..0.62816 | 0.56833..0.62816 |
| vout_final | 0.56834 | 0.56834 |
| tp_before | 0.73003..0.73003 | 0.73003..0.73003 |
| tp_peak | 0.62835 | 0.62835 |
| tp_final_down | 0.56833 | 0.56833 |
| wait_down_us | 305.93 | 304.16 |
| vout_wait_down_us | 305.87 | 304.12 |
| wait_up_us | 30.072 | 31.693 |
| tp_overshoot_mv | 0.1954 | 0.1939 |
| wait_us | 305.93 | 304.16 |


### ff_hot

| figure | cload=100p | cload=10p |
|---|---|---|
| tp_final | 0.56919..0.6292 | 0.56919..0.6292 |
| vout_final | 0.56919 | 0.56919 |
| tp_before | 0.54346..0.54346 | 0.54346..0.54346 |
| tp_peak | 0.6292 | 0.6292 |
| tp_final_down | 0.56919 | 0.56919 |
| wait_down_us | 223.46 | 223.61 |
| vout_wait_down_us | 223.44 | 223.61 |
| wait_up_us | 19.743 | 22.645 |
| tp_overshoot_mv | 0 | 0 |
| wait_us | 223.46 | 223.61 |


## brownout

B-10: supply dips to 0.9 V and 0.3 V and a 1 ms supply ramp, 100 pF.

`signoff sim sweeps/runs.toml brownout --corner tt,ss_cold,ff_hot -j 2 --out /work/main/build/review_runs/brownout`

### tt

| figure | value |
|---|---|
| vf_a | 0.60075..0.60075 |
| vmax_a | 0.60075 |
| v5_a | 0.68053 |
| vx_a | 0.48595 |
| vf_b | 0.60075..0.60075 |
| vmax_b | 0.60215 |
| v5_b | 0.68053 |
| vx_b | 0.48595 |
| vf_c | 0.60071 |
| vmax_c | 0.60223 |
| v5_c | 0.68053 |
| vx_c | 0.48595 |
| ratio_a | 1.4004 |
| ratio_b | 1.4004 |
| ratio_c | 1.4004 |
| final_ok | 1 |
| dip_settle_us | 22.386 |
| dip_peak_pct | 0 |
| deep_settle_us | 15.125 |
| deep_peak_pct | 0.23249 |
| ramp_settle_us | 0 |
| ramp_peak_pct | 0.25428 |
| brownout_settle_us | 22.386 |
| brownout_peak_pct | 0.25428 |

- row b10_brownout_settle: missed on the schematic, 84.975 us (at most 40) at ss_cold; 3 values from 17.363 to 84.975, 1 outside
- row b10_brownout_peak: met on the schematic, 0.4845288 % (at most 1) at ff_hot; 3 values from 0.25428 to 0.48453

### ss_cold

| figure | value |
|---|---|
| vf_a | 0.59945..0.59945 |
| vmax_a | 0.5999 |
| v5_a | 0.72985 |
| vx_a | 0.51586 |
| vf_b | 0.59947..0.59947 |
| vmax_b | 0.60168 |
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
| dip_settle_us | 40.437 |
| dip_peak_pct | 0.075636 |
| deep_settle_us | 28.034 |
| deep_peak_pct | 0.36757 |
| ramp_settle_us | 84.975 |
| ramp_peak_pct | 0 |
| brownout_settle_us | 84.975 |
| brownout_peak_pct | 0.36757 |

- row b10_brownout_settle: missed on the schematic, 84.975 us (at most 40) at ss_cold; 3 values from 17.363 to 84.975, 1 outside
- row b10_brownout_peak: met on the schematic, 0.4845288 % (at most 1) at ff_hot; 3 values from 0.25428 to 0.48453

### ff_hot

| figure | value |
|---|---|
| vf_a | 0.60022 |
| vmax_a | 0.6004 |
| v5_a | 0.54337 |
| vx_a | 0.40238 |
| vf_b | 0.60022..0.60022 |
| vmax_b | 0.60038 |
| v5_b | 0.54337 |
| vx_b | 0.40238 |
| vf_c | 0.60025 |
| vmax_c | 0.60316 |
| v5_c | 0.54337 |
| vx_c | 0.40238 |
| ratio_a | 1.3504 |
| ratio_b | 1.3504 |
| ratio_c | 1.3504 |
| final_ok | 1 |
| dip_settle_us | 17.363 |
| dip_peak_pct | 0.029773 |
| deep_settle_us | 16.34 |
| deep_peak_pct | 0.02609 |
| ramp_settle_us | 0 |
| ramp_peak_pct | 0.48453 |
| brownout_settle_us | 17.363 |
| brownout_peak_pct | 0.48453 |

- row b10_brownout_settle: missed on the schematic, 84.975 us (at most 40) at ss_cold; 3 values from 17.363 to 84.975, 1 outside
- row b10_brownout_peak: met on the schematic, 0.4845288 % (at most 1) at ff_hot; 3 values from 0.25428 to 0.48453

