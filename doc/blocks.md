# Blocks and ports

vetref is built from five analog blocks and one logic block, one file each. ip/vetref.spice holds
two levels: vr_analog, which instantiates the analog blocks and brings each loop's break out as a
pair of ports, and vetref, which adds vr_ctrl and ties the pairs. Benches that probe a loop or
measure the start-up branch's own current instantiate vr_analog and vr_ctrl; all other benches use
vetref.

## Pins of vetref

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain for analog and logic |
| PD | in | 1 = power-down: every branch off, VOUT pulled to VSS, TP released |
| TRIM4..TRIM0 | in | offset binary, 10000 = mid code; VOUT rises about 2 mV a code (segment k in circuit when TRIM[k] = 1) |
| TSEL1, TSEL0 | in | 00 TP released, 01 VOUT to TP, 10 VBE to TP, 11 TP released |
| VOUT | out | 0.600 V after trim, into the monitors' 120 kOhm ladder and 10 to 100 pF |
| TP | analog | test pin, loaded by the tester's channel (100 MOhm and 30 pF) |

Digital pins are CMOS levels of VDD.

## Block ports

| block | ports |
|---|---|
| vr_core | VDD VSS EN V1 V2 V2G V5 VX V6 VE1 |
| vr_start | VDDS VSS EN V2 V6 VE1 RDY |
| vr_buf | VDD VSS EN EN_B RDY V2G VOUT VZB VT V2F |
| vr_rtrim | VFB VT VSS S0 S1 S2 S3 S4 S0B S1B S2B S3B S4B |
| vr_tmux | VDD VSS VOUT V2G TP TOUT TOUTB TVBE TVBEB |
| vr_ctrl | VDD VSS pd trim4..trim0 tsel1 tsel0 en en_b s4..s0 sb4..sb0 tout toutb tvbe tvbeb |
| vr_analog | VDD VSS VDDS EN EN_B V2 V2G VOUT VFB TP S0..S4 S0B..S4B TOUT TOUTB TVBE TVBEB RDY |

## Changes from the plan's ports

- vr_core has no EN_B. Its power-down needs only EN, which turns on two PMOS that pull V1 and V2G to VDD.
- vr_core brings out V6 and VE1 (the two ends of R1), and vr_start takes them in place of V5 and VX.
  The start-up releases when a current flows in R1, which is the direct sign that Q1 conducts. The plan's
  ratio test on V5/VX needs a comparison of a ratio above one, which a passive tap cannot supply. With
  Q1 and Q2 off, V6 = VE1 at any current, and with them on V6 - VE1 = VT ln8.
- vr_start has no V1. Its comparator takes its bias from V2, which the kick moves at once.
- vr_buf takes V2G in place of V1. Its current sources copy Mp5 (I5 = IREF), not Mp1 (IXA), because
  IXA's share of the cell current drifts by 4.7 % over 0 to 100 C with the drain voltage of Mn1.
- vr_buf brings out V2F, its filtered copy of V2G, and vr_analog wires vr_tmux's V2G port to it: the
  test multiplexer's Mp5 and cell copies then add their gate capacitance to the filter instead of
  to the core's loop node. In test mode they copy the core's DC current as before.
- vr_rtrim leaves S0B to S4B unconnected inside: its switches are NMOS alone, since the string sits
  between 0.54 and 0.60 V, where a PMOS has no gate drive. The ports stay so that a later
  transmission-gate switch needs no change above.

## Output stage for the droop band

The first cut drove VOUT from a PMOS pass device Mpz with Rc-Cc from its gate V8 to VOUT. Above the
buffer loop's crossover Cc ties V8 to VOUT, so Mpz's VSG follows VDD, and VOUT followed VDD almost
one for one from about 50 kHz to 3 MHz (psrr deck swept to 100 MHz at tt: 2.1 dB at 100 kHz). The
monitors compare a divided VDD with VOUT in exactly that band, so the output stage is changed as
follows.

- Mnz, an nfet_01v8_lvt source follower, drives VOUT: gate V8, drain VDD, source VOUT, body VSS.
  It carries the ladder's 5 uA and IZC.
- R4, with the trim string above it, now returns to VZA, the source of the diode Mn7, and no longer
  to VZB. The loop keeps its negative sign: VOUT up lifts VZA and V7, Mn8 (source VZB held by R8)
  sinks more, V8 falls and the follower pulls VOUT down.
- R8 = (K + 1) R7 with K = 5. R8 carries IZB alone and R7 carries IZA + IZC, so VZ = IZ R8,
  IZC = K IZ, and VOUT = IZ (R8 + K R4) = I5 (R7 + K R4 / (K + 1)) with IZ = I5 / (K + 1).
- Compensation: Cc from V8 to VSS makes V8 the dominant pole, with crossover near beta gm8 / ((1 + gm8 R8) Cc), below the follower's output pole
  gmz / CL (about 300 kHz at 100 pF with 7 uA in the follower). V8 is thus referred to VSS at high
  frequency, the follower's drain reaches VOUT only through its output conductance and Cgd, and
  Mp8's gate rides on V2G, which the core holds at a fixed VSG below VDD.
