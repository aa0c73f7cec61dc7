* vr_tmux test multiplexer and VBE replica
.subckt vr_tmux VDD VSS VOUT V2G VCP TP TOUT TOUTB TVBE TVBEB

* VBE replica of the core's left half (DR-10)
* Q3 sits on copies of R5A and R5B and receives copies of I5 and of the cell current IX, so the
* replica solves the core's own equations and Q3 runs at Q2's current IQ, PTAT, not at I5.
* The copies take the drawn core's fingers: Mp5 as six W 64 L 2 units, and the cell's IX (Mp1 +
* Mp3, W 192 L 4 in all) as twelve W 16 L 4 fingers. A single W 384 device carries about 1.7 % less
* current per micron than W 64 units at the same gate voltage, and IREF's copy sets Q3's current.
* The copies' gates sit on V2R, a local copy of the core's gate line V2G (below), not on V2G: when
* the drain switches open, the copies' drains rise from V5R to VDD, and their gate-drain overlap
* moved the buffer's former filtered gate line 18 mV at tt and kept VOUT off for 263 us. V2R takes
* that step instead (23 mV at ss, 0 C with Md as one W 64 L 4 unit, back within 1 mV about 10 us
* later), and V2G does not see it.
xmr5_1 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ copy of Mp5, six units
xmr5_2 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_3 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_4 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_5 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_6 PR5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmrx_1 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copy of Mp1 + Mp3, twelve fingers
xmrx_2 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_3 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_4 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_5 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_6 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_7 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_8 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_9 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_10 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_11 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_12 PRX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cascodes on VCP, as the core's: the copies then sit at the VSD of Mp5 and of Mp3.
xmr5c_1 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5c_2 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5c_3 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5c_4 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5c_5 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr5c_6 D5 VCP PR5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrxc DX VCP PRX VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Drain switches, so that the gate line sees gates only and the replica draws nothing unless TSEL = 10.
* NMOS with the gate at TVBE: the 0.68 V node leaves them 1.1 V of drive at tt (0.9 V at ss, 0 C,
* 1.62 V), so D5 sits within 3 mV of V5R and each copy's drain is near its original's. A PMOS switch
* with its gate at VSS and its body at VDD dropped 0.48 V, which took 2.4 % off the I5 copy.
xms5 D5 TVBE V5R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsx DX TVBE VXR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 VSS VSS V5R sky130_fd_pr__pnp_05v5_W3p40L3p40
xr5ar V5R VXR VSS sky130_fd_pr__res_xhigh_po w=5.73 l=584.67   $ 206.1 kOhm, as R5A
xr5br VXR VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=980.35   $ 345.2 kOhm, as R5B

