# vetref model

The model of model/vetref_model.py predicts VOUT from the core's bandgap equation and the buffer's transfer, with every parameter fitted to block runs at the corner in question. The command bench benches/model.py (`signoff sim signoff/vetref.toml model --corner CORNER`) runs the blocks and the whole IP in two ngspice runs, fits the parameters, and prints the model's largest deviation from the whole IP's VOUT over 0 to 100 C as model.max_dev_mv (row model_match, at most 1 mV). Every figure below is marked model or transistors. The transistor figures come from the extracted core with the other blocks as schematics, as in CI.

Written by scripts/model_records.py (`make model-records`) on the sources of commit fd8e242ff8e1; each run's command is given with its figures.

## Equations

Q2's emitter-base voltage at a PTAT current follows VEB2(T) = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0) + n VT ln(IQ/IQref), with T0 = 300.15 K. Q1's eight emitters sit lower by g VT ln 8, where g and the ideality n are fitted in temperature. The core's halves meet through the mirror: VY = VX + Vos, I6 = I5 (1 + d), IX = a I5 and IY = aY I6, with VX = (I5 - IQ2 + IX) R5B, V5 - VX = (I5 - IQ2) R5A and V6 - VE1 = IQ1 R1. With the offsets at zero this is I5 (S + a R5B) = VEB2 + (S/R1) g VT ln 8, S = R5A + R5B. The model solves these equations for I5 = IREF at each temperature.

The buffer gives VOUT = I5 (r0 + k R_string(code)). With the string shorted, VT = I5 r0 and the string's current IZC = k I5 (k = R8/R7 - IZA/I5, 5/6 by design). R_string holds 2^k trim units for each set bit k and a closed switch in parallel with each other segment. The trim string is the design's, not a run's, so a string drawn other than 2^k units a segment leaves the transistors away from the model.

Card mode scales every resistor body from its 25 C value by 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (rs = 2000, 2300 and 1700 Ohm/sq at the nominal, high and low resistor corners), and keeps each head's own coefficient. In the core this moves IQ = g VT ln 8 / R1, so VEB2 gains VT ln(R1(25)/R1(T)): -1.45 mV at 0 C and +6.0 mV at 100 C (design review, DR-2; tests/test_model.py).

## Block runs

One ngspice run holds these blocks and steps them from 0 to 100 C in steps of 10 C, one operating point each:

- the core with its start-up, loop closed, and the buffer on the core's gate line with its trim string replaced by an ammeter (VT = VOUT, IZC read);
- copies of Mp5 and Mp6 (six W 64 L 2 units each) at the core's gate and drain voltages, for I5 and I6;
- Q2 at the replica current VT ln 8 / R1 (R1's design value at the corner's sheet) and at twice that, and Q1's eight emitters at the replica current;
- copies of the core's resistor chains, unit by unit as the netlist holds them, driven to the core's node voltages, for R1, R5A, R5B, R6A and R6B;
- one trim unit and one segment switch at 1.67 uA and 0.58 V.

IQ2 and IQ1 follow from V5 and VE1 through the bipolar replicas, IX and IY from the divider currents. Each parameter is fitted as a cubic in T over the 11 points.

## Parameters and the comparison with the transistors

