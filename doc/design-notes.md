# Design notes

Each note is a failure met while building vetref, with its cause and the fix. Figures are from the
schematic in ngspice unless a note says otherwise; the run that made each is named.

## Core

**The cell did not fit 1.62 V with the planned VX of 0.5 V.** pfet_01v8 needs 1.06 V of VSG at
0.33 uA and W/L = 8 at ss, 0 C (scratch operating points, one device), so V1 = VDD - VSG sits only
0.06 V above a 0.5 V VX and Mn1 leaves saturation. Cause: the kit's PMOS threshold near 1 V when
slow and cold. Fix: unit devices of W/L = 8 and VX near 0.45 to 0.48 V; with the cell current cut
(below) V1 is 0.66 V at ss_cold, 0.15 V above VX (func bench, op at ss_cold).

**The untrimmed spread was 26.5 mV sigma, and 7 of 30 samples lay outside the trim range.** First
cut, cell current IX equal to IREF (signoff sim trim --corner tt --samples 30; scripts/sens.py gave
24.2 mV by root-sum-square). Cause: a mismatch of IX against IY reaches VOUT through the divider
impedance R5A || R5B and the loop's gain, about 3 V per unit of relative current mismatch, and the
PMOS pairs Mp3/Mp4 and Mp1/Mp2 in weak inversion carried 19 and 11 mV of it. This is finding DR-1.
Fix: the cell now carries IX = I5/4.5 (Mp5 and Mp6 at L = 2 give IREF at the cell's gate
voltage), with R5B raised to keep VX, which cuts the PMOS pairs' share by the same factor. The
spread is now 9.0 mV sigma at tt, 9.4 at ss_cold and 8.7 at ff_hot over 30 samples, every sample
is trimmed within 1 mV, and the sensitivity table is in doc/sensitivity.md. The 8 mV budget is
still missed by about 1 mV; Mp7 against Mp5 is the largest remaining pair.

**The buffer's output followed IXA, which drifts 4.7 % over 0 to 100 C.** VOUT tilted by 27.7 mV
(tc bench, tt, first cut with Mp7/Mp8 on V1). Cause: the split of IX into IXA and IXB depends on
the drain voltage of Mn1 (V1 - VX), which moves with the PMOS threshold over temperature, through
the DIBL of the lvt devices. Fix: Mp7 and Mp8 copy Mp5 on the V2G line, so the buffer follows
I5, the current that the bandgap equation sets.

**The temperature coefficient row could only be met in one of two models.** ngspice keeps no
temperature coefficient in res_xhigh_po, whose body is a behavioural resistor, while the kit's card
gives it tc1 = -2.47e-3/K. Through IQ = VT ln8 / R1 the two differ by about 4 mV of tilt at VOUT
over 0 to 100 C (benches/tc_card.py at tt: -2.5 mV in ngspice, +1.6 mV with the card). Fix: R1 is
centred midway, so both read 20 to 46 ppm/C at every corner, and a project row holds the card-mode
figure to the same 60 ppm/C as the locked row.

**The card-mode row missed once Mp5 and Mp6 became six units.** tc_card bench at tt: 67.1 ppm/C
(tilt +4.0 mV over 0 to 100 C), 74.7 at ss_cold and 63.4 at ff_hot against 60, while the tc bench
read 14.9 ppm/C (tilt -0.1 mV), extracted core, S/R1 = 10.61. Cause: the balance between the
two models was set before Mp5 and Mp6 became six W 64 units (the drawn core then read 26.3 and
45.8 ppm/C at tt, README, Drawn core); with them the tilt moved towards the card's side. Fix: R1 1.2 % longer for the tilt and every
divider resistor 1.1 % shorter for the level (S/R1 = 10.48, R5A 204.7 k, R5B 345.2 k): tt reads
25.5 ppm/C (tilt -1.19 mV) in ngspice and 49.5 (+2.98 mV) with the card, ss_cold 57.2 with the
card, and VOUT at mid code 0.67 mV from 0.600 V (tc, tc_card and func benches, extracted core).
The trial with R1 alone 1.3 % longer gave -1.33 and +2.79 mV of tilt and left VOUT 3.9 mV lower.
The point is not midway: a die's own mismatch tilt (sigma 1.0 mV over 30 samples) must stay inside
60 ppm/C in ngspice while the card's nominal tilt does at ss_cold, and the midpoint puts the worst
samples over.

## Start-up

**A latched kick started in the wrong state.** The first start-up gated its kick with RDY, whose
inverter output rose with the supply while its input was still low, so the kick was off from the
start and the core stayed at zero current (scratch ramp at tt). Fix: no latch; a comparator sets OK
from a current comparison, and the zero state reads as not ready through a leakage sink that
outweighs the comparator pair's own leakage (standard-VT pair, lvt sink).

**A strong kick parked the core at 107 uA.** With the kick at about 10 uA the core ran far above
IREF, V6 rose to 1.7 V, the comparator pair lost its common-mode range and never reported ready
(scratch ramp at tt). Fix: the kick is limited by two L = 15 um devices in series, to 1.8 uA at tt with V2 at 0.9 V
(scratch operating point of the two devices).

**The comparator's output hung at 0.78 V and drew 335 nA through the next inverter.** Cause: the
sink mirror used narrow lvt devices of different widths (W 0.6 against 1.0 gave 2.1 times the
current instead of 0.6) and L = 1 um (27 % DIBL at the output). Fix: units of W 0.5 L 4 only, six
in the reference and three in the sink.

**One bin of nfet_01v8 has no operating point at ss.** W 0.42, L 20 um fails to converge in the
kit at the ss corner even alone with a resistor. Fix: L 15 segments in series.

**The kick left the core several times above IREF when it released, and VOUT overshot by up to
0.9 V.** (startup bench, every corner, first cut.) Cause: the core settles from the kicked state
over several microseconds, and the buffer followed it at once; while not ready, IZA also lifted V7
and Mn8 drove VOUT through R4 although Mpz was off. Fix: RDY rises about 6 us after OK, from a copy
of the comparator's current into 0.17 pF, and the buffer holds V7 and VOUT at VSS until RDY. The
peak is now under 3 mV from the ramp and from PD release at every corner and load; 10.7 mV (1.8 %)
remains at ff_hot with 100 pF from the held 0.3 IREF state (startup bench).

**RDY rose during the supply ramp.** At VDD below the PMOS threshold the inverters' outputs follow
the supply unpredictably, and RDY reached 0.68 V at VDD = 0.9 V, which released the buffer's hold.
Fix: in the delay chain, the stage that drives RDY favours its NMOS, and the buffer's clamps act on
its own inverted RDY.

### Bypass release

**The gate filter's bypass opened in one step and left its charge on V2F.** With one wide gate
(W 4) opening on a fixed delay after RDY, V2F sat 0.4 mV below V2G at ss_cold and VOUT stood
0.4 % high for the filter's 35 us (probe copy of the startup deck, ramp, 10 pF, extracted core);
at the crossing ss_cold_rlow the gate opened while V2G was still settling from the kick, V2F kept
1.6 mV of error and the start settled at 69.4 us (make crossings). Fix: a narrow gate (NMOS and
PMOS, W 0.42 L 0.5) beside the wide one stays closed for a second delay, DT2, which starts when
the wide gate opens and runs as the first one does (same copy, same 0.3 pF, about as long). Until
then V2F follows V2G and hands back the wide gate's charge; the narrow gate's own charge is about
1 fF. Figures (signoff sim of startup, extracted core):

| where | before | after |
|---|---|---|
| ss_cold, startup_margin / startup_peak | 40.25 us / 0.62 % | 39.95 us / 0.35 % |
| tt | 30.30 us / 0.22 % | 30.77 us / 0.24 % |
| ff_hot | 27.80 us / 0.07 % | 28.17 us / 0.05 % |
| ss_cold_rlow, settling, 10 / 100 pF | 69.4 / 68.5 us | 36.0 / 36.6 us |
| fs_cold_lv, settling, 100 pF | 42.9 us | 36.1 us |
| ss_cold_hv, settling, 10 pF | 42.6 us | 42.0 us |
| ff_hot_rhigh, settling, 10 pF | 43.9 us | 44.5 us |
| sf_cold_lv, settling / peak, 100 pF | 42.0 us / 9.1 % | 42.0 us / 9.2 % |
| ff_cold_hv, peak, 100 / 10 pF | 10.4 / 6.6 % | 9.6 / 6.9 % |
| ff_hot_lv, peak, 100 pF | 1.49 % | 1.42 % |
| fs_cold_lv, peak, 100 pF | 3.2 % | 3.6 % |

The corners are from `signoff sim signoff/vetref.toml startup --corner ss_cold -j 2` (then tt and
ff_hot), the crossings from `signoff sim sweeps/runs.toml startup --corner
ss_cold_rlow,ff_cold_hv,sf_cold_lv,ss_cold_hv,ff_hot_lv,ff_hot_rhigh,fs_cold_lv -j 2 --samples 0`.
The other benches at tt, ss_cold and ff_hot (`signoff sim signoff/vetref.toml BENCH --corner C -j 2
--samples 0` for idd, psrr, step, pm, pm_test, core_loop, func, tc and noise) read against the
README's results table: supply_current 8.85 uA at tt (8.83), supply_step 7.43 mV at ff_hot (7.38),
buffer_pm 78.8 and buffer_pm_test_mode 76.8 degrees at ff_hot (unchanged), core_pm 65.6 degrees at
ss_cold (65.5), psrr_100hz 46.02 dB at ss_cold (46.1) and psrr_band 28.9 dB at ff_hot (29.0), tc
18.7 ppm/C at ff_hot (18.8), function 0.76 mV at tt, noise unchanged.

**The split-top check read 317 uV at ss_cold after the narrow gate was added.** (core_loop bench,
ss_cold, extracted core.) Cause: the whole-IP copy had no nodesets on the buffer's nodes, the
split copy had them, and Newton stopped each within its own reltol of VOUT. Fix: both copies take
the same nodesets; 0.087 uV at ss_cold.

**psrr_100hz at ss_cold fell from 46.1 to 43.4 dB with the same change.** (psrr bench, ss_cold.)
Cause: the operating point moved 0.33 mV at VOUT with Newton's path, inside the default reltol,
and the 100 Hz figure at 1.62 V follows the operating point closely. Fix: reltol 1e-5 in the
bench, as in the tc bench: 46.02 dB, and 46.13 dB for the single gate.

**The crossings' peaks come from the core's recovery from the kick, not from the bypass.** At
ff_cold_hv, PD release, 100 pF, RDY comes 3.8 us after release while V2G is still 93 mV below its
final value (the core at several times IREF); the fast buffer follows it and VOUT reaches +9.8 %
(probe copy of the startup deck, wide and narrow gates both still closed). At ss_cold the same
overshoot is hidden by the buffer's own slow rise (V8 takes about 12 us to come within 60 mV of
its final value), and that rise sets startup_margin there. Attempts, each a probe copy of the
startup deck on the extracted core:
- RDY's delay charged from a copy of Mb's current (the detector pair's other side, whose share
  falls while the core runs high) instead of Ma's, four copies: ff_cold_hv, 100 pF, peak 0.03 %
  but RDY at 35.2 us and settled at 55.0 us; twelve copies: ss_cold, 10 pF, RDY at 76 us, settled
  at 113.9 us. Cause: Mb's share at the settled state depends on the pair's slope and its drain
  voltage, so the delay spreads several times over the corners. Dropped.
- V8 held at an lvt diode's voltage (W 60 L 2, about Mnz's threshold) instead of VSS until ready,
  so that the buffer starts without slewing V8 from zero: ss_cold, 10 pF, peak 13.5 % and 48.4 us.
  Cause: the buffer then follows the core's overshoot at ss_cold too. Dropped.
- Cf 10.5 pF cut to 0.2 pF, to see whether VC's charging from R7's tap slows VOUT's last percent:
  ss_cold 41.5 us and ff_hot_rhigh 45.5 us, both slower (10 pF). Dropped; the slow last percent at
  ff_hot_rhigh and ss_cold_hv (V8 within 10 mV only 30 us after RDY) is the buffer loop's own
  settling, Cc over beta gm8.
A release timed on the core's settled state still needs a detector whose threshold does not
spread with the corner, for example a second detector pair with a built-in ratio that reports the
core above about 1.4 IREF; the rows stay in signoff/pending until then.

**The 1 ms supply ramp settles 58.0 us after the ramp ends at ss_cold, against 40** (brownout
bench, `signoff sim sweeps/runs.toml brownout --corner ss_cold -j 2 --out build/bo`, extracted
core; 85.0 us with the single gate). The 10 us dip to 0.9 V settles in 40.2 us (40.4) and the dip
to 0.3 V in 28.0 us (28.0), with a peak of 0.07 % (0.37). Cause: RDY rises early in the slow ramp,
both gates have opened long before the ramp ends, and V2F keeps the VSG of a lower supply for the
filter's 35 us. At tt and ff_hot the bench meets its rows: 22.4 and 17.5 us, peaks 0.33 and
0.49 % (same command at each corner). The ss_cold row stays in signoff/pending.

### Ready on the core's current (cascoded core)

