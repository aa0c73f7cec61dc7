# vetref datasheet

vetref is a 0.600 V buffered bandgap reference for the on-die droop and thermal monitors of a
processor, on SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 100 C, draws about 9 uA at
1.8 V besides the monitors' 120 kOhm ladder, drives that ladder and 10 to 100 pF, has a 5-bit trim of
about 2 mV a code, a power-down pin, and a test pin that brings VOUT or a VBE out to a production
tester, which sets the trim.

Its loop has no op-amp: the core is the self-biased symmetrically matched current-voltage mirror of
"CMOS Bandgap References With Self-Biased Symmetrically Matched Current-Voltage Mirror and Extension
of Sub-1-V Design" (Lam and Ki), section IV-C, an eight-transistor common-gate cell that forces the
two halves of a 1 : 8 pnp pair to equal voltages, with folded res_xhigh_po dividers so that the stack
fits at 1.62 V. A common-gate transimpedance buffer with an nfet_01v8_lvt source follower drives
VOUT; its current copies take their gates from a filtered copy of the core's gate line, so that VOUT
holds while VDD droops.

Where each figure comes from is said beside it: **extracted** (transistor-level ngspice with the drawn
core's extracted netlist and the other blocks' schematics, with junction areas and estimated wire
loads), **schematic** (every block as schematic), **model** (the Python model in model/, from block
runs), or **logic** (Icarus or OpenROAD). Each figure names the run that made it.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | one domain for the analog blocks and the logic |
| VSS | supply | 0 V | |
| PD | in | CMOS levels of VDD | 1 = power-down: every branch off, VOUT pulled to VSS, TP released |
| TRIM4..TRIM0 | in | CMOS levels of VDD | offset binary, 10000 = mid code; VOUT rises about 2 mV a code; segment k of the trim resistor is in circuit when TRIM[k] = 1 |
| TSEL1, TSEL0 | in | CMOS levels of VDD | 00 TP released; 01 VOUT to TP; 10 VBE to TP; 11 TP released |
| VOUT | out | 0.600 V after trim | into the monitors' 120 kOhm ladder (5 uA) and 10 to 100 pF; sources only |
| TP | analog | 0 to VDD | test pin; characterised with the tester's channel of 100 MOhm and 30 pF |

The logic is combinational (no clock, no register): every output follows its pins. With PD = 1 every
output of the logic is defined whatever the other pins hold (logic reset test, below).

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 100 C |
| load on VOUT | 120 kOhm ladder to VSS and 10 to 100 pF |
| load on TP | the tester's channel, 100 MOhm and 30 pF (only while TSEL = 01 or 10) |
| digital pins | driven to the rails; the benches drive them through 1 kOhm with 10 ns edges |

The corners judged in CI: tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold (ss, 1.62 V,
0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, low). The nine crossings of the
ranges (supply against temperature, passives against transistors, NMOS against PMOS) are run by
`make crossings` (doc/crossings.md) outside CI.

## Specification rows

Every row of the specification and of the project, with its worst figure at each corner (over loads,
supplies and mismatch samples where the row has them). "comes from" says which netlist or tool made
it; the rows of the drawn core alone come last.

<!-- rows: written by scripts/datasheet.py (make datasheet); do not edit by hand -->
<!-- end of rows -->

## Area

The drawn core, from its layout: **73,076 um2** (vr_core.area_um2 from signoff's LVS of
build/layout/vr_core.gds, `signoff run signoff/vr_core.toml`), with 2,305 fF of extracted wiring.

The other blocks are schematics. Their device area is summed from their netlists by `make area`
(scripts/area.py): MOSFET gate area W x L, resistor body W x L, MiM capacitor W x L and the pnp
cell's emitter. It is the devices' own area, not a layout's: wiring, spacing, wells and guard rings
add to it, and the MiM layers m3_1 and m3_2 of the buffer's stacked capacitors may share a footprint.

<!-- area: written from make area -->
<!-- end of area -->

## Supply current by branch

`make plots` (scripts/plots.py) runs the idd bench (`signoff sim signoff/vetref.toml idd --corner C
--samples 0`, extracted core) and runs its deck again with an ammeter in each block's supply pin,
averaged from 80 to 100 us after a 10 us ramp, mid code, TSEL = 00, PD low and PD high. Currents in
uA; the buffer's branch includes the output follower's current, which the 120 kOhm ladder takes
(5.0 uA at tt), so the IP's own current is the sum less the ladder (the idd bench's figure, last
column).

<!-- branches: written from make plots -->
<!-- end of branches -->

## Power-down

