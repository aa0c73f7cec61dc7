# Trim sweep

The tester procedure (model/tester.py) applied to transistor runs of the whole IP: every corner of the specification, every crossing of sweeps/runs.toml and make mc's mismatch samples at tt (1.8 V, 27 C). Each run is the trim bench (benches/trim.py): the operating point at each of the 32 codes with the ladder and 10 pF on VOUT and the tester's 100 MOhm and 30 pF on TP, TSEL = 01. It keeps VOUT and TP at every code in trim_readings.csv under build/trim_sweep, and scripts/trim_sweep.py applies the procedure to the TP readings again, so `make trim-sweep ARGS=--no-run` records the saved runs without simulating. signoff's note on the netlists: Schematic of vr_start, vr_buf, vr_rtrim, vr_tmux, vr_ctrl (a cell that it does not name ran from its extracted layout).

The trimmed error is VOUT at the chosen code minus 0.600 V, and the error at TP is the tester's reading there. The best code is the one whose VOUT lies closest to 0.600 V. The step is the procedure's, from the TP readings at codes 0 and 31. A miss is a failed run, a refusal, a trimmed error over the specification's 3 mV (vout_trimmed), a code more than 1 LSB from the best (trim_code), or a code that the bench printed other than the one found here.

Command: `make trim-sweep (python3 scripts/trim_sweep.py --samples 100 --jobs 2)`

| run | command | started | exit |
|---|---|---|---|
| tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 0 -j 1 --out build/trim_sweep/tt` | 2026-12-25 17:23 UTC | 0 |
| ss_cold | `signoff sim signoff/vetref.toml trim --corner ss_cold --samples 0 -j 1 --out build/trim_sweep/ss_cold` | 2026-12-25 17:23 UTC | 0 |
| ff_hot | `signoff sim signoff/vetref.toml trim --corner ff_hot --samples 0 -j 1 --out build/trim_sweep/ff_hot` | 2026-12-25 17:23 UTC | 0 |
| ss_cold_hv | `signoff sim sweeps/runs.toml trim --corner ss_cold_hv --samples 0 -j 1 --out build/trim_sweep/ss_cold_hv` | 2026-12-25 17:23 UTC | 0 |
| ff_hot_lv | `signoff sim sweeps/runs.toml trim --corner ff_hot_lv --samples 0 -j 1 --out build/trim_sweep/ff_hot_lv` | 2026-12-25 17:24 UTC | 0 |
| ff_cold_hv | `signoff sim sweeps/runs.toml trim --corner ff_cold_hv --samples 0 -j 1 --out build/trim_sweep/ff_cold_hv` | 2026-12-25 17:24 UTC | 0 |
| ss_cold_rlow | `signoff sim sweeps/runs.toml trim --corner ss_cold_rlow --samples 0 -j 1 --out build/trim_sweep/ss_cold_rlow` | 2026-12-25 17:24 UTC | 0 |
| ff_hot_rhigh | `signoff sim sweeps/runs.toml trim --corner ff_hot_rhigh --samples 0 -j 1 --out build/trim_sweep/ff_hot_rhigh` | 2026-12-25 17:24 UTC | 0 |
| sf_cold_lv | `signoff sim sweeps/runs.toml trim --corner sf_cold_lv --samples 0 -j 1 --out build/trim_sweep/sf_cold_lv` | 2026-12-25 17:24 UTC | 0 |
| fs_cold_lv | `signoff sim sweeps/runs.toml trim --corner fs_cold_lv --samples 0 -j 1 --out build/trim_sweep/fs_cold_lv` | 2026-12-25 17:24 UTC | 0 |
| sf_hot_hv | `signoff sim sweeps/runs.toml trim --corner sf_hot_hv --samples 0 -j 1 --out build/trim_sweep/sf_hot_hv` | 2026-12-25 17:25 UTC | 0 |
| fs_hot_hv | `signoff sim sweeps/runs.toml trim --corner fs_hot_hv --samples 0 -j 1 --out build/trim_sweep/fs_hot_hv` | 2026-12-25 17:25 UTC | 0 |
| mc_tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 100 -j 2 --out build/trim_sweep/mc_tt` | 2026-12-25 17:25 UTC | 1 |

