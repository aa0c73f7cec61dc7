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
and CI run) on 2026-12-25 at commit 6dd1561, at five corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 100 C, low), and the crossings
sf_cold_lv (sf, 1.62 V, 0 C) and ff_cold_hv (ff, 1.98 V, 0 C, low). The transistor figures are
ngspice runs of the whole IP with the drawn core's extracted netlist and the other blocks'
schematics (junction areas, estimated wire loads): marked extracted core. Rows marked model compare
the Python model (model/vetref_model.py) with those runs; rows marked logic come from Icarus and the
OpenROAD flow. Worst over corners, loads and mismatch samples unless stated; every corner's figure
is in the datasheet (doc/datasheet.md). The vetref run took 36 minutes on eight cores.

| row | limit | worst | where | from | state |
|---|---|---|---|---|---|
| Output after trim, every one of 30 mismatch samples | at most 3 mV | 0.98 mV | tt sample 19 | extracted core | met |
| Untrimmed spread, one sigma over 30 samples (project row) | at most 7 mV | 6.53 mV | tt | extracted core | met |
| Untrimmed temperature coefficient, box method, 0 to 100 C | at most 60 ppm/C | 26.5 ppm/C where measured | ss_cold (20.5 at ff_hot, ff_cold_hv) | extracted core | not measured at tt and sf_cold_lv: the deck's operating point, pending |
| Same, every one of 30 mismatch samples (project row) | at most 60 ppm/C | false readings | tt | extracted core | pending (the same deck) |
| Same with the continuous card's resistor TC (project row) | at most 60 ppm/C | 54.5 ppm/C | ss_cold (51.9 to 54.5) | extracted core | met at four corners; sf_cold_lv not measured, pending |
| Same with the reference instance's resistor TC (project row) | at most 60 ppm/C | 25.8 ppm/C | ff_hot (20.3 to 25.8) | extracted core | met at four corners; sf_cold_lv not measured, pending |
| Supply rejection at 100 Hz, 10 and 100 pF | at least 40 dB | 52.9 dB | ss_cold, 100 pF | extracted core | met |
| Worst supply rejection, 10 Hz to 100 MHz (project row) | at least 20 dB | 19.8 dB | sf_cold_lv, 100 pF | extracted core | missed at sf_cold_lv, pending |
| VOUT's excursion in a 10 % supply step from the corner's VDD (project row) | at most 10 mV | 107.4 mV | sf_cold_lv (9.2 at tt) | extracted core | missed where the step leaves the range, pending |
| Same from 1.8 and 1.98 V (project row) | at most 10 mV | 10.39 mV | sf_cold_lv, 100 pF | extracted core | missed at the two crossings, pending |
| Sustained ripple, VOUT's mean shift, 1 to 100 MHz, 50 mV p-p, 40 us (project row) | at most 1 mV | 0.82 mV | sf_cold_lv, 10 pF, 100 MHz | extracted core | met |
| Back within 1 mV after each supply step (project row) | at most 20 us | 24.6 us | sf_cold_lv (17.5 at tt) | extracted core | missed from 1.62 V, pending |
| Thermal gradient, 1 K across the core, both resistor TCs (project row) | at most 1 mV | 0.124 mV where measured | sf_cold_lv | drawn positions | not measured at tt and ff_cold_hv, pending |
| Supply current, ladder excluded | at most 14 uA | 10.15 uA | tt | extracted core | met |
| Buffer phase margin, 10, 30 and 100 pF | at least 45 deg | 75.8 deg where measured; 73.6 deg in the logs of the voided runs at ff_hot | ff_cold_hv, 100 pF | extracted core | not measured at ff_hot: ngspice printed a range error from the kit resistor, so signoff voids those runs, pending |
| Buffer phase margin in test mode (project row) | at least 45 deg | 70.9 deg | ff_hot, 100 pF | extracted core | met |
| Core loop phase margin | at least 45 deg | 74.0 deg | ss_cold | extracted core | not measured at ff_hot, pending |
| Start-up to 1 % from a 10 us ramp, 10 and 100 pF | at most 50 us | 45.3 us | ss_cold, 10 pF | extracted core | met |
| Same, worst of five starts (project row) | at most 40 us | 45.3 us | ss_cold, 10 pF | extracted core | missed at ss_cold, pending |
| VOUT's peak over its final value at start (project row) | at most 1 % | 0.84 % | sf_cold_lv, 100 pF | extracted core | met |
| Start-up branch current after start | at most 50 nA | 40.3 nA | ff_cold_hv, 10 pF | extracted core | met |
| Trim code from the tester procedure against the best code | at most 1 LSB | 0 LSB | every corner | extracted core | met |
| Function at typical, mid code | at most 5 mV | 0.18 mV | tt | extracted core | met |
| Function at each corner, mid code | at most 28 mV | 2.84 mV | sf_cold_lv | extracted core | met |
| Model against the transistors, VOUT over 0 to 100 C | at most 1 mV | 0.243 mV where measured | ff_hot, ff_cold_hv | model | not measured at tt, ss_cold, sf_cold_lv, pending |
| Logic bench, failures (RTL and netlist) | 0 | 0 | Icarus | logic | met |
| Reset test, unknown outputs | 0 | 0 | Icarus | logic | met |
| Flow slack at the slow Liberty, 5 % derate | at least 0 ns | 0.977 ns (hold) | ss_100C_1v60 | logic, routed | met |
| Flow slack at the fast Liberty, 5 % derate | at least 0 ns | 0.347 ns (hold) | ff_n40C_1v95 | logic, routed | met |
| Flow violations | 0 | 0 | routed block | logic | met |
| Split top against vetref (project row) | at most 10 uV | met at four corners | | extracted core | not measured at ff_hot, pending |
| Test multiplexer's off leakage onto TP (project row) | at most 1 nA | 216 pA | ff_hot | extracted core | met |
| TP with TSEL = 10 against V5 (project row) | at most 1 mV | 0.233 mV | ss_cold | extracted core | met |
| Output noise 10 Hz to 100 kHz, .noise estimate (project row) | at most 120 uV | 269.5 uV | ff_hot | extracted core | missed, pending |
| Output noise, stretch | at most 60 uV | 269.5 uV | ff_hot | extracted core | missed, stretch |
| Planted faults: layout (Q1 emitters open), test-pin gates, trim segment, TSEL bits | caught | lvs, tp_leakage, logic_bench caught theirs; the trim segment's row model_match does not run clean | | | pending (model_match) |

Outside CI: `make mc`, `make trim-sweep`, `make crossings`, `make review-runs`, `make model-records`
and `make plots` were not run on this version; doc/mc.md, doc/trim-sweep.md, doc/crossings.md,
doc/review-runs.md, doc/model.md and the curves are of earlier versions, and say which. The review
table is doc/design_review.rst; the failures met on the way, with their causes and fixes, are in
doc/design-notes.md; blocks and ports in doc/blocks.md; the datasheet is doc/datasheet.md. The
sustained-ripple and comparator-kick benches are benches/ripple.sp (in CI) and benches/kick.sp
(`signoff sim sweeps/runs.toml kick`).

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
holds rows. In short: the supply step from 1.62 V, which leaves the supply range (the core needs
about 1.57 V at ss, 0 C), and its recovery; the in-range step and the band's supply rejection at the
two crossings held by CI, after the buffer's Cc went to 9.2 pF for start-up; the start-up margin at
ss_cold (45.3 us against the project's 40, the specification's 50 met); the noise floor; the rows
whose benches did not find the circuit's operating point at some corners on this version, since
their start values name the earlier start-up block's nodes (tc, model, gradient, card and loop
benches); the records outside CI, not run on this version; and the stretch rows for noise and for
the card's TC over mismatch.