* V2R, the copies' own gate line
* Mu on V2G feeds a cascoded NMOS mirror 1 : 1 that draws the same current out of Md,
* diode-connected and equal to Mu, so V2R = V2G at DC and is driven from 1/gm of Md. Runs at every
* TSEL: switched, Mu would move charge onto V2G as the copies did.
* Mu and Md: three W 64 L 4 units each (768 um2). Their mismatch goes straight onto V2R: at one
* unit (0.52 mV sigma for the pair) it was the larger part of the replica's mismatch; three units
* bring it near 0.30 mV. Six units (0.21 mV), uncascoded, put six times Mu's gate-drain overlap
* from the gate line onto ND, which is referred to VSS: supply_step 10.4 mV at ff_hot against 10
* (psrr_band 24.7 dB, before the mirror's cascodes), and 14.3 uA of supply current there. L stays 4:
* at ss, 0 C a W 64 unit's current rises 0.59 % from 0.52 to 0.96 V of VSD at L 4, but 4.9 % at L 8
* and 3.5 % at L 6 (the kit's bins above L 4); uncascoded, Mu and Md sat at unequal VSD (0.78 and
* 0.96 V at ss, 0 C, 1.62 V), and with L 8 V2R came out 2.4 mV high.
* The mirror: lvt NMOS, so that NM and NB sit about 0.14 V lower than with nfet_01v8 (0.37 against
* 0.51 V at ss, 0 C, 1.62 V). That gives the cascode mnb 0.29 V of VDS (0.15 V before) and leaves
* Mu's cascode 0.5 V of VSD above ND there.
* mna2 and mnb2 W 128 L 8 (their mismatch, about 0.42 mV on V2R at W 16 L 8, falls with the area);
* mna and mnb W 64 L 8.
* The current, three times that of one unit, is about 0.38 uA at ss, 0 C (operating point of the
* func deck with TSEL = 10).
xmu_1 PMU V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ Mu, three units
xmu_2 PMU V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmu_3 PMU V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmna ND ND NM VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ cascode, ND at two VGS
xmna2 NM NM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58   $ mirror input, 1024 um2 for matching
xmnb V2R ND NB VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmnb2 NB NM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58
xmd_1 PMD V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ Md, three units as Mu
xmd_2 PMD V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmd_3 PMD V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Cascodes of Mu and Md on VCP, one W 3 L 0.5 a unit as in the core
* Mu's drain then follows VDD, not ND, so its gate-drain overlap no longer ties the core's gate
* line to a node referred to VSS: the step bench's 10 % step at tt moved VOUT 3.98 mV against 4.47
* without them, back within 1 mV in 16.1 against 17.0 us (scratch runs). Md takes the same cascode,
* so that Mu and Md sit at equal VSD, as the replica's copies and the core's Mp5 do.
xmuc_1 ND VCP PMU VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmuc_2 ND VCP PMU VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmuc_3 ND VCP PMU VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdc_1 V2R VCP PMD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdc_2 V2R VCP PMD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdc_3 V2R VCP PMD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Stand-in for the copies' capacitance on the gate line
* The idle copies were part of the gate line's capacitance to VDD (5.49 pF at ss, 0 C, 1.62 V:
* 0.465 pF for a W 64 L 2 unit and 0.225 pF for a W 16 L 4 finger with source, drain and body at
* VDD, AC at the operating point). Without them supply_step read 14.2 mV at ff_hot (psrr_band
* 21.9 dB) with the buffer's former gate filter. Mu's own gate gives 2.20 pF (0.734 pF a unit in
* saturation), so the stand-in keeps four W 64 L 2 units and eight W 16 L 4 fingers (3.66 pF),
* 5.86 pF in all. More capacitance on the gate line raises the start-up peak at 100 pF (0.94 % at
* 6.22 pF, 0.60 % here, 0.36 % at 5.53 pF, startup bench at ss, 0 C, with the filter); less slowed
* the ramp's settling at 10 pF there (37.5, 39.1 and 40.4 us, against 40). These figures are of the
* version with the gate filter; without it the stand-in stays as the load on V2G with which the
* start-up, step and supply rows of this version were signed off, and was not chosen again.
xmc5_1 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_2 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_3 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_4 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmcx_1 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_2 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_3 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_4 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_5 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_6 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_7 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_8 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Transmission gates onto TP
* The pin sees 100 MOhm and 30 pF of tester channel, so a few kOhm of on resistance costs under
* 0.1 mV. NMOS W 2 L 0.15 carries the 0.6 V output with 1.2 V of drive; the two leak 70 pA from the
* buffer into a TP held at VSS at ff, 1.98 V, 100 C. The PMOS helps the 0.7 V VBE only when the
* supply is high. At L 0.15 its threshold rolls off and it leaks 50 to 140 nA from a TP held at VDD
* at ff, 100 C; at L 0.5 the whole multiplexer leaks 0.22 nA there (tp_leak bench).
xton VOUT TOUT TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop VOUT TOUTB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvn V5R TVBE TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvp V5R TVBEB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cwtp TP VSS 20f
cwv5r V5R VSS 10f
.ends vr_tmux
