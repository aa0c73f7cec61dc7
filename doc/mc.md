# Monte Carlo record

The trim bench over 100 mismatch samples at tt (1.8 V, 27 C), made by scripts/mc.py (`make mc` runs 100 samples), outside CI, from each sample's printed figures and signoff's row values. Every figure is from a transistor netlist; signoff's note on the netlists: Schematic of vr_start, vr_buf, vr_rtrim, vr_tmux, vr_ctrl (a cell that it does not name ran from its extracted layout). Each sample draws the kit's mismatch with signoff's fixed seeds; the tester procedure reads TP at every code and chooses one; the errors are VOUT's.

Command: `signoff sim signoff/vetref.toml trim --corner tt --samples 100 -j 2`

Netlist state: commit ed7be77278ff, sources as committed.

## Summary

| figure | value | from |
|---|---|---|
| samples with figures | 100 of 100 | samples' logs |
| untrimmed error, mean | +1.31 mV | samples' logs |
| untrimmed spread, one sigma (n - 1) | 7.30 mV | samples' logs |
| worst untrimmed error | -18.34 mV | sample 27 |
| worst trimmed error, samples not refused | 1.36 mV (limit 3 mV) | sample 62 |
| misses | 0 | below |
| nominal die (no mismatch): untrimmed, trimmed, code | +0.75 mV, 0.75 mV, 16 | nominal run |

## Rows as signoff judged them

signoff's spec/values.csv of the run, as it stands.

