# Trim sweep

The tester procedure (model/tester.py) applied to transistor runs of the whole IP: every corner of the specification, every crossing of sweeps/runs.toml and make mc's mismatch samples at tt (1.8 V, 27 C). Each run is the trim bench (benches/trim.py): the operating point at each of the 32 codes with the ladder and 10 pF on VOUT and the tester's 100 MOhm and 30 pF on TP, TSEL = 01. It keeps VOUT and TP at every code in trim_readings.csv under build/trim_sweep, and scripts/trim_sweep.py applies the procedure to the TP readings again, so `make trim-sweep ARGS=--no-run` records the saved runs without simulating. signoff's note on the netlists: Schematic of vr_start, vr_buf, vr_rtrim, vr_tmux, vr_ctrl (a cell that it does not name ran from its extracted layout).

The trimmed error is VOUT at the chosen code minus 0.600 V, and the error at TP is the tester's reading there. The best code is the one whose VOUT lies closest to 0.600 V. The step is the procedure's, from the TP readings at codes 0 and 31. A miss is a failed run, a refusal, a trimmed error over the specification's 3 mV (vout_trimmed), a code more than 1 LSB from the best (trim_code), or a code that the bench printed other than the one found here.

Command: `make trim-sweep (python3 scripts/trim_sweep.py --samples 100 --jobs 2)`

| run | command | started | exit |
|---|---|---|---|
| tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 0 -j 1 --out build/trim_sweep/tt` | 2026-12-25 15:28 UTC | 0 |
| ss_cold | `signoff sim signoff/vetref.toml trim --corner ss_cold --samples 0 -j 1 --out build/trim_sweep/ss_cold` | 2026-12-25 15:28 UTC | 0 |
| ff_hot | `signoff sim signoff/vetref.toml trim --corner ff_hot --samples 0 -j 1 --out build/trim_sweep/ff_hot` | 2026-12-25 15:28 UTC | 0 |
| ss_cold_hv | `signoff sim sweeps/runs.toml trim --corner ss_cold_hv --samples 0 -j 1 --out build/trim_sweep/ss_cold_hv` | 2026-12-25 15:28 UTC | 0 |
| ff_hot_lv | `signoff sim sweeps/runs.toml trim --corner ff_hot_lv --samples 0 -j 1 --out build/trim_sweep/ff_hot_lv` | 2026-12-25 15:28 UTC | 0 |
| ff_cold_hv | `signoff sim sweeps/runs.toml trim --corner ff_cold_hv --samples 0 -j 1 --out build/trim_sweep/ff_cold_hv` | 2026-12-25 15:28 UTC | 0 |
| ss_cold_rlow | `signoff sim sweeps/runs.toml trim --corner ss_cold_rlow --samples 0 -j 1 --out build/trim_sweep/ss_cold_rlow` | 2026-12-25 15:29 UTC | 0 |
| ff_hot_rhigh | `signoff sim sweeps/runs.toml trim --corner ff_hot_rhigh --samples 0 -j 1 --out build/trim_sweep/ff_hot_rhigh` | 2026-12-25 15:29 UTC | 0 |
| sf_cold_lv | `signoff sim sweeps/runs.toml trim --corner sf_cold_lv --samples 0 -j 1 --out build/trim_sweep/sf_cold_lv` | 2026-12-25 15:29 UTC | 0 |
| fs_cold_lv | `signoff sim sweeps/runs.toml trim --corner fs_cold_lv --samples 0 -j 1 --out build/trim_sweep/fs_cold_lv` | 2026-12-25 15:29 UTC | 0 |
| sf_hot_hv | `signoff sim sweeps/runs.toml trim --corner sf_hot_hv --samples 0 -j 1 --out build/trim_sweep/sf_hot_hv` | 2026-12-25 15:29 UTC | 0 |
| fs_hot_hv | `signoff sim sweeps/runs.toml trim --corner fs_hot_hv --samples 0 -j 1 --out build/trim_sweep/fs_hot_hv` | 2026-12-25 15:29 UTC | 0 |
| mc_tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 100 -j 2 --out build/trim_sweep/mc_tt` | 2026-12-25 15:30 UTC | 0 |

The procedure chose codes 6 to 24 over the 112 dies it trimmed; 0 of them lay beyond an end code's reading.