signoff exits with 1 when a row of the run misses. Rows that signoff judged missed in these runs (each is its own open item, not a miss of the procedure):

- mc_tt: untrimmed_sigma, missed on the schematic: 7.134445 mV (at most 7) at tt, sigma of 100 samples

The procedure chose codes 8 to 25 over the 112 dies it trimmed; 0 of them lay beyond an end code's reading.

## Summary

| group | dies | with readings | refused | worst trimmed at VOUT (mV) | worst untrimmed (mV) | worst code error (LSB) | misses |
|---|---|---|---|---|---|---|---|
| corner | 3 | 3 | 0 | +0.75 (tt) | +0.75 (tt) | 0 | 0 |
| crossing | 9 | 9 | 0 | -1.02 (ff_cold_hv) | -4.02 (sf_cold_lv) | 0 | 0 |
| mismatch | 100 | 100 | 0 | +1.04 (tt sample 7) | +17.10 (tt sample 60) | 0 | 0 |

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
| mismatch | tt sample 1 | 17 | 17 | 0 | 1.978 | -0.966 | -0.971 | -0.966 | -2.919 |
| mismatch | tt sample 2 | 15 | 15 | 0 | 1.990 | +0.159 | +0.153 | +0.159 | +2.226 |
| mismatch | tt sample 3 | 16 | 16 | 0 | 1.993 | -0.634 | -0.640 | -0.634 | -0.634 |
| mismatch | tt sample 4 | 17 | 17 | 0 | 1.987 | -0.509 | -0.514 | -0.509 | -2.487 |
| mismatch | tt sample 5 | 15 | 15 | 0 | 1.994 | -0.135 | -0.140 | -0.135 | +1.786 |
| mismatch | tt sample 6 | 16 | 16 | 0 | 1.989 | +0.328 | +0.322 | +0.328 | +0.328 |
| mismatch | tt sample 7 | 16 | 16 | 0 | 1.986 | +1.039 | +1.034 | +1.039 | +1.039 |
| mismatch | tt sample 8 | 15 | 15 | 0 | 1.991 | -0.678 | -0.683 | -0.678 | +1.344 |
| mismatch | tt sample 9 | 13 | 13 | 0 | 2.011 | +0.693 | +0.688 | +0.693 | +6.664 |
| mismatch | tt sample 10 | 13 | 13 | 0 | 2.013 | +0.166 | +0.160 | +0.166 | +6.409 |
| mismatch | tt sample 11 | 11 | 11 | 0 | 2.028 | +0.228 | +0.223 | +0.228 | +10.569 |
| mismatch | tt sample 12 | 17 | 17 | 0 | 1.984 | -0.726 | -0.731 | -0.726 | -2.660 |
| mismatch | tt sample 13 | 19 | 19 | 0 | 1.975 | -0.364 | -0.369 | -0.364 | -6.273 |
| mismatch | tt sample 14 | 8 | 8 | 0 | 2.054 | +0.027 | +0.022 | +0.027 | +16.615 |
| mismatch | tt sample 15 | 17 | 17 | 0 | 1.994 | +0.185 | +0.180 | +0.185 | -1.751 |
| mismatch | tt sample 16 | 15 | 15 | 0 | 2.002 | -0.548 | -0.553 | -0.548 | +1.544 |
| mismatch | tt sample 17 | 16 | 16 | 0 | 1.996 | -0.774 | -0.778 | -0.774 | -0.774 |
| mismatch | tt sample 18 | 11 | 11 | 0 | 2.028 | -0.583 | -0.588 | -0.583 | +9.512 |
| mismatch | tt sample 19 | 16 | 16 | 0 | 1.992 | +0.873 | +0.868 | +0.873 | +0.873 |
| mismatch | tt sample 20 | 18 | 18 | 0 | 1.982 | -0.321 | -0.326 | -0.321 | -4.294 |
| mismatch | tt sample 21 | 16 | 16 | 0 | 1.997 | +0.042 | +0.037 | +0.042 | +0.042 |
| mismatch | tt sample 22 | 13 | 13 | 0 | 2.020 | -0.279 | -0.284 | -0.279 | +5.889 |
| mismatch | tt sample 23 | 21 | 21 | 0 | 1.952 | +0.654 | +0.649 | +0.654 | -9.161 |
| mismatch | tt sample 24 | 16 | 16 | 0 | 1.988 | -0.240 | -0.245 | -0.240 | -0.240 |
| mismatch | tt sample 25 | 18 | 18 | 0 | 1.975 | -0.495 | -0.499 | -0.495 | -4.401 |
| mismatch | tt sample 26 | 17 | 17 | 0 | 1.981 | +0.422 | +0.417 | +0.422 | -1.496 |
| mismatch | tt sample 27 | 25 | 25 | 0 | 1.933 | +0.316 | +0.311 | +0.316 | -17.097 |
| mismatch | tt sample 28 | 16 | 16 | 0 | 1.988 | -0.095 | -0.100 | -0.095 | -0.095 |
| mismatch | tt sample 29 | 13 | 13 | 0 | 2.003 | -0.521 | -0.526 | -0.521 | +5.485 |
| mismatch | tt sample 30 | 20 | 20 | 0 | 1.966 | -0.432 | -0.437 | -0.432 | -8.330 |
| mismatch | tt sample 31 | 17 | 17 | 0 | 1.976 | -0.869 | -0.875 | -0.869 | -2.807 |
| mismatch | tt sample 32 | 14 | 14 | 0 | 1.997 | +0.562 | +0.557 | +0.562 | +4.653 |
| mismatch | tt sample 33 | 17 | 17 | 0 | 1.984 | +0.121 | +0.116 | +0.121 | -1.829 |
| mismatch | tt sample 34 | 12 | 12 | 0 | 2.005 | +0.131 | +0.126 | +0.131 | +8.232 |
| mismatch | tt sample 35 | 17 | 17 | 0 | 1.988 | -0.469 | -0.474 | -0.469 | -2.429 |
| mismatch | tt sample 36 | 18 | 18 | 0 | 1.975 | -0.238 | -0.243 | -0.238 | -4.106 |
| mismatch | tt sample 37 | 23 | 23 | 0 | 1.944 | -0.136 | -0.141 | -0.136 | -13.701 |
| mismatch | tt sample 38 | 15 | 15 | 0 | 2.004 | +0.179 | +0.174 | +0.179 | +2.344 |
| mismatch | tt sample 39 | 17 | 17 | 0 | 1.993 | +0.168 | +0.163 | +0.168 | -1.793 |
| mismatch | tt sample 40 | 18 | 18 | 0 | 1.970 | -0.925 | -0.931 | -0.925 | -4.828 |
| mismatch | tt sample 41 | 18 | 18 | 0 | 1.983 | +0.852 | +0.847 | +0.852 | -3.075 |
| mismatch | tt sample 42 | 14 | 14 | 0 | 2.009 | +0.450 | +0.445 | +0.450 | +4.781 |
| mismatch | tt sample 43 | 11 | 11 | 0 | 2.025 | -0.933 | -0.938 | -0.933 | +9.290 |
| mismatch | tt sample 44 | 15 | 15 | 0 | 1.998 | -0.070 | -0.075 | -0.070 | +2.059 |
| mismatch | tt sample 45 | 8 | 8 | 0 | 2.053 | +0.201 | +0.196 | +0.201 | +16.593 |
| mismatch | tt sample 46 | 19 | 19 | 0 | 1.979 | +0.116 | +0.111 | +0.116 | -5.811 |
| mismatch | tt sample 47 | 12 | 12 | 0 | 2.016 | -0.072 | -0.077 | -0.072 | +7.887 |
| mismatch | tt sample 48 | 16 | 16 | 0 | 1.996 | -0.409 | -0.415 | -0.409 | -0.409 |
| mismatch | tt sample 49 | 10 | 10 | 0 | 2.039 | +0.153 | +0.148 | +0.153 | +12.380 |
| mismatch | tt sample 50 | 10 | 10 | 0 | 2.031 | -0.611 | -0.616 | -0.611 | +11.640 |
| mismatch | tt sample 51 | 16 | 16 | 0 | 1.986 | -0.481 | -0.486 | -0.481 | -0.481 |
| mismatch | tt sample 52 | 17 | 17 | 0 | 1.983 | -0.924 | -0.929 | -0.924 | -2.874 |
| mismatch | tt sample 53 | 11 | 11 | 0 | 2.027 | +0.344 | +0.339 | +0.344 | +10.492 |
| mismatch | tt sample 54 | 20 | 20 | 0 | 1.967 | -0.096 | -0.101 | -0.096 | -7.954 |
| mismatch | tt sample 55 | 14 | 14 | 0 | 2.002 | -0.909 | -0.914 | -0.909 | +3.079 |
| mismatch | tt sample 56 | 19 | 19 | 0 | 1.955 | -0.322 | -0.327 | -0.322 | -6.132 |
| mismatch | tt sample 57 | 18 | 18 | 0 | 1.971 | -0.391 | -0.396 | -0.391 | -4.353 |
| mismatch | tt sample 58 | 15 | 15 | 0 | 1.993 | -0.295 | -0.300 | -0.295 | +1.845 |
| mismatch | tt sample 59 | 13 | 13 | 0 | 2.010 | +0.445 | +0.440 | +0.445 | +6.531 |
| mismatch | tt sample 60 | 8 | 8 | 0 | 2.043 | +0.651 | +0.646 | +0.651 | +17.101 |
| mismatch | tt sample 61 | 17 | 17 | 0 | 1.982 | -0.183 | -0.188 | -0.183 | -2.121 |
| mismatch | tt sample 62 | 8 | 8 | 0 | 2.053 | +0.334 | +0.329 | +0.334 | +16.891 |
| mismatch | tt sample 63 | 11 | 11 | 0 | 2.032 | +0.852 | +0.847 | +0.852 | +10.975 |
| mismatch | tt sample 64 | 21 | 21 | 0 | 1.961 | +0.382 | +0.377 | +0.382 | -9.371 |
| mismatch | tt sample 65 | 16 | 16 | 0 | 1.989 | +0.222 | +0.217 | +0.222 | +0.222 |
| mismatch | tt sample 66 | 13 | 13 | 0 | 2.019 | +0.228 | +0.223 | +0.228 | +6.338 |
| mismatch | tt sample 67 | 8 | 8 | 0 | 2.048 | -0.102 | -0.107 | -0.102 | +16.275 |
| mismatch | tt sample 68 | 17 | 17 | 0 | 1.986 | -0.498 | -0.504 | -0.498 | -2.463 |
| mismatch | tt sample 69 | 19 | 19 | 0 | 1.971 | +0.251 | +0.246 | +0.251 | -5.582 |
| mismatch | tt sample 70 | 16 | 16 | 0 | 1.992 | +0.499 | +0.494 | +0.499 | +0.499 |
| mismatch | tt sample 71 | 9 | 9 | 0 | 2.048 | +0.577 | +0.572 | +0.577 | +15.208 |
| mismatch | tt sample 72 | 17 | 17 | 0 | 1.980 | +0.104 | +0.099 | +0.104 | -1.840 |
| mismatch | tt sample 73 | 17 | 17 | 0 | 1.982 | -0.422 | -0.427 | -0.422 | -2.405 |
| mismatch | tt sample 74 | 18 | 18 | 0 | 1.982 | +0.870 | +0.865 | +0.870 | -3.072 |
| mismatch | tt sample 75 | 18 | 18 | 0 | 1.973 | +0.845 | +0.840 | +0.845 | -3.087 |
| mismatch | tt sample 76 | 22 | 22 | 0 | 1.953 | -0.829 | -0.833 | -0.829 | -12.525 |
| mismatch | tt sample 77 | 12 | 12 | 0 | 2.011 | -0.546 | -0.551 | -0.546 | +7.344 |
| mismatch | tt sample 78 | 20 | 20 | 0 | 1.972 | +0.607 | +0.601 | +0.607 | -7.233 |
| mismatch | tt sample 79 | 17 | 17 | 0 | 1.988 | +0.779 | +0.774 | +0.779 | -1.177 |
| mismatch | tt sample 80 | 15 | 15 | 0 | 2.001 | -0.127 | -0.132 | -0.127 | +1.935 |
| mismatch | tt sample 81 | 17 | 17 | 0 | 1.983 | -0.937 | -0.941 | -0.937 | -2.894 |
| mismatch | tt sample 82 | 19 | 19 | 0 | 1.970 | +0.476 | +0.471 | +0.476 | -5.341 |
| mismatch | tt sample 83 | 14 | 14 | 0 | 2.005 | -0.886 | -0.892 | -0.886 | +3.152 |
| mismatch | tt sample 84 | 15 | 15 | 0 | 2.008 | +0.953 | +0.948 | +0.953 | +3.218 |
| mismatch | tt sample 85 | 16 | 16 | 0 | 1.994 | +0.982 | +0.977 | +0.982 | +0.982 |
| mismatch | tt sample 86 | 18 | 18 | 0 | 1.980 | -0.073 | -0.078 | -0.073 | -3.955 |
| mismatch | tt sample 87 | 13 | 13 | 0 | 2.007 | -0.772 | -0.777 | -0.772 | +5.262 |
| mismatch | tt sample 88 | 22 | 22 | 0 | 1.954 | +0.687 | +0.682 | +0.687 | -10.943 |
| mismatch | tt sample 89 | 13 | 13 | 0 | 2.002 | -0.334 | -0.339 | -0.334 | +5.741 |
| mismatch | tt sample 90 | 12 | 12 | 0 | 2.011 | +0.080 | +0.075 | +0.080 | +7.994 |
| mismatch | tt sample 91 | 10 | 10 | 0 | 2.039 | +0.714 | +0.709 | +0.714 | +13.103 |
| mismatch | tt sample 92 | 16 | 16 | 0 | 1.992 | -0.826 | -0.831 | -0.826 | -0.826 |
| mismatch | tt sample 93 | 15 | 15 | 0 | 1.991 | -0.374 | -0.379 | -0.374 | +1.819 |
| mismatch | tt sample 94 | 18 | 18 | 0 | 1.978 | -0.974 | -0.979 | -0.974 | -4.927 |
| mismatch | tt sample 95 | 9 | 9 | 0 | 2.042 | -0.598 | -0.603 | -0.598 | +13.778 |
| mismatch | tt sample 96 | 14 | 14 | 0 | 2.009 | +0.165 | +0.160 | +0.165 | +4.319 |
| mismatch | tt sample 97 | 22 | 22 | 0 | 1.950 | -0.445 | -0.451 | -0.445 | -12.168 |
| mismatch | tt sample 98 | 15 | 15 | 0 | 1.997 | -0.366 | -0.371 | -0.366 | +1.597 |
| mismatch | tt sample 99 | 15 | 15 | 0 | 2.003 | +0.820 | +0.815 | +0.820 | +2.880 |
| mismatch | tt sample 100 | 17 | 17 | 0 | 1.994 | +0.834 | +0.828 | +0.834 | -1.120 |

(beyond): the target lay beyond the end code's reading, which held it within the limit.
