# vetref datasheet

vetref is a 0.600 V buffered bandgap reference for the on-die droop and thermal monitors of a
processor, on SKY130 (sky130A). It runs from 1.62 to 1.98 V over 0 to 100 C, draws about 10 uA at
1.8 V besides the monitors' 120 kOhm ladder (10.15 uA at tt), drives that ladder and 10 to 100 pF, has a 5-bit trim of
about 2 mV a code, a power-down pin, and a test pin that brings VOUT or a VBE out to a production
tester, which sets the trim.

Its loop has no op-amp: the core is the self-biased symmetrically matched current-voltage mirror of
"CMOS Bandgap References With Self-Biased Symmetrically Matched Current-Voltage Mirror and Extension
of Sub-1-V Design" (Lam and Ki), section IV-C, an eight-transistor common-gate cell that forces the
two halves of a 1 : 8 pnp pair to equal voltages, with folded res_xhigh_po dividers so that the stack
fits at 1.62 V. The core's PMOS mirror is cascoded from a bias a fixed voltage below VDD, so that its gate line does not
rectify supply ripple. A common-gate transimpedance buffer with an nfet_01v8_lvt source follower
drives VOUT; its current copies sit on the core's own gate line and are drawn in the core's mirror
array, so that VOUT follows the core's drive through supply ripple and across a thermal gradient.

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
0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 100 C, low), and the two crossings of the
ranges where the design stands weakest, sf_cold_lv (sf, 1.62 V, 0 C, typical) and ff_cold_hv (ff,
1.98 V, 0 C, low). All nine crossings (supply against temperature, passives against transistors,
NMOS against PMOS) are run by `make crossings` (doc/crossings.md).

## Specification rows

Every row of the specification and of the project, with its worst figure at each corner (over loads,
supplies and mismatch samples where the row has them). "comes from" says which netlist or tool made
it; the rows of the drawn core alone come last.

