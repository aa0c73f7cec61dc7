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
| vr_buf | VDD VSS EN EN_B RDY V2G VOUT VZB VT |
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
- vr_rtrim leaves S0B to S4B unconnected inside: its switches are NMOS alone, since the string sits
  between 0.54 and 0.60 V, where a PMOS has no gate drive. The ports stay so that a later
  transmission-gate switch needs no change above.
