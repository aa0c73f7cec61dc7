# Crossings

Each block's shortest bench once at the crossings of the specification's ranges, on the netlists that signoff/vetref.toml simulates (the drawn core extracted where it has a layout, the rest schematic). Made by `make crossings` (scripts/crossings.py: `signoff sim sweeps/runs.toml BENCH --corner CROSSING --samples 0` for each bench and crossing). Rows are those of signoff/vetref.toml, judged by signoff at the crossing; mismatch rows are left out (--samples 0).

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | 0 | high |
| ff_hot_lv | ff | 1.62 | 100 | low |
| ff_cold_hv | ff | 1.98 | 0 | low |
| ss_cold_rlow | ss | 1.62 | 0 | low |
| ff_hot_rhigh | ff | 1.98 | 100 | high |
| sf_cold_lv | sf | 1.62 | 0 | nominal |
| fs_cold_lv | fs | 1.62 | 0 | nominal |
| sf_hot_hv | sf | 1.98 | 100 | nominal |
| fs_hot_hv | fs | 1.98 | 100 | nominal |

## Misses

- startup at ss_cold_hv: startup_margin: missed on the schematic, 41.4948 us (at most 40) at ss_cold_hv cload=10p; 2 values from 38.795 to 41.495, 1 outside
- startup at ff_hot_lv: startup_peak: missed on the schematic, 2.08958 % (at most 1) at ff_hot_lv cload=100p; 2 values from 0.74341 to 2.0896, 1 outside
- func at ff_cold_hv: tp_vbe_error: not measured, tp_vbe_err_mv is 0.019 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["tp_vbe_err_mv"]
- startup at ff_cold_hv: startup_peak: missed on the schematic, 11.54771 % (at most 1) at ff_cold_hv cload=100p; 2 values from 7.6966 to 11.548, 2 outside
- startup at ss_cold_rlow: startup_peak: missed on the schematic, 9.489419 % (at most 1) at ss_cold_rlow cload=100p; 2 values from 6.7006 to 9.4894, 2 outside
- step at ss_cold_rlow: supply_step: missed on the schematic, 12.2122 mV (at most 10) at ss_cold_rlow cload=100p; 2 values from 11.861 to 12.212, 2 outside
- startup at ff_hot_rhigh: startup_margin: missed on the schematic, 43.7548 us (at most 40) at ff_hot_rhigh cload=10p; 2 values from 40.535 to 43.755, 2 outside
- func at sf_cold_lv: run failed: no figures printed (exit 1)
- func at sf_cold_lv: function_typ: not measured, 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log
- func at sf_cold_lv: function: not measured, 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log
- func at sf_cold_lv: tp_vbe_error: not measured, 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log
- startup at sf_cold_lv: startup_margin: missed on the schematic, 42.7348 us (at most 40) at sf_cold_lv cload=100p; 2 values from 42.155 to 42.735, 2 outside
- startup at sf_cold_lv: startup_peak: missed on the schematic, 9.752852 % (at most 1) at sf_cold_lv cload=100p; 2 values from 7.0197 to 9.7529, 2 outside
- step at sf_cold_lv: supply_step: missed on the schematic, 13.9917 mV (at most 10) at sf_cold_lv cload=100p; 2 values from 13.642 to 13.992, 2 outside
- psrr at sf_cold_lv: psrr_100hz: missed on the schematic, 39.53973 dB (at least 40) at sf_cold_lv cload=100p; 2 values from 39.54 to 39.54, 2 outside
- func at fs_cold_lv: run failed: no figures printed (exit 1)
- func at fs_cold_lv: function_typ: not measured, 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log
- func at fs_cold_lv: function: not measured, 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log
- func at fs_cold_lv: tp_vbe_error: not measured, 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log
- startup at fs_cold_lv: startup_peak: missed on the schematic, 4.57592 % (at most 1) at fs_cold_lv cload=100p; 2 values from 2.2279 to 4.5759, 2 outside
- pm_test at fs_cold_lv: buffer_pm_test_mode: not measured, 2 of 2 runs gave no value: at fs_cold_lv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, tp_err_mv, test_mode_on, dc_gain_db, state_ok and 1 more); see build/crossings/pm_test.fs_cold_lv/spec/pm_test/fs_cold_lv_cload_10p/run.log