**With the cascoded core and the copies on V2G the crossings still overshoot at start-up.** Start-up
bench at the nine crossings on the schematic core before this change (`signoff sim
build/runs_scratch.toml startup --corner C --samples 0 -j 2`, sweeps/runs.toml on the schematic-core
configuration): peaks of 8.3 % at ff_cold_hv, 7.5 % at sf_cold_lv, 6.9 % at ss_cold_rlow and 1.4 %
at fs_cold_lv (100 pF); settling 45.6 us at ff_hot_rhigh and 42.4 us at ss_cold_hv against 40. Cause
(probe copies of the deck, PD release at ff_cold_hv, 100 pF): the kick runs until the detector,
biased by a few nA from V2, reports conduction; by then the core's replica current is 13 times its
settled value, RDY follows about 1 us later from a delay charged by the same overshooting current,
and VOUT follows the core's decay (V2G back within 1 % only 8 us after the kick).

**A faster detector alone made the peak worse.** A copy four times wider on V2 feeding the
detector's bias until ready stopped the kick at 3 times the settled current instead of 13, but the
ready delay, charged from the detector's copy, ran as fast and VOUT peaked at 29 % (ff_cold_hv, PD
release) and 15 % (sf_cold_lv). Kept, with RDY no longer taken from that copy.

**A kick limited by a replica of the mirror needs a device of W/L near 1000.** To stop the kick at a
set fraction of IREF whatever the detector's lag, V2 would be pulled only to the gate voltage at
which a diode copy of the mirror carries the kick's 2.5 to 5 uA at about 0.4 IREF's density, about
4 nA per unit of W/L. Not drawn. Without any kick the core held at 0.3 IREF drifts to 0.42 IREF and
stays there with the bipolars off (sf_cold_lv, probe copy), so the kick cannot end before the
bipolars conduct.

**A window edge read from the wrong side of the pair fired during the kick.** With the overshoot
read as HI (the one-unit side above half its tail), HI was still low when the kick ended because
its comparison node had not charged yet, and a short timer released the buffer at once: 22.6 %
at sf_cold_lv. Fix: the window is read as INW, high only while the eight-unit side carries its
share, so the zero state and a comparison that has not settled both count as outside.

**An edge at half the tail sat at 1.05 IREF.** With the comparison at half of the window's tail, the
sink's DIBL put the edge at 1.05 times the settled drop at sf_cold_lv, too near the settled state
for the pair's offset. Fix: the comparison takes a sixth of a six-unit tail: the edge is now near 1.5
times the settled drop (1.47 at tt).

**Result and what it costs.** RDY now rises after the drop across R1 has stayed inside the window
for about 2.5 us (tt); the timer restarts whenever the core leaves the window, and RDY latches once
set. Probe copies of the startup deck, schematic core, ramp / PD release / held start:

| where | peak before | peak after | settling before | settling after |
|---|---|---|---|---|
| tt, 10 pF | 0.001 % | 0.0001 % | 32.3 us | 48.6 / 41.1 / 37.5 us |
| ss_cold, 10 pF | | 0.00003 % | | 62.3 / 54.5 / 47.7 us |
| sf_cold_lv, 100 pF | 7.5 % | 0.0002 % | 38.8 us | 47.3 / 39.3 / 33.7 us |

The starts from 1.05 and 1.2 IREF (the bench's two new starts, ff_cold_hv and sf_cold_lv, first
timer of 4 us): no overshoot at all, RDY 3.6 to 4.2 us after release. The settling is now set by
the buffer: from RDY, V8 slews from VSS for about 6 us and VOUT then approaches with a time
constant of about 5 us, 26 to 37 us in all from RDY to within 1 % (tt, sf_cold_lv, ss_cold); before
this change RDY came while the core still ran at about twice IREF, and the copies' larger current
slewed V8 faster. The start-up rows' 40 us and the specification's 50 us are then missed at tt and
ss_cold, with no overshoot anywhere. The buffer's start (V8 held at VSS until ready, Cc 13.5 pF) is
what has to change: a V8 held near its working voltage until ready, which the previous attempt
dropped because RDY then came during the overshoot, now starts after the core has settled.

**VCP's start does not hold the core back.** Its capacitor holds VCP at VDD while powered down,
so the cascodes are off when PD falls; R_B pulls it down in about 1.7 us at ff_cold_hv and 3.2 us at
sf_cold_lv (last time more than 50 mV from its final value), before the kick ends at 2.8 and 5.2 us
(startup bench, new figures t_vcp_pd_us and t_kick_pd_us, first timer of 4 us, schematic core).

**The starts from above IREF needed an operating point, and it fell on the kit resistor's range
error at sf_cold_lv.** Fix: that operating point starts from the ramp's settled solution (nodesets
set from the ramp's last values); the three unpowered starts keep uic and read no nodesets.

### The buffer's start after ready

**From RDY the buffer took 26 to 37 us to bring VOUT within 1 %.** Startup bench on the extracted
core (`signoff sim signoff/vetref.toml startup --corner C -j 2`): ramp start 49.4 us at tt (RDY at
20.2 us), 63.3 us at ss_cold (RDY at 25.6 us), against 40 (startup_margin) and 50 (startup_time).
Cause (probe copies of the deck, VOUT, V8 and RDY sampled): V8 held at VSS until ready slews at
IZB / Cc, about 0.09 V/us, for 5 us at ss_cold before the follower conducts, and VOUT then settles
linearly with tau = Cc / (beta Gm8) = 5.6 us at tt, about 6.5 us at ss_cold; from VOUT = 0 the 1 %
band takes 4.6 tau. Gm8 is about 1/R8 (Mn8 degenerated, gm8 R8 about 15), so only Cc or a device
that carries the start's charge can shorten that.

**V8 held at the follower's threshold: 4 to 5 us saved, kept.** Until ready IZB now flows through
the hold switch into a diode of Mnz's kind at half its W/L, so V8 waits at Mnz's VGS and VOUT moves
as soon as RDY releases it (V8 0.37 V at tt before ready); the follower then passes about 2 IZB
into the VOUT clamp (supply current 4.6 uA higher than with V8 at VSS, 1 us before ready, tt,
probe copy). Startup bench, extracted core, ramp / PD release / held / +5 % / +20 % starts, 10 pF:

| corner | before | after |
|---|---|---|
| tt | 49.4 / 41.7 / 37.9 / 32.6 / 32.1 us | 45.5 / 37.9 / 34.2 / 28.8 / 28.0 us |
| ss_cold | 63.3 / 55.3 / 50.4 / 41.7 / 41.2 us | 58.1 / 50.0 / 45.1 / 36.6 / 35.8 us |
| ff_hot | | 37.3 / 30.4 / 25.7 / 22.4 / 21.3 us |
| sf_cold_lv (crossing) | | 45.7 / 37.5 / 33.4 / 27.8 / 27.0 us |
| ff_cold_hv (crossing) | | 36.2 / 28.7 / 26.1 / 21.8 / 21.0 us |

The crossings from `signoff sim sweeps/runs.toml startup --corner sf_cold_lv,ff_cold_hv --samples 0
-j 2`. Peaks stay below 0.001 %. startup_time is now met at tt, ff_hot and both crossings,
startup_margin at ff_hot and ff_cold_hv only.
V8 cannot wait at its working voltage (about 1.1 V) with VOUT clamped: Mnz would run in strong
inversion with several hundred uA into the clamp, and its channel charge (about 2 pC at 1 V of VGS
on W 200 L 2) would return to V8 when the follower drops back into weak inversion, about 0.16 V of
overshoot on VOUT.

**A smaller Cc starts in time but fails the supply rows.** Cc 5.2 pF (the stacked pair at 36 um
squares) with the held V8: ramp start 36.9 us at ss_cold (probe copy, 10 pF), but at ss_cold
psrr_band 19.3 dB against 20 and supply_step_in_range 12.2 mV against 10 (23.6 dB and 7.6 mV with
13.5 pF; `signoff sim signoff/vetref.toml step pm pm_test psrr --corner ss_cold -j 2`); buffer_pm
fell from 83.5 to 73.7 deg. Cc 6.7 pF still started in 41.4 us. Not kept: Cc stays 13.5 pF.

**A negative capacitance from Cc's own current did not carry the start.** Part of Cc returned to
VSS through an NMOS diode whose current, mirrored K times into V8, would cut the effective Cc while
V8 rises and vanish at rest. With the diode alone, the charge left on its node after the fast part
comes back as a 1/t tail (K C nVT / t, about 45 nA into V8 10 us later, 15 mV on VOUT); a resistor
across the diode to drain it makes the sensed cap a slow lead-lag on V8 (ramp start 65 us at tt
with 6.75 pF sensed, K = 1.5, 1 MOhm); 1 pF sensed with K = 9 and 5 MOhm barely boosted (the sense
current, about 90 nA, stays below the resistor's knee). Not kept.

**Open.** With Cc at 13.5 pF, startup_margin is missed at tt and ss_cold and startup_time at
ss_cold: the start needs a device that carries most of Cc's 10 pC in a few us and is off at rest,
whose end does not depend on an estimate of V8's final value (a bounded-time current sized to
corners leaves 10 to 50 % of the step to the linear loop, ln 50 = 3.9 tau), or a second Cc switched
in after the start with its charge already right. A faster ready (the core returns into the window
6.5 us after the kick at ss_cold, and the timer adds 4 us) saves at most 10 us at ss_cold.