## Summary

| group | dies | with readings | refused | worst trimmed at VOUT (mV) | worst untrimmed (mV) | worst code error (LSB) | misses |
|---|---|---|---|---|---|---|---|
| corner | 3 | 3 | 0 | +0.75 (tt) | +0.75 (tt) | 0 | 0 |
| crossing | 9 | 9 | 0 | -1.02 (ff_cold_hv) | -4.02 (sf_cold_lv) | 0 | 0 |
| mismatch | 100 | 100 | 0 | +0.99 (tt sample 77) | +19.97 (tt sample 67) | 1 | 0 |

## Misses

None.

## Every run

| group | die | code | best code | code error (LSB) | step (mV) | trimmed at VOUT (mV) | at TP (mV) | best code at VOUT (mV) | untrimmed (mV) |
|---|---|---|---|---|---|---|---|---|---|
| corner | tt | 16 | 16 | 0 | 1.994 | +0.754 | +0.749 | +0.754 | +0.754 |
| corner | ss_cold | 16 | 16 | 0 | 1.981 | -0.639 | -0.651 | -0.639 | -0.639 |
| corner | ff_hot | 16 | 16 | 0 | 1.988 | +0.255 | +0.251 | +0.255 | +0.255 |
| crossing | ss_cold_hv | 16 | 16 | 0 | 1.991 | -0.003 | -0.007 | -0.003 | -0.003 |
| crossing | ff_hot_lv | 16 | 16 | 0 | 1.976 | +0.081 | +0.073 | +0.081 | +0.081 |
| crossing | ff_cold_hv | 15 | 15 | 0 | 2.000 | -1.021 | -1.024 | -1.021 | +1.051 |
| crossing | ss_cold_rlow | 16 | 16 | 0 | 1.980 | -0.884 | -0.896 | -0.884 | -0.884 |
| crossing | ff_hot_rhigh | 16 | 16 | 0 | 1.986 | +0.221 | +0.217 | +0.221 | +0.221 |
| crossing | sf_cold_lv | 18 | 18 | 0 | 1.974 | -0.116 | -0.123 | -0.116 | -4.019 |
| crossing | fs_cold_lv | 15 | 15 | 0 | 1.992 | +0.652 | +0.640 | +0.652 | +2.923 |
| crossing | sf_hot_hv | 18 | 18 | 0 | 1.975 | +0.610 | +0.606 | +0.610 | -3.320 |
| crossing | fs_hot_hv | 15 | 15 | 0 | 1.986 | -0.167 | -0.172 | -0.167 | +1.936 |
| mismatch | tt sample 1 | 16 | 16 | 0 | 1.995 | -0.113 | -0.118 | -0.113 | -0.113 |
| mismatch | tt sample 2 | 16 | 16 | 0 | 1.986 | +0.939 | +0.934 | +0.939 | +0.939 |
| mismatch | tt sample 3 | 17 | 17 | 0 | 1.985 | +0.338 | +0.333 | +0.338 | -1.629 |
| mismatch | tt sample 4 | 17 | 17 | 0 | 1.981 | +0.262 | +0.257 | +0.262 | -1.681 |
| mismatch | tt sample 5 | 13 | 13 | 0 | 2.007 | -0.102 | -0.107 | -0.102 | +6.110 |
| mismatch | tt sample 6 | 15 | 15 | 0 | 1.994 | +0.053 | +0.047 | +0.053 | +1.962 |
| mismatch | tt sample 7 | 14 | 14 | 0 | 2.002 | +0.762 | +0.757 | +0.762 | +4.915 |
| mismatch | tt sample 8 | 15 | 15 | 0 | 1.995 | -0.314 | -0.319 | -0.314 | +1.979 |
| mismatch | tt sample 9 | 15 | 15 | 0 | 1.989 | -0.840 | -0.845 | -0.840 | +1.304 |
| mismatch | tt sample 10 | 12 | 12 | 0 | 2.021 | +0.051 | +0.046 | +0.051 | +8.216 |
| mismatch | tt sample 11 | 13 | 13 | 0 | 2.018 | -0.286 | -0.291 | -0.286 | +5.948 |
| mismatch | tt sample 12 | 17 | 17 | 0 | 1.988 | -0.156 | -0.162 | -0.156 | -2.135 |
| mismatch | tt sample 13 | 18 | 18 | 0 | 1.980 | +0.023 | +0.018 | +0.023 | -3.922 |
| mismatch | tt sample 14 | 8 | 8 | 0 | 2.062 | +0.850 | +0.845 | +0.850 | +17.371 |
| mismatch | tt sample 15 | 17 | 17 | 0 | 1.991 | -0.026 | -0.031 | -0.026 | -1.961 |
| mismatch | tt sample 16 | 15 | 15 | 0 | 2.009 | +0.398 | +0.393 | +0.398 | +2.617 |
| mismatch | tt sample 17 | 17 | 17 | 0 | 1.988 | +0.349 | +0.344 | +0.349 | -1.600 |
| mismatch | tt sample 18 | 13 | 13 | 0 | 2.017 | +0.791 | +0.785 | +0.791 | +7.145 |
| mismatch | tt sample 19 | 17 | 17 | 0 | 1.983 | -0.232 | -0.237 | -0.232 | -2.188 |
| mismatch | tt sample 20 | 15 | 15 | 0 | 2.002 | +0.044 | +0.038 | +0.044 | +1.912 |
| mismatch | tt sample 21 | 15 | 15 | 0 | 2.004 | +0.587 | +0.582 | +0.587 | +2.507 |
| mismatch | tt sample 22 | 14 | 14 | 0 | 2.016 | +0.792 | +0.786 | +0.792 | +4.955 |
| mismatch | tt sample 23 | 21 | 21 | 0 | 1.942 | -0.765 | -0.770 | -0.765 | -10.438 |
| mismatch | tt sample 24 | 15 | 15 | 0 | 1.990 | +0.436 | +0.431 | +0.436 | +2.323 |
| mismatch | tt sample 25 | 16 | 16 | 0 | 1.987 | -0.987 | -0.992 | -0.987 | -0.987 |
| mismatch | tt sample 26 | 15 | 15 | 0 | 1.994 | -0.530 | -0.535 | -0.530 | +1.814 |
| mismatch | tt sample 27 | 23 | 23 | 0 | 1.945 | +0.077 | +0.072 | +0.077 | -13.517 |
| mismatch | tt sample 28 | 15 | 15 | 0 | 2.008 | +0.825 | +0.820 | +0.825 | +3.142 |
| mismatch | tt sample 29 | 13 | 13 | 0 | 2.004 | -0.082 | -0.087 | -0.082 | +6.029 |
| mismatch | tt sample 30 | 20 | 20 | 0 | 1.963 | +0.503 | +0.498 | +0.503 | -7.221 |
| mismatch | tt sample 31 | 17 | 17 | 0 | 1.981 | -0.105 | -0.110 | -0.105 | -2.062 |
| mismatch | tt sample 32 | 14 | 14 | 0 | 2.003 | +0.959 | +0.954 | +0.959 | +5.272 |
| mismatch | tt sample 33 | 18 | 18 | 0 | 1.975 | +0.114 | +0.109 | +0.114 | -3.805 |
| mismatch | tt sample 34 | 13 | 13 | 0 | 2.001 | -0.370 | -0.375 | -0.370 | +5.690 |
| mismatch | tt sample 35 | 17 | 17 | 0 | 1.985 | -0.358 | -0.363 | -0.358 | -2.309 |
| mismatch | tt sample 36 | 18 | 18 | 0 | 1.988 | +0.877 | +0.872 | +0.877 | -3.074 |
| mismatch | tt sample 37 | 22 | 22 | 0 | 1.961 | +0.584 | +0.579 | +0.584 | -11.029 |
| mismatch | tt sample 38 | 12 | 12 | 0 | 2.027 | +0.419 | +0.414 | +0.419 | +8.620 |
| mismatch | tt sample 39 | 18 | 18 | 0 | 1.987 | +0.185 | +0.180 | +0.185 | -3.799 |
| mismatch | tt sample 40 | 17 | 17 | 0 | 1.985 | +0.124 | +0.119 | +0.124 | -1.822 |
| mismatch | tt sample 41 | 18 | 18 | 0 | 1.977 | -0.611 | -0.616 | -0.611 | -4.605 |
| mismatch | tt sample 42 | 16 | 16 | 0 | 1.999 | +0.509 | +0.504 | +0.509 | +0.509 |
| mismatch | tt sample 43 | 16 | 16 | 0 | 1.997 | +0.910 | +0.905 | +0.910 | +0.910 |
| mismatch | tt sample 44 | 15 | 15 | 0 | 1.997 | -0.799 | -0.804 | -0.799 | +1.403 |
| mismatch | tt sample 45 | 7 | 7 | 0 | 2.059 | -0.933 | -0.938 | -0.933 | +17.823 |
| mismatch | tt sample 46 | 19 | 19 | 0 | 1.980 | -0.460 | -0.465 | -0.460 | -6.345 |
| mismatch | tt sample 47 | 13 | 13 | 0 | 2.006 | -0.366 | -0.371 | -0.366 | +5.758 |
| mismatch | tt sample 48 | 16 | 16 | 0 | 1.992 | -0.451 | -0.456 | -0.451 | -0.451 |
| mismatch | tt sample 49 | 10 | 10 | 0 | 2.035 | -0.103 | -0.108 | -0.103 | +12.343 |
| mismatch | tt sample 50 | 10 | 10 | 0 | 2.030 | +0.756 | +0.751 | +0.756 | +12.940 |
| mismatch | tt sample 51 | 17 | 17 | 0 | 1.985 | -0.275 | -0.280 | -0.275 | -2.226 |
| mismatch | tt sample 52 | 15 | 15 | 0 | 2.000 | +0.736 | +0.731 | +0.736 | +2.809 |
| mismatch | tt sample 53 | 12 | 12 | 0 | 2.011 | -0.209 | -0.214 | -0.209 | +7.965 |
| mismatch | tt sample 54 | 19 | 19 | 0 | 1.980 | +0.617 | +0.612 | +0.617 | -5.290 |
| mismatch | tt sample 55 | 15 | 15 | 0 | 1.997 | +0.708 | +0.702 | +0.708 | +3.019 |
| mismatch | tt sample 56 | 19 | 19 | 0 | 1.968 | +0.905 | +0.900 | +0.905 | -4.939 |
| mismatch | tt sample 57 | 18 | 18 | 0 | 1.981 | +0.174 | +0.169 | +0.174 | -3.741 |
| mismatch | tt sample 58 | 16 | 16 | 0 | 1.992 | +0.650 | +0.645 | +0.650 | +0.650 |
| mismatch | tt sample 59 | 13 | 13 | 0 | 2.011 | -0.437 | -0.442 | -0.437 | +5.865 |
| mismatch | tt sample 60 | 10 | 10 | 0 | 2.032 | -0.056 | -0.061 | -0.056 | +12.136 |
| mismatch | tt sample 61 | 18 | 18 | 0 | 1.982 | +0.270 | +0.265 | +0.270 | -3.635 |
| mismatch | tt sample 62 | 8 | 8 | 0 | 2.045 | -0.455 | -0.460 | -0.455 | +15.870 |
| mismatch | tt sample 63 | 11 | 11 | 0 | 2.021 | +0.499 | +0.493 | +0.499 | +10.505 |
| mismatch | tt sample 64 | 20 | 20 | 0 | 1.966 | -0.681 | -0.686 | -0.681 | -8.670 |
| mismatch | tt sample 65 | 16 | 16 | 0 | 1.989 | +0.112 | +0.107 | +0.112 | +0.112 |
| mismatch | tt sample 66 | 12 | 12 | 0 | 2.015 | -0.950 | -0.955 | -0.950 | +7.175 |
| mismatch | tt sample 67 | 6 | 6 | 0 | 2.060 | -0.743 | -0.748 | -0.743 | +19.968 |
| mismatch | tt sample 68 | 18 | 18 | 0 | 1.981 | -0.318 | -0.323 | -0.318 | -4.239 |
| mismatch | tt sample 69 | 20 | 20 | 0 | 1.970 | +0.544 | +0.539 | +0.544 | -7.193 |
| mismatch | tt sample 70 | 15 | 15 | 0 | 2.004 | +0.069 | +0.064 | +0.069 | +2.144 |
| mismatch | tt sample 71 | 12 | 12 | 0 | 2.029 | +0.954 | +0.948 | +0.954 | +9.008 |
| mismatch | tt sample 72 | 15 | 15 | 0 | 1.994 | -0.783 | -0.788 | -0.783 | +1.285 |
| mismatch | tt sample 73 | 18 | 18 | 0 | 1.974 | -0.916 | -0.921 | -0.916 | -4.845 |
| mismatch | tt sample 74 | 17 | 17 | 0 | 1.976 | -0.703 | -0.707 | -0.703 | -2.651 |
| mismatch | tt sample 75 | 17 | 17 | 0 | 1.975 | -0.673 | -0.679 | -0.673 | -2.613 |
| mismatch | tt sample 76 | 22 | 22 | 0 | 1.950 | -0.455 | -0.460 | -0.455 | -12.094 |
| mismatch | tt sample 77 | 14 | 13 | 1 | 1.996 | +0.994 | +0.989 | -0.990 | +5.160 |
| mismatch | tt sample 78 | 17 | 17 | 0 | 1.987 | -0.283 | -0.288 | -0.283 | -2.225 |
| mismatch | tt sample 79 | 18 | 18 | 0 | 1.980 | +0.847 | +0.842 | +0.847 | -3.112 |
| mismatch | tt sample 80 | 12 | 12 | 0 | 2.021 | -0.096 | -0.101 | -0.096 | +7.916 |
| mismatch | tt sample 81 | 20 | 20 | 0 | 1.966 | -0.405 | -0.410 | -0.405 | -8.272 |
| mismatch | tt sample 82 | 16 | 16 | 0 | 1.991 | -0.610 | -0.615 | -0.610 | -0.610 |
| mismatch | tt sample 83 | 14 | 14 | 0 | 2.006 | +0.571 | +0.566 | +0.571 | +4.727 |
| mismatch | tt sample 84 | 15 | 15 | 0 | 2.007 | +0.644 | +0.639 | +0.644 | +2.696 |
| mismatch | tt sample 85 | 15 | 15 | 0 | 1.997 | +0.045 | +0.040 | +0.045 | +2.222 |
| mismatch | tt sample 86 | 16 | 16 | 0 | 1.991 | -0.581 | -0.586 | -0.581 | -0.581 |
| mismatch | tt sample 87 | 13 | 13 | 0 | 2.008 | -0.082 | -0.087 | -0.082 | +6.159 |
| mismatch | tt sample 88 | 21 | 21 | 0 | 1.961 | +0.546 | +0.541 | +0.546 | -9.182 |
| mismatch | tt sample 89 | 13 | 13 | 0 | 2.005 | -0.709 | -0.714 | -0.709 | +5.441 |
| mismatch | tt sample 90 | 13 | 13 | 0 | 2.004 | -0.604 | -0.609 | -0.604 | +5.673 |
| mismatch | tt sample 91 | 9 | 9 | 0 | 2.044 | +0.824 | +0.819 | +0.824 | +15.248 |
| mismatch | tt sample 92 | 20 | 20 | 0 | 1.965 | +0.947 | +0.942 | +0.947 | -6.909 |
| mismatch | tt sample 93 | 16 | 16 | 0 | 1.984 | -0.490 | -0.495 | -0.490 | -0.490 |
| mismatch | tt sample 94 | 18 | 18 | 0 | 1.979 | -0.305 | -0.310 | -0.305 | -4.223 |
| mismatch | tt sample 95 | 10 | 10 | 0 | 2.031 | -0.088 | -0.093 | -0.088 | +12.183 |
| mismatch | tt sample 96 | 15 | 15 | 0 | 2.004 | +0.595 | +0.590 | +0.595 | +2.711 |
| mismatch | tt sample 97 | 24 | 24 | 0 | 1.932 | -0.268 | -0.273 | -0.268 | -15.704 |
| mismatch | tt sample 98 | 14 | 14 | 0 | 2.001 | +0.255 | +0.250 | +0.255 | +4.204 |
| mismatch | tt sample 99 | 14 | 14 | 0 | 2.000 | -0.460 | -0.465 | -0.460 | +3.504 |
| mismatch | tt sample 100 | 15 | 15 | 0 | 1.994 | -0.884 | -0.889 | -0.884 | +1.236 |

(beyond): the target lay beyond the end code's reading, which held it within the limit.