| row | where | value | unit | netlist |
|---|---|---|---|---|
| vout_trimmed | tt sample 1 | 0.459911 | mV | schematic |
| vout_trimmed | tt sample 2 | 0.255093 | mV | schematic |
| vout_trimmed | tt sample 3 | 0.776349 | mV | schematic |
| vout_trimmed | tt sample 4 | 0.976905 | mV | schematic |
| vout_trimmed | tt sample 5 | 0.627461 | mV | schematic |
| vout_trimmed | tt sample 6 | 0.248035 | mV | schematic |
| vout_trimmed | tt sample 7 | 0.0402032 | mV | schematic |
| vout_trimmed | tt sample 8 | 0.165137 | mV | schematic |
| vout_trimmed | tt sample 9 | 0.0370798 | mV | schematic |
| vout_trimmed | tt sample 10 | 0.0445406 | mV | schematic |
| vout_trimmed | tt sample 11 | 1.09098 | mV | schematic |
| vout_trimmed | tt sample 12 | 0.56406 | mV | schematic |
| vout_trimmed | tt sample 13 | 0.294568 | mV | schematic |
| vout_trimmed | tt sample 14 | 0.417945 | mV | schematic |
| vout_trimmed | tt sample 15 | 0.889161 | mV | schematic |
| vout_trimmed | tt sample 16 | 0.731904 | mV | schematic |
| vout_trimmed | tt sample 17 | 0.00215066 | mV | schematic |
| vout_trimmed | tt sample 18 | 0.459376 | mV | schematic |
| vout_trimmed | tt sample 19 | 0.916324 | mV | schematic |
| vout_trimmed | tt sample 20 | 0.315001 | mV | schematic |
| vout_trimmed | tt sample 21 | 0.169983 | mV | schematic |
| vout_trimmed | tt sample 22 | 0.135606 | mV | schematic |
| vout_trimmed | tt sample 23 | 0.574298 | mV | schematic |
| vout_trimmed | tt sample 24 | 0.488515 | mV | schematic |
| vout_trimmed | tt sample 25 | 0.42711 | mV | schematic |
| vout_trimmed | tt sample 26 | 0.575295 | mV | schematic |
| vout_trimmed | tt sample 27 | 0.346718 | mV | schematic |
| vout_trimmed | tt sample 28 | 0.103955 | mV | schematic |
| vout_trimmed | tt sample 29 | 0.720597 | mV | schematic |
| vout_trimmed | tt sample 30 | 0.0897844 | mV | schematic |
| vout_trimmed | tt sample 31 | 0.368286 | mV | schematic |
| vout_trimmed | tt sample 32 | 0.310437 | mV | schematic |
| vout_trimmed | tt sample 33 | 0.641523 | mV | schematic |
| vout_trimmed | tt sample 34 | 0.133224 | mV | schematic |
| vout_trimmed | tt sample 35 | 0.526672 | mV | schematic |
| vout_trimmed | tt sample 36 | 0.0968871 | mV | schematic |
| vout_trimmed | tt sample 37 | 0.0823183 | mV | schematic |
| vout_trimmed | tt sample 38 | 0.187149 | mV | schematic |
| vout_trimmed | tt sample 39 | 0.214689 | mV | schematic |
| vout_trimmed | tt sample 40 | 0.207024 | mV | schematic |
| vout_trimmed | tt sample 41 | 0.327427 | mV | schematic |
| vout_trimmed | tt sample 42 | 0.268868 | mV | schematic |
| vout_trimmed | tt sample 43 | 0.32618 | mV | schematic |
| vout_trimmed | tt sample 44 | 0.608216 | mV | schematic |
| vout_trimmed | tt sample 45 | 0.946849 | mV | schematic |
| vout_trimmed | tt sample 46 | 0.219821 | mV | schematic |
| vout_trimmed | tt sample 47 | 0.00510719 | mV | schematic |
| vout_trimmed | tt sample 48 | 0.150439 | mV | schematic |
| vout_trimmed | tt sample 49 | 0.0980512 | mV | schematic |
| vout_trimmed | tt sample 50 | 0.0860198 | mV | schematic |
| vout_trimmed | tt sample 51 | 0.521118 | mV | schematic |
| vout_trimmed | tt sample 52 | 0.277453 | mV | schematic |
| vout_trimmed | tt sample 53 | 0.182308 | mV | schematic |
| vout_trimmed | tt sample 54 | 0.095942 | mV | schematic |
| vout_trimmed | tt sample 55 | 0.444788 | mV | schematic |
| vout_trimmed | tt sample 56 | 0.0240574 | mV | schematic |
| vout_trimmed | tt sample 57 | 0.744918 | mV | schematic |
| vout_trimmed | tt sample 58 | 0.13853 | mV | schematic |
| vout_trimmed | tt sample 59 | 0.730909 | mV | schematic |
| vout_trimmed | tt sample 60 | 0.716595 | mV | schematic |
| vout_trimmed | tt sample 61 | 0.419549 | mV | schematic |
| vout_trimmed | tt sample 62 | 1.35647 | mV | schematic |
| vout_trimmed | tt sample 63 | 0.438053 | mV | schematic |
| vout_trimmed | tt sample 64 | 0.118737 | mV | schematic |
| vout_trimmed | tt sample 65 | 0.355531 | mV | schematic |
| vout_trimmed | tt sample 66 | 0.423142 | mV | schematic |
| vout_trimmed | tt sample 67 | 0.512188 | mV | schematic |
| vout_trimmed | tt sample 68 | 0.540152 | mV | schematic |
| vout_trimmed | tt sample 69 | 0.00561927 | mV | schematic |
| vout_trimmed | tt sample 70 | 1.11712 | mV | schematic |
| vout_trimmed | tt sample 71 | 0.770528 | mV | schematic |
| vout_trimmed | tt sample 72 | 0.00988252 | mV | schematic |
| vout_trimmed | tt sample 73 | 0.70994 | mV | schematic |
| vout_trimmed | tt sample 74 | 0.672787 | mV | schematic |
| vout_trimmed | tt sample 75 | 0.696965 | mV | schematic |
| vout_trimmed | tt sample 76 | 0.614661 | mV | schematic |
| vout_trimmed | tt sample 77 | 0.453977 | mV | schematic |
| vout_trimmed | tt sample 78 | 0.123676 | mV | schematic |
| vout_trimmed | tt sample 79 | 0.0986661 | mV | schematic |
| vout_trimmed | tt sample 80 | 0.236158 | mV | schematic |
| vout_trimmed | tt sample 81 | 0.123604 | mV | schematic |
| vout_trimmed | tt sample 82 | 0.557636 | mV | schematic |
| vout_trimmed | tt sample 83 | 0.193016 | mV | schematic |
| vout_trimmed | tt sample 84 | 0.840162 | mV | schematic |
| vout_trimmed | tt sample 85 | 0.702159 | mV | schematic |
| vout_trimmed | tt sample 86 | 0.739749 | mV | schematic |
| vout_trimmed | tt sample 87 | 1.11173 | mV | schematic |
| vout_trimmed | tt sample 88 | 0.447664 | mV | schematic |
| vout_trimmed | tt sample 89 | 0.697973 | mV | schematic |
| vout_trimmed | tt sample 90 | 0.00637401 | mV | schematic |
| vout_trimmed | tt sample 91 | 0.0959313 | mV | schematic |
| vout_trimmed | tt sample 92 | 0.236345 | mV | schematic |
| vout_trimmed | tt sample 93 | 0.397069 | mV | schematic |
| vout_trimmed | tt sample 94 | 0.99637 | mV | schematic |
| vout_trimmed | tt sample 95 | 0.092541 | mV | schematic |
| vout_trimmed | tt sample 96 | 0.67869 | mV | schematic |
| vout_trimmed | tt sample 97 | 0.120435 | mV | schematic |
| vout_trimmed | tt sample 98 | 0.295997 | mV | schematic |
| vout_trimmed | tt sample 99 | 0.332252 | mV | schematic |
| vout_trimmed | tt sample 100 | 0.888879 | mV | schematic |
| vout_untrimmed_spread | tt, sigma of 100 samples | 7.30322 | mV | schematic |
| trim_code | tt | 0 | LSB | schematic |
| untrimmed_sigma | tt, sigma of 100 samples | 7.30322 | mV | schematic |