- Mp8 is cascoded. V8 no longer follows VDD, so without a cascode Mp8's output conductance
  would carry VDD into IZB, which sets VOUT at about 0.63 V per unit of relative current.
- Offsets: Mp8 now sets VZ, so dVOUT = (1 + R4 / R7) (VZ + n UT) dIZB / IZB
  - [R4 IZ + (1 + R4 / R7) n UT] dIZA / IZA, and R8 / R7 enters as (1 + R4 / R7) VZ; Mn7/Mn8's
  offset is gained by 1 + R4 / R7 as before.
- Gate filter: Mp7 and Mp8 take their gates from V2F, which follows V2G through Rg (3.8 MOhm) and is
  held to VDD by Cg (2 pF), the copies' own gate capacitance and the test multiplexer's copies,
  about 9 pF, tau about 35 us. Above the core
  loop's bandwidth the core's current follows VDD; the copies now keep a fixed VSG through a supply
  step or a droop in the band, and copy I5 exactly at DC. The cascode bias VC is referred to VDD
  above about 1.3 kHz, below the filter's corner, so that Mp8's drain no longer moves against VDD
  where V2F is held: there the core no longer corrects Mp8's output conductance through its VSG.
  Rg and Rf lie over n-wells at VDD.
- Start-up with the filter: a transmission gate of standard-VT devices (W 4) shorts Rg, and Mvcb
  ties VC to R7's tap, from power-down and until about 25 us after RDY (DT charged from a small copy
  on V2G), so the copies follow the core at once through every start; the bypass opens when the
  core has settled to about 0.1 mV of VSG, and V2F then keeps the settled value. A half-width NMOS
  dummy on V2F takes back part of the gate's channel charge as it opens.
- Until RDY and in power-down, V8 and VOUT are held at VSS. On release V8 slews up at IZ / Cc and
  VOUT rises from below; its only sinks are the ladder and the trim string, as before (DR-7).
- Headroom at ss, 1.62 V, 0 C: V8 = VOUT + VGS of Mnz with 0.6 V of source-body voltage, about 1.2
  to 1.3 V, which leaves Mp8 at least 0.1 V past its saturation edge.
- Figures that hold the change: supply rejection at least 20 dB at every frequency from 10 Hz to
  100 MHz with 10 and 100 pF at each corner, VOUT within 10 mV of its settled value while VDD falls
  10 % in 100 ns, holds 5 us and returns in 100 ns, and the locked phase-margin and psrr_100hz rows.
  The step is held from each corner's own supply, and also from 1.8 and 1.98 V at each corner's
  process and temperature. From 1.62 V it takes VDD to 1.46 V, below the specified range, where the
  core's pfet_01v8 devices need about 1.6 V at ss and 0 C.
- The plan was reviewed before it was built (findings B-1 to B-4 in doc/design_review.rst): the
  cascode on Mp8, Cc without a series resistor, the offset terms above and the two step rows come
  from that review.

## Supply ripple, gradients and ready (plan of the third revision)

The droop band was first held by a gate filter (Rg, Cg and its two-step bypass) between the core's
gate line V2G and the buffer's copies. On a processor's supply that filter fails in three ways. The
core's current carries a rectified share of any sustained ripple, which the filter keeps from the
copies, so VOUT's mean falls by millivolts while the ripple lasts (10 MHz, 25 mV amplitude: -2.5 mV
with the copies straight on V2G and the mirror uncascoded, -0.9 mV after 40 us through the filter
and still falling; scratch transients at tt). The filter's 35 us holds V2F at the old supply's
gate voltage after a step, and Rg's kT/C noise is gained by the copies' gm/ID. The revision removes
the filter and makes the core's own current independent of VDD instead.

- **Cascoded mirror.** Mp3/Mp4, Mp5/Mp6 and the copies Mp7/Mp8 each get a PMOS cascode. The
  cascode gates share one line VCP, held a fixed voltage below VDD by a bias branch referenced to
  VDD (a diode-connected PMOS at a higher density than the cascodes, fed from a copy of the core's
  current) and tied to VDD by a capacitor. The mirror's drains then move with VDD and its gates ride
  on V2G, which the gate capacitance of the mirror (all of it to the n-well at VDD) and the core
  loop's compensation hold to VDD. So the mirror's VSG and VSD carry no supply ripple, and there is
  nothing to rectify. A trial at tt with an ideal VCP of VDD - 1.25 V and the copies on V2G gave a
  worst supply rejection of 30.1 dB over 10 Hz to 100 MHz and 4.0 mV in the 10 % supply step
  (6.6 mV with the filter; 14.5 mV and 19.2 dB for the copies on V2G without cascodes).
