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

- startup at ss_cold_hv: startup_margin: missed on the schematic, 42.5932 us (at most 40) at ss_cold_hv cload=10p; 2 values from 39.8 to 42.593, 1 outside
- startup at ff_hot_lv: startup_peak: missed on the schematic, 1.485311 % (at most 1) at ff_hot_lv cload=100p; 2 values from 0.35778 to 1.4853, 1 outside
- startup at ff_cold_hv: startup_peak: missed on the schematic, 10.36509 % (at most 1) at ff_cold_hv cload=100p; 2 values from 6.5666 to 10.365, 2 outside
- func at ss_cold_rlow: run failed: no figures printed (exit 1)
- func at ss_cold_rlow: function_typ: not measured, 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log
- func at ss_cold_rlow: function: not measured, 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log
- func at ss_cold_rlow: tp_vbe_error: not measured, 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log
- startup at ss_cold_rlow: startup_time: missed on the schematic, 68.7148 us (at most 50) at ss_cold_rlow cload=10p; 2 values from 68.375 to 68.715, 2 outside
- startup at ss_cold_rlow: startup_margin: missed on the schematic, 69.4287 us (at most 40) at ss_cold_rlow cload=10p; 2 values from 68.495 to 69.429, 2 outside
- startup at ss_cold_rlow: startup_peak: missed on the schematic, 8.683101 % (at most 1) at ss_cold_rlow cload=100p; 2 values from 5.9527 to 8.6831, 2 outside
- step at ss_cold_rlow: supply_step: missed on the schematic, 12.2153 mV (at most 10) at ss_cold_rlow cload=100p; 2 values from 11.856 to 12.215, 2 outside
- startup at ff_hot_rhigh: startup_margin: missed on the schematic, 43.9148 us (at most 40) at ff_hot_rhigh cload=10p; 2 values from 40.915 to 43.915, 2 outside
- startup at sf_cold_lv: startup_margin: missed on the schematic, 42.0148 us (at most 40) at sf_cold_lv cload=100p; 2 values from 41.195 to 42.015, 2 outside
- startup at sf_cold_lv: startup_peak: missed on the schematic, 9.114713 % (at most 1) at sf_cold_lv cload=100p; 2 values from 6.4525 to 9.1147, 2 outside
- step at sf_cold_lv: supply_step: missed on the schematic, 14.2584 mV (at most 10) at sf_cold_lv cload=100p; 2 values from 13.913 to 14.258, 2 outside
- psrr at sf_cold_lv: psrr_100hz: missed on the schematic, 39.61441 dB (at least 40) at sf_cold_lv cload=100p; 2 values from 39.614 to 39.614, 2 outside
- startup at fs_cold_lv: startup_margin: missed on the schematic, 42.9148 us (at most 40) at fs_cold_lv cload=100p; 2 values from 41.872 to 42.915, 2 outside
- startup at fs_cold_lv: startup_peak: missed on the schematic, 3.248945 % (at most 1) at fs_cold_lv cload=100p; 2 values from 1.3789 to 3.2489, 2 outside
- pm_test at fs_cold_lv: buffer_pm_test_mode: not measured, 2 of 2 runs gave no value: at fs_cold_lv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, tp_err_mv, test_mode_on, dc_gain_db, crossings); see build/crossings/pm_test.fs_cold_lv/spec/pm_test/fs_cold_lv_cload_10p/run.log
- core_loop at sf_hot_hv: split_top_match: missed on the schematic, 14.6934 uV (at most 10) at sf_hot_hv
- pm at fs_hot_hv: buffer_pm: not measured, 3 of 3 runs gave no value: at fs_hot_hv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, dc_gain_db, crossings); see build/crossings/pm.fs_hot_hv/spec/pm/fs_hot_hv_cload_10p/run.log

## Rows