| figure (model, except where marked transistors) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VG0 (V) | 1.1098 | 1.1106 | 1.109 |
| eta | 5.6059 | 5.5978 | 5.6129 |
| VEB2 at 27 C, replica current (V) | 0.68023 | 0.68072 | 0.67967 |
| n at 27 C | 1.0134 | 1.0133 | 1.0137 |
| g at 27 C | 1.0119 | 1.0124 | 1.0115 |
| R1 (kOhm) | 52.475 | 60.344 | 44.607 |
| R5A (kOhm) | 205.3 | 236.09 | 174.51 |
| R5B (kOhm) | 345.84 | 397.7 | 293.98 |
| S/R1 | 10.503 | 10.503 | 10.503 |
| a = IX/I5 at 27 C | 0.23036 | 0.23137 | 0.22919 |
| I6/I5 - 1 at 27 C (%) | -3.0542e-06 | 2.0597e-05 | -1.8603e-05 |
| VY - VX at 27 C (mV) | 0.00063745 | -0.006328 | 0.0058906 |
| r0 at 27 C (kOhm) | 286.45 | 328.89 | 243.72 |
| k at 27 C | 0.82078 | 0.81939 | 0.82158 |
| trim unit (kOhm) | 1.2314 | 1.4147 | 1.048 |
| closed switch (Ohm) | 23.849 | 49.041 | 14.833 |
| VEB2 fit, worst residual (uV) | 0.13928 | 0.10535 | 0.21546 |
| IREF, model against the Mp5 copy, worst (%) | 0.0089646 | 0.0047126 | 0.011639 |
| VOUT at 27 C, model (mV) | 600.86 | 599.95 | 601.48 |
| box coefficient, model (ppm/C) | 17.993 | 16.36 | 18.174 |
| box coefficient, transistors (ppm/C) | 18.438 | 17.063 | 18.635 |
| model_match: worst deviation (mV, limit 1) | 0.14094 | 0.14299 | 0.14964 |
| at (C) | 90 | 90 | 90 |

Commands: `signoff sim signoff/vetref.toml model --corner tt`, the same with `--corner ss_cold` and `--corner ff_hot`.

VOUT over temperature at mid code, model / transistors (mV):

| T (C) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 600.484 / 600.407 | 599.419 / 599.361 | 601.141 / 601.051 |
| 10 | 600.694 / 600.595 | 599.697 / 599.627 | 601.330 / 601.223 |
| 20 | 600.816 / 600.713 | 599.876 / 599.801 | 601.440 / 601.329 |
| 30 | 600.860 / 600.761 | 599.967 / 599.891 | 601.479 / 601.370 |
| 40 | 600.837 / 600.743 | 599.981 / 599.904 | 601.454 / 601.350 |
| 50 | 600.754 / 600.663 | 599.928 / 599.847 | 601.374 / 601.269 |
| 60 | 600.623 / 600.526 | 599.819 / 599.726 | 601.245 / 601.135 |
| 70 | 600.451 / 600.341 | 599.661 / 599.551 | 601.074 / 600.952 |
| 80 | 600.247 / 600.119 | 599.466 / 599.335 | 600.870 / 600.731 |
| 90 | 600.021 / 599.880 | 599.243 / 599.100 | 600.639 / 600.489 |
| 100 | 599.780 / 599.654 | 599.000 / 598.881 | 600.387 / 600.250 |

## Card mode against the tc_card bench

| corner | box coefficient, model (ppm/C) | tc_card bench (ppm/C) | tilt 0 to 100 C, model (mV) | tc_card bench (mV) |
|---|---|---|---|---|
| tt | 53.5 | 54.8 | +3.22 | +3.29 |
| ss_cold | 62.9 | 63.4 | +3.78 | +3.81 |
| ff_hot | 48.5 | 50.1 | +2.92 | +3.02 |