## Rows

| bench | crossing | row | status | figure |
|---|---|---|---|---|
| func | ss_cold_hv | function_typ | met on the schematic | 0.003 mV (at most 5) at ss_cold_hv |
| func | ss_cold_hv | function | met on the schematic | 0.003 mV (at most 28) at ss_cold_hv |
| func | ss_cold_hv | tp_vbe_error | met on the schematic | 0.08 mV (at most 1) at ss_cold_hv |
| startup | ss_cold_hv | startup_time | met on the schematic | 41.4948 us (at most 50) at ss_cold_hv cload=10p; 2 values from 38.795 to 41.495 |
| startup | ss_cold_hv | startup_current | met on the schematic | 25.8511 nA (at most 50) at ss_cold_hv cload=10p; 2 values from 25.851 to 25.851 |
| startup | ss_cold_hv | startup_margin | missed on the schematic | 41.4948 us (at most 40) at ss_cold_hv cload=10p; 2 values from 38.795 to 41.495, 1 outside |
| startup | ss_cold_hv | startup_peak | met on the schematic | 0.03083185 % (at most 1) at ss_cold_hv cload=100p; 2 values from 0.029032 to 0.030832 |
| step | ss_cold_hv | supply_step | met on the schematic | 5.8965 mV (at most 10) at ss_cold_hv cload=10p; 2 values from 5.8398 to 5.8965 |
| step | ss_cold_hv | supply_step_in_range | met on the schematic | 5.8965 mV (at most 10) at ss_cold_hv cload=10p vdd=1.98; 4 values from 5.6427 to 5.8965 |
| psrr | ss_cold_hv | psrr_100hz | met on the schematic | 56.84024 dB (at least 40) at ss_cold_hv cload=100p; 2 values from 56.84 to 56.84 |
| psrr | ss_cold_hv | psrr_band | met on the schematic | 26.98074 dB (at least 20) at ss_cold_hv cload=100p; 2 values from 26.981 to 27.057 |
| pm | ss_cold_hv | buffer_pm | met on the schematic | 83.66211 deg (at least 45) at ss_cold_hv cload=100p; 3 values from 83.662 to 87.015 |
| pm_test | ss_cold_hv | buffer_pm_test_mode | met on the schematic | 82.5617 deg (at least 45) at ss_cold_hv cload=100p; 2 values from 82.562 to 85.893 |
| core_loop | ss_cold_hv | core_pm | met on the schematic | 65.3464 deg (at least 45) at ss_cold_hv |
| core_loop | ss_cold_hv | split_top_match | met on the schematic | 0.00340633 uV (at most 10) at ss_cold_hv |
| idd | ss_cold_hv | supply_current | met on the schematic | 8.433117 uA (at most 14) at ss_cold_hv |
| tc | ss_cold_hv | tc_untrimmed | met on the schematic | 19.73676 ppm/C (at most 60) at ss_cold_hv |
| tc | ss_cold_hv | tc_stretch | met on the schematic | 19.73676 ppm/C (at most 30) at ss_cold_hv |
| trim | ss_cold_hv | trim_code | met on the schematic | 0 LSB (at most 1) at ss_cold_hv |
| func | ff_hot_lv | function_typ | met on the schematic | 0.086 mV (at most 5) at ff_hot_lv |
| func | ff_hot_lv | function | met on the schematic | 0.086 mV (at most 28) at ff_hot_lv |
| func | ff_hot_lv | tp_vbe_error | met on the schematic | 0.054 mV (at most 1) at ff_hot_lv |
| startup | ff_hot_lv | startup_time | met on the schematic | 31.4312 us (at most 50) at ff_hot_lv cload=100p; 2 values from 24.531 to 31.431 |
| startup | ff_hot_lv | startup_current | met on the schematic | 31.4174 nA (at most 50) at ff_hot_lv cload=10p; 2 values from 31.417 to 31.417 |
| startup | ff_hot_lv | startup_margin | met on the schematic | 31.4312 us (at most 40) at ff_hot_lv cload=100p; 2 values from 24.531 to 31.431 |
| startup | ff_hot_lv | startup_peak | missed on the schematic | 2.08958 % (at most 1) at ff_hot_lv cload=100p; 2 values from 0.74341 to 2.0896, 1 outside |
| step | ff_hot_lv | supply_step | met on the schematic | 8.8177 mV (at most 10) at ff_hot_lv cload=100p; 2 values from 8.6142 to 8.8177 |
| step | ff_hot_lv | supply_step_in_range | met on the schematic | 8.8605 mV (at most 10) at ff_hot_lv cload=100p vdd=1.98; 4 values from 8.6287 to 8.8605 |
| psrr | ff_hot_lv | psrr_100hz | met on the schematic | 54.28065 dB (at least 40) at ff_hot_lv cload=100p; 2 values from 54.281 to 54.281 |
| psrr | ff_hot_lv | psrr_band | met on the schematic | 25.86901 dB (at least 20) at ff_hot_lv cload=100p; 2 values from 25.869 to 26.004 |
| pm | ff_hot_lv | buffer_pm | met on the schematic | 79.1377 deg (at least 45) at ff_hot_lv cload=100p; 3 values from 79.138 to 85.297 |
| pm_test | ff_hot_lv | buffer_pm_test_mode | met on the schematic | 77.1805 deg (at least 45) at ff_hot_lv cload=100p; 2 values from 77.18 to 83.218 |
| core_loop | ff_hot_lv | core_pm | met on the schematic | 69.1141 deg (at least 45) at ff_hot_lv |
| core_loop | ff_hot_lv | split_top_match | met on the schematic | 0.000418298 uV (at most 10) at ff_hot_lv |
| idd | ff_hot_lv | supply_current | met on the schematic | 11.59036 uA (at most 14) at ff_hot_lv |
| tc | ff_hot_lv | tc_untrimmed | met on the schematic | 15.28298 ppm/C (at most 60) at ff_hot_lv |
| tc | ff_hot_lv | tc_stretch | met on the schematic | 15.28298 ppm/C (at most 30) at ff_hot_lv |
| trim | ff_hot_lv | trim_code | met on the schematic | 0 LSB (at most 1) at ff_hot_lv |
| func | ff_cold_hv | function_typ | met on the schematic | 1.052 mV (at most 5) at ff_cold_hv |
| func | ff_cold_hv | function | met on the schematic | 1.052 mV (at most 28) at ff_cold_hv |
| func | ff_cold_hv | tp_vbe_error | not measured | tp_vbe_err_mv is 0.019 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["tp_vbe_err_mv"] |
| startup | ff_cold_hv | startup_time | met on the schematic | 29.0154 us (at most 50) at ff_cold_hv cload=100p; 2 values from 28.895 to 29.015 |
| startup | ff_cold_hv | startup_current | met on the schematic | 35.8536 nA (at most 50) at ff_cold_hv cload=10p; 2 values from 35.854 to 35.854 |
| startup | ff_cold_hv | startup_margin | met on the schematic | 29.0154 us (at most 40) at ff_cold_hv cload=100p; 2 values from 28.895 to 29.015 |
| startup | ff_cold_hv | startup_peak | missed on the schematic | 11.54771 % (at most 1) at ff_cold_hv cload=100p; 2 values from 7.6966 to 11.548, 2 outside |
| step | ff_cold_hv | supply_step | met on the schematic | 7.5293 mV (at most 10) at ff_cold_hv cload=100p; 2 values from 7.4371 to 7.5293 |
| step | ff_cold_hv | supply_step_in_range | met on the schematic | 7.5293 mV (at most 10) at ff_cold_hv cload=100p vdd=1.98; 4 values from 7.033 to 7.5293 |
| psrr | ff_cold_hv | psrr_100hz | met on the schematic | 57.17321 dB (at least 40) at ff_cold_hv cload=10p; 2 values from 57.173 to 57.173 |
| psrr | ff_cold_hv | psrr_band | met on the schematic | 26.53945 dB (at least 20) at ff_cold_hv cload=100p; 2 values from 26.539 to 26.635 |
| pm | ff_cold_hv | buffer_pm | met on the schematic | 80.31288 deg (at least 45) at ff_cold_hv cload=100p; 3 values from 80.313 to 85.607 |
| pm_test | ff_cold_hv | buffer_pm_test_mode | met on the schematic | 78.6061 deg (at least 45) at ff_cold_hv cload=100p; 2 values from 78.606 to 83.825 |
| core_loop | ff_cold_hv | core_pm | met on the schematic | 66.6297 deg (at least 45) at ff_cold_hv |
| core_loop | ff_cold_hv | split_top_match | met on the schematic | 0.00167809 uV (at most 10) at ff_cold_hv |
| idd | ff_cold_hv | supply_current | met on the schematic | 11.36635 uA (at most 14) at ff_cold_hv |
| tc | ff_cold_hv | tc_untrimmed | met on the schematic | 18.63519 ppm/C (at most 60) at ff_cold_hv |
| tc | ff_cold_hv | tc_stretch | met on the schematic | 18.63519 ppm/C (at most 30) at ff_cold_hv |
| trim | ff_cold_hv | trim_code | met on the schematic | 0 LSB (at most 1) at ff_cold_hv |
| func | ss_cold_rlow | function_typ | met on the schematic | 0.883 mV (at most 5) at ss_cold_rlow |
| func | ss_cold_rlow | function | met on the schematic | 0.883 mV (at most 28) at ss_cold_rlow |
| func | ss_cold_rlow | tp_vbe_error | met on the schematic | 0.291 mV (at most 1) at ss_cold_rlow |
| startup | ss_cold_rlow | startup_time | met on the schematic | 37.4306 us (at most 50) at ss_cold_rlow cload=100p; 2 values from 37.051 to 37.431 |
| startup | ss_cold_rlow | startup_current | met on the schematic | 34.0134 nA (at most 50) at ss_cold_rlow cload=100p; 2 values from 34.013 to 34.013 |
| startup | ss_cold_rlow | startup_margin | met on the schematic | 37.4306 us (at most 40) at ss_cold_rlow cload=100p; 2 values from 37.051 to 37.431 |
| startup | ss_cold_rlow | startup_peak | missed on the schematic | 9.489419 % (at most 1) at ss_cold_rlow cload=100p; 2 values from 6.7006 to 9.4894, 2 outside |
| step | ss_cold_rlow | supply_step | missed on the schematic | 12.2122 mV (at most 10) at ss_cold_rlow cload=100p; 2 values from 11.861 to 12.212, 2 outside |
| step | ss_cold_rlow | supply_step_in_range | met on the schematic | 7.5544 mV (at most 10) at ss_cold_rlow cload=100p vdd=1.98; 4 values from 7.0948 to 7.5544 |
| psrr | ss_cold_rlow | psrr_100hz | met on the schematic | 43.93455 dB (at least 40) at ss_cold_rlow cload=100p; 2 values from 43.935 to 43.935 |
| psrr | ss_cold_rlow | psrr_band | met on the schematic | 26.3092 dB (at least 20) at ss_cold_rlow cload=100p; 2 values from 26.309 to 26.413 |
| pm | ss_cold_rlow | buffer_pm | met on the schematic | 80.53391 deg (at least 45) at ss_cold_rlow cload=100p; 3 values from 80.534 to 85.822 |
| pm_test | ss_cold_rlow | buffer_pm_test_mode | met on the schematic | 78.8356 deg (at least 45) at ss_cold_rlow cload=100p; 2 values from 78.836 to 84.046 |
| core_loop | ss_cold_rlow | core_pm | met on the schematic | 66.5975 deg (at least 45) at ss_cold_rlow |
| core_loop | ss_cold_rlow | split_top_match | met on the schematic | 0.00467743 uV (at most 10) at ss_cold_rlow |
| idd | ss_cold_rlow | supply_current | met on the schematic | 11.37739 uA (at most 14) at ss_cold_rlow |
| tc | ss_cold_rlow | tc_untrimmed | met on the schematic | 14.51204 ppm/C (at most 60) at ss_cold_rlow |
| tc | ss_cold_rlow | tc_stretch | met on the schematic | 14.51204 ppm/C (at most 30) at ss_cold_rlow |
| trim | ss_cold_rlow | trim_code | met on the schematic | 0 LSB (at most 1) at ss_cold_rlow |
| func | ff_hot_rhigh | function_typ | met on the schematic | 0.221 mV (at most 5) at ff_hot_rhigh |
| func | ff_hot_rhigh | function | met on the schematic | 0.221 mV (at most 28) at ff_hot_rhigh |
| func | ff_hot_rhigh | tp_vbe_error | met on the schematic | 0.181 mV (at most 1) at ff_hot_rhigh |
| startup | ff_hot_rhigh | startup_time | met on the schematic | 43.7548 us (at most 50) at ff_hot_rhigh cload=10p; 2 values from 40.535 to 43.755 |
| startup | ff_hot_rhigh | startup_current | met on the schematic | 24.2173 nA (at most 50) at ff_hot_rhigh cload=10p; 2 values from 24.217 to 24.217 |
| startup | ff_hot_rhigh | startup_margin | missed on the schematic | 43.7548 us (at most 40) at ff_hot_rhigh cload=10p; 2 values from 40.535 to 43.755, 2 outside |
| startup | ff_hot_rhigh | startup_peak | met on the schematic | 0.0755155 % (at most 1) at ff_hot_rhigh cload=100p; 2 values from 0.071012 to 0.075516 |
| step | ff_hot_rhigh | supply_step | met on the schematic | 7.1948 mV (at most 10) at ff_hot_rhigh cload=10p; 2 values from 7.1499 to 7.1948 |
| step | ff_hot_rhigh | supply_step_in_range | met on the schematic | 7.2065 mV (at most 10) at ff_hot_rhigh cload=10p vdd=1.8; 4 values from 7.1499 to 7.2065 |
| psrr | ff_hot_rhigh | psrr_100hz | met on the schematic | 56.43443 dB (at least 40) at ff_hot_rhigh cload=100p; 2 values from 56.434 to 56.434 |
| psrr | ff_hot_rhigh | psrr_band | met on the schematic | 26.97489 dB (at least 20) at ff_hot_rhigh cload=100p; 2 values from 26.975 to 27.074 |
| pm | ff_hot_rhigh | buffer_pm | met on the schematic | 82.40319 deg (at least 45) at ff_hot_rhigh cload=100p; 3 values from 82.403 to 86.357 |
| pm_test | ff_hot_rhigh | buffer_pm_test_mode | met on the schematic | 81.11315 deg (at least 45) at ff_hot_rhigh cload=100p; 2 values from 81.113 to 85.032 |
| core_loop | ff_hot_rhigh | core_pm | met on the schematic | 67.5517 deg (at least 45) at ff_hot_rhigh |
| core_loop | ff_hot_rhigh | split_top_match | met on the schematic | 0.0746954 uV (at most 10) at ff_hot_rhigh |
| idd | ff_hot_rhigh | supply_current | met on the schematic | 9.714243 uA (at most 14) at ff_hot_rhigh |
| tc | ff_hot_rhigh | tc_untrimmed | met on the schematic | 20.61387 ppm/C (at most 60) at ff_hot_rhigh |
| tc | ff_hot_rhigh | tc_stretch | met on the schematic | 20.61387 ppm/C (at most 30) at ff_hot_rhigh |
| trim | ff_hot_rhigh | trim_code | met on the schematic | 0 LSB (at most 1) at ff_hot_rhigh |
| func | sf_cold_lv | function_typ | not measured | 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log |
| func | sf_cold_lv | function | not measured | 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log |
| func | sf_cold_lv | tp_vbe_error | not measured | 1 of 1 runs gave no value: at sf_cold_lv, ngspice: Error: 1.80011e+170, 2 out of range for ^; see build/crossings/func.sf_cold_lv/spec/func/sf_cold_lv/run.log |
| func | sf_cold_lv | | run failed | no figures printed (exit 1) |
| startup | sf_cold_lv | startup_time | met on the schematic | 42.7348 us (at most 50) at sf_cold_lv cload=100p; 2 values from 42.155 to 42.735 |
| startup | sf_cold_lv | startup_current | met on the schematic | 28.6128 nA (at most 50) at sf_cold_lv cload=100p; 2 values from 28.613 to 28.613 |
| startup | sf_cold_lv | startup_margin | missed on the schematic | 42.7348 us (at most 40) at sf_cold_lv cload=100p; 2 values from 42.155 to 42.735, 2 outside |
| startup | sf_cold_lv | startup_peak | missed on the schematic | 9.752852 % (at most 1) at sf_cold_lv cload=100p; 2 values from 7.0197 to 9.7529, 2 outside |
| step | sf_cold_lv | supply_step | missed on the schematic | 13.9917 mV (at most 10) at sf_cold_lv cload=100p; 2 values from 13.642 to 13.992, 2 outside |
| step | sf_cold_lv | supply_step_in_range | met on the schematic | 6.2265 mV (at most 10) at sf_cold_lv cload=10p vdd=1.98; 4 values from 5.7923 to 6.2265 |
| psrr | sf_cold_lv | psrr_100hz | missed on the schematic | 39.53973 dB (at least 40) at sf_cold_lv cload=100p; 2 values from 39.54 to 39.54, 2 outside |
| psrr | sf_cold_lv | psrr_band | met on the schematic | 26.42712 dB (at least 20) at sf_cold_lv cload=100p; 2 values from 26.427 to 26.518 |
| pm | sf_cold_lv | buffer_pm | met on the schematic | 82.05446 deg (at least 45) at sf_cold_lv cload=100p; 3 values from 82.054 to 86.253 |
| pm_test | sf_cold_lv | buffer_pm_test_mode | met on the schematic | 80.68789 deg (at least 45) at sf_cold_lv cload=100p; 2 values from 80.688 to 84.845 |
| core_loop | sf_cold_lv | core_pm | met on the schematic | 66.5413 deg (at least 45) at sf_cold_lv |
| core_loop | sf_cold_lv | split_top_match | met on the schematic | 0.00195088 uV (at most 10) at sf_cold_lv |
| idd | sf_cold_lv | supply_current | met on the schematic | 9.666564 uA (at most 14) at sf_cold_lv |
| tc | sf_cold_lv | tc_untrimmed | met on the schematic | 16.74359 ppm/C (at most 60) at sf_cold_lv |
| tc | sf_cold_lv | tc_stretch | met on the schematic | 16.74359 ppm/C (at most 30) at sf_cold_lv |
| trim | sf_cold_lv | trim_code | met on the schematic | 0 LSB (at most 1) at sf_cold_lv |
| func | fs_cold_lv | function_typ | not measured | 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log |
| func | fs_cold_lv | function | not measured | 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log |
| func | fs_cold_lv | tp_vbe_error | not measured | 1 of 1 runs gave no value: at fs_cold_lv, ngspice: Error: 3.81716e+154, 2 out of range for ^, Error: -4.36257e+155, 2 out of range for ^; see build/crossings/func.fs_cold_lv/spec/func/fs_cold_lv/run.log |
| func | fs_cold_lv | | run failed | no figures printed (exit 1) |
| startup | fs_cold_lv | startup_time | met on the schematic | 37.7221 us (at most 50) at fs_cold_lv cload=100p; 2 values from 33.963 to 37.722 |
| startup | fs_cold_lv | startup_current | met on the schematic | 30.6363 nA (at most 50) at fs_cold_lv cload=100p; 2 values from 30.636 to 30.636 |
| startup | fs_cold_lv | startup_margin | met on the schematic | 37.7221 us (at most 40) at fs_cold_lv cload=100p; 2 values from 33.963 to 37.722 |
| startup | fs_cold_lv | startup_peak | missed on the schematic | 4.57592 % (at most 1) at fs_cold_lv cload=100p; 2 values from 2.2279 to 4.5759, 2 outside |
| step | fs_cold_lv | supply_step | met on the schematic | 8.3149 mV (at most 10) at fs_cold_lv cload=10p; 2 values from 8.3039 to 8.3149 |
| step | fs_cold_lv | supply_step_in_range | met on the schematic | 8.0015 mV (at most 10) at fs_cold_lv cload=100p vdd=1.98; 4 values from 7.9375 to 8.0015 |
| psrr | fs_cold_lv | psrr_100hz | met on the schematic | 52.02426 dB (at least 40) at fs_cold_lv cload=100p; 2 values from 52.024 to 52.024 |
| psrr | fs_cold_lv | psrr_band | met on the schematic | 26.12178 dB (at least 20) at fs_cold_lv cload=100p; 2 values from 26.122 to 26.206 |
| pm | fs_cold_lv | buffer_pm | met on the schematic | 82.5174 deg (at least 45) at fs_cold_lv cload=100p; 3 values from 82.517 to 86.659 |
| pm_test | fs_cold_lv | buffer_pm_test_mode | not measured | 2 of 2 runs gave no value: at fs_cold_lv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, tp_err_mv, test_mode_on, dc_gain_db, state_ok and 1 more); see build/crossings/pm_test.fs_cold_lv/spec/pm_test/fs_cold_lv_cload_10p/run.log |
| core_loop | fs_cold_lv | core_pm | met on the schematic | 66.1248 deg (at least 45) at fs_cold_lv |
| core_loop | fs_cold_lv | split_top_match | met on the schematic | 0.000225057 uV (at most 10) at fs_cold_lv |
| idd | fs_cold_lv | supply_current | met on the schematic | 9.663693 uA (at most 14) at fs_cold_lv |
| tc | fs_cold_lv | tc_untrimmed | met on the schematic | 26.9804 ppm/C (at most 60) at fs_cold_lv |
| tc | fs_cold_lv | tc_stretch | met on the schematic | 26.9804 ppm/C (at most 30) at fs_cold_lv |
| trim | fs_cold_lv | trim_code | met on the schematic | 0 LSB (at most 1) at fs_cold_lv |
| func | sf_hot_hv | function_typ | met on the schematic | 3.317 mV (at most 5) at sf_hot_hv |
| func | sf_hot_hv | function | met on the schematic | 3.317 mV (at most 28) at sf_hot_hv |
| func | sf_hot_hv | tp_vbe_error | met on the schematic | 0.18 mV (at most 1) at sf_hot_hv |
| startup | sf_hot_hv | startup_time | met on the schematic | 35.7243 us (at most 50) at sf_hot_hv cload=10p; 2 values from 32.364 to 35.724 |
| startup | sf_hot_hv | startup_current | met on the schematic | 26.1502 nA (at most 50) at sf_hot_hv cload=10p; 2 values from 26.15 to 26.15 |
| startup | sf_hot_hv | startup_margin | met on the schematic | 35.7243 us (at most 40) at sf_hot_hv cload=10p; 2 values from 32.364 to 35.724 |
| startup | sf_hot_hv | startup_peak | met on the schematic | 0.09306109 % (at most 1) at sf_hot_hv cload=10p; 2 values from 0.085983 to 0.093061 |
| step | sf_hot_hv | supply_step | met on the schematic | 6.5094 mV (at most 10) at sf_hot_hv cload=10p; 2 values from 6.5043 to 6.5094 |
| step | sf_hot_hv | supply_step_in_range | met on the schematic | 6.5094 mV (at most 10) at sf_hot_hv cload=10p vdd=1.98; 4 values from 6.3277 to 6.5094 |
| psrr | sf_hot_hv | psrr_100hz | met on the schematic | 57.5901 dB (at least 40) at sf_hot_hv cload=100p; 2 values from 57.59 to 57.59 |
| psrr | sf_hot_hv | psrr_band | met on the schematic | 27.13081 dB (at least 20) at sf_hot_hv cload=100p; 2 values from 27.131 to 27.245 |
| pm | sf_hot_hv | buffer_pm | met on the schematic | 80.73179 deg (at least 45) at sf_hot_hv cload=100p; 3 values from 80.732 to 85.665 |
| pm_test | sf_hot_hv | buffer_pm_test_mode | met on the schematic | 79.137 deg (at least 45) at sf_hot_hv cload=100p; 2 values from 79.137 to 84.006 |
| core_loop | sf_hot_hv | core_pm | met on the schematic | 68.0991 deg (at least 45) at sf_hot_hv |
| core_loop | sf_hot_hv | split_top_match | met on the schematic | 0.0012593 uV (at most 10) at sf_hot_hv |
| idd | sf_hot_hv | supply_current | met on the schematic | 11.01339 uA (at most 14) at sf_hot_hv |
| tc | sf_hot_hv | tc_untrimmed | met on the schematic | 15.30307 ppm/C (at most 60) at sf_hot_hv |
| tc | sf_hot_hv | tc_stretch | met on the schematic | 15.30307 ppm/C (at most 30) at sf_hot_hv |
| trim | sf_hot_hv | trim_code | met on the schematic | 0 LSB (at most 1) at sf_hot_hv |
| func | fs_hot_hv | function_typ | met on the schematic | 1.936 mV (at most 5) at fs_hot_hv |
| func | fs_hot_hv | function | met on the schematic | 1.936 mV (at most 28) at fs_hot_hv |
| func | fs_hot_hv | tp_vbe_error | met on the schematic | 0.172 mV (at most 1) at fs_hot_hv |
| startup | fs_hot_hv | startup_time | met on the schematic | 38.9017 us (at most 50) at fs_hot_hv cload=10p; 2 values from 36.162 to 38.902 |
| startup | fs_hot_hv | startup_current | met on the schematic | 27.6894 nA (at most 50) at fs_hot_hv cload=10p; 2 values from 27.689 to 27.689 |
| startup | fs_hot_hv | startup_margin | met on the schematic | 38.9017 us (at most 40) at fs_hot_hv cload=10p; 2 values from 36.162 to 38.902 |
| startup | fs_hot_hv | startup_peak | met on the schematic | 0.03875151 % (at most 1) at fs_hot_hv cload=100p; 2 values from 0.03265 to 0.038752 |
| step | fs_hot_hv | supply_step | met on the schematic | 9.8917 mV (at most 10) at fs_hot_hv cload=100p; 2 values from 9.7996 to 9.8917 |
| step | fs_hot_hv | supply_step_in_range | met on the schematic | 9.8917 mV (at most 10) at fs_hot_hv cload=100p vdd=1.98; 4 values from 9.6822 to 9.8917 |
| psrr | fs_hot_hv | psrr_100hz | met on the schematic | 56.07952 dB (at least 40) at fs_hot_hv cload=100p; 2 values from 56.08 to 56.08 |
| psrr | fs_hot_hv | psrr_band | met on the schematic | 25.67325 dB (at least 20) at fs_hot_hv cload=100p; 2 values from 25.673 to 25.784 |
| pm | fs_hot_hv | buffer_pm | met on the schematic | 81.55385 deg (at least 45) at fs_hot_hv cload=100p; 3 values from 81.554 to 86.416 |
| pm_test | fs_hot_hv | buffer_pm_test_mode | met on the schematic | 79.9793 deg (at least 45) at fs_hot_hv cload=100p; 2 values from 79.979 to 84.78 |
| core_loop | fs_hot_hv | core_pm | met on the schematic | 68.0172 deg (at least 45) at fs_hot_hv |
| core_loop | fs_hot_hv | split_top_match | met on the schematic | 0.0031285 uV (at most 10) at fs_hot_hv |
| idd | fs_hot_hv | supply_current | met on the schematic | 9.915079 uA (at most 14) at fs_hot_hv |
| tc | fs_hot_hv | tc_untrimmed | met on the schematic | 23.55298 ppm/C (at most 60) at fs_hot_hv |
| tc | fs_hot_hv | tc_stretch | met on the schematic | 23.55298 ppm/C (at most 30) at fs_hot_hv |
| trim | fs_hot_hv | trim_code | met on the schematic | 0 LSB (at most 1) at fs_hot_hv |

Benches run: func, startup, step, psrr, pm, pm_test, core_loop, idd, tc, trim.