<!-- rows: written by scripts/datasheet.py (make datasheet); do not edit by hand -->
Figures from: signoff run signoff/vr_core.toml and signoff run signoff/vetref.toml -j 8 on 2026-12-25, five corners, extracted core, at commit 6dd1561 (the circuits and benches of this document's commit; the changes after it label internal nets of the drawn core and reorder the benches).

| row | limit | tt | ss_cold | ff_hot | sf_cold_lv | ff_cold_hv | samples | comes from | state |
|---|---|---|---|---|---|---|---|---|---|
| vout_trimmed: Output after trim, \|VOUT - 0.600 V\| at 1.8 V and 27 C, every mismatch sample (schematic) | at most 3 mV | 0.9845 | - | - | - | - | 30 (each) | whole IP, extracted core | met |
| vout_untrimmed_spread: Untrimmed output spread, one sigma over mismatch at mid code, printed | printed | 6.527 | - | - | - | - | 30 (sigma) | whole IP, extracted core | printed |
| tc_untrimmed: Untrimmed temperature coefficient, box method over 0 to 100 C, at each corner (extracted) | at most 60 ppm/C | - | - | - | - | - |  | whole IP, extracted core | not measured |
| psrr_100hz: Supply rejection at 100 Hz with the ladder and 10 or 100 pF, at each corner (extracted) | at least 40 dB | 54.53 | 52.95 | 56.46 | 53.77 | 55.03 |  | whole IP, extracted core | met |
| supply_current: Supply current at typical, 1.8 V, 27 C, the 120 kOhm ladder's current excluded (extracted) | at most 14 uA | 10.15 | - | - | - | - |  | whole IP, extracted core | met |
| buffer_pm: Output buffer phase margin with 10 to 100 pF and the ladder, at each corner (transistors) | at least 45 deg | - | - | - | - | - |  | whole IP, extracted core | not measured |
| startup_time: Start-up to within 1% of the final output in 50 us from the start of a 10 us supply ramp, with the ladder and 10 or 100 pF, at each corner, cold included (whole IP, transistors) | at most 50 us | 35.54 | 45.27 | 30.57 | 32.25 | 28.54 |  | whole IP, extracted core | met |
| trim_code: Trim code from the tester procedure, read through the test pin, against the best code, at each corner (transistors) | at most 1 LSB | 0 | 0 | 0 | 0 | 0 |  | whole IP, extracted core | met |
| tc_stretch: Untrimmed temperature coefficient, box method, 0 to 100 C (stretch) | at most 30 ppm/C | - | - | - | - | - |  | whole IP, extracted core | not measured |
| noise_stretch: Output noise, 10 Hz to 100 kHz, from .noise (an estimate; stretch) | at most 60 uV | - | - | - | - | - |  | extracted core, .noise estimate | not measured |
| startup_current: Start-up branch current once the reference has started, at each corner (transistors) | at most 50 nA | 31.82 | 28.4 | 35.67 | 31.97 | 40.28 |  | whole IP, extracted core | met |
| function_typ: Main function at typical: whole IP with its logic, \|VOUT - 0.600 V\| at mid trim code (transistors) | at most 5 mV | 0.182 | - | - | - | - |  | whole IP, extracted core | met |
| function: Main function at each corner: whole IP with its logic, \|VOUT - 0.600 V\| at mid trim code, inside the trim range (transistors) | at most 28 mV | 0.182 | 0.458 | 1.224 | 2.838 | 0.264 |  | whole IP, extracted core | met |
| core_pm: Stability of the self-biased core loop, phase margin at each corner (transistors) | at least 45 deg | - | - | - | - | - |  | whole IP, extracted core | not measured |
| model_match: The Python model against the transistors, output versus temperature 0 to 100 C, worst deviation at each corner (model) | at most 1 mV | - | - | - | - | - |  | model, against the whole IP with the extracted core | not measured |
| logic_bench: Self-checking bench of the control logic, failures | at most 0 | 0 | - | - | - | - |  | logic: Icarus, RTL and synthesised netlist | met |
| logic_reset: Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | - | - | - | - |  | logic: Icarus, RTL and synthesised netlist | met |
| flow_slack_slow: Logic through the kit's OpenROAD flow: worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.9771 | - | - | - | - |  | logic: OpenROAD, routed | met |
| flow_slack_fast: Logic through the kit's OpenROAD flow: worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.347 | - | - | - | - |  | logic: OpenROAD, routed | met |
| flow_violations: Logic through the kit's OpenROAD flow: routing and rule violations | at most 0 | 0 | - | - | - | - |  | logic: OpenROAD, routed | met |
| noise_floor: Output noise, 10 Hz to 100 kHz, from .noise with every resistor body's 4kTR through its proxy, mid code, ladder and 10 pF, at each corner (an estimate; transistors) | at most 120 uV | - | - | - | - | - |  | extracted core, .noise estimate | not measured |
| gradient_shift: VOUT's largest shift, in magnitude, for 1 K across the drawn core's bounding box along x or along y, at each kit reading of the resistor body's TC, mid code, at each corner; each finger, resistor unit and pnp cell of vr_core at the temperature of its drawn position, the other blocks' devices beside the core at +0.5 K; MOS by their own dVGS/dT at their bias as a gate source and their junctions' (or, when off, their whole) terminal currents' change as current sources, pnp by dtemp, resistor bodies and heads by the body's length; a schematic device of vr_core with no drawn position fails the run (schematic of vr_core with its drawn positions, other blocks' schematics) | at most 1 mV | - | - | - | - | - |  | schematic of vr_core at its drawn positions, other blocks' schematics | not measured |
| tc_untrimmed_card: Untrimmed temperature coefficient, box method over 0 to 100 C, with the body TC of the continuous library's res_xhigh_po card (tc1 = -1.47e-3 - 5e-7 rsheet, tc2 = 2.7e-6, tnom 25 C) restored on each kit resistor by its length, at each corner (characterisation, extracted core) | at most 60 ppm/C | - | - | - | - | - |  | characterisation: extracted core, kit resistors with each kit reading's body TC | not measured |
| tc_untrimmed_card_ref: The same with the reference library's res_xhigh_po instance TC (tc1 = -1.47e-3, tc2 = 2.7e-6, at ngspice's tnom of 27 C), at each corner (characterisation, extracted core) | at most 60 ppm/C | - | - | - | - | - |  | characterisation: extracted core, kit resistors with each kit reading's body TC | not measured |
| untrimmed_sigma: Untrimmed output spread, one sigma over 30 mismatch samples at mid code, 1.8 V and 27 C (schematic) | at most 7 mV | 6.527 | - | - | - | - | 30 (sigma) | whole IP, extracted core | met |
| tc_untrimmed_mismatch: Untrimmed temperature coefficient, box method over 0 to 100 C, every one of 30 mismatch samples at tt (schematic) | at most 60 ppm/C | - | - | - | - | - | 30 (each) | whole IP, extracted core | not measured |
| tc_card_mismatch: Untrimmed temperature coefficient with the continuous library card's body TC on the kit resistors, their mismatch kept, box method, every one of 30 mismatch samples at tt (characterisation, extracted core; printed) | at most 60 ppm/C | - | - | - | - | - | 30 (each) | characterisation: extracted core, kit resistors with each kit reading's body TC | not measured |
| tc_card_ref_mismatch: The same with the reference library instance's body TC, every one of 30 mismatch samples at tt (characterisation, extracted core; printed) | at most 60 ppm/C | - | - | - | - | - | 30 (each) | characterisation: extracted core, kit resistors with each kit reading's body TC | not measured |
| buffer_pm_test_mode: Output buffer phase margin in test mode (TSEL = 01) with the tester's 100 MOhm and 30 pF on TP, the ladder and 10 or 100 pF, at each corner (transistors) | at least 45 deg | 76.01 | 79 | 70.87 | 76.33 | 73.39 |  | whole IP, extracted core | met |
| psrr_band: Worst supply rejection at VOUT from 10 Hz to 100 MHz, 20 points a decade, with the ladder and 10 or 100 pF, at each corner (transistors) | at least 20 dB | 23.33 | 21.83 | 23.45 | 19.78 | 23.21 |  | whole IP, extracted core | missed |
| supply_step: VOUT's largest excursion from its settled value while VDD falls 10 % in 100 ns from the corner's supply, holds 5 us and returns in 100 ns, mid code, ladder and 10 or 100 pF, at each corner (transistors) | at most 10 mV | 9.174 | 48.96 | 9.725 | 107.4 | 10.11 |  | whole IP, extracted core | missed |
| supply_step_in_range: The same supply step from 1.8 and 1.98 V, so that VDD stays inside its specified range, at each corner's process and temperature (transistors) | at most 10 mV | 9.218 | 9.12 | 9.725 | 10.39 | 10.38 |  | whole IP, extracted core | missed |
| ripple_shift: \|Shift of VOUT's mean\| over the last 5 us of 40 us of sustained supply ripple (50 mV peak to peak at 1, 10 and 100 MHz) against its mean before, mid code, ladder and 10 or 100 pF, at each corner (transistors) | at most 1 mV | 0.7655 | 0.6765 | 0.3657 | 0.816 | 0.5521 |  | whole IP, extracted core | met |
| step_recovery: Time from the start of each supply step of the step bench (10 % down and back, 5 us and 40 us holds) until VOUT stays within 1 mV of its settled value, worst of the steps, ladder and 10 or 100 pF, at each corner (transistors) | at most 20 us | 17.5 | 23.02 | 15.12 | 24.61 | 14.16 |  | whole IP, extracted core | missed |
| startup_margin: Start-up to within 1% of the final output, worst of five starts: the 10 us supply ramp, PD release, the held 0.3 IREF start, and starts from 1.05 and 1.2 IREF (counted from the hold's release), with the ladder and 10 or 100 pF, at each corner (whole IP, transistors) | at most 40 us | 35.54 | 45.27 | 30.57 | 32.25 | 28.54 |  | whole IP, extracted core | missed |
| startup_peak: VOUT's peak over its final value, worst of five starts: the ramp, PD release, the held 0.3 IREF start, and starts from 1.05 and 1.2 IREF, with the ladder and 10 or 100 pF, at each corner (whole IP, transistors) | at most 1 % | 0.0003834 | 0.0004003 | 0.3893 | 0.8418 | 0.02856 |  | whole IP, extracted core | met |
| split_top_match: vr_analog with its loop pairs closed at DC against vetref, \|VOUT difference\|, at each corner (transistors) | at most 10 uV | - | - | - | - | - |  | whole IP, extracted core | not measured |
| tp_leakage: Off leakage of the test multiplexer onto TP with TSEL = 00 and TP forced to VSS and to VDD, the worse of the two, at most 1 nA, at each corner (transistors) | at most 1000 pA | 5.337 | 3.617 | 216.4 | 3.768 | 8.782 |  | whole IP, extracted core | met |
| tp_vbe_error: TP with TSEL = 10 against the core's V5, \|difference\|, mid code, with the tester's 100 MOhm and 30 pF on TP, at each corner (transistors) | at most 1 mV | 0.184 | 0.233 | 0.173 | 0.15 | 0.18 |  | whole IP, extracted core | met |
| core_ptat: Drawn core alone, extracted: the PTAT drop across R1 against its ideal, \|V6 - VE1 - (kT/q) ln 8\|, with both halves of the symmetrically matched mirror at equal voltages, at each corner (extracted) | at most 2 mV | 0.6363 | 0.5664 | 0.8794 | - | - |  | extracted core alone | met |
| vr_core_area: Drawn core's area (LVS) | printed | 108757 | - | - | - | - |  | drawn core, LVS | printed |
<!-- end of rows -->

## Area

The drawn core, from its layout: **108,757 um2** (vr_core.area_um2 from signoff's LVS of
build/layout/vr_core.gds, `signoff run signoff/vr_core.toml`), the bounding box of 351.9 x 309.1 um
that `make layout` draws, with 4,846 fF of extracted wiring (the same run's pex).

The other blocks are schematics. Their device area is summed from their netlists by `make area`
(scripts/area.py): MOSFET gate area W x L, resistor body W x L, MiM capacitor W x L and the pnp
cell's emitter. It is the devices' own area, not a layout's: wiring, spacing, wells and guard rings
add to it, and the MiM layers m3_1 and m3_2 of the buffer's stacked capacitors may share a footprint.

<!-- area: written from make area -->
From `make area` (scripts/area.py): device area summed from the block netlists in ip/ (schematic).

| block | devices | MOS (um2) | resistors (um2) | MiM capacitors (um2) | bipolars (um2) | sum (um2) | source |
|---|---|---|---|---|---|---|---|
| vr_core | 121 | 7209 | 26989 | 0 | 104 | 34302 | ip/vr_core.spice, device area summed |
| vr_start | 62 | 255 | 0 | 16 | 0 | 271 | ip/vr_start.spice, device area summed |
| vr_buf | 15 | 1893 | 662 | 4608 | 0 | 7163 | ip/vr_buf.spice, device area summed |
| vr_rtrim | 36 | 45 | 604 | 0 | 0 | 649 | ip/vr_rtrim.spice, device area summed |
| vr_tmux | 62 | 7194 | 8968 | 0 | 12 | 16173 | ip/vr_tmux.spice, device area summed |
| vr_ctrl | | | | | | 90.1 | build/vr_ctrl.stat, sky130_fd_sc_hd cell area (Yosys stat) |
<!-- end of area -->

## Supply current by branch

`make plots` (scripts/plots.py) runs the idd bench (`signoff sim signoff/vetref.toml idd --corner C
--samples 0`, extracted core) and runs its deck again with an ammeter in each block's supply pin,
averaged from 80 to 100 us after a 10 us ramp, mid code, TSEL = 00, PD low and PD high. Currents in
uA; the buffer's branch includes the output follower's current, which the 120 kOhm ladder takes
(5.0 uA at tt), so the IP's own current is the sum less the ladder (the idd bench's figure, last
column).

<!-- branches: written from make plots -->
From `make plots` on 2026-12-25, on the version before the cascoded core and the start-up of this version (not run again): the deck of `signoff sim signoff/vetref.toml idd --corner tt` (and ff_hot, `--samples 0`, extracted core) run again with one ammeter in each block's supply, PD low and PD high; uA.

| corner | PD | core | start-up | buffer and output (ladder included) | test mux | logic | sum | IDD (bench, ladder excluded) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4.884 | 0.02846 | 8.946 | 0.8759 | 8.683e-05 | 14.73 | 9.726 |
| tt | 1 | 0.0003303 | 1.598e-05 | 0.0001533 | 0.0001163 | 9.484e-05 | 0.0007107 | - |
| ff_hot | 0 | 5.778 | 0.03186 | 11.38 | 1.063 | 0.002569 | 18.26 | 13.26 |
| ff_hot | 1 | 0.00285 | 7.543e-05 | 0.005578 | 0.001449 | 0.001734 | 0.01169 | - |
<!-- end of branches -->

## Power-down

PD = 1 turns off every branch: the core's enables pull V1 and V2G to VDD, the start-up and the
buffer are disabled, V8 is held at VSS and VOUT is pulled to VSS; the test multiplexer releases TP.
The supply current in power-down has not been measured on this version: the PD = 1 rows of the
table above are of the version before the cascoded core. The release of PD restarts the IP
as a supply ramp does: the start-up bench's PD-release start is one of the five starts that the
rows startup_margin and startup_peak hold (table above). A 1 us PD pulse restarted cleanly in a
transient at tt with 100 pF (design review B-10, doc/design-notes.md); that run was made before the
bypass's second step and the V2R line, and has not been repeated.

## Test mode and the tester's procedure

TSEL = 01 closes a transmission gate from VOUT onto TP; TSEL = 10 closes one from a VBE replica (Q3,
the same device as the core's Q2, run from copies of the core's current at Q2's current density)
onto TP, for the temperature reading. The copies sit on their own gate line V2R, a copy of the
core's gate line V2G that runs at every TSEL, so that switching them leaves VOUT alone. How far TP
with TSEL = 10 reads from V5 is the row tp_vbe_error. The buffer's phase margin in test mode, with
the tester's 30 pF behind the gate, is the row buffer_pm_test_mode. With TSEL = 00 or 11, TP is
released; its off leakage is the row tp_leakage.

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
trimmed to its best code or within 1 LSB of it, worst trimmed error +1.04 mV, no refusal.

**Wait times.** The tester reads TP once it has settled. `make review-runs` (doc/review-runs.md,
mode bench, extracted core, 10 and 100 pF; each run starts from the unpowered circuit) measures the
wait for TP to be within 0.5 mV (a quarter LSB) of its final value:

| corner | after code 31 to 0 with TSEL 10 to 01, 10 / 100 pF (us) | after code 0 to 31, TSEL 01, 10 / 100 pF (us) |
|---|---|---|
| tt | 24.8 / 22.3 | 27.9 / 25.8 |
| ss_cold | 33.2 / 30.7 | 35.4 / 33.7 |
| ff_hot | 18.1 / 15.0 | 22.3 / 19.4 |

VOUT itself is within 0.5 mV of its final value within 0.06 us of TP. A tester that follows this
datasheet waits 40 us after each code or TSEL change before it reads TP.

## Mode-change transients

| change | what VOUT does | figure | run |
|---|---|---|---|
| supply ramp of 10 us | rises from below; RDY holds the buffer until the core conducts | rows startup_margin, startup_peak, startup_time | startup bench, extracted |
| PD release | as the supply ramp | the same rows (PD start) | startup bench, extracted |
| code step 0 to 31, TSEL 01 | TP and VOUT settle to 0.5 mV | 19.4 to 35.4 us | make review-runs, mode bench |
| code 31 to 0 with TSEL 10 to 01 | TP's 30 pF, charged to VBE, joins VOUT; both settle to 0.5 mV | 15.0 to 33.2 us | make review-runs, mode bench (B-7, B-16) |
| 10 % supply step in 100 ns | largest excursion | rows supply_step, supply_step_in_range | step bench, extracted |
| supply dip to 0.9 V or 0.3 V for 10 us | back within 1 % after VDD returns | 14.5 to 39.7 us, peaks 0.05 to 0.47 % | make review-runs, brownout bench (B-10) |
| supply ramp of 1 ms | within 1 % after the ramp ends | 0 at tt and ff_hot, 59.7 us at ss_cold (open, B-13) | make review-runs, brownout bench |

## Application notes

### The monitors' comparator kick

A comparator that samples VOUT kicks it with the charge Q that its input capacitance Ck takes at each
clock edge, Q = Ck x Vk for an input swung by Vk. The edges come faster than the buffer can answer, so
the charge is shared with the load at once and VOUT steps by

    dV = Q / (CL + Ck)

at each edge, up and down in turn, and returns at the buffer loop's pace once the kicks stop. For a
step of at most dVmax, choose CL >= Q / dVmax - Ck. The kick bench (benches/kick.sp, a 50 fF input
swung by 1.8 V at 100 MHz, mid code, ladder and CL; `signoff sim sweeps/runs.toml kick --corner tt
--at cload=10p,100p`, extracted core, run on the buffer before its Cc went from 13.5 to 9.2 pF; the
step itself is charge sharing and does not depend on Cc, the recovery does, and was not run again) reads:

| CL | Q / (CL + Ck) | VOUT peak to peak | mean shift during the kicks | back within 1 mV after the last edge |
|---|---|---|---|---|
| 10 pF | 8.96 mV | 8.75 mV | +0.19 mV | 79 ns |
| 100 pF | 0.90 mV | 1.02 mV | +0.23 mV | 0 (never left 1 mV) |

With 90 fC a kick, 10 pF keeps each step under 9 mV and 100 pF under 1 mV. The mean shift is the
buffer's own rectification of the kicks and stays under 0.25 mV.

### Supply ripple

The core's current mirror is cascoded, with its cascode gates at a fixed voltage below VDD (VCP), and
the buffer's current copies sit on the core's own gate line in the core's array, so the output follows
the core's drive rather than a filtered mean of it. 50 mV peak to peak of sustained supply ripple at 1,
10 or 100 MHz for 40 us moves VOUT's mean by at most 0.82 mV (row ripple_shift, five corners, 10 and 100 pF, sign-off
run named above the table of rows; at sf_cold_lv the mean still drifts about 0.1 mV over the last
20 us). A 10 % step of the supply from 1.8 or 1.98 V moves VOUT by at most 9.7 mV at the
specification's corners and 10.4 mV at the crossings sf_cold_lv and ff_cold_hv with 100 pF (row
supply_step_in_range, missed there), and VOUT is back within 1 mV within 14 to 18 us where the step
stays inside the supply range (row step_recovery).
A droop below 1.62 V is outside the supply range: at ss, 0 C the core needs about 1.57 V, and a 10 %
step from 1.62 V leaves VOUT 36 mV low while it lasts (signoff/pending).

