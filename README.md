# vetref

vetref is a 0.600 V buffered bandgap reference for the on-die droop and thermal monitors of a
processor, on SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 100 C, draws about 7 uA at
1.8 V besides its 120 kOhm load ladder, has a 5-bit trim of about 2 mV a code and a power-down pin,
and brings its output or a VBE to a test pin that a production tester uses to set the trim.

Its loop has no op-amp. The core is the self-biased symmetrically matched current-voltage mirror of
"CMOS Bandgap References With Self-Biased Symmetrically Matched Current-Voltage Mirror and Extension
of Sub-1-V Design" (Lam and Ki), section IV-C: an eight-transistor common-gate cell that forces the
two halves of a 1 : 8 pnp pair to equal voltages, with folded res_xhigh_po dividers that lower its
input so that the stack fits at 1.62 V. A common-gate transimpedance buffer with Miller
compensation drives VOUT.

```
 PD TRIM[4:0] TSEL[1:0]
   |     |        |
 +-v-----v--------v-+  en, s[4:0], tout, tvbe and complements
 | vr_ctrl (logic)  |--------------------------------------------+
 +------------------+                                            |
 vr_analog                                                       |
   +-----------+ pulls V2  +------------------------------+      |
   | vr_start  |---------->| vr_core  SM CVM cell         |      |
   | RDY after |<-V6, VE1--| Q2 (1x) at V5, Q1 (8x) + R1  |      |
   | Q1 conducts           | dividers R5A/R5B, R6A/R6B    |      |
   +-----+-----+           +--------------+---------------+      |
         | RDY                            | V2 = V2G (core loop) |
   +-----v------------------------+       |                      |
   | vr_buf  Mp7/Mp8 on V2G, Mn7, |<------+                      |
   | Mn8, R7 = 6 R8, Mpz, Rc-Cc   |   +-------------+            |
   +-------------+----------------+   | vr_rtrim    |<-----------+
                 | VOUT = VFB         | R4 segments |            |
                 +------------------->+-------------+            |
   +------------------------------------------------------+      |
   | vr_tmux  transmission gates onto TP, VBE replica Q3  |<-----+
   +------------------------------------------------------+
   VOUT -> 120 kOhm ladder, 10 to 100 pF      TP -> tester, 100 MOhm || 30 pF
```

Blocks, pins and ports are listed in doc/blocks.md.

## Results

`signoff run signoff/vetref.toml` on the schematic in ngspice, at the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, low). Every
figure is from the schematic, with junction areas and estimated wire loads; none is from the model
or an extracted layout. This table predates the drawn core; the figures that the drawn core moves
are under Drawn core below. Worst over corners and loads unless stated. The whole run takes about
two minutes on eight cores. Outside it, `signoff sim signoff/vetref.toml trim --corner ss_cold
--samples 30` (and ff_hot) gave 9.4 and 8.7 mV of untrimmed spread, with every sample trimmed
within 0.99 mV.

| row | limit | worst | where | state |
|---|---|---|---|---|
| Output after trim, every mismatch sample | at most 3 mV | 0.94 mV | tt sample 9 of 30 | met |
| Untrimmed spread, one sigma over mismatch | printed | 9.0 mV | tt, 30 samples | measured |
| Untrimmed temperature coefficient, box method, 0 to 100 C | at most 60 ppm/C | 45.6 ppm/C | ff_hot | met |
| Same with the card's resistor TC (project row) | at most 60 ppm/C | 36.4 ppm/C | ss_cold | met |
| Supply rejection at 100 Hz, 10 and 100 pF | at least 40 dB | 43.1 dB | ss_cold | met |
| Supply current, ladder excluded | at most 14 uA | 7.21 uA | tt | met |
| Buffer phase margin, 10 to 100 pF | at least 45 deg | 67.1 deg | ff_hot, 100 pF | met |
| Buffer phase margin in test mode (project row) | at least 45 deg | 62.4 deg | ff_hot, 100 pF | met |
| Start-up to 1 % from a 10 us ramp, 10 and 100 pF | at most 50 us | 39.7 us | ss_cold, 10 pF | met |
| Trim code from the tester procedure against the best code | at most 1 LSB | 0 LSB | every corner | met |
| Start-up branch current after start | at most 50 nA | 32.3 nA | ff_hot | met |
| Function at typical, mid code | at most 5 mV | 0.27 mV | tt | met |
| Function at each corner, mid code | at most 28 mV | 2.36 mV | ss_cold | met |
| Core loop phase margin | at least 45 deg | 72.6 deg | ss_cold | met |
| Split top against vetref (project row) | at most 10 uV | 0.0023 uV | tt | met |
| Temperature coefficient (stretch) | at most 30 ppm/C | 45.6 ppm/C | ff_hot | missed, stretch |
| Output noise 10 Hz to 100 kHz, .noise estimate (stretch) | at most 60 uV | 330 uV | ff_hot | missed, stretch |
| Model against transistors | at most 1 mV | | | not built |
| Logic bench, reset test, flow slack and violations | | | | not built |

The review of the plan and the run that shows each finding are in doc/review.md; the failures met
on the way, with their causes and fixes, in doc/design-notes.md; the mismatch sensitivity of VOUT,
pair by pair, in doc/sensitivity.md.

## Drawn core