**Cc 9.2 pF and a shorter ready timer: startup_time met at ss_cold, kept.** After the merge of the
re-centred core the ramp start read 57.85 us at ss_cold (10 pF; `signoff sim signoff/vetref.toml
startup --corner ss_cold -j 2`, extracted core). Attempts, each a probe copy of that run's deck
(ramp start only, 10 pF, ss_cold, same netlists with vr_buf or vr_start changed; the copy of the
unchanged circuit read the bench's 57.85 us):

| change | ramp start | RDY | core in the window |
|---|---|---|---|
| none (Cc 13.5 pF, timer 0.08 pF) | 57.85 us | 25.5 us | 22.5 us |
| Cc 9.2 pF (48 um squares), timer 0.035 pF (4 um square) | 45.27 us | 23.9 us | 22.5 us |
| the same, window edge raised (INW's copy 2 : 1, a twelfth of the tail) | 43.25 us | 22.7 us | 21.3 us |
| Cc 7.8 pF (44 um squares), timer 0.035 pF | 41.45 us | 23.9 us | 22.5 us |

Peaks stay below 0.002 mV in all four. The startup bench with the kept change (`signoff sim
signoff/vetref.toml startup --corner ss_cold,tt,ff_hot,sf_cold_lv,ff_cold_hv -j 2`, extracted core)
reads at ss_cold 45.27 us with 10 pF and 43.19 us with 100 pF, the ramp the worst of the five starts,
peak 0.0004 %: startup_time met there, startup_margin (40 us) still missed. Kept: Cc 9.2 pF and the 0.035 pF timer. The raised edge
gains only 1.2 us (the core's own return from the kick, 14.5 to 22.5 us, sets it) against the
risk of releasing the buffer during the overshoot at ff_cold_hv; not kept. 7.8 pF would leave too
little of the in-range step's margin (below). With 9.2 pF (`signoff sim signoff/vetref.toml psrr
step pm --corner ss_cold -j 2`, `... --corner tt -j 1`, extracted core): psrr_band 21.8 dB at
ss_cold (23.6 with 13.5 pF) and 23.3 dB at tt, supply_step_in_range 9.12 mV worst at ss_cold (7.6),
8.6 mV at tt with 10 pF, buffer_pm 80.6 deg at ss_cold and 78.0 deg at tt (100 pF).

**supply_step and step_recovery are missed at ss_cold, with either Cc.** From 1.62 V the 10 % step
takes VDD to 1.458 V, where VOUT settles 84 mV low (the step deck's vout_low_set, 0.5156 V): the
IP runs out of headroom below its range at ss, 0 C. step_mv 48.9 mV and recovery 23.0 us with
9.2 pF; 38.5 mV and 32.7 us with 13.5 pF (probe copy of the step deck at ss_cold, 10 pF, the
unchanged netlists). Not caused by Cc; open.

## Buffer and trim

**VOUT came out 15 % high with Mp7 and Mp8 built from four series-parallel units.** Cause: in the
kit's model the stack carries more current than one unit. Fix: one device of the same length as
the device it copies.

**VOUT overshot 2.6 % at 100 pF after RDY with Cc = 5 pF.** Cause: Mn8's gate charge lifted V7
on release. Fix: a smaller, weakly inverted, self-cascoded Mn7/Mn8 pair and Cc of 7 pF.

**Supply rejection at ss_cold was 36.9 dB against the specification's 40 dB.** (psrr bench, first
cut.) Cause: Mn1 had 0.11 V of drain voltage at 1.62 V and 0 C, and IZA followed the supply.
Fix: the smaller cell current lowers the PMOS VSG by about 50 mV, which leaves Mn1 0.15 V; the row
now reads 43.1 dB at ss_cold.

**VOUT fell 14.6 mV in the supply step and psrr_band read 19.5 dB at tt.** (step and psrr benches,
tt, extracted core, before the gate filter.) Cause: above the core loop's bandwidth the core's own
current follows VDD (about 5 % in the 10 % step, recovering over about 5 us), and Mp7/Mp8 copied it
from V2G. Fix: Mp7/Mp8 and the test multiplexer's copies sit on V2F, behind Rg (3.8 MOhm) with Cg
(2 pF) to VDD, tau about 35 us; a transmission gate shorts Rg until about 25 us after RDY, so
start-up is not slowed. Attempts on the way, each a probe copy of vr_buf in the step, psrr or
startup deck at tt with 100 pF (10 pF for startup), extracted core, unless named otherwise; the
probes before the ss_cold error below ran ngspice without the sign-off's own settings (one thread,
hsa compatibility), so their figures are close to, not equal to, the sign-off's:
- Rg 3.8 MOhm with Cg 10 pF, cascode bias unchanged: step 4.7 mV, but psrr_band fell to 24.9 dB
  and psrr_100hz to 52 dB. Cause: Mp8's drain P8 still moved against VDD below the cascode bias's
  20 kHz corner, where V2F was already held, so the core's VSG no longer corrected Mp8's output
  conductance and IZB followed VDD.
- The same with Cf 10.5 pF (cascode corner 4 kHz): psrr_band 29.3 dB, step 4.0 mV, but the ramp
  start settled in 147 us with VOUT 74 % over its final value. Causes: the delay copy (W 0.42 L 1
  into 0.08 pF) opened the bypass within 2 us of RDY, during the kick's overshoot, so V2F kept a
  wrong VSG for its 60 us; and VC, held at VSS until RDY, took Rf Cf to reach its tap. Fixes: W 0.42
  L 8 into 0.3 pF, and VC takes the tap through Mvcb until the bypass opens.
- With both fixes and Cg 10 pF: settled at 44 us with VOUT 13 % over (ramp). Cause: Cg loads V2G
  while the bypass is closed and slowed the core's recovery from the kick, and the copies carried
  its longer overshoot. Cg 4.2 pF still left a 10.2 mV (1.7 %) peak at 35.9 us; Cg 2 pF settles in
  28.6 us with a 0.94 mV peak.
- Cg 10 pF kept, with the ready delay's capacitor in vr_start raised from 6 x 6 to 14 x 14 um so
  that the buffer starts after the core: RDY came 19 us later and the ramp start settled in 62.6 us
  (probe, tt, 10 pF); 20 x 20 um, 103 us. Dropped.
- Cg 10 pF behind a 0.4 or 0.8 MOhm resistor in series with the bypass, to hide it from the kick:
  the core parked at a low current with RDY high, for 65 us with 0.4 MOhm and to the end of the
  run with 0.8 MOhm (probe, tt, 10 pF, ramp). Cause: V2F's charge flowed into V2G against the
  kick. Dropped: it is a new zero-state trap of the kind DR-4 forbids.
- Cg 2 pF with Rg 7.6 MOhm: psrr_band 21.3 dB, step 9.9 mV. Cause: the same output-conductance
  path, and a wire's 10 fF to VSS against less capacitance on V2F. Fix: Rf raised to 11 MOhm
  (cascode corner 1.3 kHz, below the gate filter's), Rg back to 3.8 MOhm: 22.5 dB, step 9.2 mV.
- Rg and Rf over an n-well at VDD in place of the substrate, so that their body capacitance refers
  V2F and VC to VDD: psrr_band 24.6 dB, step 7.4 mV at tt; at every corner (signoff sim, psrr and
  step, extracted core) psrr_band 24.1 to 25.0 dB, but supply_step 10.5 to 10.7 mV at ff_hot and
  10.1 to 10.3 mV at ss_cold from 1.62 V. Cause: a wire's 10 fF to VSS on V2F against only about
  4.6 pF (the copies' gate capacitance in weak inversion is 0.36 pF a unit, the model's cgg, far
  below W L Cox), so a fast edge moved V2F and the error decayed with tau. Fix: vr_analog hangs the
  test multiplexer's Mp5 and cell copies on V2F (about 4 pF that V2G carried anyway, so start-up
  sees no more load): psrr_band 30.0 dB and step 6.8 mV at ff_hot.
- Then startup_peak read 1.005 % at tt and 3.06 % at ff_hot with 100 pF (ramp and PD release;
  startup bench), and the ss_cold run stopped on an ngspice error. Causes: the bypass of W 1 let
  V2F's 9 pF lag V2G by up to 30 mV during the kick, the core then settled from the high-current
  side over about 10 us, and VOUT, which Mvcb now lets rise within a few microseconds, followed it
  (probe copy at ff_hot, 100 pF: 13.5 mV over at 22 us); the error was Newton's first iterate of the
  unpowered start taking R7's body expression out of range from the bench's nodesets. Fixes: the
  bypass devices W 4 (probe: 0.59 mV over, 0.04 mV of feedthrough on V2F), and the startup bench
  without nodesets, which matched none of its three initial states.
- With W 4, startup_margin read 52.6 us and startup_peak 1.11 % at ss_cold with 100 pF (PD release;
  startup bench). Cause: when the bypass opened, the NMOS's channel charge left V2F 0.83 mV low
  (probe copy), and VOUT stood 6.6 mV high for tau. Fix: Mswd, a half-width NMOS dummy on V2F
  driven by SWP; probe copies: V2F -0.55 mV and VOUT 4.2 mV over, settled 24.4 us after release at
  ss_cold; +0.26 mV and 1.2 mV at ff_hot (ramp).
- The tc bench's 30 mismatch samples at tt then lost samples 3, 11 and 12 to an ngspice range error
  in the first op (8 of 30 at ff_hot); the old buffer runs sample 3 clean (probe copies). Cause:
  the deck sets no nodeset on the new nodes V2F, VC, DT, SWP and P8 (a nodeset on V2F alone did not
  help). Nodesets on all five in a copy of the deck clear all three samples; the tc bench is
  outside this block, so the fix stands on the pending list.
- Result (signoff sim of psrr, step and startup at tt, ss_cold and ff_hot, extracted core):
  psrr_band 29.0 to 29.3 dB, supply_step at most 7.3 mV and supply_step_in_range at most 7.4 mV,
  startup_margin at most 39.5 us (ss_cold, 10 pF, ramp) and startup_peak at most 0.70 %. From
  1.62 V at ss_cold VOUT is still 4.3 mV low 25 us after the return, while V2F recovers. At
  ss_cold the bypass opens only 17.5 us after RDY, while V2G still moves 0.5 mV, and VOUT keeps a
  +0.42 % tail for about 60 us (probe copy, ramp, 10 pF); a larger DT capacitor would open it later.

**Leakage on the filtered gate line is measured, not estimated.** The review of the gate filter
(B-5 in doc/design_review.rst) put 10 pA net on V2F at ff, 100 C at about 0.5 mV of VOUT. The func
bench now prints V2G - V2F at the operating point: 7.2 uV at tt and 39.8 uV at ff_hot (extracted
core), which through the copies' gm/ID (about 23 /V at 100 C) and VOUT's 0.6 V per unit of relative
current is about 0.55 mV of VOUT at ff_hot and 0.13 mV at tt. It is inside the tc bench's run at
ff_hot (tc_untrimmed), which stays met.

**The trim step was 1.948 mV, short of the specification's 2 mV steps over +-32 mV.** The model's
trim records (`make model-records`) and the trim bench read 1.94 to 1.95 mV a code at the three
corners, so the range was -31.2 to +29.2 mV about mid code. Cause: the string's units were sized for
IZC = 1.67 uA, but the buffer's IZC is 1.62 uA at tt (5/6 of I5 less the copies' offset). Fix: units
of 1.232 kOhm (l 3.403 in place of 3.313) and R4's fixed part 0.51 kOhm shorter (l 136.656), so
that mid code stays where it was: 1.994 mV a code at tt, code 0 at -31.97 mV and code 31 at
+29.83 mV about mid code, function_typ 0.754 mV (func bench at tt, extracted core). The model bench
now reads the unit's length from the netlist, not from a constant of its own.

**The cascoded core tilted 2.1 mV further towards the ngspice side, and 10 of 30 dice missed 60
ppm/C.** With the cascoded mirror and the copies inside vr_core, at S/R1 = 10.48, the schematic read
-3.28, -3.43 and -3.09 mV of tilt over 0 to 100 C at tt, ss_cold and ff_hot in ngspice (54.8, 57.4
and 51.5 ppm/C), and tc_untrimmed_mismatch 103.1 ppm/C worst (sample 17), 10 of 30 over 60; with
the kit's body TC restored the same die read +1.22, +1.39 and +1.13 mV (continuous card; 21.0, 23.6
and 19.7 ppm/C) and -0.82, -0.97 and -0.60 mV (reference instance) (`signoff sim build/scratch.toml
tc` and `tc_card`, each corner, 30 samples, schematic core). The card lies 4.50, 4.82 and 4.22 mV
above ngspice at the three corners, the reference instance 2.46, 2.46 and 2.49 mV: that share comes
from VEB2's dependence on the absolute current (VT ln of the resistor's change), which no ratio of
resistors moves. Fix: R1 1.0 % shorter (147.30 um, 51.95 kOhm) for the tilt and R5A/R6A 3.1 %
longer (600.00 um, 211.5 kOhm) for the level (S/R1 = 10.72; the level is held by S + R5B/4.5, so
R5B and VX keep their values): -1.27, -1.42 and -1.07 mV in ngspice (23.3, 26.0 and 20.7 ppm/C),
+3.20, +3.36 and +3.11 mV with the card (53.2, 56.0 and 51.8 ppm/C), +1.18, +1.03 and +1.39 mV
with the reference instance (22.7, 21.2 and 25.2 ppm/C), VOUT at mid code 0.12 mV from 0.600 V at tt
(func bench) (same runs after the change, schematic core; the lengths were then moved again for the
drawn core, below). Trials on the way (benches/tc_card.py alone on copies
of ip/, ngspice, card and reference at each corner): R1 4 % shorter alone gave +0.61 mV in ngspice
and 86.7 ppm/C with the card at ss_cold, and VOUT 12.9 mV higher; R1 2.1 % shorter alone gave -1.29
and +3.40 mV and VOUT 6.6 mV higher, which R5A then took back.

**On the schematic's draw of 30 dice no centring held tc_untrimmed_mismatch and the card's row at
ss_cold together.** A die's own tilt in ngspice spread from -2.96 to +2.03 mV about the nominal die's
over the schematic core's 30 samples (sigma 1.11 mV; sample 17 the lowest), so tc_untrimmed_mismatch
needed the nominal tilt at tt at -0.75 mV or above; the card's reading at ss_cold lies 4.67 mV above
the ngspice reading at tt, so tc_untrimmed_card needed it at -1.08 mV or below: a gap of 0.33 mV. At
the centring above every nominal row held at every corner at both readings and sample 17 read 70.0
ppm/C at tt (the only one of 30 over); with the card 9 of 30 dice missed at tt (82.6 ppm/C worst),
with the reference instance none (51.3) (tc and tc_card benches, 30 samples, schematic core). Cause:
a die's tilt sigma against a 4.5 to 4.8 mV disagreement of the readings, inside a 3.6 mV box. The
drawn core's netlist numbers its devices otherwise, so its 30 samples are another draw, on which the
window is open (next note). Not fixed: every die at every reading needs half the tilt sigma or a
slope trim, as the review's T-1 says (open).

**The drawn core sat 4.5 mV below the schematic and tilted 0.36 mV more.** With R1 and R5A/R6A at the
lengths above, drawn (layout/vr_core.py of commit 0e9cecd) and extracted: function_typ 4.52 mV at tt
against 0.12 on the schematic, tc tilts -0.91, -1.11 and -0.67 mV in ngspice (20.2, 23.0 and 17.5
ppm/C), tc_untrimmed_card 57.3, 59.2 and 56.6 ppm/C (0.05 mV from the row at ss_cold), the reference
instance 26.5, 24.1 and 29.9; tc_untrimmed_mismatch 49.5 ppm/C worst (sample 15, tilt -2.82 mV) and
tc_card_mismatch 84.2 (10 of 30 over), tc_card_ref_mismatch 50.2 (signoff sim signoff/vetref.toml
tc and tc_card at each corner, 30 samples, and func at tt, extracted core). V5 was the same and VX
2.8 mV higher, VZB and VOUT 0.73 % lower (operating points at tt). Cause: the schematic writes Mp1
to Mp4 and Mn1 to Mn4 as single devices (W 32 and 160) while the layout draws fingers of W 16, which
carry a little more current per micron, so the cell's share of IREF differs. Fix: the centring taken
again on the extracted core (its netlist with the resistor units' lengths changed, benches/tc_card.py
and the func deck alone): R1 0.66 % shorter (146.32 um, two units of 73.16) and R5A/R6A 2.55 %
shorter (584.67 um, six units of 97.445): tilts -1.21, -1.41 and -0.96 mV in ngspice (23.6, 26.5 and
20.6 ppm/C), +3.15, +3.27 and +3.12 with the card (52.5, 54.5 and 51.9), +1.19, +0.99 and +1.44 with
the reference instance (22.5, 20.3 and 25.8), function_typ 0.18 mV and tp_vbe_error 0.15 mV at tt.
On the extracted draw the lowest die then sits about 0.29 mV lower, about 54 ppm/C (an estimate from
the nominal's move; not run, since the core is not yet drawn at these lengths).
**A 1 K gradient across the drawn core moves VOUT 0.95 to 1.15 mV along x, with the copies placed
common-centroid with Mp5/Mp6.** Gradient bench at tt, ss_cold and ff_hot (schematic core at the
drawn core's positions; Mp7/Mp8, the cascodes, the VCP bias and R7/R8 are not drawn yet and stand at
the centroid of Mp5/Mp6's fingers or of the dividers' units, so the figure is printed as provisional
and no row reads it): along x 1.03/1.08 mV (card/reference reading) at tt, 1.10/1.15 at ss_cold,
0.90/0.95 at ff_hot; along y 0.01 to 0.16 mV. Cause: every PMOS on V2G moves VOUT by tens of mV per
kelvin of its own temperature (tt: Mp3 +24.2, Mp4 -26.8, Mp5 +10.7, Mp6 -30.3, Mp7 -2.3, Mp8 +24.6
mV/K), which adds to nothing when all of them share one temperature (+0.004 mV/K heated at once), but
Mp3/Mp4 (-2.6 mV/K together) sit 0.42 K below Mp5 to Mp8 (+2.6 mV/K together) along x, the width
between their two blocks in the top band: 1.1 mV. With the core drawn again (copies common-centroid
with Mp5/Mp6, R7/R8 in the divider array, layout/vr_core.py of commit 0e9cecd) the row is met with
every device at its drawn position: 0.84/0.89 mV along x at tt and 0.73/0.78 at ff_hot, -0.07 to
+0.07 mV along y (gradient bench, schematic core at the drawn positions); Mp3/Mp4 still sit 0.35 K
below Mp5 to Mp8 along x and give +0.47 and +0.46 mV of it. Mp3/Mp4 and Mp5 to Mp8 drawn about one
centroid would leave about 0.1 mV (not made). Every other device over 0.2 mV/K alone is drawn with its partner
already or must be: Mp1/Mp2 (+9.5/-9.6 mV/K), Q1/Q2 (+11.2/-11.1), Mn1 to Mn4 (3.4 to 3.7),
R5A/R6A (+2.9/-2.6), R5B/R6B (-4.7/+5.3), R1 (+0.7), R7 (+0.3) and R8 (-1.5) with the dividers, and
in the buffer, which is not drawn, Mn7/Mn8 (+0.61/-0.62); Mn7c/Mn8c read +0.19/-0.19 (tt, central
differences over 1 K of each device alone, same runs).

## Benches

**The start-up bench began each start from a powered operating point.** Its supply source held
the corner's VDD as its dc value, so ngspice took the operating point at full supply and then
dropped VDD to 0 at t = 0; at the crossing ff_cold_hv that operating point printed range errors from
the kit resistors (`signoff sim sweeps/runs.toml startup --corner ff_cold_hv --samples 0`), which
void the run. Fix: dc 0 and uic on every start, so each begins from the unpowered circuit. The
figures move a little: startup_margin at ss_cold with 10 pF reads 40.25 us (38.9 to 39.5 us before),
with RDY at 17.4 us and the last exit from the 1 % band 22.8 us later (startup bench, extracted core).

**The func bench read TP 452 mV from V5 at ss_cold with TSEL = 10** (`signoff sim
signoff/vetref.toml func --corner ss_cold`, vout_tvbe = 2.53 V). Cause: its gmin-stepped operating
point landed on the kit resistor's false solution, and nothing checked VOUT there. Fix: the point is
taken only with VOUT inside 0.3 to 0.9 V, Newton first and then gmin stepping, and a point that
neither finds reads 1000 mV; 0.171, 0.163 and 0.124 mV at tt, ss_cold and ff_hot. The replica's copies of R5A
and R5B then still had the lengths from before the core's re-centring (207 and 349 kOhm against 204.7
and 345.2); at the core's lengths TP reads 0.156, 0.187 and 0.149 mV from V5 (func bench, signoff
sim at each corner, extracted core). doc/crossings.md and doc/review-runs.md were made before this change, which
moves only the figures taken with TSEL = 10. At the crossing
ss_cold_rlow plain Newton prints a range error, which voids the run (listed in doc/crossings.md).

**The benches had no nodesets on the buffer's filter nodes** (V2F, VC, P8, the bypass delay DT and
its drivers), and the func bench's operating point at ss_cold_rlow and the pm_test bench's at
fs_cold_lv ran the kit resistors out of range or onto a false solution (VOUT 5.44 V). Fix: nodesets
on those nodes in every bench that has nodesets.

**Most benches judged a figure from whatever operating point ngspice found.** The core's state
(V5/VX, V6 - VE1) was printed by every bench, and the trim, tc and func benches also held VOUT to a
window, but pm, pm_test, core_loop, psrr, step, idd and noise printed their figures from any state,
so a false operating point (VOUT 5.44 V in pm_test at fs_cold_lv, doc/crossings.md) gave a phase
margin. Fix: each of them prints state_ok (bipolars conducting and VOUT inside 0.55 to 0.65 V at mid
code, TP following VOUT in pm_test) and prints its row's figures only from that state, so that any
other state reads as not measured and fails its row. At tt every figure is unchanged (signoff sim of
each bench at tt, extracted core); pm_test at fs_cold_lv now finds the circuit's state, VOUT 0.603 V
and 81.2 degrees with 100 pF (`signoff sim sweeps/runs.toml pm_test --corner fs_cold_lv`).

**The datasheet's noise curve was written from the wrong plot.** scripts/plots.py reruns a bench's
deck with a few lines that write the curve; for the noise bench they first went after the output
noise's analysis and switched plots before the deck read the integral from the current plot, which
then failed ("no such variable"), and a plot named by count (noise7) did not exist, since a
single-point noise analysis makes one plot, not two. Fix: the lines go after the deck reads the
integral and take the spectrum with `setplot previous`; any error line in the rerun fails the script.

**The trim bench showed a false alternation of 0.2 LSB between codes.** Its TP and VOUT readings
at tt stepped alternately 0.78 and 1.2 LSB around codes 6 to 15 (trim bench, `signoff sim
signoff/vetref.toml trim --corner tt --samples 0`, trim_readings.csv), while the model's string
(doc/model.md) gave at most 0.06 LSB. Cause: each code's operating point starts from its
neighbour's, and ngspice's default reltol of 1e-3 let Newton stop up to 0.4 mV short. The same deck
run again with `.option reltol=1e-6 vntol=1e-9` read 0.065 LSB worst, at the major carry. Fix: the
trim and func decks set reltol 1e-5, as the tc deck already did: worst DNL 0.066 LSB at tt; every
row of the two benches moved by at most 0.01 mV (function_typ 0.754, tp_vbe_error 0.16 mV at tt).

**The trim bench found no operating point at code 14 once the bypass had two gates and the test
multiplexer its V2R line** (`signoff run signoff/vetref.toml`: trim at tt and 10 of 30 samples,
"no pass found a valid operating point at code 14", ngspice range errors from the trim units).
Cause: each code's operating point starts from its neighbour's values of the nodes in the bench's
follow list, and the new nodes (V2F, the bypass delays DT and DT2 with their gate drives, V2R and
its mirror's ND, NM, NB) were not in it, so every code after the first started them from zero.
Fix: they are in the list; trim_code 0 LSB at tt again. The tc deck (and the model's whole-IP
run, which is the tc deck) had the same gap: 7 of 30 samples at tt gave range errors, and the
planted trim-string fault voided the model run instead of failing it; with the nodes in its
list, every one of 30 samples at each of the three corners holds (54.1 ppm/C worst, `signoff sim
signoff/vetref.toml tc --corner tt,ss_cold,ff_hot`), and the fault reads 2.13 to 2.15 mV.

**The mode bench read an 8 us wait at ss_cold from a false state.** With the V2R line in place its
run at ss_cold began from an operating point at full supply that held VOUT at -0.81 V, and the
code and TSEL steps then moved a circuit that was not this one (wait 8.3 us against 22 to 25 at tt).
Fix: the bench starts each run from the unpowered circuit (dc 0, uic), as the start-up bench does,
and prints its waits only with VOUT and TP inside 0.55 to 0.65 V at the end; the tester's wait
after TSEL leaves 10 is then 24.8/22.3, 33.2/30.7 and 18.1/15.0 us at tt, ss_cold and ff_hot with
10/100 pF (`make review-runs`, doc/review-runs.md), which closes design review B-7.

**The crossings script failed every start-up run** (`make crossings`: "unreadable figure
'vout_final=0.59993..0.59993'"): signoff prints a range where a figure has several values, and the
script read only plain numbers. Fix: a range is read as its two ends, and a garbled or backward range
fails; tests in tests/test_crossings.py.

**The forced-current sweep stopped at tt and ss_cold with range errors** (`make review-runs`,
dr4_sweep bench), and at ff_hot it walked onto 32 false points of 121. Cause: the deck set no Newton
start for the buffer and the trim string, whose kit resistors left their range on the first point.
Fix: nodesets on those nodes; now no false point at any corner, one equilibrium (VSG 0.905, 0.965 and
0.755 V at tt, ss_cold and ff_hot), and the neutral zone's weakest drive is 6.1, 2.7 and 15.9 mV
(doc/review-runs.md).

**The review runs' record crashed on a range figure** (`make review-runs`, after 60 minutes of runs:
"unsupported format string passed to tuple"), once the crossings reader returned signoff's ranges
as their two ends. Fix: ranges print as low..high; each run now keeps its exit code beside its saved
output, and `--no-run` records saved outputs again, saying where an exit code was not recorded.

**The start-up bench passed a start that ended in a false state.** A trial of larger cell pairs
(Mp3/Mp4 at W 200 L 5 with kick devices of L 15, not the design) ended the held 0.3 IREF start at
ss_cold with VOUT at 6.73 V, and startup_margin and startup_peak still read it as met (startup
bench, schematic), because each start was timed against its own final value. Fix: each start must
end with VOUT inside 0.55 to 0.65 V and the three finals within 1 % of each other (final_ok), or every
start counts as the whole window; the design reads final_ok = 1 at tt (startup bench, extracted core).

**ngspice's operating point landed on the kit resistor model's false solution.** The
res_xhigh_po body's voltage coefficient turns negative at hundreds of volts, and Newton iteration
from a nodeset sometimes finds a state with the trim string at 325 V (tc bench, ss_cold at 10 C;
trim bench, 23 of 30 ss_cold samples). Fix: every bench sets nodesets on the core, buffer and
string; the tc and trim benches check each point against windows of the true solution and repeat
the points that miss with gmin stepping from the start (noopiter), and the trim bench once more with
finer steps. A point that no pass finds fails the run. No option that adds a conductance is used.

**Values went missing between analyses.** Each op, ac or noise run makes a new plot, which hides
vectors made with let. Fix: results are carried across in shell variables (set name = $&vector).

**A .dc temperature sweep walked onto the false solution between points.** Fix: one operating point
per temperature from the nodeset, as above.

**Ten of 30 tc samples gave no value: ngspice stopped with "out of range for ^"** (`signoff sim
signoff/vetref.toml tc --corner tt --samples 30 -j 2`, extracted core; 7 of 30 at ss_cold, 3 at
ff_hot). Cause: the nodesets covered the cell and a few buffer nodes only; from the free nodes
(the buffer's cascodes and R7 taps, the trim string) the first Newton steps reached thousands of
volts, and a 3.3 um trim unit's body turns negative beyond about 25 V, where its equation
overflows. It struck at the first point after 27 C and wherever gmin stepping followed. Nodesets
on every inner node, at their 27 C values, cleared tt but not ss_cold and ff_hot. Fix: every
node that can stray has a nodeset through a parameter; the first point, 27 C, starts from set
values, and each further point from its neighbour's solution, 10 C away (alterparam and reset,
which keep the sample's mismatch), on a path from 27 C down to 0 C and from 27 C up to 100 C.
All 90 samples of tt, ss_cold and ff_hot now give a value; one (ss_cold sample 19) needed gmin
stepping and no point was refused.

**Eleven of 30 trim samples at ss_cold found no valid operating point at some code** (`signoff sim
signoff/vetref.toml trim --corner ss_cold --samples 30 -j 2`, extracted core, after the resistor
change under Core; before it, sample 5 alone). Cause: each code started from fixed nodesets on
part of the nodes, and every pass, gmin stepping included, could land outside the windows. First
attempt: nodesets on the remaining inner nodes (m7, m8, V3, V4, the start-up); samples 1 and 2
then passed but the nominal die failed at code 26. Second attempt: each code from the previous
code's solution, codes 0 to 31 in order; 2 of 30 still failed, both at code 0, the first and
farthest from the set values. Fix: mid code starts from the set values and the path runs up to
31 and down to 0, each code from its neighbour's solution: 30 of 30 at ss_cold, tt and ff_hot,
in about a quarter of the former time (same bench, extracted core).

**Tc points moved by up to 0.1 mV with their starting point.** With the path above, VOUT at 10 C
read 0.59692 V from one start and 0.59702 V from another at the default reltol of 1e-3 (tt, tc
deck by hand), as much as a small tilt. Fix: the tc deck runs at reltol 1e-5; 1e-4 and 1e-5 then
agree within 10 uV.

**The sensitivity deck put one instance on the false solution** (`make sens` at 0 C: Mp8 width
+1 %, VOUT 6.87 V, VT -1.0 V). Cause: as in the tc bench, its nodesets covered the cell alone,
and one value served all three temperatures. Fix: nodesets on every inner node, taken from the
unperturbed die at 27, 0 and 100 C, with the trim string set as mid code lays it out.

**Three sensitivity tests called the deck's first interface** (pytest, tests/test_trim_bench.py:
KeyError 27 in scripts/sens.py). Cause: the deck gained the tilt column, which takes changes at
three temperatures and a VT probe, and these tests still passed one temperature's rows. Fix: the
tests build readings at 27, 0 and 100 C through sens.changes, and also check the tilt's sign.

**A mismatch sample is not the same die after a layout change.** Extraction numbers the devices
anew when a length changes, so each seed's draws land on other devices: after the resistor change
above the 30-sample spread at tt read 5.37 mV, against 6.64 mV from the same bench on the layout
before it (extracted core). Compare two layouts through doc/sensitivity.md, which perturbs one
device at a time, not through two sample sets.

**Noise notes of ngspice landed inside printed numbers.** Fix: ngspice runs line-buffered (stdbuf).

**Operating points at the cold, low-supply crossings were not the circuit's.** From the fixed
nodesets, func found no point at sf_cold_lv and fs_cold_lv (ngspice's "out of range for ^" on the
kit resistor's body), pm_test at fs_cold_lv reached a point that was not the started circuit (no
margin printed) and the step bench at fs, 0 C from 1.8 V found VOUT at 6.76 V. Fix, as in the
startup deck: func, pm_test and step run the supply ramp first (uic, 80 us) and set each node's value
at its end as that node's nodeset before the operating point; func runs a second ramp with TSEL =
10 from t = 0 for the test pin's point, since from the mid-code solution (the replica's nodes unset)
Newton failed at sf_cold_lv and gmin stepping found the unstarted state. The step bench's supply is
now the sum of a ramped source and the steps. Figures now measured (`signoff sim sweeps/runs.toml
func --corner sf_cold_lv,fs_cold_lv --samples 0 -j 2`, `... pm_test step --corner fs_cold_lv`,
extracted core): VOUT error 7.21 mV at sf_cold_lv and 2.44 mV at fs_cold_lv (function_typ's 5 mV
missed at sf_cold_lv, function met), tp_vbe_error 0.51 and 0.62 mV; buffer_pm_test_mode 80.8 deg
at fs_cold_lv; step at fs_cold_lv 15.2 mV from 1.62 V (supply_step, VDD below its range), 7.9 mV
from 1.8 and 1.98 V, recovery 19.5 us. At tt the same decks give 4.52 mV (func, the ramp's own end
4.53 mV), 80.3 deg, 7.9 mV and a recovery of 20.5 us against 20.

**The gradient bench's probe deck found no operating point once the cascoded core joined it.** One
deck holds every MOS of the IP alone at its bias (468 copies); with abstol 1e-18 A every branch
current came out NaN at tt and gmin and source stepping failed (`signoff sim build/scratch.toml
gradient --corner tt`, schematic core). Cause: a tolerance below what the solver can reach with that
many devices. Fix: abstol 1e-15 A, a thousandth of the smallest current probed.

**The gradient bench's own check missed a third of a uniform 1 K at ff_hot.** A uniform +1 K given by
the offsets moved VOUT -0.044 mV against -0.068 mV with the IP simulated at 101 C (the check allows
0.02 mV), while VOUT, V5 and the drop across R1 agreed at tt and ss_cold; after current sources for
the leakage change of the 67 MOS that are off, still -0.024 against -0.047 mV (re-centred core).
First cause: the heads of
res_xhigh_po keep their own TC in ngspice (tc1 -4.3e-4, tc2 -1.3e-5: -2.7e-3 /K at 100 C), and the
bench left them at the corner's temperature; they are 0.1 % of a core resistor but 4.6 % of a trim
unit (l 3.4 um), so the ladder's ratio moved. Fix: each device's heads' change, read from the kit's
card, folded into its body's length (benches/res_tc.py, head_card and device_factor): -0.029 against
-0.047 mV at ff_hot after the re-centring (-0.024 without it), still 0.018 mV short. The rest was the
junctions: a gate shift gives a MOS that is on its drain current back at +1 K, but not the change of
its drain and source junctions' leakage to the bulk, which at 100 C moved the internal body nodes of
Mn8c, Mnz and Mn3/Mn4 by 0.5 to 1.2 mV in the true run and not at all by the offsets. Fix: every MOS
also takes current sources for what its gate shift leaves of each terminal's change, from one more
probe of the hot devices at their final gates: -0.0475 against -0.0473 mV at ff_hot (gradient bench,
schematic core).

**The gradient bench's shares of single devices did not add up.** With each device alone 1 K above
the rest, the shares added to +0.42 mV along y against +0.05 mV for the gradient itself, and the V2G
PMOS to +1.45 mV/K against +0.004 mV/K heated at once (tt). Cause: one device alone unbalances a
matched pair by a few millivolts of gate, and the loop's response carries a square term (Mp5 at +1 K
moved VOUT +10.39 mV, at -1 K -11.13 mV). Fix: a central difference, each device 0.5 K above and
below the rest; the shares then add to +0.048 against +0.045 mV along y and +1.039 against +1.031 mV
along x (gradient bench at tt, schematic core).

## Tables and logic

**The gm/ID tables dropped every strong-inversion row of pfet_01v8 at ss.** Cause: the device's
gm/ID rises again after its first fall, and the row builder stopped at the first rise. Fix: rows are
taken at the highest crossing over the whole sweep.

**Yosys wrote the logic flat and with the kit's Verilog port order.** Fix: the script clears the
top attribute before write_spice and builds its cell modules from the kit's SPICE subcircuit lines,
so the power pins come in the order that the transistor netlists use.

## Layout

The core is drawn by layout/vr_core.py and judged alone by signoff/vr_core.toml; the whole-IP
benches of signoff/vetref.toml simulate its extracted netlist. Figures below name their run.

**All nine pnp bases floated, and LVS counted 22 nets against 13.** Cause: the fourth positional
argument of gdstk.boolean is the precision, not the layer, so the metal 1 mesh over the base and
collector rings came out empty. Fix: layer and datatype are passed by keyword.

**Guard-ring contacts met at the ring corners** (KLayout licon.1 to licon.3, Magic licon.2). Cause:
the contact rows of each side ran into the corner. Fix: the rows stop 0.34 um inside each corner.

**Metal 2 enclosed the lowest emitter vias of the pnp array by 25 nm** (KLayout m2.4). Fix: the VE1
lines start 0.2 um below the first via.

**Diffusion lay more than 15 um from a tap** (Magic LU.2 with 40 um NMOS fingers, LU.3 with 64 um
PMOS fingers). Cause: the only taps were in the guard rings. Fix: a tap column between every two
diffusion islands, tied to the ring.

**VOUT fell 23 mV at tt with the drawn core** (`signoff sim signoff/vetref.toml func --corner tt`,
vout_mid_mv = -22.98 against +0.27 on the schematic). Cause: pfet_01v8 at L = 2 um in weak
inversion carries more current per micron in narrower fingers, 2.612, 2.656, 2.710, 2.746 and
2.820 x 1e-10 A/um at W = 384, 64, 32, 24 and 16 um (scratch operating point, tt, VSG 0.75 V,
VSD 1.1 V). Mp5 and Mp6, drawn first as 16 fingers of 24 um, carried 3.3 % more per micron than
Mp7 and Mp8 of vr_buf, one device of 64 um each, which copy Mp5 at one sixth. Fix: Mp5 and Mp6
are drawn as six fingers of 64 um, so each copy is exactly one finger of the six. The cell pairs
are drawn from one finger of 16 um, so K = 5 is a ratio of equal fingers.

**VOUT is still 11 mV low with the drawn core, and one trim sample falls outside the trim range**
(func bench: vout_mid_mv = -11.07, -12.79 and -11.40 mV at tt, ss_cold and ff_hot against the
function_typ row's 5 mV; trim bench at tt, 30 samples: sample 14 at -35.9 mV untrimmed, refused,
so vout_trimmed reads 35.9 mV). Cause:
the schematic's Mp5, one device of W = 384 um, carries 1.7 % less per micron than Mp7 at W = 64 um,
and the schematic was centred with that difference in it; no drawn finger reproduces it. Fix: the
schematic writes Mp5 and Mp6 (vr_core) and Mp8 (vr_buf, the full copy of Mp5) as six separate
instances of W = 64 um each, as drawn (VOUT then -2.65 mV at tt), and the divider resistors were
shortened by 1.1 % with the tilt change of the card-mode note under Core: func bench, extracted
core, 0.67, 0.67 and 0.20 mV at tt, ss_cold and ff_hot.

**The noise bench failed on the extracted core** (singular matrix at xdut.xana.xcore.xr6a.t1,
noise bench at tt). Cause: its proxies reached the bodies of R1, R5A, R5B, R6A and R6B by instance
name, and extraction splits them into renumbered series units. Fix: each of these five proxies
spans its resistor's ends and takes the kit's body equation at the schematic's W and L. The
schematic reads 296.14 uVrms as before and the drawn core 291.64 uVrms (noise bench, tt).

**The trim bench found no valid operating point for ss_cold sample 5 at code 14** (`signoff sim
signoff/vetref.toml trim --corner ss_cold`, extracted core), after every retry pass; the schematic
had passed all 30 samples there. Cause: not found yet; the bench stops so when each pass lands outside
the windows of the true solution, as with the kit resistor's false solutions in the bench notes
above. Fix: see the trim bench's path from mid code under Benches.

**Card mode would have left the drawn core's resistors without their temperature coefficient.**
Cause: benches/tc_card.py matched res_xhigh_po lines by w= and l=, and Magic writes the fixed-width
cell res_xhigh_po_5p73 with l alone. Fix: the width comes from the cell's name, and a resistor line
without W or L stops the run.

**The core drawn again for the third revision (cascoded mirror, copies and R7/R8 in the core) first
read 4.5 mV low at tt** (`signoff sim signoff/vetref.toml func --corner tt`: vout_mid_mv -4.475 on the
drawn core against -0.039 on the schematic). Cause: the schematic wrote the cell pairs Mp1/Mp2, Mn1/Mn2
and the K pairs Mp3/Mp4, Mn3/Mn4 as single devices of W 32 and W 160, while the layout draws them as
W 16 fingers, each its own island; VX came out 2.8 mV higher. Fix: the divider lengths were centred on
the drawn core (R1 two units of 73.16 um, R5A/R6A six of 97.445 um), and the schematic now writes
those devices as the drawn W 16 fingers, so that schematic runs read the drawn core within 0.4 mV
(func at tt: 0.60025 V schematic, 0.59983 V drawn core).

**The first redraw left the thermal gradient at 0.94 mV against 1 mV** (gradient bench on the
drawn positions, schematic core, ss_cold). Cause: Mp3/Mp4 sat in a row of their own, left of Mp5 to
Mp8, so a gradient along x put them 0.35 K below the copies; each moves VOUT by 25 to 30 mV/K alone
and the two groups cancel only at one temperature, which left about 0.47 mV along x. Fix: the whole
PMOS mirror (Mp3 to Mp8) is one common-centroid row about one centre: `signoff sim
signoff/vetref.toml gradient --corner tt,ss_cold` reads 0.084 and 0.100 mV (drawn positions). The
drawn core grew from 66,983 to 108,757 um2 (vr_core.area_um2, `signoff run signoff/vr_core.toml`):
the copies Mp7/Mp8, their cascodes and R7/R8 moved in from the buffer, and the resistor array now
holds 46 units of W 5.73 um.

## Test multiplexer and leakage

**The test multiplexer leaked 194 nA onto TP at ff_hot** (tp_leak bench, `signoff sim
sweeps/runs.toml tp_leak --corner ff_hot`, drawn core extracted, TP held at VDD with TSEL = 00;
0.52 nA at tt), against the plan's 1 nA. Cause: the transmission gates' PMOS at L 0.15, whose
threshold rolls off at minimum length; with the gate and source at VDD, xtop leaked 51 nA into VOUT
and xtvp 143 nA into the idle replica's V5R at ff, 100 C. A lone pfet_01v8 of W 2 leaks 50 nA there
at L 0.15 and about 1.4 pA at L 0.5 (device deck at ff, 100 C). Fix: both PMOS at L 0.5; the tp_leak
bench reads 216 pA at ff_hot, 5.3 pA at tt and 3.6 pA at ss_cold (`signoff sim signoff/vetref.toml
tp_leak --corner tt,ss_cold,ff_hot`), and the test-mode phase margin stays 76.7 deg worst (pm_test,
ff_hot, 100 pF). The row tp_leakage holds it at each corner, and a planted fault puts the PMOS back
at L 0.15: `signoff run signoff/vetref.toml --only faults` reports it caught by spec:tp_leakage at
193,948 pA at ff_hot, with the row met on the clean copy.

**TP with TSEL = 10 read 1.70 mV below V5** (func bench at tt; 1.72 at ss_cold, 1.64 at ff_hot,
drawn core extracted), against DR-10's 1 mV. Cause: Q3 ran at 0.94 of Q2's current (an operating
point of the func deck with TSEL = 10). Two parts: the replica's copy of Mp5 was one W 384 device,
which carries about 1.7 % less current per micron than the six W 64 units that the core now has,
and the copies were switched by PMOS with the gate at VSS and the body at VDD, which need about
1.1 V of VSG and left the I5 copy 0.48 V less drain voltage than Mp5 has. Units as drawn alone gave
0.69 mV; with NMOS drain switches (gate at TVBE) as well, 0.17 mV. Fix: Mp5's copy as six W 64 L 2
units, the cell current's copy as twelve W 16 L 4 fingers as drawn, NMOS drain switches; the func
bench reads 0.168, 0.192 and 0.184 mV at tt, ss_cold and ff_hot. What is left is the tester's
100 MOhm, which takes 6.8 nA from Q3's 1 uA.

**VOUT stays off for 263 us after TSEL leaves 10** (mode bench, `signoff sim sweeps/runs.toml mode
--corner tt`, code 31 to 0 with TSEL 10 to 01 at 150 us, 100 pF, drawn core extracted:
wait_down_us 262.8 us and vout_wait_down_us 262.8 us, wait_up_us 25.8 us, against 32.8 us before
the buffer's gate filter).
Cause: the replica's copies hang on V2F, and their NMOS drain switches move them between no drain
voltage and saturation. Their channel and overlap charge lands on V2F's 9 pF and decays with the
filter's 35 us. VOUT moves about 0.6 V per unit of IZB's relative error, so 30 uV of VSG on Mp8 in
weak inversion (0.3 fC on V2F) already moves it 0.5 mV (estimate). Fixed by the replica's own
gate line V2R (below): after its review the wait is 15.0 to 33.2 us at the three corners (`make
review-runs`, doc/review-runs.md). The attempts before it, each a copy of the circuit run by
signoff sim at the corners named, drawn core extracted:
- Copies back on V2G, with Cg raised from 2 to 6 pF (mim W 55 L 55) so that V2F keeps its
  capacitance to VDD for the supply step (`signoff sim signoff/vetref.toml startup --corner
  ss_cold`): startup_margin 92.4 us at 10 pF and startup_peak 5.15 % at 100 pF. Cause: the bypass
  puts Cg on V2G during start-up, as with 4.2 and 10 pF above. Dropped.
- The replica running at every TSEL, without drain switches, so that only the transmission gates
  onto TP switch and no device on V2F changes state. The mode bench then read wait_down_us 21.9,
  32.0 and 14.8 us at tt, ss_cold and ff_hot (vout_wait_down_us 21.9, 31.9 and 14.8; wait_up_us
  25.9, 31.9 and 19.4), and supply_current rose from 8.78, 7.63 and 10.37 uA to 11.21, 9.73 and
  13.24 uA (idd bench). But supply_step read 13.3 mV at ff_hot and 9.87 mV at ss_cold (step bench),
  psrr_band fell from 29.0 to 22.0 to 22.2 dB at every corner (psrr bench), and startup_margin read
  42.5 us at ss_cold with 10 pF (startup bench, ramp). Causes: the running copies' drains sit on V5R
  and VXR, which are referred to VSS, so the copies' gate-drain overlap is a capacitance from V2F to
  VSS, where the idle copies had their drains at VDD; a copy with 10 nF from V5R and VXR to VDD (a
  diagnosis, not a circuit) read psrr_band 28.4 dB at tt. The start-up loses to the replica running
  during the kick: with the drain switches driven by RDY in place of TVBE, startup_margin read
  39.4 us and startup_peak 0.47 % at ss_cold, but the step and psrr losses stay. Dropped.
- Copies running at every TSEL and cascoded by pfet_01v8_lvt (W 64 and W 16, L 1) with the gates
  at the buffer's cascode bias VC, which is referred to VDD above 1.3 kHz, so that the copies'
  drains follow VDD in the band: psrr_band 28.0 dB at tt and 27.7 dB at ff_hot, tp_vbe_error 0.34,
  0.44 and 0.27 mV at tt, ss_cold and ff_hot (the copies' drains no longer sit at V5's voltage),
  supply_step 9.27 mV and supply_step_in_range 9.40 mV at ff_hot (against 6.8 with the switched
  copies). At ss_cold the psrr bench's operating point landed on the kit resistor's false solution
  (VOUT 6.76 V, psrr_band 6.9 dB), since the deck sets no nodesets on the new drain nodes. Not
  taken: start-up, mode and the benches' nodesets on D5 and DX are still to be run and
  set, and it costs the replica's current (2.4 uA at tt) at all times.

Fix: the copies' gates on their own line V2R, driven by Md, a diode-connected copy of a unit Mu on
V2F through a cascoded NMOS mirror; Mu and Md run at every TSEL (about 0.4 uA more supply current
at ff_hot), so nothing on V2F changes state when TSEL changes, and the copies' charge lands on V2R,
which Md brings back within 1 mV about 10 us later at ss_cold. Six W 64 L 2 and twelve W 16 L 4 PMOS with source, drain and
body at VDD stand in on V2F for the idle copies' capacitance. The mode bench (`signoff sim
sweeps/runs.toml mode --corner tt,ss_cold,ff_hot -j 2 --at cload=10p,100p`, drawn core extracted)
reads wait_down_us 22.1 and 24.5 us at tt, 45.4 and 48.0 us at ss_cold, 14.7 and 17.6 us at ff_hot
(100 and 10 pF); wait_up_us 25.7 to 29.5 us. At ss_cold the wait stays above 40 us: with TSEL = 10
from the supply ramp, V2F is still settling at 150 us after the filter's bypass opens (a probe copy
of the mode deck had V2F 78 uV below V2G there, against 14 uV before the change, since the
stand-in in place of the running copies gives V2F its normal-mode capacitance). The row stays in
signoff/pending. With the change, the rows read (`signoff sim signoff/vetref.toml BENCH --corner
tt,ss_cold,ff_hot -j 2`, drawn core extracted): tp_vbe_error 0.562 mV worst (ss_cold; 0.187
before), supply_current 10.77 uA worst (ff_hot; 10.37), psrr_band 28.64 dB (ff_hot, 100 pF; 29.0),
psrr_100hz 46.05 dB (ss_cold; 46.1), tp_leakage 216 pA (ff_hot; unchanged). The func bench's
nodesets take V2R and the mirror's nodes: without them, its operating point at tt landed on the
false state (VOUT 1.2 V).

Attempts on the way, each run on a copy of the signoff run's mode deck (first transient only, to
350 us, so the waits there are read against the value at 350 us; ngspice outside signoff) unless
a signoff command is named:
- A gate switch Msg (NMOS W 0.84 L 0.5, gate at TVBE) from V2F to V2R, V2R floating while the
  replica is off, and the stand-in bank on V2F: 31.4 us at tt but 117 us at ss_cold. With TSEL =
  10 the copies and the stand-in both hang on V2F (13 pF), the core settles more slowly under the
  closed bypass, and the bypass opened with V2F 2.0 mV below V2G. Dropped.
- The same without the stand-in, and with two antiparallel diode-connected lvt NMOS (W 0.42 L 8)
  to bound V2R's drift: 27.0, 38.5 and 18.3 us at tt, ss_cold and ff_hot, but supply_step 14.2 mV
  and psrr_band 21.9 dB at ff_hot (`signoff sim signoff/vetref.toml step` and `psrr --corner
  ff_hot`): V2F had lost the idle copies' 4 pF. A floating V2R also drifts: Msg's junction draws
  1.7 pA from it at ff, 100 C (device deck). Dropped.
- V2R from Md through a single NMOS mirror (W 16 L 8), Mu and Md W 64 L 2: 22.0 us at tt, but V2R
  sat 2.2 mV below V2F and TP 2.07 mV above its old value (Mu's VSD 1.28 V against Md's 0.9 V).
  With Mu and Md at L 8 and the mirror at L 16, V2R was 4.5 mV low and still settling 60 us after
  the ramp. Cascoding the mirror (ND at two VGS) with L 2: tp_vbe_error 0.986 mV at ss_cold (func
  bench), where Mu's VSD is 0.41 V against Md's 0.96 V. L 4: the fix above.

**V2R's mirror added mismatch, start-up peak and a cascode at its edge** (design review B-11,
B-12, B-15). With Mu and Md one W 64 L 4 unit each and the mirror nfet_01v8 W 16 L 8, the func
bench over 30 mismatch samples at ss_cold (`signoff sim sweeps/runs.toml func --corner ss_cold
--samples 30 -j 2`, drawn core extracted) read TP against V5 above 1 mV in 9 of 30 samples (2.32 mV
worst, read from each run's log), and sample 19 found no operating point with TSEL = 10; startup_peak read 0.943 % at
ss_cold with 100 pF; and the cascode mnb had 0.15 V of VDS at ss, 0 C, 1.62 V (func deck's
operating point with TSEL = 10). Causes: Mu/Md and mna2/mnb2 mismatch goes straight onto V2R; Mu's
gate on V2F came on top of a stand-in that already gave V2F the idle copies' capacitance (6.22 pF
against 5.49 pF at ss, 0 C, AC at the operating point), and more capacitance on V2F, which sits on
V2G during the kick, raises the peak; nfet_01v8 in the mirror put NM and NB at 0.51 V. Fix: Mu and
Md three W 64 L 4 units each, the mirror in nfet_01v8_lvt with mna2/mnb2 W 128 L 8 and mna/mnb
W 64 L 8, and the stand-in cut to four W 64 L 2 units and eight W 16 L 4 fingers, so that V2F holds
5.86 pF at ss, 0 C (7 % over the idle copies). V2R then sits 0.13 mV over V2F at ss_cold (0.35 mV
before), NB at 0.37 V and mnb's VDS at 0.29 V. Figures with the fix (`signoff sim signoff/vetref.toml BENCH --corner
tt,ss_cold,ff_hot -j 2`, drawn core extracted), each against the figure recorded before the fix:
tp_vbe_error 0.073, 0.318 and 0.177 mV at tt, ss_cold and ff_hot (0.56 mV worst before);
startup_margin 39.06 us worst (ss_cold, 10 pF; 37.49 before) and startup_peak 0.598 % worst
(ss_cold, 100 pF; 0.943 %); over 30 samples at ss_cold (`signoff sim sweeps/runs.toml
func --corner ss_cold --samples 30 -j 2`, read from each run's log) 28 within 1 mV (0.43 mV mean), 1.17 mV in sample 7, and sample 6
on a false state with TSEL = 10 (VOUT -0.20 V, read as 1000 mV); signoff reads that row as not
measured, since 9 of the 30 runs print the kit resistor's range error in an operating point that
gmin stepping then finds (11 before; signoff/pending); supply_step 8.86 mV at ff_hot with 100 pF
(7.56 before), psrr_band 26.68 dB worst (ff_hot, 100 pF; 28.6), psrr_100hz 45.88 dB (ss_cold;
46.05), supply_current 9.73 uA at tt (13.26 uA at ff_hot, where the row does not bear; 10.77 before), tp_leakage 216.4 pA at ff_hot (unchanged). The mode
wait (`signoff sim sweeps/runs.toml mode --corner tt,ss_cold,ff_hot -j 2 --at cload=10p,100p`, read
from the runs' logs) reads wait_down_us 22.3 and 24.8 us at tt (100 and 10 pF; 22.1 and 24.5
before) and 8.34 us at ss_cold at both loads (45.4 and 48.0 before, wait_up_us 4.1 us); the
ss_cold figure is far from the others and its cause was not traced, so the row mode-wait-filter
stays in signoff/pending as it was; ff_hot had not finished when these notes were written.
Attempts, each run as named:
- Mu and Md W 64 L 8, three units each (1536 um2), with the lvt mirror: V2R 2.4 mV over V2F at
  ss_cold (probe copy of the func deck's operating point with TSEL = 10, ngspice). Cause: the
  kit's pfet_01v8 bins above L 4 have a much larger output conductance; a W 64 unit's current at
  ss, 0 C rises 0.59 % from 0.52 to 0.96 V of VSD at L 4, 3.5 % at L 6 and 4.9 % at L 8 (device
  deck), and Mu and Md sit at unequal VSD. Dropped; L stays 4.
- Mu and Md six W 64 L 4 units each (1536 um2, about 0.21 mV for the pair), the lvt mirror, the
  stand-in cut to five W 16 L 4 fingers so that V2F held 5.53 pF, what the idle copies gave it:
  tp_vbe_error 0.109, 0.358 and 0.142 mV, startup_peak 0.361 %, but startup_margin 40.37 us at
  ss_cold with 10 pF against 40 (ramp start; 37.49 before). With one W 64 L 2 unit added back
  (5.99 pF): 38.63 us and 0.708 % at ss_cold. Over 30 samples at ss_cold 3 read over 1 mV (1.28 mV
  worst, mean 0.53 mV). But supply_step read 10.37 mV at ff_hot with 100 pF against 10 (7.56 before),
  psrr_band 24.69 dB worst (28.6) and supply_current 14.32 uA at ff_hot (10.77; 9.18 at tt). Cause:
  six times Mu's gate-drain overlap from V2F onto ND, a node referred to VSS, and six times its
  current. Dropped for three units.
- Mu and Md at the same total V2F capacitance as the idle copies (above, 5.53 pF) missed
  startup_margin; V2F holds 7 % more than the idle copies, which B-12 asked to hold, since at
  ss_cold the ramp's settling with 10 pF gains from the peak that the extra capacitance gives.

**A 1 us power-down pulse restarts cleanly.** PD (EN low) pulls OK low in the start-up branch,
so RDY falls 10 ns after PD, RDYB discharges DT and SWN closes the filter's bypass 23 ns after PD.
After the pulse the whole sequence runs again: RDY rises 4.7 us after release, the bypass opens
28.0 us after RDY (26.9 us after RDY from the ramp), and VOUT is back within 1 % 23.7 us after
release (probe transient at tt, 100 pF, PD high from 150 to 151 us, drawn core extracted, run in
ngspice outside signoff with the netlists and models of its idd run).

**The tp_leak bench found a false operating point at ss_cold with the buffer's nodesets** (VOUT 1.0 V
with TP at VDD; 6.8 V with the trim bench's set as well). Cause: the kit resistor's false solutions
(Benches, above). Fix: the bench keeps the core's nodesets alone, which find the conducting state at
all three corners, and prints its figure only from that state, so that a false one reads as not
measured.

## Logic and flow

The logic bench (tb/vr_ctrl_tb.sv, run by benches/logic.py: `signoff sim signoff/vetref.toml logic
--corner tt`) reads 0 failures and 0 unknown outputs on the RTL and on the Yosys netlist with the
kit's cell models; the flow (flow/run.py: `signoff sim signoff/vetref.toml flow --corner tt`, about
a minute) reads 0.9771 ns at the slow Liberty and 0.3470 ns at the fast one (the worse of setup and
hold, hold at both; setup 37.18 and 39.09 ns) and 0 violations, on the routed block with its
extracted parasitics.

**The bench did not compile: Icarus refused the supply ports.** VDD and VSS are inout ports, and a
variable cannot drive an inout port. Fix: the bench drives them through wires, each assigned from
a variable.

**OpenSTA crashed (signal 11) counting max fanout violations** at both Liberty corners
(sta::max_fanout_violation_count on the final database). Cause: the kit's sky130_fd_sc_hd Liberty
sets no fanout limit (the flow's own metric reads the limit as 0), and the count fails without one.
Fix: flow/sta.tcl counts max slew and max capacitance only; the flow's own final max fanout count
still adds to violations.

**`signoff run signoff/vetref.toml --only faults` started a clean run of every row** (the trim
bench's mismatch samples among them) before planting the faults: the length of a whole run, which
was stopped. The planted logic fault was checked instead by applying it to a copy of the project,
rebuilding the netlist (`make -B logic`) and running benches/logic.py: 256 failures on the RTL and
256 on the netlist (0 and 0 without it). The whole run judges the [[fault]] entry.

**Slow Liberty chosen by timing, not by name.** At 1.60 V the kit has ss views at -40 and 100 C:
on the same routed database with the 5 % derate, setup slack reads 37.1809 ns with
ss_100C_1v60 and 37.1855 ns with ss_n40C_1v60, so the flow's slow corner is the hot one. The fast
corner is ff_n40C_1v95, the fastest view near 1.98 V: hold is the fast corner's check.

The flow's port buffers are clkdlybuf4s15_1 cells (the flow's buffer_ports picks them, and its
repair resized the five trim outputs, which drive 120 fF, to buf_2); on the slowest path at the
slow corner they add 0.77 and 0.91 ns, and the hold slack at the fast corner is 0.35 ns. The routed
block is ORFS's own synthesis of rtl/vr_ctrl.sv; the analog benches simulate synth/vr_ctrl.tcl's
netlist of the same RTL. Its GDS is not run through Magic's or KLayout's rule deck: the violations
figure is the detailed router's DRC count, the antenna checks and the flow's timing rule counts.

## Tester procedure

**The procedure refused parts that the end code would have trimmed within 3 mV.** model/tester.py
refused every part whose estimate (mid reading and measured step) lay more than half a step beyond
code 0 or 31. Half a step is about 1 mV, while the specification allows 3 mV after trim, so a part
up to about 2 mV further out was refused although its end code held it. The open item for this
rule listed three first-cut samples at tt (13, 17 and 27) that their end codes would have brought
to -1.33, -2.32 and +1.57 mV; those runs are no longer kept and the figures were not derived again.
Cause: the range was decided from the estimate alone. Fix: the procedure takes the best of the
estimate and its neighbours as before, and when that is an end code with the target beyond its
reading, it keeps the part only if the test-pin reading there lies within 3 mV; otherwise it
refuses it. Tests: pytest known answers with 2 mV steps, +34.9 and -32.9 mV trimmed at codes 0 and
31 (2.9 mV left), +35.1 and -33.1 mV refused (3.1 mV), in both reading orders, and a part whose
end code reads 2 mV off its line, which the end reading refuses although the linear part at the
same offset is trimmed. An older test expected +33.2 and -31.2 mV to be refused on the estimate;
it now expects codes 0 and 31 with 1.2 mV left.

**The trim bench kept only the test-pin readings.** trim_tp.csv held TP at each code, so the
procedure could not be applied again offline against the best code, which is VOUT's. Fix: the bench
also writes trim_readings.csv with VOUT and TP at all 32 codes; `make trim-sweep` reads these, and
its `--no-run` records the saved runs again without simulating.

**The trim sweep's test cases were left out of the commit.** Their saved runs copy signoff's layout
(a spec folder under each run), and the ignore rule for signoff's own spec output matched them, so
a clean clone had none of their readings. Fix: .gitignore keeps spec folders under tests/cases; the
tests pass in a fresh clone of the branch.

**The first sweep's mismatch run exited with 1** (`make trim-sweep`, 100 samples at tt, extracted
core). Cause: signoff's own verdict on untrimmed_sigma, 7.30 mV against 7 over the 100 samples,
which is an open item of its own; every sample printed its readings. Fix: doc/trim-sweep.md lists
the rows that signoff judged missed beside each run's exit code, apart from the procedure's misses.
The sweep found no miss of the procedure: codes 7 to 26 over 112 dies, worst trimmed error
+1.36 mV (sample 62), every code equal to the best code. No die lay beyond the range, so the edge
rule above is held by its known-answer tests alone.

## Model

**The first fit missed model_match by almost three times.** With the bipolars' ideality and the
ratio of Q1's and Q2's VEB difference to VT ln 8 each taken as one mean over 0 to 100 C, the model
read 2.84 mV from the whole IP at 100 C at tt, and its IREF 0.46 % from the Mp5 copy's current
(`signoff sim signoff/vetref.toml model --corner tt`). Cause: both drift with temperature (the
difference from 1.0116 to 1.0130 of VT ln 8), so the model's VE1 erred by 0.03 to 0.05 mV at the
ends, and an error between the halves reaches VOUT multiplied by about 12 (design review, DR-1).
Fix: both are fitted in temperature, and every fitted parameter is a cubic over the 11 points:
0.139 mV at tt, IREF within 0.009 %.

**At ff_hot the match held by only 0.12 mV.** The bench read 0.877 mV at 100 C, with IREF 0.13 %
off, while tt read 0.139 (`signoff sim signoff/vetref.toml model --corner ff_hot`). Cause: the
bipolar replicas ran at VT ln 8 over R1's nominal value, and at the low resistor corner the core's
bipolars carry 17 % more, where Q1's eight emitters no longer follow Q2's ideality. Fix: the
replicas run at VT ln 8 over R1's design value at the corner's sheet: 0.148 mV at ff_hot and
0.141 mV at ss_cold.

**The planted fault's check started a clean run of every row.** `signoff run signoff/vetref.toml
--only faults` first runs every row on a clean copy (the 30-sample trim and tc runs among them),
which is the whole sign-off run, so it was stopped. The fault was checked instead by applying
tests/faults/rtrim_segment4_unit_skipped.patch to a copy of the project and running the model
bench there at each corner: model_match read 2.08, 2.07 and 2.09 mV at tt, ss_cold and ff_hot
against 1 mV, and 0.139, 0.141 and 0.148 mV on the unpatched netlists. `--only` takes groups
alone (`--only spec:model_match` is refused), so no narrower signoff run holds the fault.

**The model bench stopped at tt after the two circuit changes** ("core equations unsolved at 20 C:
The iteration is not making good progress"). Cause: scipy's fsolve returned status 5 with a residual
of 6e-14 mV, at the floating-point floor, and the model took any status but 1 as unsolved. Fix: the
residual decides (at most 1e-7 mV); a test holds both cases. model_match 0.141 mV at tt.

**The records script stopped at the tc_card run at ss_cold** (`make model-records`). Cause:
`signoff sim` exits 1 when a row misses, as tc_untrimmed_card does there (signoff/pending), and the
script took that for a failed simulation. Fix: an exit of 0 or 1 is read, and the figures printed in
the run's own logs decide; a run that printed none still fails.

## Supply path, copies and noise (third revision)

**noise_floor is missed by about a factor of two, and the copies are not the cause.** noise bench on
the schematic (`signoff sim build/scratch.toml noise`, the configuration with the schematic core):
218.3 uVrms at tt, 203.2 at ss_cold and 249.2 at ff_hot against 120 (stretch 60). The split at tt,
from the same deck with each device's integrated output noise printed (.noise with a summary
point) and each resistor proxy's share:

| source | uVrms at VOUT, tt | kind |
|---|---|---|
| cell Mp1 to Mp4, Mn1 to Mn4 | 163 | thermal, weak inversion |
| dividers R5A/R5B, R6A/R6B and R1 | 103 | thermal (proxies) |
| bipolars Q1, Q2 | 77 | 1/f |
| Mp5, Mp6 and the copies Mp7, Mp8 | 62 | half 1/f |
| buffer (Mn7, Mn8, follower), R7, R8, R4, trim string | 19 | |

The cell's and the dividers' noise is a VX/VY offset that reaches VOUT through the same gain as
their mismatch, about 12. The density is flat at about 1 uV/rtHz from 2 to 20 kHz and falls above
the buffer loop's crossover (27 kHz, pm bench); below 1 kHz the bipolars' and the PMOS 1/f rise,
and the band up to 100 Hz alone holds 54 uV. Attempts:
- The copies' gm/ID. Mp8's own noise is 40 uV of the 218. Lowering gm/ID in Mp5 to Mp8 raises
  their VSG, which V2G shares with the cell: at ss_cold, 1.62 V, V2 sits 0.143 V above VY (Mn2 at
  the weak-inversion edge of about 0.1 V), so there is 40 mV to give, and degeneration costs the
  same headroom. The cell's noise does not depend on the mirror's gm, since the loop sets the
  current error from the offset alone.
- A slower buffer loop. An extra 13.5 pF and 40 pF on V8 (Cc 27 and 53.5 pF, scratch .noise at tt)
  read 181 and 148 uVrms; the 1/f part and the band below the crossover stay. A crossover near
  3.5 kHz would reach 120 at tt, with a settling time constant near 45 us against the 40 us start-up
  and 20 us step_recovery rows.
- A gate filter on the copies. Its resistor's kT/C is gained by the copies (about 13 from V2G to
  VOUT): 21 uV at the gate for 9 pF. This is the former filter's 198 uV.
By analysis, the white parts scale as 1/I at fixed voltages: 120 uV at ff_hot needs about 4.3 times
less noise power, so about four times the core's current (near 40 uA against the 14 uA row), or the
crossover near 3.5 kHz above. The stretch 60 uV is below what the band under 1 kHz holds (83 uV at
tt, bipolars and PMOS 1/f). noise_floor stays a listed miss.

**The psrr bench was voided at ss_cold once VCP's capacitor became two PMOS fingers.** psrr bench at
ss_cold, schematic: ngspice printed a range error from R8's lowest unit (its body expression raised
7.5e285 to a power) during plain Newton's first steps, after which gmin stepping found the circuit's
state (psrr_100hz 55.5 dB); signoff voids a run on any error. With the MIM of the same value the
path was clean, and so it was with one finger or with VCP's nodeset 25 mV lower: the path is
fragile, not the circuit. Fix: the psrr deck takes its operating point by gmin stepping from the
nodesets (`option noopiter`); the figures are those of the voided run to 0.1 dB at ss_cold, and
unchanged at tt, ff_hot and sf_cold_lv.

**supply_step and step_recovery miss at ss_cold, where the step leaves the supply range.** step
bench at ss_cold (`signoff sim build/scratch.toml step --corner ss_cold`, schematic): the step from
1.62 V moves VOUT 36.0 mV (100 pF) and it comes back within 1 mV only 33.0 us after a step (10 pF);
from 1.8 and 1.98 V at the same process and temperature, 4.70 mV and 20.3 us. Cause: at 1.458 V, ss,
0 C the cell has no headroom. VSG of the mirror (0.96 V) plus VX (0.51 V) leaves V2 only 5 mV above
VY at 1.458 V (operating points at 1.62 and 1.458 V), so the core's current falls and VOUT sits
79.6 mV low while the supply is there. The former gate filter held the copies' gate for its 35 us
through the 5 us step, which is how the row was met before (the same hold is T-3's and T-4's fault).
Attempts: a capacitor from V1 to VDD (two PMOS fingers of W 16 L 4) made the step at tt larger
(4.64 against 3.98 mV); the mirror in pfet_01v8_lvt (VSG 0.48 against 0.97 V for a W 32 L 4 unit at
73 nA, ss, 0 C) would give the cell 0.5 V more room, but in a first trial with every mirror device
changed VOUT came out at 0.500 V, since L 2 and L 4 units no longer keep I5/IX (sizes to be redone
with the mismatch and leakage budgets). The cell needs about 1.57 V at ss, 0 C, so this case stays a
listed miss until the mirror moves to a lower-threshold device or VX comes down.

**The mirror in pfet_01v8_lvt meets the supply step at ss_cold but breaks start-up, the tilt and the
untrimmed spread; a lower VX would cost the spread too, so supply_step stays a listed miss.** Third
attempt, on the schematic (`signoff sim signoff/vetref.toml BENCH --corner C --schematic -j 2`),
not kept in ip/. Sizes: Mp1 to Mp8 in pfet_01v8_lvt at one L of 4, Mp1/Mp2 W 32, Mp3/Mp4 W 160, and
Mp5, Mp6, Mp8 six units and Mp7 one unit of W 146, since at L 4 the lvt device scales with W (W 64
carries 2.01 times W 32 at ss, 0 C) while W 64 L 2 carries only 3.15 times W 32 L 4 against 4.56 in
pfet_01v8 (the first trial's error); vr_start's Mt and vr_tmux's Mu, Md, the replica's copies and the
stand-ins in lvt with the same units; cascodes, VCP's bias and the power-down switches stay standard VT
(DR-5). The benches' nodesets of V1, V2 and V2R moved to VDD - 0.5 V. Figures:
- func at ss_cold: VOUT 2.74 mV above 0.600 V at mid code with R4 unchanged (I5/IX kept); VSG of
  the mirror 0.479 V, and V2 sits 0.63 V above VY at 1.62 V against 0.143 V in pfet_01v8. The
  test-pin operating point (TSEL = 10) failed in the signoff run (tvbe_op_ok 0) and converged in a
  copy of its deck run by hand (TP within 0.4 mV of V5): the op path is fragile, as below.
- step at ss_cold: supply_step 4.27 mV at 100 pF and 4.14 mV at 10 pF (met, 36.0 before); step_recovery
  28.3 us (missed, 20; 33.0 before), and 25.5 us from 1.8 V at the same corner (20.3 before). The
  bench needed `.option reltol=1e-5`: at the default, Newton stopped at 1.62 V on a false point
  (VOUT 0.731 V, VR1 75 mV), and at 1.98 V it still did with it (VOUT 0.638 V, drifting), so the
  in-range figures from 1.98 V are void.
- startup: 65.6 us and a 66 % peak at ss_cold, 55.1 us and 89.4 % at tt, 51.9 us and 26.5 % at
  ff_hot, against 41.8 us and under 1 % at ss_cold before: the ready delay and the kick were set on the
  former gate line, and the units of Mp5 to Mp8 and of the replica now have 4.6 times the gate
  area. startup_current 17.6, 21.6 and 25.9 nA (met).
- tc at tt: 70.6 ppm/C, tilt +4.27 mV (missed, 60); the lvt units' drain-voltage dependence (9 %
  over 0.3 to 0.9 V of VSD at L 4, ss, 0 C, against about 1 % in pfet_01v8) enters I5/IX
  between the diode Mp1 and the cascoded units.
- trim at tt, 30 samples: untrimmed spread 9.55 mV against 7.73 mV for the present schematic on the
  same bench and seed (both schematic; the extracted core reads 6.41 mV in CI).
Cause of the spread: the card's pfet_01v8_lvt threshold mismatch is 10.89 mV um against 5.856 for
pfet_01v8 (1.86 times); at the same areas the Mp pairs' 5.94 mV (doc/sensitivity.md) becomes about
11 mV, and holding it needs 3.5 times the gate area on V1 and V2G, which slows the core's recovery
and start-up further. Not run on this trial: psrr, tc at ss_cold, the leakage bench, noise.
A lower VX (analysis only, not run): V2 - VY grows one for one as VX comes down, so 0.11 V lower VX
gives the headroom at 1.458 V, but the cell's and the dividers' offsets reach VOUT through a gain
that scales as V5/VX (1.42 at ss, 0 C to about 1.80), so the core's 6.7 mV of the 7.21 mV
(root-sum-square) would rise to about 8.5 mV and the total to about 9 mV against the 7 mV row.
So the step from 1.62 V needs more headroom than this cell has within the spread and start-up rows.
This is the third recorded attempt: supply_step and step_recovery at ss_cold stay listed misses,
printed with the kept circuit's figures (36.0 mV and 33.0 us); the lvt trial's 4.27 mV comes from a
circuit that misses the rows above.

**startup_margin misses at ss_cold by 1.7 us on the cascoded core.** startup bench at ss_cold, 10 pF
(`signoff sim build/scratch.toml startup --corner ss_cold`, schematic): 41.77 us against 40 from the
ramp (PD release 32.8 us, held start 37.7 us, peaks under 0.001 %); tt 32.3 us and ff_hot 29.3 us.
The cascode bias is not the cause: VDD - VCP is within 3 mV of its final 1.225 V at 12 us, 4 us
before RDY (waveforms of the ramp start). RDY comes at 16.25 us, and VOUT then takes 25.4 us, since
V8 leaves VSS at IZB/Cc (about 0.15 V/us) and the buffer loop's last percent has a time constant of
about 6 us. Attempts on the buffer (scratch copies of the bench's deck, ramp, PD release and held
start): Cc 9.2 pF (two MIM of 48 x 48 um) settled the ramp in 39.0 us but peaked 7.8 % from the ramp
and PD release; V8 held at an lvt diode's VGS in place of VSS until RDY peaked 19.3 %. Both keep the
present Cc and hold. The margin has to come from an earlier RDY (the start-up branch).

## Sign-off at five corners (third revision)

**Several benches lost the circuit's operating point once the start-up block changed** (`signoff run
signoff/vetref.toml -j 8`, five corners, commit 6dd1561, extracted core). The tc deck read VOUT at
5 mV at one temperature at tt (10,905 ppm/C) and 895 to 1,050 ppm/C in some samples; the model
bench found no valid point at tt; the gradient bench's base point sat at V5/VX 1.000 (no current)
at tt and ff_cold_hv; pm and core_loop at ff_hot, noise, tc and tc_card at sf_cold_lv stopped on the
kit resistor's range error during Newton's first steps. The same decks were met at these corners
before the start-up change (tc_card's ngspice reading 23.6/26.5/20.6 ppm/C, gradient 0.084/0.100
mV). Cause: their start values (nodesets, and the tc and trim decks' list of nodes that follow the
previous point) name the earlier start-up block's nodes, which the ready window and timer
replaced, and leave out the buffer's V8 hold diode; the cascode nodes P3 to P8 of the extracted
core were unnamed, so their nodesets did not reach it either. Labelling P3 to P8, V3 and V4 in the
layout gave the same figures (tc, pm, core_loop, noise rerun alone), so the start-up's nodes are
the cause left. Fix not made in this revision: each of these decks to start from a supply ramp's
settled solution, as func, pm_test and step do (signoff/pending).

**Cc from 13.5 to 9.2 pF bought the start-up its 50 us at ss_cold and cost the step rows their margin.**
With ready waiting for the core (G-2), the buffer's settling after ready set the start-up time:
58.1 us at ss_cold with 13.5 pF (startup bench, extracted core). Cc 9.2 pF and the ready timer's
0.035 pF gave 45.3 us (met against the specification's 50, missed against the project's 40); the
in-range step then rose from about 4 to 9.1 to 9.7 mV at the specification's corners and to 10.4 mV
at sf_cold_lv and ff_cold_hv with 100 pF, and psrr_band to 19.8 dB at sf_cold_lv (`signoff run`,
five corners). 7.8 pF was not kept for the same reason.

**The sign-off of five corners took 36 minutes on eight cores** (`signoff run signoff/vetref.toml
-j 8`). The ten 100 MHz ripple runs took about 5 minutes each at reltol 1e-4 (8.7 at 1e-5, whose
shift read 0.13 mV smaller at sf_cold_lv), the start-up bench's five starts about 3.7 minutes a run
and the step bench's ramp start and two steps about 1.2 minutes a run. Listing the ripple bench first in
the configuration did not change the order in which signoff ran it (last, in the CI run too).

## Open

**Start-up misses at most crossings** (`make crossings`, doc/crossings.md, extracted core, run after
the two-step bypass and the V2R line's revision). The two-step bypass (Start-up, Bypass release)
settled ss_cold_rlow in 37.4 us (69.4 before), but VOUT's peak still reaches 11.5 % at ff_cold_hv,
9.8 % at sf_cold_lv, 9.5 % at ss_cold_rlow, 4.6 % at fs_cold_lv and 2.1 % at ff_hot_lv with 100 pF,
and settling takes 41.5 to 43.8 us at ss_cold_hv, sf_cold_lv and ff_hot_rhigh. The peaks come from
the core's recovery from the kick, which a fast buffer follows after RDY; the slow settling at
ss_cold_hv and ff_hot_rhigh is the buffer loop's own last percent. The attempts and the next step
are in Start-up, Bypass release.

**startup_margin missed at ss_cold by 0.25 us since every start begins unpowered (met since).** startup bench
at ss_cold, 10 pF, ramp start: 40.25 us against 40 with the single bypass gate (RDY at 17.4 us, the
last exit from the 1 % band 22.8 us later; extracted core). Attempts: (1) the ready-delay capacitor
in vr_start from 0.08 to 0.06 pF: RDY comes while the core is still recovering from the kick, 48.9
us and a 2.48 % peak at 100 pF; (2) to 0.11 pF: 46.7 us with a 0.27 % peak; (3) the buffer's and
the pair trials recorded above and below (the bypass delay, Cg, the kick's length) moved it the
same way or further. Fix: the two-step bypass, 39.95 us (Start-up, Bypass release); with the test
multiplexer's V2R line after its review (Test multiplexer and leakage) 39.06 us and a 0.60 % peak at
ss_cold (`signoff run signoff/vetref.toml`, extracted core). The margin is under 1 us: the buffer's
rise after RDY sets it.

**untrimmed_sigma now passes on a new draw, not on a better circuit.** After the two-step bypass
and the V2R line added devices, the fixed-seed samples fall on other devices: the 30 samples at tt
read 5.77 mV after the bypass and 6.41 mV after the V2R line's revision (`signoff run
signoff/vetref.toml`, extracted core), 7.11 before; the 100 samples of `make trim-sweep` read
6.80 mV between the two changes and 7.13 mV on this version (7.30 before). Neither change touches
a pair that sets VOUT's spread; the spread of a sigma over 30 samples is about 13 % and over 100
about 7 %, so the figures agree with one sigma near 7 mV. The per-pair sensitivities still add to
7.20 mV by root-sum-square (doc/sensitivity.md, model records in doc/model.md), above the row's
7 mV: the row is met on the draw that CI makes and missed over 100 samples, which stand in
signoff/pending (untrimmed-spread-100). The cell-pair trials below stand as the
record of what would move it.

**Larger cell mirror pairs broke start-up at ss_cold, so the untrimmed spread stays at 7.19 mV
(root-sum-square).** scripts/sens.py reads 7.19 mV at tt with the sizes above (schematic), against
the 7 mV row; Mp3/Mp4 3.79, Mp5/Mp6 3.26 and Mp1/Mp2 3.20 mV lead. The trim bench reads 8.59 mV
over 30 samples at tt on the same schematic (`signoff sim signoff/vetref.toml trim --corner tt
--samples 30 --schematic`). Each attempt scaled W and L of a
pair together (same W/L, so the same headroom at ss_cold) and was run through the startup bench at
ss_cold on the schematic (`signoff sim signoff/vetref.toml startup --corner ss_cold --schematic`,
startup_margin at most 40 us, startup_peak at most 1 %; the sizes above read 38.87 us and 0.73 %).
The sigma is from scripts/sens.py where marked, otherwise the sensitivity table's pair sigma scaled
by 1/sqrt(area), an estimate. The kick devices are vr_start's two kick devices in series, L 7.5
each in the design; the ready delay is vr_start's DL capacitor.

| attempt | sigma, RSS (mV) | startup_margin (us) | startup_peak (%) |
|---|---|---|---|
| Mp1/Mp2 W 64 L 8, Mn1/Mn2 W 64 L 16 | 6.41 (sens.py) | 143.2 | 52.1 |
| Mp1/Mp2 W 64 L 8 | 6.64 (estimate) | 135.3 | 38.0 |
| Mn1/Mn2 W 64 L 16 | 6.98 (estimate) | 114.4 | 27.5 |
| Mp1/Mp2 W 48 L 6, Mn1/Mn2 W 48 L 12 | 6.62 (estimate) | 95.5 | 28.3 |
| Mp3/Mp4 W 240 L 6 | 6.62 (estimate) | 103.1 | 6.3 |
| Mp3/Mp4 W 200 L 5 | 6.83 (estimate) | 79.6 | 2.4 |
| Mp3/Mp4 W 240 L 6, kick devices L 5 (stronger) | 6.62 (estimate) | 109.4 | 11.3 |
| Mp3/Mp4 W 200 L 5, kick devices L 10 | 6.83 (estimate) | 71.7 | 1.5 |
| Mp3/Mp4 W 200 L 5, kick devices L 15 | 6.83 (estimate) | 48.95, held start not settled (VOUT 6.73 V, a false state) | 0.86 |
| Mp1/Mp2 W 48 L 6, Mn1/Mn2 W 48 L 12, kick devices L 15 | 6.62 (estimate) | 150 (held start at VOUT -0.61 V, a false state) | 13.7 |
| Mp1/Mp2 W 48 L 6, kick devices L 15 | 6.79 (estimate) | 40.42 | 1.69 |
| Mp1/Mp2 W 48 L 6, kick devices L 10 | 6.79 (estimate) | 46.9 | 7.8 |
| Mp1/Mp2 W 48 L 6, kick devices L 15, ready delay 0.11 pF (from 0.08) | 6.79 (estimate) | 58.3 | 0 |
| Mp1/Mp2 W 48 L 6, kick devices L 15, ready delay 0.05 pF | 6.79 (estimate) | 50.1 | 7.3 |
| Mp1/Mp2 W 48 L 6, kick devices L 12 | 6.79 (estimate) | 150 (held start at VOUT -0.61 V, a false state) | 4.7 |

Cause, from the waveforms of the first attempt (supply ramp, 10 pF, ss_cold, the bench's deck run
alone with the nodes written out): V1 stayed near VDD about 4 us longer after the kick, the core ran
at about 3.5 times its final current until 20 us and then undershot to 42.6 nA against 64 nA in the
replica at 30 us. The buffer's gate-filter bypass, whose delay shortens while the core's current is
high, opened at about 29 us with V2G still moving, and V2F kept the error: VOUT 0.643 V at 150 us
in the bench. With the sizes above V2G is within 0.4 mV of its final value when the bypass opens
(about 34 us), and VOUT is within 1 % at 38.87 us. Any gate area
added on V1, V3/V4 or V2G slows this recovery; a weaker kick (longer kick devices) cuts the
overshoot but delays RDY, a longer or shorter ready delay moved the miss between the two rows,
and no step tried kept both rows at ss_cold. Fix still to make: a bypass
delay or a kick release that waits for the core's settled state (vr_buf and vr_start), after which
the pair sizes above can grow; the sizes stay as they are until then.

**Output noise is 234 uVrms against the 60 uVrms stretch row** (noise bench, tt, extracted core,
`signoff run signoff/vetref.toml`; 228.7 to 250.2 over the three corners; 296 before the buffer's
gate filter). The bench splits it into 204 uVrms from the resistor bodies and 115 from the devices. Noise at V2G reaches VOUT through the same gain as the cell's
mismatch; the gate filter removes the core's noise above its corner and adds Rg's own. Larger cell
devices are the next step; the row is a stretch row and gates nothing.
