# Trim sweep

The tester procedure (model/tester.py) applied to transistor runs of the whole IP: every corner of the specification, every crossing of sweeps/runs.toml and make mc's mismatch samples at tt (1.8 V, 27 C). Each run is the trim bench (benches/trim.py): the operating point at each of the 32 codes with the ladder and 10 pF on VOUT and the tester's 100 MOhm and 30 pF on TP, TSEL = 01. It keeps VOUT and TP at every code in trim_readings.csv under build/trim_sweep, and scripts/trim_sweep.py applies the procedure to the TP readings again, so `make trim-sweep ARGS=--no-run` records the saved runs without simulating. signoff's note on the netlists: Schematic of vr_start, vr_buf, vr_rtrim, vr_tmux, vr_ctrl (a cell that it does not name ran from its extracted layout).

The trimmed error is VOUT at the chosen code minus 0.600 V, and the error at TP is the tester's reading there. The best code is the one whose VOUT lies closest to 0.600 V. The step is the procedure's, from the TP readings at codes 0 and 31. A miss is a failed run, a refusal, a trimmed error over the specification's 3 mV (vout_trimmed), a code more than 1 LSB from the best (trim_code), or a code that the bench printed other than the one found here.

Command: `make trim-sweep (python3 scripts/trim_sweep.py --samples 100 --jobs 2), recorded again from the saved runs with --no-run`