The core is drawn by layout/vr_core.py, a gdstk script with every device size in one table at its
top: a 3 x 3 common-centroid pnp array of the kit's fixed cell with Q2 at the centre, the mirror
pairs interdigitated in the order ABBA with dummies at the ends and a tap column between every two
islands, the divider halves R5A/R6A and R5B/R6B interleaved unit by unit with end dummies, R1
beside them, and guard rings around each group. Every device group of a pair is drawn from one
finger: 16 um for the cell pairs, 64 um for Mp5 and Mp6 (the width of Mp7 and Mp8, which copy them).
signoff/vr_core.toml judges it alone, and every bench of signoff/vetref.toml simulates its
extracted netlist. The picture is doc/vr_core_layout.png.

| check or row | limit | result | run |
|---|---|---|---|
| DRC, Magic and KLayout | no error | clean | `signoff run signoff/vr_core.toml --only drc,lvs` |
| LVS, netgen | match | matched | same |
| Area | printed | 73,076 um2 | same (vr_core.area_um2) |
| Extracted wiring capacitance | printed | 2,305 fF | `signoff run signoff/vr_core.toml --only pex` (vr_core.wiring_fF) |
| PTAT drop across R1 against (kT/q) ln 8 | at most 2 mV | 0.62, 0.64, 0.88 mV at ss_cold, tt, ff_hot | `signoff sim signoff/vr_core.toml core --corner C`, extracted |
| Planted layout fault (three Q1 emitters open) | caught | caught by lvs | `signoff run signoff/vr_core.toml --only faults` |
| Output at typical, mid code | at most 5 mV | 0.67 mV | `signoff sim signoff/vetref.toml func --corner tt`, extracted core |
| Output at each corner, mid code | at most 28 mV | 0.67, 0.20 mV at ss_cold, ff_hot | same bench at those corners |
| Output after trim, 30 samples | at most 3 mV | 0.98, 1.05, 1.02 mV at tt, ss_cold, ff_hot | `signoff sim signoff/vetref.toml trim --corner C --samples 30 -j 2`, extracted core |
| Untrimmed spread, one sigma over 30 samples | at most 7 mV | 5.37, 5.51, 5.34 mV at tt, ss_cold, ff_hot | same |
| Untrimmed temperature coefficient | at most 60 ppm/C | 25.5, 25.1, 24.5 ppm/C at tt, ss_cold, ff_hot | `signoff sim signoff/vetref.toml tc --corner C`, extracted core |
| Same, every one of 30 mismatch samples at tt | at most 60 ppm/C | 54.6 ppm/C (sample 5; tilt -3.3 to +1.4 mV) | `signoff sim signoff/vetref.toml tc --corner tt --samples 30 -j 2`, extracted core |
| Same with the card's resistor TC | at most 60 ppm/C | 49.5, 57.2, 45.8 ppm/C at tt, ss_cold, ff_hot | tc_card bench, extracted core |
| Same with the card, 30 samples at tt (printed) | 60 ppm/C | 76.5 ppm/C, 8 of 30 over | `signoff sim signoff/vetref.toml tc_card --corner tt --samples 30 -j 2`, extracted core |
| Supply rejection at 100 Hz | at least 40 dB | 60.2 dB at tt | `signoff sim signoff/vetref.toml psrr --corner tt`, extracted core |
| Worst supply rejection, 10 Hz to 100 MHz | at least 20 dB | 19.50 dB at tt, 100 pF: missed | same |
| Supply current, ladder excluded | at most 14 uA | 8.83 uA at tt | `signoff sim signoff/vetref.toml idd --corner tt`, extracted core |
| Output noise, .noise estimate (stretch) | at most 60 uV | not measured: the bench stops (signoff/pending) | noise bench, extracted core |

The divider resistors are 1.1 % shorter and R1 0.1 % longer than in the first drawing (S/R1 from
10.61 to 10.48): with Mp5 and Mp6 as six units the card-mode tilt had grown to 67 ppm/C at tt,
and the output returns to 0.600 V with the same change. doc/design-notes.md has the figures.

## Commands

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, Yosys with
read_slang, Magic, netgen, KLayout, and the sky130A kit under PDK_ROOT. Both commands install the
Python packages they use (numpy, scipy, pytest, matplotlib, gdstk) into `.venv` from PyPI.

- `make` builds the logic netlist (`make logic`, Yosys to sky130_fd_sc_hd, written into build/),
  runs every bench once at the typical corner through `signoff sim`, and prints the table of results.
- `make layout` writes the drawn core to build/layout/vr_core.gds; `make layout-png` redraws
  doc/vr_core_layout.png from it with KLayout.
- `make check` is what CI runs: the layout, the pytest tests, then `signoff run` on
  signoff/vr_core.toml and signoff/vetref.toml, each whole.

Longer runs outside CI: `make sens` (the sensitivity table), `make tc-card` (card-mode temperature
characterisation at every corner), `make logic-dc` (the logic netlist's truth table on transistors),
`make mc` (the trim bench over 100 mismatch samples at tt, recorded in doc/mc.md).

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand open it ends with SIGNOFF OPEN.

## Not met yet

Everything open is listed in signoff/pending, which CI prints. In short: the Python model and its
comparison with the transistors, the logic's own bench, reset test and OpenROAD flow, three of the
four planted faults, the datasheet, the crossings runs, the DR-5 leakage run, the supply-rejection
band at tt (19.5 dB against 20), the noise bench, which stops on the drawn core, and the noise
stretch row (330 uV on the schematic at ff_hot), the card-mode mismatch stretch row (76.5 ppm/C worst
over 30 samples at tt), and the 7 mV mismatch budget of the plan by the sensitivity table (7.21 mV;
the 30-sample spread is 5.4 to 5.5 mV).