## Misses

None.

## Every sample

| sample | untrimmed (mV) | trimmed (mV) | code | best code | code error (LSB) | refused |
|---|---|---|---|---|---|---|
| 1 | -4.308 | 0.460 | 18 | 18 | 0 | no |
| 2 | +1.821 | 0.255 | 15 | 15 | 0 | no |
| 3 | -2.997 | 0.776 | 18 | 18 | 0 | no |
| 4 | +1.214 | 0.977 | 15 | 15 | 0 | no |
| 5 | +7.874 | 0.627 | 12 | 12 | 0 | no |
| 6 | +3.775 | 0.248 | 14 | 14 | 0 | no |
| 7 | +3.422 | 0.040 | 14 | 14 | 0 | no |
| 8 | -1.703 | 0.165 | 17 | 17 | 0 | no |
| 9 | +2.121 | 0.037 | 15 | 15 | 0 | no |
| 10 | +7.639 | 0.045 | 12 | 12 | 0 | no |
| 11 | +13.005 | 1.091 | 9 | 9 | 0 | no |
| 12 | -5.166 | 0.564 | 19 | 19 | 0 | no |
| 13 | -3.533 | 0.295 | 18 | 18 | 0 | no |
| 14 | +15.299 | 0.418 | 8 | 8 | 0 | no |
| 15 | -2.832 | 0.889 | 17 | 17 | 0 | no |
| 16 | +2.716 | 0.732 | 15 | 15 | 0 | no |
| 17 | -3.825 | 0.002 | 18 | 18 | 0 | no |
| 18 | +10.349 | 0.459 | 11 | 11 | 0 | no |
| 19 | +4.281 | 0.916 | 14 | 14 | 0 | no |
| 20 | -7.321 | 0.315 | 20 | 20 | 0 | no |
| 21 | +3.168 | 0.170 | 14 | 14 | 0 | no |
| 22 | +5.905 | 0.136 | 13 | 13 | 0 | no |
| 23 | -7.015 | 0.574 | 20 | 20 | 0 | no |
| 24 | +3.255 | 0.489 | 14 | 14 | 0 | no |
| 25 | -0.427 | 0.427 | 16 | 16 | 0 | no |
| 26 | -2.455 | 0.575 | 17 | 17 | 0 | no |
| 27 | -18.341 | 0.347 | 26 | 26 | 0 | no |
| 28 | +2.109 | 0.104 | 15 | 15 | 0 | no |
| 29 | +4.126 | 0.721 | 14 | 14 | 0 | no |
| 30 | -13.175 | 0.090 | 23 | 23 | 0 | no |
| 31 | +0.368 | 0.368 | 16 | 16 | 0 | no |
| 32 | +2.490 | 0.310 | 15 | 15 | 0 | no |
| 33 | -3.188 | 0.642 | 18 | 18 | 0 | no |
| 34 | +7.512 | 0.133 | 12 | 12 | 0 | no |
| 35 | -0.527 | 0.527 | 16 | 16 | 0 | no |
| 36 | -5.811 | 0.097 | 19 | 19 | 0 | no |
| 37 | -17.026 | 0.082 | 25 | 25 | 0 | no |
| 38 | +11.639 | 0.187 | 10 | 10 | 0 | no |
| 39 | -4.027 | 0.215 | 18 | 18 | 0 | no |
| 40 | +0.207 | 0.207 | 16 | 16 | 0 | no |
| 41 | -6.029 | 0.327 | 19 | 19 | 0 | no |
| 42 | +5.759 | 0.269 | 13 | 13 | 0 | no |
| 43 | +0.326 | 0.326 | 16 | 16 | 0 | no |
| 44 | -1.301 | 0.608 | 17 | 17 | 0 | no |
| 45 | +12.536 | 0.947 | 10 | 10 | 0 | no |
| 46 | -5.885 | 0.220 | 19 | 19 | 0 | no |
| 47 | +7.364 | 0.005 | 12 | 12 | 0 | no |
| 48 | -0.150 | 0.150 | 16 | 16 | 0 | no |
| 49 | +9.819 | 0.098 | 11 | 11 | 0 | no |
| 50 | +14.234 | 0.086 | 9 | 9 | 0 | no |
| 51 | -3.363 | 0.521 | 18 | 18 | 0 | no |
| 52 | +2.412 | 0.277 | 15 | 15 | 0 | no |
| 53 | +9.931 | 0.182 | 11 | 11 | 0 | no |
| 54 | -9.445 | 0.096 | 21 | 21 | 0 | no |
| 55 | -0.445 | 0.445 | 16 | 16 | 0 | no |
| 56 | -3.839 | 0.024 | 18 | 18 | 0 | no |
| 57 | -3.091 | 0.745 | 18 | 18 | 0 | no |
| 58 | +2.266 | 0.139 | 15 | 15 | 0 | no |
| 59 | +5.159 | 0.731 | 13 | 13 | 0 | no |
| 60 | +17.655 | 0.717 | 7 | 7 | 0 | no |
| 61 | -8.084 | 0.420 | 20 | 20 | 0 | no |
| 62 | +16.779 | 1.356 | 8 | 8 | 0 | no |
| 63 | +10.479 | 0.438 | 11 | 11 | 0 | no |
| 64 | -9.558 | 0.119 | 21 | 21 | 0 | no |
| 65 | +0.356 | 0.356 | 16 | 16 | 0 | no |
| 66 | +7.747 | 0.423 | 12 | 12 | 0 | no |
| 67 | +14.640 | 0.512 | 9 | 9 | 0 | no |
| 68 | +0.540 | 0.540 | 16 | 16 | 0 | no |
| 69 | -4.391 | 0.006 | 18 | 18 | 0 | no |
| 70 | +4.856 | 1.117 | 13 | 13 | 0 | no |
| 71 | +13.264 | 0.771 | 9 | 9 | 0 | no |
| 72 | -3.796 | 0.010 | 18 | 18 | 0 | no |
| 73 | -1.198 | 0.710 | 17 | 17 | 0 | no |
| 74 | -0.673 | 0.673 | 16 | 16 | 0 | no |
| 75 | -0.697 | 0.697 | 16 | 16 | 0 | no |
| 76 | -16.474 | 0.615 | 25 | 25 | 0 | no |
| 77 | +5.540 | 0.454 | 13 | 13 | 0 | no |
| 78 | -3.692 | 0.124 | 18 | 18 | 0 | no |
| 79 | +3.378 | 0.099 | 14 | 14 | 0 | no |
| 80 | +5.759 | 0.236 | 13 | 13 | 0 | no |
| 81 | -8.293 | 0.124 | 20 | 20 | 0 | no |
| 82 | -2.420 | 0.558 | 17 | 17 | 0 | no |
| 83 | +0.193 | 0.193 | 16 | 16 | 0 | no |
| 84 | +4.413 | 0.840 | 14 | 14 | 0 | no |
| 85 | +0.702 | 0.702 | 16 | 16 | 0 | no |
| 86 | -0.740 | 0.740 | 16 | 16 | 0 | no |
| 87 | +4.642 | 1.112 | 14 | 14 | 0 | no |
| 88 | -8.988 | 0.448 | 21 | 21 | 0 | no |
| 89 | +3.933 | 0.698 | 14 | 14 | 0 | no |
| 90 | +5.795 | 0.006 | 13 | 13 | 0 | no |
| 91 | +18.274 | 0.096 | 7 | 7 | 0 | no |
| 92 | -1.664 | 0.236 | 17 | 17 | 0 | no |
| 93 | +0.397 | 0.397 | 16 | 16 | 0 | no |
| 94 | +1.102 | 0.996 | 15 | 15 | 0 | no |
| 95 | +11.584 | 0.093 | 10 | 10 | 0 | no |
| 96 | +1.507 | 0.679 | 15 | 15 | 0 | no |
| 97 | -7.526 | 0.120 | 20 | 20 | 0 | no |
| 98 | +5.613 | 0.296 | 13 | 13 | 0 | no |
| 99 | +2.438 | 0.332 | 15 | 15 | 0 | no |
| 100 | +0.889 | 0.889 | 16 | 16 | 0 | no |
