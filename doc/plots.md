# Runs behind the datasheet's curves

Made by `make plots` (scripts/plots.py) on 2026-12-25; extracted core, signoff sim runs named below.

- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner tt --out build/plots/tc_tt -j 2 --samples 0`
- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner ss_cold --out build/plots/tc_ss_cold -j 2 --samples 0`
- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner ff_hot --out build/plots/tc_ff_hot -j 2 --samples 0`
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner tt --out build/plots/psrr_tt -j 2 --samples 0 --at cload=10p,100p`
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner ss_cold --out build/plots/psrr_ss_cold -j 2 --samples 0 --at cload=10p,100p`
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner ff_hot --out build/plots/psrr_ff_hot -j 2 --samples 0 --at cload=10p,100p`
- startup.png: `signoff sim signoff/vetref.toml startup --corner tt --out build/plots/startup_tt -j 2 --samples 0 --at cload=10p,100p` (supply ramp, the first of the bench's three starts)
- noise.png: `signoff sim signoff/vetref.toml noise --corner tt --out build/plots/noise_tt -j 2 --samples 0` (the bench's .noise with the resistor bodies' proxies; an estimate)
- trim.png: `signoff sim signoff/vetref.toml trim --corner tt --out build/plots/trim_tt -j 2 --samples 0` (the trim bench's test-pin readings of all 32 codes)
- supply current by branch (uA; a negative sign is current into VDD): `signoff sim signoff/vetref.toml idd --corner tt --out build/plots/idd_tt -j 2 --samples 0`, the deck copied with an ammeter in each block's supply, PD low and PD high
- supply current by branch (uA; a negative sign is current into VDD): `signoff sim signoff/vetref.toml idd --corner ff_hot --out build/plots/idd_ff_hot -j 2 --samples 0`, the deck copied with an ammeter in each block's supply, PD low and PD high

| corner | PD | core | start-up | buffer and output (ladder included) | test mux | logic | sum | IDD (bench, ladder excluded) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4.884 | 0.02846 | 8.946 | 0.8759 | 8.683e-05 | 14.73 | 9.726 |
| tt | 1 | 0.0003303 | 1.598e-05 | 0.0001533 | 0.0001163 | 9.484e-05 | 0.0007107 | - |
| ff_hot | 0 | 5.778 | 0.03186 | 11.38 | 1.063 | 0.002569 | 18.26 | 13.26 |
| ff_hot | 1 | 0.00285 | 7.543e-05 | 0.005578 | 0.001449 | 0.001734 | 0.01169 | - |