| bench | crossing | row | status | figure |
|---|---|---|---|---|
| func | ss_cold_hv | function_typ | met on the schematic | 0.004 mV (at most 5) at ss_cold_hv |
| func | ss_cold_hv | function | met on the schematic | 0.004 mV (at most 28) at ss_cold_hv |
| func | ss_cold_hv | tp_vbe_error | met on the schematic | 0.151 mV (at most 1) at ss_cold_hv |
| startup | ss_cold_hv | startup_time | met on the schematic | 42.5932 us (at most 50) at ss_cold_hv cload=10p; 2 values from 39.8 to 42.593 |
| startup | ss_cold_hv | startup_current | met on the schematic | 25.8508 nA (at most 50) at ss_cold_hv cload=100p; 2 values from 25.851 to 25.851 |
| startup | ss_cold_hv | startup_margin | missed on the schematic | 42.5932 us (at most 40) at ss_cold_hv cload=10p; 2 values from 39.8 to 42.593, 1 outside |
| startup | ss_cold_hv | startup_peak | met on the schematic | 0 % (at most 1) at ss_cold_hv cload=10p; 2 values from 0 to 0 |
| step | ss_cold_hv | supply_step | met on the schematic | 4.6964 mV (at most 10) at ss_cold_hv cload=10p; 2 values from 4.6672 to 4.6964 |
| step | ss_cold_hv | supply_step_in_range | met on the schematic | 4.6964 mV (at most 10) at ss_cold_hv cload=10p vdd=1.98; 4 values from 4.569 to 4.6964 |
| psrr | ss_cold_hv | psrr_100hz | met on the schematic | 60.48799 dB (at least 40) at ss_cold_hv cload=100p; 2 values from 60.488 to 60.488 |
| psrr | ss_cold_hv | psrr_band | met on the schematic | 29.49869 dB (at least 20) at ss_cold_hv cload=100p; 2 values from 29.499 to 29.578 |
| pm | ss_cold_hv | buffer_pm | met on the schematic | 83.66429 deg (at least 45) at ss_cold_hv cload=100p; 3 values from 83.664 to 87.018 |
| pm_test | ss_cold_hv | buffer_pm_test_mode | met on the schematic | 82.56373 deg (at least 45) at ss_cold_hv cload=100p; 2 values from 82.564 to 85.896 |
| core_loop | ss_cold_hv | core_pm | met on the schematic | 65.2952 deg (at least 45) at ss_cold_hv |
| core_loop | ss_cold_hv | split_top_match | met on the schematic | 0.00318871 uV (at most 10) at ss_cold_hv |
| idd | ss_cold_hv | supply_current | met on the schematic | 7.667122 uA (at most 14) at ss_cold_hv |
| tc | ss_cold_hv | tc_untrimmed | met on the schematic | 20.00389 ppm/C (at most 60) at ss_cold_hv |
| tc | ss_cold_hv | tc_stretch | met on the schematic | 20.00389 ppm/C (at most 30) at ss_cold_hv |
| trim | ss_cold_hv | trim_code | met on the schematic | 0 LSB (at most 1) at ss_cold_hv |
| func | ff_hot_lv | function_typ | met on the schematic | 0.082 mV (at most 5) at ff_hot_lv |
| func | ff_hot_lv | function | met on the schematic | 0.082 mV (at most 28) at ff_hot_lv |
| func | ff_hot_lv | tp_vbe_error | met on the schematic | 0.166 mV (at most 1) at ff_hot_lv |
| startup | ff_hot_lv | startup_time | met on the schematic | 29.2099 us (at most 50) at ff_hot_lv cload=100p; 2 values from 25.35 to 29.21 |
| startup | ff_hot_lv | startup_current | met on the schematic | 31.4185 nA (at most 50) at ff_hot_lv cload=10p; 2 values from 31.419 to 31.419 |
| startup | ff_hot_lv | startup_margin | met on the schematic | 29.2099 us (at most 40) at ff_hot_lv cload=100p; 2 values from 25.35 to 29.21 |
| startup | ff_hot_lv | startup_peak | missed on the schematic | 1.485311 % (at most 1) at ff_hot_lv cload=100p; 2 values from 0.35778 to 1.4853, 1 outside |
| step | ff_hot_lv | supply_step | met on the schematic | 7.5967 mV (at most 10) at ff_hot_lv cload=100p; 2 values from 7.4078 to 7.5967 |
| step | ff_hot_lv | supply_step_in_range | met on the schematic | 7.4664 mV (at most 10) at ff_hot_lv cload=100p vdd=1.8; 4 values from 7.2321 to 7.4664 |
| psrr | ff_hot_lv | psrr_100hz | met on the schematic | 55.4326 dB (at least 40) at ff_hot_lv cload=100p; 2 values from 55.433 to 55.433 |
| psrr | ff_hot_lv | psrr_band | met on the schematic | 28.01649 dB (at least 20) at ff_hot_lv cload=100p; 2 values from 28.016 to 28.16 |
| pm | ff_hot_lv | buffer_pm | met on the schematic | 79.1477 deg (at least 45) at ff_hot_lv cload=100p; 3 values from 79.148 to 85.307 |
| pm_test | ff_hot_lv | buffer_pm_test_mode | met on the schematic | 77.1906 deg (at least 45) at ff_hot_lv cload=100p; 2 values from 77.191 to 83.228 |
| core_loop | ff_hot_lv | core_pm | met on the schematic | 69.0768 deg (at least 45) at ff_hot_lv |
| core_loop | ff_hot_lv | split_top_match | met on the schematic | 0.00118515 uV (at most 10) at ff_hot_lv |
| idd | ff_hot_lv | supply_current | met on the schematic | 10.41406 uA (at most 14) at ff_hot_lv |
| tc | ff_hot_lv | tc_untrimmed | met on the schematic | 15.44932 ppm/C (at most 60) at ff_hot_lv |
| tc | ff_hot_lv | tc_stretch | met on the schematic | 15.44932 ppm/C (at most 30) at ff_hot_lv |
| trim | ff_hot_lv | trim_code | met on the schematic | 0 LSB (at most 1) at ff_hot_lv |
| func | ff_cold_hv | function_typ | met on the schematic | 1.046 mV (at most 5) at ff_cold_hv |
| func | ff_cold_hv | function | met on the schematic | 1.046 mV (at most 28) at ff_cold_hv |
| func | ff_cold_hv | tp_vbe_error | met on the schematic | 0.188 mV (at most 1) at ff_cold_hv |
| startup | ff_cold_hv | startup_time | met on the schematic | 27.8604 us (at most 50) at ff_cold_hv cload=100p; 2 values from 27.3 to 27.86 |
| startup | ff_cold_hv | startup_current | met on the schematic | 35.8535 nA (at most 50) at ff_cold_hv cload=10p; 2 values from 35.853 to 35.853 |
| startup | ff_cold_hv | startup_margin | met on the schematic | 27.8604 us (at most 40) at ff_cold_hv cload=100p; 2 values from 27.3 to 27.86 |
| startup | ff_cold_hv | startup_peak | missed on the schematic | 10.36509 % (at most 1) at ff_cold_hv cload=100p; 2 values from 6.5666 to 10.365, 2 outside |
| step | ff_cold_hv | supply_step | met on the schematic | 5.7678 mV (at most 10) at ff_cold_hv cload=100p; 2 values from 5.6999 to 5.7678 |
| step | ff_cold_hv | supply_step_in_range | met on the schematic | 5.7678 mV (at most 10) at ff_cold_hv cload=100p vdd=1.98; 4 values from 5.4273 to 5.7678 |
| psrr | ff_cold_hv | psrr_100hz | met on the schematic | 59.98718 dB (at least 40) at ff_cold_hv cload=10p; 2 values from 59.987 to 59.987 |
| psrr | ff_cold_hv | psrr_band | met on the schematic | 29.17467 dB (at least 20) at ff_cold_hv cload=100p; 2 values from 29.175 to 29.279 |
| pm | ff_cold_hv | buffer_pm | met on the schematic | 80.31433 deg (at least 45) at ff_cold_hv cload=100p; 3 values from 80.314 to 85.609 |
| pm_test | ff_cold_hv | buffer_pm_test_mode | met on the schematic | 78.6073 deg (at least 45) at ff_cold_hv cload=100p; 2 values from 78.607 to 83.827 |
| core_loop | ff_cold_hv | core_pm | met on the schematic | 66.5852 deg (at least 45) at ff_cold_hv |
| core_loop | ff_cold_hv | split_top_match | met on the schematic | 0.00117105 uV (at most 10) at ff_cold_hv |
| idd | ff_cold_hv | supply_current | met on the schematic | 10.36785 uA (at most 14) at ff_cold_hv |
| tc | ff_cold_hv | tc_untrimmed | met on the schematic | 18.83513 ppm/C (at most 60) at ff_cold_hv |
| tc | ff_cold_hv | tc_stretch | met on the schematic | 18.83513 ppm/C (at most 30) at ff_cold_hv |
| trim | ff_cold_hv | trim_code | met on the schematic | 0 LSB (at most 1) at ff_cold_hv |
| func | ss_cold_rlow | function_typ | not measured | 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log |
| func | ss_cold_rlow | function | not measured | 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log |
| func | ss_cold_rlow | tp_vbe_error | not measured | 1 of 1 runs gave no value: at ss_cold_rlow, ngspice: Error: 6.50795e+158, 2 out of range for ^; see build/crossings/func.ss_cold_rlow/spec/func/ss_cold_rlow/run.log |
| func | ss_cold_rlow | | run failed | no figures printed (exit 1) |
| startup | ss_cold_rlow | startup_time | missed on the schematic | 68.7148 us (at most 50) at ss_cold_rlow cload=10p; 2 values from 68.375 to 68.715, 2 outside |
| startup | ss_cold_rlow | startup_current | met on the schematic | 34.0172 nA (at most 50) at ss_cold_rlow cload=100p; 2 values from 34.017 to 34.017 |
| startup | ss_cold_rlow | startup_margin | missed on the schematic | 69.4287 us (at most 40) at ss_cold_rlow cload=10p; 2 values from 68.495 to 69.429, 2 outside |
| startup | ss_cold_rlow | startup_peak | missed on the schematic | 8.683101 % (at most 1) at ss_cold_rlow cload=100p; 2 values from 5.9527 to 8.6831, 2 outside |
| step | ss_cold_rlow | supply_step | missed on the schematic | 12.2153 mV (at most 10) at ss_cold_rlow cload=100p; 2 values from 11.856 to 12.215, 2 outside |
| step | ss_cold_rlow | supply_step_in_range | met on the schematic | 5.891 mV (at most 10) at ss_cold_rlow cload=100p vdd=1.98; 4 values from 5.5856 to 5.891 |
| psrr | ss_cold_rlow | psrr_100hz | met on the schematic | 43.97287 dB (at least 40) at ss_cold_rlow cload=100p; 2 values from 43.973 to 43.973 |
| psrr | ss_cold_rlow | psrr_band | met on the schematic | 28.82393 dB (at least 20) at ss_cold_rlow cload=100p; 2 values from 28.824 to 28.94 |
| pm | ss_cold_rlow | buffer_pm | met on the schematic | 80.53621 deg (at least 45) at ss_cold_rlow cload=100p; 3 values from 80.536 to 85.825 |
| pm_test | ss_cold_rlow | buffer_pm_test_mode | met on the schematic | 78.8374 deg (at least 45) at ss_cold_rlow cload=100p; 2 values from 78.837 to 84.049 |
| core_loop | ss_cold_rlow | core_pm | met on the schematic | 66.55 deg (at least 45) at ss_cold_rlow |
| core_loop | ss_cold_rlow | split_top_match | met on the schematic | 6.39949 uV (at most 10) at ss_cold_rlow |
| idd | ss_cold_rlow | supply_current | met on the schematic | 10.38511 uA (at most 14) at ss_cold_rlow |
| tc | ss_cold_rlow | tc_untrimmed | met on the schematic | 14.67867 ppm/C (at most 60) at ss_cold_rlow |
| tc | ss_cold_rlow | tc_stretch | met on the schematic | 14.67867 ppm/C (at most 30) at ss_cold_rlow |
| trim | ss_cold_rlow | trim_code | met on the schematic | 0 LSB (at most 1) at ss_cold_rlow |
| func | ff_hot_rhigh | function_typ | met on the schematic | 0.194 mV (at most 5) at ff_hot_rhigh |
| func | ff_hot_rhigh | function | met on the schematic | 0.194 mV (at most 28) at ff_hot_rhigh |
| func | ff_hot_rhigh | tp_vbe_error | met on the schematic | 0.327 mV (at most 1) at ff_hot_rhigh |
| startup | ff_hot_rhigh | startup_time | met on the schematic | 43.9148 us (at most 50) at ff_hot_rhigh cload=10p; 2 values from 40.915 to 43.915 |
| startup | ff_hot_rhigh | startup_current | met on the schematic | 24.2148 nA (at most 50) at ff_hot_rhigh cload=10p; 2 values from 24.215 to 24.215 |
| startup | ff_hot_rhigh | startup_margin | missed on the schematic | 43.9148 us (at most 40) at ff_hot_rhigh cload=10p; 2 values from 40.915 to 43.915, 2 outside |
| startup | ff_hot_rhigh | startup_peak | met on the schematic | 0.1583502 % (at most 1) at ff_hot_rhigh cload=100p; 2 values from 0.15466 to 0.15835 |
| step | ff_hot_rhigh | supply_step | met on the schematic | 6.1051 mV (at most 10) at ff_hot_rhigh cload=10p; 2 values from 6.0955 to 6.1051 |
| step | ff_hot_rhigh | supply_step_in_range | met on the schematic | 6.2193 mV (at most 10) at ff_hot_rhigh cload=100p vdd=1.8; 4 values from 6.0955 to 6.2193 |
| psrr | ff_hot_rhigh | psrr_100hz | met on the schematic | 59.32379 dB (at least 40) at ff_hot_rhigh cload=100p; 2 values from 59.324 to 59.324 |
| psrr | ff_hot_rhigh | psrr_band | met on the schematic | 29.36217 dB (at least 20) at ff_hot_rhigh cload=100p; 2 values from 29.362 to 29.462 |
| pm | ff_hot_rhigh | buffer_pm | met on the schematic | 82.40631 deg (at least 45) at ff_hot_rhigh cload=100p; 3 values from 82.406 to 86.361 |
| pm_test | ff_hot_rhigh | buffer_pm_test_mode | met on the schematic | 81.11481 deg (at least 45) at ff_hot_rhigh cload=100p; 2 values from 81.115 to 85.034 |
| core_loop | ff_hot_rhigh | core_pm | met on the schematic | 67.5123 deg (at least 45) at ff_hot_rhigh |
| core_loop | ff_hot_rhigh | split_top_match | met on the schematic | 0.000817856 uV (at most 10) at ff_hot_rhigh |
| idd | ff_hot_rhigh | supply_current | met on the schematic | 8.928147 uA (at most 14) at ff_hot_rhigh |
| tc | ff_hot_rhigh | tc_untrimmed | met on the schematic | 20.89723 ppm/C (at most 60) at ff_hot_rhigh |
| tc | ff_hot_rhigh | tc_stretch | met on the schematic | 20.89723 ppm/C (at most 30) at ff_hot_rhigh |
| trim | ff_hot_rhigh | trim_code | met on the schematic | 0 LSB (at most 1) at ff_hot_rhigh |
| func | sf_cold_lv | function_typ | met on the schematic | 3.998 mV (at most 5) at sf_cold_lv |
| func | sf_cold_lv | function | met on the schematic | 3.998 mV (at most 28) at sf_cold_lv |
| func | sf_cold_lv | tp_vbe_error | met on the schematic | 0.237 mV (at most 1) at sf_cold_lv |
| startup | sf_cold_lv | startup_time | met on the schematic | 42.0148 us (at most 50) at sf_cold_lv cload=100p; 2 values from 41.195 to 42.015 |
| startup | sf_cold_lv | startup_current | met on the schematic | 28.6137 nA (at most 50) at sf_cold_lv cload=10p; 2 values from 28.614 to 28.614 |
| startup | sf_cold_lv | startup_margin | missed on the schematic | 42.0148 us (at most 40) at sf_cold_lv cload=100p; 2 values from 41.195 to 42.015, 2 outside |
| startup | sf_cold_lv | startup_peak | missed on the schematic | 9.114713 % (at most 1) at sf_cold_lv cload=100p; 2 values from 6.4525 to 9.1147, 2 outside |
| step | sf_cold_lv | supply_step | missed on the schematic | 14.2584 mV (at most 10) at sf_cold_lv cload=100p; 2 values from 13.913 to 14.258, 2 outside |
| step | sf_cold_lv | supply_step_in_range | met on the schematic | 4.7728 mV (at most 10) at sf_cold_lv cload=10p vdd=1.98; 4 values from 4.4524 to 4.7728 |
| psrr | sf_cold_lv | psrr_100hz | missed on the schematic | 39.61441 dB (at least 40) at sf_cold_lv cload=100p; 2 values from 39.614 to 39.614, 2 outside |
| psrr | sf_cold_lv | psrr_band | met on the schematic | 28.97054 dB (at least 20) at sf_cold_lv cload=100p; 2 values from 28.971 to 29.068 |
| pm | sf_cold_lv | buffer_pm | met on the schematic | 82.05641 deg (at least 45) at sf_cold_lv cload=100p; 3 values from 82.056 to 86.256 |
| pm_test | sf_cold_lv | buffer_pm_test_mode | met on the schematic | 80.68982 deg (at least 45) at sf_cold_lv cload=100p; 2 values from 80.69 to 84.848 |
| core_loop | sf_cold_lv | core_pm | met on the schematic | 66.4998 deg (at least 45) at sf_cold_lv |
| core_loop | sf_cold_lv | split_top_match | met on the schematic | 0.00092708 uV (at most 10) at sf_cold_lv |
| idd | sf_cold_lv | supply_current | met on the schematic | 8.782161 uA (at most 14) at sf_cold_lv |
| tc | sf_cold_lv | tc_untrimmed | met on the schematic | 16.55895 ppm/C (at most 60) at sf_cold_lv |
| tc | sf_cold_lv | tc_stretch | met on the schematic | 16.55895 ppm/C (at most 30) at sf_cold_lv |
| trim | sf_cold_lv | trim_code | met on the schematic | 0 LSB (at most 1) at sf_cold_lv |
| func | fs_cold_lv | function_typ | met on the schematic | 2.936 mV (at most 5) at fs_cold_lv |
| func | fs_cold_lv | function | met on the schematic | 2.936 mV (at most 28) at fs_cold_lv |
| func | fs_cold_lv | tp_vbe_error | met on the schematic | 0.161 mV (at most 1) at fs_cold_lv |
| startup | fs_cold_lv | startup_time | met on the schematic | 42.9148 us (at most 50) at fs_cold_lv cload=100p; 2 values from 26.127 to 42.915 |
| startup | fs_cold_lv | startup_current | met on the schematic | 30.6386 nA (at most 50) at fs_cold_lv cload=100p; 2 values from 30.639 to 30.639 |
| startup | fs_cold_lv | startup_margin | missed on the schematic | 42.9148 us (at most 40) at fs_cold_lv cload=100p; 2 values from 41.872 to 42.915, 2 outside |
| startup | fs_cold_lv | startup_peak | missed on the schematic | 3.248945 % (at most 1) at fs_cold_lv cload=100p; 2 values from 1.3789 to 3.2489, 2 outside |
| step | fs_cold_lv | supply_step | met on the schematic | 7.1591 mV (at most 10) at fs_cold_lv cload=10p; 2 values from 7.1555 to 7.1591 |
| step | fs_cold_lv | supply_step_in_range | met on the schematic | 6.6845 mV (at most 10) at fs_cold_lv cload=100p vdd=1.8; 4 values from 6.5525 to 6.6845 |
| psrr | fs_cold_lv | psrr_100hz | met on the schematic | 52.9722 dB (at least 40) at fs_cold_lv cload=100p; 2 values from 52.972 to 52.972 |
| psrr | fs_cold_lv | psrr_band | met on the schematic | 28.62729 dB (at least 20) at fs_cold_lv cload=100p; 2 values from 28.627 to 28.724 |
| pm | fs_cold_lv | buffer_pm | met on the schematic | 82.52215 deg (at least 45) at fs_cold_lv cload=100p; 3 values from 82.522 to 86.664 |
| pm_test | fs_cold_lv | buffer_pm_test_mode | not measured | 2 of 2 runs gave no value: at fs_cold_lv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, tp_err_mv, test_mode_on, dc_gain_db, crossings); see build/crossings/pm_test.fs_cold_lv/spec/pm_test/fs_cold_lv_cload_10p/run.log |
| core_loop | fs_cold_lv | core_pm | met on the schematic | 66.0756 deg (at least 45) at fs_cold_lv |
| core_loop | fs_cold_lv | split_top_match | met on the schematic | 0.000318757 uV (at most 10) at fs_cold_lv |
| idd | fs_cold_lv | supply_current | met on the schematic | 8.83953 uA (at most 14) at fs_cold_lv |
| tc | fs_cold_lv | tc_untrimmed | met on the schematic | 27.22919 ppm/C (at most 60) at fs_cold_lv |
| tc | fs_cold_lv | tc_stretch | met on the schematic | 27.22919 ppm/C (at most 30) at fs_cold_lv |
| trim | fs_cold_lv | trim_code | met on the schematic | 0 LSB (at most 1) at fs_cold_lv |
| func | sf_hot_hv | function_typ | met on the schematic | 3.349 mV (at most 5) at sf_hot_hv |
| func | sf_hot_hv | function | met on the schematic | 3.349 mV (at most 28) at sf_hot_hv |
| func | sf_hot_hv | tp_vbe_error | met on the schematic | 0.111 mV (at most 1) at sf_hot_hv |
| startup | sf_hot_hv | startup_time | met on the schematic | 36.2699 us (at most 50) at sf_hot_hv cload=10p; 2 values from 33.17 to 36.27 |
| startup | sf_hot_hv | startup_current | met on the schematic | 26.1462 nA (at most 50) at sf_hot_hv cload=10p; 2 values from 26.146 to 26.146 |
| startup | sf_hot_hv | startup_margin | met on the schematic | 36.2699 us (at most 40) at sf_hot_hv cload=10p; 2 values from 33.17 to 36.27 |
| startup | sf_hot_hv | startup_peak | met on the schematic | 0.149241 % (at most 1) at sf_hot_hv cload=10p; 2 values from 0.14265 to 0.14924 |
| step | sf_hot_hv | supply_step | met on the schematic | 5.2613 mV (at most 10) at sf_hot_hv cload=100p; 2 values from 5.2506 to 5.2613 |
| step | sf_hot_hv | supply_step_in_range | met on the schematic | 5.2613 mV (at most 10) at sf_hot_hv cload=100p vdd=1.98; 4 values from 5.1775 to 5.2613 |
| psrr | sf_hot_hv | psrr_100hz | met on the schematic | 60.52485 dB (at least 40) at sf_hot_hv cload=100p; 2 values from 60.525 to 60.525 |
| psrr | sf_hot_hv | psrr_band | met on the schematic | 29.50073 dB (at least 20) at sf_hot_hv cload=100p; 2 values from 29.501 to 29.623 |
| pm | sf_hot_hv | buffer_pm | met on the schematic | 80.73367 deg (at least 45) at sf_hot_hv cload=100p; 3 values from 80.734 to 85.667 |
| pm_test | sf_hot_hv | buffer_pm_test_mode | met on the schematic | 79.1386 deg (at least 45) at sf_hot_hv cload=100p; 2 values from 79.139 to 84.009 |
| core_loop | sf_hot_hv | core_pm | met on the schematic | 68.0608 deg (at least 45) at sf_hot_hv |
| core_loop | sf_hot_hv | split_top_match | missed on the schematic | 14.6934 uV (at most 10) at sf_hot_hv |
| idd | sf_hot_hv | supply_current | met on the schematic | 10.07331 uA (at most 14) at sf_hot_hv |
| tc | sf_hot_hv | tc_untrimmed | met on the schematic | 15.48743 ppm/C (at most 60) at sf_hot_hv |
| tc | sf_hot_hv | tc_stretch | met on the schematic | 15.48743 ppm/C (at most 30) at sf_hot_hv |
| trim | sf_hot_hv | trim_code | met on the schematic | 0 LSB (at most 1) at sf_hot_hv |
| func | fs_hot_hv | function_typ | met on the schematic | 1.911 mV (at most 5) at fs_hot_hv |
| func | fs_hot_hv | function | met on the schematic | 1.911 mV (at most 28) at fs_hot_hv |
| func | fs_hot_hv | tp_vbe_error | met on the schematic | 0.108 mV (at most 1) at fs_hot_hv |
| startup | fs_hot_hv | startup_time | met on the schematic | 39.1248 us (at most 50) at fs_hot_hv cload=10p; 2 values from 36.545 to 39.125 |
| startup | fs_hot_hv | startup_current | met on the schematic | 27.6882 nA (at most 50) at fs_hot_hv cload=10p; 2 values from 27.688 to 27.688 |
| startup | fs_hot_hv | startup_margin | met on the schematic | 39.1248 us (at most 40) at fs_hot_hv cload=10p; 2 values from 36.545 to 39.125 |
| startup | fs_hot_hv | startup_peak | met on the schematic | 0.08883574 % (at most 1) at fs_hot_hv cload=100p; 2 values from 0.082499 to 0.088836 |
| step | fs_hot_hv | supply_step | met on the schematic | 8.7077 mV (at most 10) at fs_hot_hv cload=100p; 2 values from 8.6003 to 8.7077 |
| step | fs_hot_hv | supply_step_in_range | met on the schematic | 8.7077 mV (at most 10) at fs_hot_hv cload=100p vdd=1.98; 4 values from 8.586 to 8.7077 |
| psrr | fs_hot_hv | psrr_100hz | met on the schematic | 58.49266 dB (at least 40) at fs_hot_hv cload=100p; 2 values from 58.493 to 58.493 |
| psrr | fs_hot_hv | psrr_band | met on the schematic | 27.65205 dB (at least 20) at fs_hot_hv cload=100p; 2 values from 27.652 to 27.772 |
| pm | fs_hot_hv | buffer_pm | not measured | 3 of 3 runs gave no value: at fs_hot_hv cload=10p, no line 'pm_deg = number' was printed (only: v5_vx, vr1_mv, bipolar_on, vout_v, dc_gain_db, crossings); see build/crossings/pm.fs_hot_hv/spec/pm/fs_hot_hv_cload_10p/run.log |
| pm_test | fs_hot_hv | buffer_pm_test_mode | met on the schematic | 79.9968 deg (at least 45) at fs_hot_hv cload=100p; 2 values from 79.997 to 84.797 |
| core_loop | fs_hot_hv | core_pm | met on the schematic | 67.9754 deg (at least 45) at fs_hot_hv |
| core_loop | fs_hot_hv | split_top_match | met on the schematic | 0.00105404 uV (at most 10) at fs_hot_hv |
| idd | fs_hot_hv | supply_current | met on the schematic | 8.972484 uA (at most 14) at fs_hot_hv |
| tc | fs_hot_hv | tc_untrimmed | met on the schematic | 23.81894 ppm/C (at most 60) at fs_hot_hv |
| tc | fs_hot_hv | tc_stretch | met on the schematic | 23.81894 ppm/C (at most 30) at fs_hot_hv |
| trim | fs_hot_hv | trim_code | met on the schematic | 0 LSB (at most 1) at fs_hot_hv |

Benches run: func, startup, step, psrr, pm, pm_test, core_loop, idd, tc, trim.
