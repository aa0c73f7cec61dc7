# Runs behind the datasheet's curves

Made by `make plots` (scripts/plots.py) on 2026-12-25; extracted core, signoff sim runs named below.

- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner tt --out /work/main/build/plots/tc_tt -j 2 --samples 0` for each corner
- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner ss_cold --out /work/main/build/plots/tc_ss_cold -j 2 --samples 0` for each corner
- vout_temp.png: `signoff sim signoff/vetref.toml tc --corner ff_hot --out /work/main/build/plots/tc_ff_hot -j 2 --samples 0` for each corner
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner tt --out /work/main/build/plots/psrr_tt -j 2 --samples 0 --at cload=10p,100p` for each corner
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner ss_cold --out /work/main/build/plots/psrr_ss_cold -j 2 --samples 0 --at cload=10p,100p` for each corner
- psrr.png: `signoff sim signoff/vetref.toml psrr --corner ff_hot --out /work/main/build/plots/psrr_ff_hot -j 2 --samples 0 --at cload=10p,100p` for each corner
- startup.png: `signoff sim signoff/vetref.toml startup --corner tt --out /work/main/build/plots/startup_tt -j 2 --samples 0 --at cload=10p,100p` (supply ramp, the first of the bench's three starts)
- noise.png: `signoff sim signoff/vetref.toml noise --corner tt --out /work/main/build/plots/noise_tt -j 2 --samples 0` (the bench's .noise with the resistor bodies' proxies; an estimate)
- trim.png: `signoff sim signoff/vetref.toml trim --corner tt --out /work/main/build/plots/trim_tt -j 2 --samples 0` (the trim bench's test-pin readings of all 32 codes)
