# vetref

vetref is a 0.600 V buffered bandgap reference for the on-die droop and thermal monitors of a
processor, on SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 100 C, draws about 9 uA at
1.8 V besides its 120 kOhm load ladder, has a 5-bit trim of about 2 mV a code and a power-down pin,
and brings its output or a VBE to a test pin that a production tester uses to set the trim.

Its loop has no op-amp. The core is the self-biased symmetrically matched current-voltage mirror of
"CMOS Bandgap References With Self-Biased Symmetrically Matched Current-Voltage Mirror and Extension
of Sub-1-V Design" (Lam and Ki), section IV-C: an eight-transistor common-gate cell that forces the
two halves of a 1 : 8 pnp pair to equal voltages, with folded res_xhigh_po dividers that lower its
input so that the stack fits at 1.62 V. A common-gate transimpedance buffer drives VOUT through an
nfet_01v8_lvt source follower, compensated at its gate to VSS; its current copies take their gates
from a filtered copy of the core's gate line, so that VOUT holds while VDD droops.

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
   | vr_buf  Mp7/Mp8 on V2F (Rg,  |<------+                      |
   | Cg), Mn7/Mn8, R7, R8, Mnz    |   +-------------+            |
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

Made by `signoff run signoff/vr_core.toml` and `signoff run signoff/vetref.toml` (what `make check`
and CI run) on the netlists of this commit, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, low). The transistor figures are
ngspice runs of the whole IP with the drawn core's extracted netlist and the other blocks'
schematics (junction areas, estimated wire loads): marked extracted core. Rows marked model compare
the Python model (model/vetref_model.py, doc/model.md) with those runs; rows marked logic come from
Icarus and the OpenROAD flow. Worst over corners, loads and mismatch samples unless stated; every
corner's figure is in the datasheet (doc/datasheet.md). The vetref run takes about 8 minutes on
five cores.