| run | command | started | exit |
|---|---|---|---|
| tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 0 -j 1 --out build/trim_sweep/tt` | 2026-12-25 13:26 UTC | 0 |
| ss_cold | `signoff sim signoff/vetref.toml trim --corner ss_cold --samples 0 -j 1 --out build/trim_sweep/ss_cold` | 2026-12-25 13:26 UTC | 0 |
| ff_hot | `signoff sim signoff/vetref.toml trim --corner ff_hot --samples 0 -j 1 --out build/trim_sweep/ff_hot` | 2026-12-25 13:27 UTC | 0 |
| ss_cold_hv | `signoff sim sweeps/runs.toml trim --corner ss_cold_hv --samples 0 -j 1 --out build/trim_sweep/ss_cold_hv` | 2026-12-25 13:27 UTC | 0 |
| ff_hot_lv | `signoff sim sweeps/runs.toml trim --corner ff_hot_lv --samples 0 -j 1 --out build/trim_sweep/ff_hot_lv` | 2026-12-25 13:27 UTC | 0 |
| ff_cold_hv | `signoff sim sweeps/runs.toml trim --corner ff_cold_hv --samples 0 -j 1 --out build/trim_sweep/ff_cold_hv` | 2026-12-25 13:27 UTC | 0 |
| ss_cold_rlow | `signoff sim sweeps/runs.toml trim --corner ss_cold_rlow --samples 0 -j 1 --out build/trim_sweep/ss_cold_rlow` | 2026-12-25 13:27 UTC | 0 |
| ff_hot_rhigh | `signoff sim sweeps/runs.toml trim --corner ff_hot_rhigh --samples 0 -j 1 --out build/trim_sweep/ff_hot_rhigh` | 2026-12-25 13:27 UTC | 0 |
| sf_cold_lv | `signoff sim sweeps/runs.toml trim --corner sf_cold_lv --samples 0 -j 1 --out build/trim_sweep/sf_cold_lv` | 2026-12-25 13:28 UTC | 0 |
| fs_cold_lv | `signoff sim sweeps/runs.toml trim --corner fs_cold_lv --samples 0 -j 1 --out build/trim_sweep/fs_cold_lv` | 2026-12-25 13:28 UTC | 0 |
| sf_hot_hv | `signoff sim sweeps/runs.toml trim --corner sf_hot_hv --samples 0 -j 1 --out build/trim_sweep/sf_hot_hv` | 2026-12-25 13:28 UTC | 0 |
| fs_hot_hv | `signoff sim sweeps/runs.toml trim --corner fs_hot_hv --samples 0 -j 1 --out build/trim_sweep/fs_hot_hv` | 2026-12-25 13:28 UTC | 0 |
| mc_tt | `signoff sim signoff/vetref.toml trim --corner tt --samples 100 -j 2 --out build/trim_sweep/mc_tt` | 2026-12-25 13:28 UTC | 1 |

signoff exits with 1 when a row of the run misses. Rows that signoff judged missed in these runs (each is its own open item, not a miss of the procedure):

- mc_tt: untrimmed_sigma, missed on the schematic: 7.303223 mV (at most 7) at tt, sigma of 100 samples

The procedure chose codes 7 to 26 over the 112 dies it trimmed; 0 of them lay beyond an end code's reading.

## Summary

| group | dies | with readings | refused | worst trimmed at VOUT (mV) | worst untrimmed (mV) | worst code error (LSB) | misses |
|---|---|---|---|---|---|---|---|
| corner | 3 | 3 | 0 | +0.75 (tt) | +0.75 (tt) | 0 | 0 |
| crossing | 9 | 9 | 0 | -0.97 (ff_cold_hv) | -4.00 (sf_cold_lv) | 0 | 0 |
| mismatch | 100 | 100 | 0 | +1.36 (tt sample 62) | -18.34 (tt sample 27) | 0 | 0 |

## Misses

None.

## Every run

| group | die | code | best code | code error (LSB) | step (mV) | trimmed at VOUT (mV) | at TP (mV) | best code at VOUT (mV) | untrimmed (mV) |
|---|---|---|---|---|---|---|---|---|---|
| corner | tt | 16 | 16 | 0 | 1.942 | +0.755 | +0.750 | +0.755 | +0.755 |
| corner | ss_cold | 16 | 16 | 0 | 1.930 | -0.619 | -0.631 | -0.619 | -0.619 |
| corner | ff_hot | 16 | 16 | 0 | 1.936 | +0.238 | +0.234 | +0.238 | +0.238 |
| crossing | ss_cold_hv | 16 | 16 | 0 | 1.939 | -0.004 | -0.008 | -0.004 | -0.004 |
| crossing | ff_hot_lv | 16 | 16 | 0 | 1.925 | +0.078 | +0.070 | +0.078 | +0.078 |
| crossing | ff_cold_hv | 15 | 15 | 0 | 1.948 | -0.968 | -0.971 | -0.968 | +1.051 |
| crossing | ss_cold_rlow | 16 | 16 | 0 | 1.929 | -0.867 | -0.879 | -0.867 | -0.867 |
| crossing | ff_hot_rhigh | 16 | 16 | 0 | 1.934 | +0.188 | +0.185 | +0.188 | +0.188 |
| crossing | sf_cold_lv | 18 | 18 | 0 | 1.924 | -0.196 | -0.204 | -0.196 | -3.998 |
| crossing | fs_cold_lv | 15 | 15 | 0 | 1.940 | +0.714 | +0.701 | +0.714 | +2.936 |
| crossing | sf_hot_hv | 18 | 18 | 0 | 1.924 | +0.669 | +0.664 | +0.669 | -3.337 |
| crossing | fs_hot_hv | 15 | 15 | 0 | 1.934 | -0.140 | -0.145 | -0.140 | +1.911 |
| mismatch | tt sample 1 | 18 | 18 | 0 | 1.931 | -0.460 | -0.465 | -0.460 | -4.308 |
| mismatch | tt sample 2 | 15 | 15 | 0 | 1.942 | -0.255 | -0.260 | -0.255 | +1.821 |
| mismatch | tt sample 3 | 18 | 18 | 0 | 1.931 | +0.776 | +0.771 | +0.776 | -2.997 |
| mismatch | tt sample 4 | 15 | 15 | 0 | 1.949 | -0.977 | -0.982 | -0.977 | +1.214 |
| mismatch | tt sample 5 | 12 | 12 | 0 | 1.958 | +0.627 | +0.622 | +0.627 | +7.874 |
| mismatch | tt sample 6 | 14 | 14 | 0 | 1.951 | +0.248 | +0.243 | +0.248 | +3.775 |
| mismatch | tt sample 7 | 14 | 14 | 0 | 1.947 | +0.040 | +0.035 | +0.040 | +3.422 |
| mismatch | tt sample 8 | 17 | 17 | 0 | 1.931 | +0.165 | +0.160 | +0.165 | -1.703 |
| mismatch | tt sample 9 | 15 | 15 | 0 | 1.939 | +0.037 | +0.032 | +0.037 | +2.121 |
| mismatch | tt sample 10 | 12 | 12 | 0 | 1.965 | +0.045 | +0.039 | +0.045 | +7.639 |
| mismatch | tt sample 11 | 9 | 9 | 0 | 1.983 | -1.091 | -1.096 | -1.091 | +13.005 |
| mismatch | tt sample 12 | 19 | 19 | 0 | 1.919 | +0.564 | +0.559 | +0.564 | -5.166 |
| mismatch | tt sample 13 | 18 | 18 | 0 | 1.929 | +0.295 | +0.290 | +0.295 | -3.533 |
| mismatch | tt sample 14 | 8 | 8 | 0 | 2.000 | -0.418 | -0.423 | -0.418 | +15.299 |
| mismatch | tt sample 15 | 17 | 17 | 0 | 1.935 | -0.889 | -0.894 | -0.889 | -2.832 |
| mismatch | tt sample 16 | 15 | 15 | 0 | 1.956 | +0.732 | +0.727 | +0.732 | +2.716 |
| mismatch | tt sample 17 | 18 | 18 | 0 | 1.932 | -0.002 | -0.007 | -0.002 | -3.825 |
| mismatch | tt sample 18 | 11 | 11 | 0 | 1.980 | +0.459 | +0.454 | +0.459 | +10.349 |
| mismatch | tt sample 19 | 14 | 14 | 0 | 1.954 | +0.916 | +0.911 | +0.916 | +4.281 |
| mismatch | tt sample 20 | 20 | 20 | 0 | 1.913 | +0.315 | +0.310 | +0.315 | -7.321 |
| mismatch | tt sample 21 | 14 | 14 | 0 | 1.954 | -0.170 | -0.175 | -0.170 | +3.168 |
| mismatch | tt sample 22 | 13 | 13 | 0 | 1.966 | -0.136 | -0.140 | -0.136 | +5.905 |
| mismatch | tt sample 23 | 20 | 20 | 0 | 1.913 | +0.574 | +0.569 | +0.574 | -7.015 |
| mismatch | tt sample 24 | 14 | 14 | 0 | 1.952 | -0.489 | -0.494 | -0.489 | +3.255 |
| mismatch | tt sample 25 | 16 | 16 | 0 | 1.932 | -0.427 | -0.432 | -0.427 | -0.427 |
| mismatch | tt sample 26 | 17 | 17 | 0 | 1.929 | -0.575 | -0.580 | -0.575 | -2.455 |
| mismatch | tt sample 27 | 26 | 26 | 0 | 1.874 | +0.347 | +0.342 | +0.347 | -18.341 |
| mismatch | tt sample 28 | 15 | 15 | 0 | 1.946 | -0.104 | -0.109 | -0.104 | +2.109 |
| mismatch | tt sample 29 | 14 | 14 | 0 | 1.954 | +0.721 | +0.716 | +0.721 | +4.126 |
| mismatch | tt sample 30 | 23 | 23 | 0 | 1.895 | +0.090 | +0.085 | +0.090 | -13.175 |
| mismatch | tt sample 31 | 16 | 16 | 0 | 1.939 | +0.368 | +0.363 | +0.368 | +0.368 |
| mismatch | tt sample 32 | 15 | 15 | 0 | 1.953 | +0.310 | +0.305 | +0.310 | +2.490 |
| mismatch | tt sample 33 | 18 | 18 | 0 | 1.927 | +0.642 | +0.636 | +0.642 | -3.188 |
| mismatch | tt sample 34 | 12 | 12 | 0 | 1.958 | +0.133 | +0.128 | +0.133 | +7.512 |
| mismatch | tt sample 35 | 16 | 16 | 0 | 1.940 | -0.527 | -0.532 | -0.527 | -0.527 |
| mismatch | tt sample 36 | 19 | 19 | 0 | 1.928 | -0.097 | -0.102 | -0.097 | -5.811 |
| mismatch | tt sample 37 | 25 | 25 | 0 | 1.887 | -0.082 | -0.087 | -0.082 | -17.026 |
| mismatch | tt sample 38 | 10 | 10 | 0 | 1.980 | +0.187 | +0.182 | +0.187 | +11.639 |
| mismatch | tt sample 39 | 18 | 18 | 0 | 1.932 | -0.215 | -0.220 | -0.215 | -4.027 |
| mismatch | tt sample 40 | 16 | 16 | 0 | 1.941 | +0.207 | +0.202 | +0.207 | +0.207 |
| mismatch | tt sample 41 | 19 | 19 | 0 | 1.921 | -0.327 | -0.333 | -0.327 | -6.029 |
| mismatch | tt sample 42 | 13 | 13 | 0 | 1.961 | -0.269 | -0.274 | -0.269 | +5.759 |
| mismatch | tt sample 43 | 16 | 16 | 0 | 1.942 | +0.326 | +0.321 | +0.326 | +0.326 |
| mismatch | tt sample 44 | 17 | 17 | 0 | 1.933 | +0.608 | +0.603 | +0.608 | -1.301 |
| mismatch | tt sample 45 | 10 | 10 | 0 | 1.984 | +0.947 | +0.942 | +0.947 | +12.536 |
| mismatch | tt sample 46 | 19 | 19 | 0 | 1.930 | -0.220 | -0.225 | -0.220 | -5.885 |
| mismatch | tt sample 47 | 12 | 12 | 0 | 1.966 | -0.005 | -0.010 | -0.005 | +7.364 |
| mismatch | tt sample 48 | 16 | 16 | 0 | 1.936 | -0.150 | -0.155 | -0.150 | -0.150 |
| mismatch | tt sample 49 | 11 | 11 | 0 | 1.977 | -0.098 | -0.103 | -0.098 | +9.819 |
| mismatch | tt sample 50 | 9 | 9 | 0 | 1.988 | +0.086 | +0.081 | +0.086 | +14.234 |
| mismatch | tt sample 51 | 18 | 18 | 0 | 1.936 | +0.521 | +0.516 | +0.521 | -3.363 |
| mismatch | tt sample 52 | 15 | 15 | 0 | 1.950 | +0.277 | +0.272 | +0.277 | +2.412 |
| mismatch | tt sample 53 | 11 | 11 | 0 | 1.972 | -0.182 | -0.187 | -0.182 | +9.931 |
| mismatch | tt sample 54 | 21 | 21 | 0 | 1.915 | +0.096 | +0.091 | +0.096 | -9.445 |
| mismatch | tt sample 55 | 16 | 16 | 0 | 1.935 | -0.445 | -0.450 | -0.445 | -0.445 |
| mismatch | tt sample 56 | 18 | 18 | 0 | 1.925 | -0.024 | -0.029 | -0.024 | -3.839 |
| mismatch | tt sample 57 | 18 | 18 | 0 | 1.928 | +0.745 | +0.740 | +0.745 | -3.091 |
| mismatch | tt sample 58 | 15 | 15 | 0 | 1.944 | +0.139 | +0.133 | +0.139 | +2.266 |
| mismatch | tt sample 59 | 13 | 13 | 0 | 1.963 | -0.731 | -0.736 | -0.731 | +5.159 |
| mismatch | tt sample 60 | 7 | 7 | 0 | 2.004 | -0.717 | -0.722 | -0.717 | +17.656 |
| mismatch | tt sample 61 | 20 | 20 | 0 | 1.914 | -0.420 | -0.424 | -0.420 | -8.084 |
| mismatch | tt sample 62 | 8 | 8 | 0 | 2.001 | +1.356 | +1.351 | +1.356 | +16.779 |
| mismatch | tt sample 63 | 11 | 11 | 0 | 1.971 | +0.438 | +0.433 | +0.438 | +10.479 |
| mismatch | tt sample 64 | 21 | 21 | 0 | 1.908 | -0.119 | -0.124 | -0.119 | -9.558 |
| mismatch | tt sample 65 | 16 | 16 | 0 | 1.937 | +0.356 | +0.351 | +0.356 | +0.356 |
| mismatch | tt sample 66 | 12 | 12 | 0 | 1.971 | +0.423 | +0.418 | +0.423 | +7.747 |
| mismatch | tt sample 67 | 9 | 9 | 0 | 1.990 | +0.512 | +0.507 | +0.512 | +14.640 |
| mismatch | tt sample 68 | 16 | 16 | 0 | 1.950 | +0.540 | +0.535 | +0.540 | +0.540 |
| mismatch | tt sample 69 | 18 | 18 | 0 | 1.922 | +0.006 | +0.000 | +0.006 | -4.391 |
| mismatch | tt sample 70 | 13 | 13 | 0 | 1.959 | -1.117 | -1.122 | -1.117 | +4.856 |
| mismatch | tt sample 71 | 9 | 9 | 0 | 1.984 | -0.771 | -0.776 | -0.771 | +13.264 |
| mismatch | tt sample 72 | 18 | 18 | 0 | 1.919 | -0.010 | -0.015 | -0.010 | -3.796 |
| mismatch | tt sample 73 | 17 | 17 | 0 | 1.935 | +0.710 | +0.705 | +0.710 | -1.198 |
| mismatch | tt sample 74 | 16 | 16 | 0 | 1.932 | -0.673 | -0.678 | -0.673 | -0.673 |
| mismatch | tt sample 75 | 16 | 16 | 0 | 1.932 | -0.697 | -0.702 | -0.697 | -0.697 |
| mismatch | tt sample 76 | 25 | 25 | 0 | 1.892 | +0.615 | +0.610 | +0.615 | -16.474 |
| mismatch | tt sample 77 | 13 | 13 | 0 | 1.961 | -0.454 | -0.459 | -0.454 | +5.540 |
| mismatch | tt sample 78 | 18 | 18 | 0 | 1.927 | +0.124 | +0.118 | +0.124 | -3.692 |
| mismatch | tt sample 79 | 14 | 14 | 0 | 1.954 | -0.099 | -0.103 | -0.099 | +3.379 |
| mismatch | tt sample 80 | 13 | 13 | 0 | 1.961 | -0.236 | -0.241 | -0.236 | +5.759 |
| mismatch | tt sample 81 | 20 | 20 | 0 | 1.907 | -0.124 | -0.129 | -0.124 | -8.293 |
| mismatch | tt sample 82 | 17 | 17 | 0 | 1.930 | -0.558 | -0.563 | -0.558 | -2.420 |
| mismatch | tt sample 83 | 16 | 16 | 0 | 1.942 | +0.193 | +0.188 | +0.193 | +0.193 |
| mismatch | tt sample 84 | 14 | 14 | 0 | 1.960 | +0.840 | +0.835 | +0.840 | +4.413 |
| mismatch | tt sample 85 | 16 | 16 | 0 | 1.944 | +0.702 | +0.697 | +0.702 | +0.702 |
| mismatch | tt sample 86 | 16 | 16 | 0 | 1.930 | -0.740 | -0.745 | -0.740 | -0.740 |
| mismatch | tt sample 87 | 14 | 14 | 0 | 1.952 | +1.112 | +1.107 | +1.112 | +4.642 |
| mismatch | tt sample 88 | 21 | 21 | 0 | 1.907 | +0.448 | +0.443 | +0.448 | -8.988 |
| mismatch | tt sample 89 | 14 | 14 | 0 | 1.942 | +0.698 | +0.692 | +0.698 | +3.933 |
| mismatch | tt sample 90 | 13 | 13 | 0 | 1.952 | +0.006 | +0.001 | +0.006 | +5.795 |
| mismatch | tt sample 91 | 7 | 7 | 0 | 2.003 | -0.096 | -0.101 | -0.096 | +18.274 |
| mismatch | tt sample 92 | 17 | 17 | 0 | 1.929 | +0.236 | +0.231 | +0.236 | -1.664 |
| mismatch | tt sample 93 | 16 | 16 | 0 | 1.936 | +0.397 | +0.392 | +0.397 | +0.397 |
| mismatch | tt sample 94 | 15 | 15 | 0 | 1.940 | -0.996 | -1.001 | -0.996 | +1.102 |
| mismatch | tt sample 95 | 10 | 10 | 0 | 1.976 | +0.093 | +0.087 | +0.093 | +11.584 |
| mismatch | tt sample 96 | 15 | 15 | 0 | 1.949 | -0.679 | -0.684 | -0.679 | +1.507 |
| mismatch | tt sample 97 | 20 | 20 | 0 | 1.919 | +0.120 | +0.115 | +0.120 | -7.526 |
| mismatch | tt sample 98 | 13 | 13 | 0 | 1.954 | -0.296 | -0.301 | -0.296 | +5.613 |
| mismatch | tt sample 99 | 15 | 15 | 0 | 1.951 | +0.332 | +0.327 | +0.332 | +2.438 |
| mismatch | tt sample 100 | 16 | 16 | 0 | 1.940 | +0.889 | +0.884 | +0.889 | +0.889 |

(beyond): the target lay beyond the end code's reading, which held it within the limit.