- **Copies on V2G.** Mp7 and Mp8 take V2G directly. Rg, Cg, the bypass gates, their delays, the
  cascode bias VC with Rf and Cf, and V2F go. The test multiplexer's replica line V2R is driven
  from V2G.
- **Copies drawn with the core.** Mp7 and Mp8 (six W 64 L 2 units, as Mp5) move into vr_core and are
  drawn in Mp5/Mp6's array, common-centroid with them, and R7 (six units) and R8 move into the
  divider array beside R5A/R5B and R6A/R6B. vr_core gains the ports V7 and V8 (the copies' cascode
  drains), VZA and VZB (R7's and R8's tops) and VCP; the buffer keeps Mn7/Mn8, R4, the follower and
  the compensation. Any other device whose temperature moves VOUT by more than 0.2 mV per K goes
  into the drawn arrays as well.
- **Headroom at ss, 0 C, 1.62 V.** V5 is about 0.75 V there, so Mp5's cascode leaves Mp5 and itself
  at least 0.1 V past the saturation edge with VCP about 1.1 to 1.3 V below VDD. V3/V4 sit near
  0.9 V and V7 near 0.95 V. The bias branch's diode is sized so that Mp5's VSD stays above 0.15 V at
  the fast, hot end and the cascode stays in saturation at the slow, cold end.
- **Ready on the core's current.** vr_start keeps its detector of current in R1 (V6 - VE1, about
  VT ln 8 once Q1 conducts) and adds a second comparison of the same drop against a built-in offset
  of about 1.3 VT ln 8: a pair with a width ratio in weak inversion, whose offset is PTAT as the
  drop is. RDY rises only while the drop lies between the two, so the buffer is released after the
  core has come back from its kick to near IREF, not while it overshoots. With V8 and VOUT held at
  VSS until RDY, VOUT then rises from below.
- **Rows.** ripple (sustained supply ripple at 1, 10 and 100 MHz for 40 us, 10 and 100 pF, VOUT's
  mean shift at most 1 mV), step_recovery (VOUT back within 1 mV of its settled value within 20 us
  after each step of the step bench), gradient_shift (1 K across the IP in x and in y, at most
  1 mV), noise_floor (120 uVrms), tc_untrimmed_card and tc_untrimmed_card_ref (both kit readings of
  the resistor body's TC), and the start-up rows at every corner and crossing. The budgets are
  those of the architecture's table.

As built in the schematic, the bias branch is a diode-connected pfet_01v8 (W 1 L 8) fed through
a res_xhigh_po of W 0.35 L 240 and an enable switch, so VDD - VCP is about 1.22 to 1.26 V and does
not depend on the core's current. VCP is tied to VDD by two PMOS capacitor fingers of the cell's
W 16 L 4 (gate on VCP; source, drain and body at VDD), which the core's layout draws as it draws
the mirror. The replica line's Mu and Md in vr_tmux take cascodes on VCP as well, so that no
gate-drain overlap ties V2G to a node referred to VSS.

The ready signal as built (design review G-2): the 1 : 8 window on the drop across R1 must hold for
a timer charged from a copy of the core's current (a 0.035 pF capacitor, about 1.4 us at ss_cold),
which restarts whenever the core leaves the window, and RDY latches once set; the detector's bias
is boosted until ready and turned off after it. Until RDY, IZB flows into an nfet_01v8_lvt diode of
half the follower's W/L, so V8 waits at the follower's threshold rather than at VSS, and the buffer's
Cc is 9.2 pF (two stacked 48 x 48 um MIMs, the upper one reversed) so that VOUT settles within the
start-up row after RDY.

## Drawn core

layout/vr_core.py draws vr_core from one table of sizes at its top. Each group has its own guard
ring, and its buses leave on metal 2 to one metal 3 trunk per net at the left edge, where the ports
and the probed net VY are labelled.

| group | drawn as |
|---|---|
| Q1, Q2 | 3 x 3 array of sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, Q2 at the centre, bases and collectors on one metal 1 mesh |
| Mp1/Mp2, Mp3/Mp4 | fingers of W 16 L 4 (2 and 10 per device), ABBA, dummies at the ends |
| Mp5/Mp6 | fingers of W 64 L 2 (6 per device), ABBA, dummies at the ends |
| Mn1/Mn2, Mn3/Mn4 | fingers of W 16 L 8 (2 and 10 per device), ABBA, dummies at the ends |
| Mpd1, Mpd2 | one finger each, beside Mp1/Mp2 |
| R5A/R6A, R5B/R6B | units of 97.011 and 98.035 um (6 and 10 per resistor), ABBA, dummies at the ends |
| R1 | two units of 74.37 um between dummies, beside the dividers |

A tap column stands between every two diffusion islands, so no diffusion lies more than 15 um from
a tap. Extraction names the resistor units sky130_fd_pr__res_xhigh_po_5p73, with their series
nodes as plain nets; benches reach the core's nets by name (V5, VX, VY and the rest), never its
devices.