| row | limit | worst | where | from | state |
|---|---|---|---|---|---|
| Output after trim, every one of 30 mismatch samples | at most 3 mV | 1.04 mV | tt sample 7 | extracted core | met |
| Untrimmed spread, one sigma over 30 samples (project row) | at most 7 mV | 6.41 mV | tt | extracted core | met on this draw; 7.13 mV over 100 samples (make trim-sweep) and 7.20 mV by root-sum-square: open, pending |
| Untrimmed temperature coefficient, box method, 0 to 100 C | at most 60 ppm/C | 18.6 ppm/C | ff_hot | extracted core | met |
| Same, every one of 30 mismatch samples (project row) | at most 60 ppm/C | 41.2 ppm/C | tt sample 6 | extracted core | met |
| Same with the card's resistor TC (project row) | at most 60 ppm/C | 63.4 ppm/C | ss_cold (50.1 to 63.4) | extracted core | missed, pending |
| Supply rejection at 100 Hz, 10 and 100 pF | at least 40 dB | 45.9 dB | ss_cold, 100 pF | extracted core | met |
| Worst supply rejection, 10 Hz to 100 MHz, 10 and 100 pF (project row) | at least 20 dB | 26.7 dB | ff_hot, 100 pF | extracted core | met |
| VOUT's excursion in a 10 % supply step from the corner's VDD (project row) | at most 10 mV | 8.86 mV | ff_hot, 100 pF | extracted core | met |
| Same from 1.8 and 1.98 V (project row) | at most 10 mV | 8.86 mV | ff_hot, 100 pF, 1.98 V | extracted core | met |
| Supply current, ladder excluded | at most 14 uA | 9.73 uA | tt | extracted core | met |
| Buffer phase margin, 10, 30 and 100 pF | at least 45 deg | 78.8 deg | ff_hot, 100 pF | extracted core | met |
| Buffer phase margin in test mode (project row) | at least 45 deg | 76.8 deg | ff_hot, 100 pF | extracted core | met |
| Core loop phase margin | at least 45 deg | 65.6 deg | ss_cold | extracted core | met |
| Start-up to 1 % from a 10 us ramp, 10 and 100 pF | at most 50 us | 39.1 us | ss_cold, 10 pF | extracted core | met |
| Same, worst of ramp, PD release and held start (project row) | at most 40 us | 39.1 us | ss_cold, 10 pF | extracted core | met |
| VOUT's peak over its final value at start (project row) | at most 1 % | 0.60 % | ss_cold, 100 pF | extracted core | met |
| Start-up branch current after start | at most 50 nA | 31.9 nA | ff_hot, 10 pF | extracted core | met |
| Trim code from the tester procedure against the best code | at most 1 LSB | 0 LSB | every corner | extracted core | met |
| Function at typical, mid code | at most 5 mV | 0.75 mV | tt | extracted core | met |
| Function at each corner, mid code | at most 28 mV | 0.75 mV | tt (0.26 to 0.75) | extracted core | met |
| Model against the transistors, VOUT over 0 to 100 C | at most 1 mV | 0.150 mV | ff_hot (0.141 to 0.150) | model | met |
| Logic bench, failures (RTL and netlist, 256 vectors) | 0 | 0 | Icarus | logic | met |
| Reset test, unknown outputs | 0 | 0 | Icarus | logic | met |
| Flow slack at the slow Liberty, 5 % derate | at least 0 ns | 0.977 ns (hold) | ss_100C_1v60 | logic, routed | met |
| Flow slack at the fast Liberty, 5 % derate | at least 0 ns | 0.347 ns (hold) | ff_n40C_1v95 | logic, routed | met |
| Flow violations (router DRC, antennas, timing rule counts) | 0 | 0 | routed block | logic | met |
| Split top against vetref (project row) | at most 10 uV | 0.002 uV | ss_cold | extracted core | met |
| Test multiplexer's off leakage onto TP (project row) | at most 1 nA | 216 pA | ff_hot | extracted core | met |
| TP with TSEL = 10 against V5 (project row, DR-10) | at most 1 mV | 0.318 mV | ss_cold (0.073 to 0.318) | extracted core | met |
| Temperature coefficient (stretch) | at most 30 ppm/C | 18.6 ppm/C | ff_hot | extracted core | met in ngspice; the card mode reads 63.4 |
| Card-mode coefficient over 30 samples (stretch) | at most 60 ppm/C | 80.5 ppm/C | tt sample 28 | extracted core | missed, stretch |
| Output noise 10 Hz to 100 kHz, .noise estimate (stretch) | at most 60 uV | 250.2 uV | ff_hot (228.7 to 250.2) | extracted core | missed, stretch |
| Planted faults: layout (Q1 emitters open), test-pin gates at minimum length, trim segment one unit short, TSEL bits swapped | caught | caught by lvs, tp_leakage, model_match, logic_bench | | | met |