The model's figures use the ngspice-mode parameters of the model run with card-mode resistors. The bench's figures come from `signoff sim signoff/vetref.toml tc_card --corner CORNER --samples 0` (transistors, plain resistors carrying the card's tc1 and tc2).

## Resistor spread

| sheet (model, tt devices) | VOUT at 27 C (mV) | against nominal (mV) | tilt 0 to 100 C (mV) | box coefficient (ppm/C) |
|---|---|---|---|---|
| low, 1700 Ohm/sq | 602.93 | +2.07 | -0.02 | 10.8 |
| nominal, 2000 Ohm/sq | 600.85 | +0.00 | -0.70 | 18.0 |
| high, 2300 Ohm/sq | 599.08 | -1.78 | -1.29 | 25.1 |

Every resistor of the tt fit is scaled by the sheet's ratio, heads and all, with the devices held at tt. VOUT is a resistor ratio, so only the bipolars' current moves: VEB2 changes by VT ln(1/ratio), which is PTAT, so it moves the level by about VOUT/VBG of that and the tilt with it. The corners ss_cold and ff_hot combine the sheet with process, supply and temperature (tables above).

## Untrimmed spread and each die's slope

The per-pair sensitivities of doc/sensitivity.md (scripts/sens.py, schematic, tt; the kit's mismatch cards give each device's sigma) add by root-sum-square to 7.20 mV of untrimmed sigma at 27 C and 0.86 mV of sigma of the tilt from 0 to 100 C. Drawn as independent normal offsets and linear tilts on the model's nominal curve at tt (100000 dice, seed 1), the box coefficient is:

| mode | mean, model (ppm/C) | 99.87 %, model (ppm/C) | over 60 ppm/C, model | mean, 30 samples (ppm/C) | worst, 30 samples (ppm/C) | over 60, 30 samples | sigma of tilt, 30 samples (mV) |
|---|---|---|---|---|---|---|---|
| ngspice mode | 20.6 | 56.6 | 0.06 % | 22.5 | 41.2 | 0 of 30 | 1.17 |
| card mode | 53.5 | 96.3 | 32.15 % | 57.2 | 80.5 | 13 of 30 | 0.72 |

The 30-sample figures are transistors: `signoff sim signoff/vetref.toml tc --corner tt --samples 30 -j 2` and the same for tc_card, each sample's printed tc_ppm and tilt_mv. The model's sigma of tilt, 0.86 mV, is below the samples' 1.17 mV: the sensitivity deck perturbs one device at a time by a small step and leaves out the start-up, the test multiplexer, the switches, the output device and the resistor heads, so the model's tail is optimistic. The untrimmed sigma of 7.20 mV compares with the trim bench's sigma over CI's 30 samples (row untrimmed_sigma, README) and over 100 samples (doc/trim-sweep.md); both draws move whenever devices are added, so each is one estimate of the same spread.

## Output noise (estimate)

| corner | at 10 Hz (nV/rtHz) | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz, integral of the density (uVrms) | noise bench's own integral (uVrms) |
|---|---|---|---|---|---|---|---|
| tt | 11420 | 4639 | 3145 | 985 | 66 | 234.5 | 234.2 |
| ss_cold | 11378 | 4757 | 3288 | 877 | 52 | 229.0 | 228.7 |
| ff_hot | 10895 | 4463 | 3095 | 1160 | 92 | 250.5 | 250.2 |

An estimate from ngspice's .noise, which knows nothing of a clocked circuit and leaves the kit's resistor bodies silent. The density is the noise bench's output spectrum with its body proxies (`signoff sim signoff/vetref.toml noise --corner CORNER`, then the run's own deck once more with the spectrum written out), extracted core, 10 pF. The model integrates it by trapezoids; the bench prints ngspice's own integral. The stretch row is 60 uVrms.

## Trim linearity (model)

| corner | T (C) | VOUT at code 0 (mV) | at code 31 (mV) | end-point step (mV) | worst DNL (LSB) | worst INL (LSB) | worst step |
|---|---|---|---|---|---|---|---|
| tt | 27 | 568.79 | 630.79 | 2.0000 | 0.061 | 0.036 | 15 to 16 |
| ss_cold | 0 | 567.51 | 629.13 | 1.9880 | 0.106 | 0.063 | 15 to 16 |
| ff_hot | 100 | 568.44 | 630.22 | 1.9929 | 0.063 | 0.037 | 15 to 16 |

All 32 codes from each corner's fitted parameters at the corner's temperature. The model's string holds the design's 2^k units a segment and the block run's switch on-resistance, so these figures are the design's own linearity; a unit's mismatch is not in them.