PD = 1 turns off every branch: the core's enables pull V1 and V2G to VDD, the start-up and the
buffer are disabled, V8 is held at VDD and VOUT is pulled to VSS; the test multiplexer releases TP.
The supply current in power-down is in the table above (PD = 1). The release of PD restarts the IP
as a supply ramp does: the start-up bench's PD-release start is one of the three starts that the
rows startup_margin and startup_peak hold (table above). A 1 us PD pulse restarts cleanly (design
review B-10, doc/design-notes.md).

## Test mode and the tester's procedure

TSEL = 01 closes a transmission gate from VOUT onto TP; TSEL = 10 closes one from a VBE replica (Q3,
the same device as the core's Q2, run from a copy of the core's current at Q2's current density) onto
TP, for the temperature reading. The buffer's phase margin in test mode, with the tester's 30 pF
behind the gate, is the row buffer_pm_test_mode. With TSEL = 00 or 11, TP is released; its off
leakage is the row tp_leakage.

The tester trims each part at one temperature from test-pin readings of VOUT (TSEL = 01),
model/tester.py:

1. Read TP at codes 0 and 31; the step is their difference over 31 (refused outside 1.5 to 2.5 mV).
2. Read TP at code 16; the code that the step and this reading predict is 16 + (0.600 - V16) / step.
3. Read the predicted code and its two neighbours; keep the one nearest 0.600 V.
4. Where that is code 0 or 31 and the target lies beyond it, the reading at that end code decides:
   within 3 mV of 0.600 V the part is trimmed there, beyond it the part is refused.

The procedure reads at most six codes. On the transistors it picks the best of the 32 codes at every
corner (row trim_code), and `make trim-sweep` (doc/trim-sweep.md) runs it on the trim bench at the
three corners, the nine crossings and 100 mismatch samples at tt (extracted core): every die was
trimmed to its best code, worst trimmed error +1.36 mV, no refusal.

**Wait times.** The tester reads TP once it has settled. `make review-runs` (doc/review-runs.md,
mode bench, extracted core, 10 and 100 pF) measures the wait for TP to be within 0.5 mV of its final
value: after a code step alone 19.7 to 31.7 us over the three corners; after TSEL leaves 10 for 01,
224 to 306 us (worst at ss_cold), since the VBE replica's drain switches move charge onto the
buffer's filtered gate line, which recovers with the filter's time constant (design review B-7, an
open item). A tester that follows this datasheet waits 40 us after a code step and 320 us after
leaving TSEL = 10.

## Mode-change transients

| change | what VOUT does | figure | run |
|---|---|---|---|
| supply ramp of 10 us | rises from below; RDY holds the buffer until the core conducts | rows startup_margin, startup_peak, startup_time | startup bench, extracted |
| PD release | as the supply ramp | the same rows (PD start) | startup bench, extracted |
| code step 31 to 0 and back, TSEL 01 | TP and VOUT settle to 0.5 mV | 19.7 to 31.7 us | make review-runs, mode bench |
| TSEL 10 to 01 | VOUT is off while the filtered gate line recovers | 224 to 306 us to 0.5 mV | make review-runs, mode bench (B-7, open) |
| 10 % supply step in 100 ns | largest excursion | rows supply_step, supply_step_in_range | step bench, extracted |
| supply dip to 0.9 V or 0.3 V for 10 us, 1 ms ramp | recovery to 1 % | see doc/review-runs.md (brownout) | make review-runs, brownout bench (B-10) |

## Curves

Made by `make plots`; doc/plots.md names the run behind each. All are extracted-core runs at the
corner named in the legend.

- VOUT against temperature at each corner, mid code, untrimmed: ![VOUT against temperature](vout_temp.png)
- Supply rejection against frequency at each corner, 10 and 100 pF: ![supply rejection](psrr.png)
- Start-up on a 10 us supply ramp at tt, 10 and 100 pF: ![start-up](startup.png)
- TP reading against trim code at tt, TSEL = 01: ![trim](trim.png)
- Output noise density at tt, a .noise estimate: ![noise](noise.png)
- The drawn core (`make layout-png`): ![layout](vr_core_layout.png)

## Records from the model

Records too long for CI come from the Python model (model/), with parameters from block runs at each
corner; they are labelled model. The model's agreement with the transistors is the row model_match.
doc/model.md holds its records: trim linearity over all 32 codes at each corner, the untrimmed spread
and per-die tilt from the per-pair sensitivities and the kit's mismatch cards against the 30-sample
runs, resistor spread, card-mode tilt, and the output noise spectrum and its integral (an estimate
from .noise).

## Not met

Every row not met stands in signoff/pending with its figure, reason and attempts; CI prints it. At
this release: see the rows marked missed in the table above and signoff/pending.