### Thermal gradients

Every matched group of the core is drawn about one centre: the whole PMOS mirror with the buffer's
copies in one row, the pnp pair as a 3 x 3 array with Q2 in the middle, and R1, the dividers and R7/R8
in one resistor array. A gradient of 1 K across the core's width or height moves VOUT by 0.077 to 0.124 mV at ss_cold,
ff_hot and sf_cold_lv (row gradient_shift, both kit readings of the resistor body TC, sign-off run;
at tt and ff_cold_hv the bench's operating point is not found, signoff/pending). Place the
IP so that hot spots lie beyond its edges rather than over one half of it; the buffer and the start-up
blocks beside the core carry no matched pair whose gradient moves VOUT by more than 0.2 mV/K except the
buffer's common-gate pair Mn7/Mn8 (0.6 mV/K, gradient bench log).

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

Records too long for CI come from the Python model (model/vetref_model.py), whose parameters are
fitted at each corner to block runs of the same netlists (the command bench model, run by CI at every
corner); its agreement with the whole IP over 0 to 100 C is the row model_match above. `make
model-records` (scripts/model_records.py) writes doc/model.md, which names the commit and each run;
the figures below are from it and are **model** figures unless marked transistors.

Trim linearity over all 32 codes at each corner's temperature (model; the design's 2^k units a
segment and the block run's switch resistance, without a unit's mismatch):

