* vr_start start-up on bipolar conduction, ready on the core's current back near IREF
.subckt vr_start VDDS VSS EN V2 V6 VE1 RDY

* Comparator bias from V2
* A narrow copy of the cell unit (W 2 against 32). V2 is taken rather than V1 because
* the kick moves V2 at once, so the tail follows the core's current while it starts.
xmt TD V2 VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Until ready, a copy four times wider adds to it: the detectors then answer within about 0.1 us
* instead of 1 to 2 us (a few nA into their output nodes), so the kick stops earlier and the window
* below is read as the core comes back. RDY opens the switch, and the static current stays that of
* the narrow copy (startup_current).
xmtb TB V2 VDDS VDDS sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtbs TD RDY TB VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail mirror, six units to one
* Units of W 0.5 L 4 carry the ratio, since narrow lvt devices of other widths do not scale.
xmtd0 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtd1 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtd2 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtd3 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtd4 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtd5 TD TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail0 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail1 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail2 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail3 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail4 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtail5 S TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Detector across R1
* With Q1 and Q2 off no current flows in R1, so V6 = VE1 and the pair splits the tail evenly; with
* them on, V6 - VE1 = VT ln8 (49 to 68 mV) and Ma takes about 77 % of it. Standard-VT devices
* keep the pair's leakage below that of Mlk, so the zero state reads as not ready.
xma DA V6 S VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb VDDS VE1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Current comparison at OK
* Mlo copies Ma's current; Mso sinks three units of six, half of the tail (about 60 % with the
* DIBL of an output near the switching point). OK rises only when bipolars conduct.
xmla DA DA VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo OK DA VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmso0 OK TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmso1 OK TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmso2 OK TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Leakage sink that sets OK low in the zero state, 0.5 pA at tt and 45 pA at ff, 100 C
xmlk OK VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd OK ENBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick control
* SUG is high while OK is low. The stage favours its PMOS, so SUG rises with the supply ramp.
xi1p SUG OK VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n SUG OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p ENBL EN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n ENBL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Window detector across R1: the core's current back below about 1.5 IREF
* A 1 : 8 pair in weak inversion splits its tail evenly at V6 - VE1 = n VT ln 8; the comparison
* below trips where the eight-unit side (VE1) carries a sixth of it, which with the sink's DIBL
* puts the edge near 1.5 times the settled drop (1.47 at tt, 1.8 V). The drop is
* VT ln 8 at the settled state, so INW is high there with margin against the pair's offset (W 2 L 4,
* about 2 mV against 49 to 68 mV). INW is low while the core overshoots and while no current flows.
xmc VDDS V6 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd7 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd8 HA VE1 S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Six tail units, as the detector's, switched off once ready (DLB low); the window is then not read,
* and its tail would add about 12 nA to the static current.
xmth0 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmth1 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmth2 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmth3 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmth4 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmth5 S3 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtsw S2 DLB S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Comparison at INW: a copy of the eight-unit side against one unit, a sixth of the tail
xmha HA HA VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmho INW HA VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhs INW TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* INW held high once ready, so that the inverter below draws no current with the window off
xmhu INW DLB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6p HI INW VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6n HI INW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ready timer
* DL charges from a copy of the core's current (W 8 L 4 on V2) into 0.035 pF and sets RDY when it
* crosses the inverter's threshold, about 1.4 us at ss, 0 C (0.08 pF took 3 us there, and every
* start waited for it). It is held at VSS while the kick
* is on (SUG) and, until ready, while the core is outside the window (HI): the timer restarts each
* time the core leaves the window, so a core that rings or chatters at the edge does not release
* the buffer. Its charging current and the core's settling both scale as a capacitance over the
* core's current. Once ready (DLB low) HI no longer acts, so a later excursion of the core (a supply
* step) does not drop RDY; loss of the core's current (SUG) still does.
xmct DL V2 VDDS VDDS sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdr DL SUG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrh DL HI RH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrl RH DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdl DL VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 0.035 pF
* The second stage favours its NMOS, so RDY stays low while the supply is still below the PMOS
* threshold.
xi4p DLB DL VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n DLB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p RDY DLB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5n RDY DLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull V2 down until bipolars conduct
* Two L 7.5 devices in series limit the kick to 3.5 uA at tt with V2 at 0.9 V, 2.5 uA at ss, 0 C,
* which discharges the V2G gate line in about 3 us (a single L 20 nfet_01v8 has no converging
* operating point at ss in the kit). Off, they leave femtoamperes on V2.
xmsua V2 SUG M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsub M1 SUG MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmse MID EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cwok OK VSS 5f
cwinw INW VSS 5f
cwv2 V2 VSS 10f
.ends vr_start