Outside CI, each recorded in doc/ with its misses: `make mc` (doc/mc.md), `make trim-sweep`
(doc/trim-sweep.md: the tester procedure on 112 transistor runs, every die trimmed to its best code
or within 1 LSB of it, worst +1.04 mV, no refusal; its 100 samples read an untrimmed sigma of
7.13 mV, over the row's 7), `make crossings` (doc/crossings.md), `make
review-runs` (doc/review-runs.md), `make model-records` (doc/model.md) and `make sens`
(doc/sensitivity.md). The review table is doc/design_review.rst; the failures met on the way, with
their causes and fixes, are in doc/design-notes.md; blocks and ports in doc/blocks.md; the datasheet
is doc/datasheet.md.

## Drawn core

The core is drawn by layout/vr_core.py, a gdstk script with every device size in one table at its
top: a 3 x 3 common-centroid array of the kit's fixed pnp cell with Q2 at the centre; the whole PMOS
mirror (Mp3 to Mp6 and the buffer's copies Mp7/Mp8) in one common-centroid row about one centre,
the cell pairs and the cascodes in rows of their own, with dummies at the ends and a tap column
between every two islands; R1, the dividers R5A/R6A and R5B/R6B and the buffer's R7/R8 in one
common-centroid resistor array with end dummies; and guard rings around each group. The schematic
writes each device as the fingers or units that are drawn. signoff/vr_core.toml judges it alone
(`signoff run signoff/vr_core.toml`: SIGNOFF PASS), and every bench of signoff/vetref.toml
simulates its extracted netlist. The picture is doc/vr_core_layout.png.

| check or row | limit | result |
|---|---|---|
| DRC, Magic and KLayout | no error | clean |
| LVS, netgen | match | 121 devices and 15 ports match |
| Area (vr_core.area_um2) | printed | 108,757 um2 (351.9 x 309.1 um, extracted layout) |
| Extracted wiring capacitance | printed | 4,846 fF |
| PTAT drop across R1 against (kT/q) ln 8 (core_ptat) | at most 2 mV | 0.88 mV worst (ff_hot; 0.57 to 0.88), extracted |
| Planted layout fault (three Q1 emitters open) | caught | caught by lvs |

## Commands

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, Yosys with
read_slang, Magic, netgen, KLayout, Icarus Verilog (iverilog, vvp), OpenROAD with the
OpenROAD-flow-scripts tree under FLOW_HOME (its sky130hd platform), and the sky130A kit under
PDK_ROOT. Both commands install the Python packages they use (numpy, scipy, pytest, matplotlib,
gdstk) into `.venv` from PyPI.

- `make` builds the logic netlist (`make logic`, Yosys to sky130_fd_sc_hd, written into build/),
  runs every bench once at the typical corner through `signoff sim`, and prints the table of results.
- `make layout` writes the drawn core to build/layout/vr_core.gds; `make layout-png` redraws
  doc/vr_core_layout.png from it with KLayout.
- `make logic-sim` runs the logic's self-checking bench and reset test in Icarus (RTL and netlist);
  `make flow` runs the kit's stock OpenROAD flow on vr_ctrl into build/flow (about a minute).
- `make check` is what CI runs (`.ci/run` installs what it needs and calls it): the layout, the
  pytest tests, then `signoff run` on signoff/vr_core.toml and signoff/vetref.toml, each whole.

Longer runs outside CI, each recorded in doc/ with its failures: `make sens` (the sensitivity
table), `make tc-card` (card-mode temperature characterisation at every corner), `make logic-dc` (the
logic netlist's truth table on transistors), `make mc` (the trim bench over 100 mismatch samples at
tt, doc/mc.md), `make crossings` (every block's shortest bench at the nine crossings of the
specification's ranges, doc/crossings.md; about 15 minutes with six runs at once), `make
review-runs` (the design review's own runs, doc/review-runs.md; about an hour, most of it the
30-sample start-up), `make trim-sweep` (the tester procedure on the trim bench at the corners, the
crossings and 100 mismatch samples, doc/trim-sweep.md; about 15 minutes), `make model-records` (the
model's fits and records at each corner, doc/model.md; about 4 minutes), and for the datasheet
`make plots` (its curves, doc/*.png, with doc/plots.md naming their runs), `make area` and `make
datasheet RUN="..."` (its tables from the last whole sign-off run).

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand open it ends with SIGNOFF OPEN.

## Not met yet

Everything open is listed in signoff/pending, which CI prints; CI ends in SIGNOFF OPEN while it
holds rows. In short: the card-mode temperature row at ss_cold (63.4 ppm/C against 60; a re-centring
toward the card moves the ngspice-mode tilt the other way and needs the core redrawn, design review
DR-2); the untrimmed spread over 100 samples (7.13 mV against 7, while CI's 30 samples read 6.41 mV
and the per-pair sensitivities add to 7.20 mV); the misses at the crossings of the specification's
ranges (start-up peaks from the core's recovery after its kick, doc/crossings.md); VOUT's settling
after a 1 ms supply ramp at ss_cold (findings B-10, B-13); TP with TSEL = 10 over 30 mismatch
samples at ss_cold (finding B-11); the design review's DR-4 sweep and 30-sample start-up and doc/mc.md,
not run again on this version; and the stretch rows for noise and card-mode spread.