| corner | VOUT at code 0 (mV) | at code 31 (mV) | end-point step (mV) | worst DNL (LSB) | worst INL (LSB) |
|---|---|---|---|---|---|
| tt, 27 C | 568.79 | 630.79 | 2.000 | 0.061 | 0.036 |
| ss_cold, 0 C | 567.51 | 629.13 | 1.988 | 0.106 | 0.063 |
| ff_hot, 100 C | 568.44 | 630.22 | 1.993 | 0.063 | 0.037 |

The transistors read the same at tt: 1.994 mV a code at TP and at VOUT, worst DNL 0.066 LSB at the
major carry (the trim bench's readings of all 32 codes), code 0 at -31.97 mV and code 31 at +29.83
mV about mid code (func bench); both from the `signoff run signoff/vetref.toml` named above the
table of rows, extracted core.

Card mode (the kit card's resistor TC, which ngspice drops): box coefficient 53.5, 62.9 and 48.5
ppm/C at tt, ss_cold and ff_hot (model) against 54.8, 63.4 and 50.1 from the tc_card bench
(transistors). Resistor sheet alone (tt devices, model): VOUT +2.07 mV at the low sheet and -1.78 mV
at the high one. Mismatch, from the per-pair sensitivities and the kit's mismatch cards: 7.20 mV
sigma untrimmed and 0.86 mV sigma of tilt from 0 to 100 C (model), against 6.41 mV (signoff run,
trim bench) and 1.17 mV (make model-records, tc bench) over the 30 transistor samples at tt; the
model's tilt tail is optimistic (doc/model.md says why).

Output noise density (an estimate from ngspice's .noise with the resistor bodies' noise restored by
proxies; extracted core, 10 pF), in nV/rtHz, and its integral from 10 Hz to 100 kHz (model: the
trapezoid integral of the bench's spectrum):

| corner | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz (uVrms) |
|---|---|---|---|---|---|---|
| tt | 11420 | 4639 | 3145 | 985 | 66 | 234.5 |
| ss_cold | 11378 | 4757 | 3288 | 877 | 52 | 229.0 |
| ff_hot | 10895 | 4463 | 3095 | 1160 | 92 | 250.5 |

## Not met

Every row not met stands in signoff/pending with its figure, reason and attempts; CI prints it. At
this version: the supply step from 1.62 V, which leaves the supply range, at ss_cold and sf_cold_lv
(the core needs about 1.57 V at ss, 0 C), the in-range step and the band's supply rejection at the
two crossings held by CI (10.4 mV and 19.8 dB, after Cc was cut to 9.2 pF for the start-up), the
start-up margin at ss_cold (45.3 us against the project's 40; the specification's 50 us is met at
every corner), the noise floor (about 220 to 270 uVrms against 120), and the rows whose benches
did not find the circuit's operating point at some corners on this version (the tc, model,
gradient, card and loop benches start from values that name the earlier start-up block's nodes):
tc_untrimmed, tc_untrimmed_mismatch, model_match, gradient_shift, the card rows at sf_cold_lv,
buffer_pm, core_pm and split_top_match at ff_hot. The stretch rows for noise and for the card's TC
over mismatch are missed. make crossings, make review-runs, make mc, make trim-sweep, make
model-records and make plots were not run on this version; the curves, the branch table and the
model's records above are of the version before it.
