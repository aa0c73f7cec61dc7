# Review table

The plan's design review found ten faults (DR-1 to DR-10). Each row names the test or run that
shows the fault's fix, what it gave, and its state. Figures are from the schematic in ngspice at the
corners of the specification (tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C, resistors high; ff_hot ff
1.98 V 100 C, resistors low), made by `signoff run signoff/vetref.toml` unless the row names another
run. Nothing here is from an extracted layout unless the row says so.

| finding | test or run | result | state |
|---|---|---|---|
| DR-1 untrimmed mismatch spread beyond the trim range | trim bench, 30 samples at tt in signoff run and at ss_cold and ff_hot by signoff sim (rows vout_trimmed and vout_untrimmed_spread); sensitivity deck `make sens` (doc/sensitivity.md) | first cut 26.5 mV sigma, 7 of 30 samples out of range; after the cell current was cut to I5/4.5: 9.0 mV at tt, 9.4 at ss_cold, 8.7 at ff_hot, every sample trimmed within 0.99 mV; sensitivity root-sum-square 9.2 mV | row met; the 8 mV budget is missed by about 1 mV and stays open in signoff/pending |
| DR-2 resistor TC dropped by ngspice | tc bench (row tc_untrimmed) and card-mode characterisation, command bench tc_card (project row tc_untrimmed_card), also `make tc-card` | ngspice: 42.0, 36.6, 45.6 ppm/C; card: 26.7, 36.4, 19.6 ppm/C at tt, ss_cold, ff_hot | met in both modes at every corner; the model's card mode and its unit test wait for the model |
| DR-3 lead across R4 cannot hold 45 degrees | pm bench at 10, 30 and 100 pF (row buffer_pm); pm_test bench with TSEL = 01 and the tester's load at 10 and 100 pF (project row buffer_pm_test_mode) | worst 67.1 deg (ff_hot, 100 pF); test mode worst 62.4 deg (ff_hot, 100 pF) | met |
| DR-4 start-up releasing in the neutral zone | startup bench: supply ramp, PD release, and a start from a held state at 0.31 IREF with V5/VX = 1.48 (the linear-divider value) and RDY low, at each corner | RDY and VOUT settle every time; settling 28.1 to 39.7 us from the ramp, 19.1 to 27.0 us from the held state; an .op of the whole IP with its nodesets removed (a scratch copy of the func deck) finds the conducting state at every corner, VOUT 0.5976 to 0.5997 V and V6 - VE1 49.5 to 67.7 mV | met at each corner; the 30-sample start-up and the forced-current sweep outside CI are not run yet |
| DR-5 leakage into the core's high-gain nodes | leakage command bench (benches/leakage.py): an .op of the whole IP at ff, 1.98 V, 100 C with the ten off devices metered in their drains and again with them removed (`signoff sim sweeps/runs.toml leakage --corner ff_hot`, then `--corner ff_hot_rhigh,ff_cold_hv`, drawn core extracted) | ff_hot: V1 2.4 pA, V2G 2.4 pA, V2 3.2 pA, V8 37.9 pA; VOUT 91.7 pA and VC 6.4 pA beside them; VOUT moves 1.04 uV. ff_hot_rhigh: V8 37.9 pA worst, VOUT moves 1.56 uV. ff_cold_hv: V8 2.2 pA worst, 2.25 uV | met at all three (rows dr5_leakage and dr5_dvout of the runs configuration, at most 50 pA and 200 uV) |
| DR-5, test pin: off leakage of the test multiplexer onto TP | tp_leak bench: TSEL = 00, TP forced to VSS and to VDD (project row tp_leakage, at most 1 nA at each corner; `signoff sim signoff/vetref.toml tp_leak --corner tt,ss_cold,ff_hot`, drawn core extracted) | 193.95 nA at ff_hot with the gates' PMOS at L 0.15; at L 0.5: 216 pA at ff_hot, 5.3 pA at tt, 3.6 pA at ss_cold | met; a planted fault puts the PMOS back at L 0.15 |
| DR-6 loops not measurable through the top | core_loop bench: vr_analog with its pairs closed at DC against vetref (project row split_top_match) | at most 0.0023 uV | met; LVS of the drawn core with V2 and V2G as two pins waits for the layout |
| DR-7 VOUT can only be pulled down by its loads | startup bench: VOUT's peak over its final value at 10 and 100 pF, from the ramp, PD release and the held state | at most 2.7 mV from the ramp and PD release; 10.7 mV (1.8 %) from the held state at ff_hot with 100 pF | the ramp and PD starts meet the 1 % of the plan; the held-state start at ff_hot does not. Mode bench (code 31 to 0 with TSEL 10 to 01, then 0 to 31 on VOUT; `signoff sim sweeps/runs.toml mode --corner tt` and `--corner ss_cold,ff_hot`, 100 pF, drawn core extracted): the tester waits 32.8, 39.3 and 28.3 us at tt, ss_cold and ff_hot for TP within 0.5 mV before the buffer's gate filter, and 262.8, 305.3 and 223.4 us with it, since the replica's drain switches leave charge on V2F (signoff/pending, mode-wait-filter); 10 pF not run yet |
| DR-8 trim step scales with IREF | pytest tests/test_tester.py: +29 mV with 2.10 mV steps picks code 2, -29 mV with 1.90 mV steps picks code 31, readings in both orders, missing and garbled readings refused; trim bench | 54 cases pass; the trim bench picks the best code at every corner and in every sample (row trim_code, 0 LSB) | met |
| DR-9 inverted trim slope | func bench: VOUT at codes 0, 16 and 31 and the slope | slope 1.981 to 1.996 mV a code, code 0 at -31.8 to -32.0 mV and code 31 at +29.6 to +29.9 mV from mid code | met; the known-answer case in the logic's own bench waits for that bench |
| DR-10 VBE replica at the wrong density | func bench: TP with TSEL = 10 against V5 (`signoff sim signoff/vetref.toml func --corner tt,ss_cold,ff_hot`, drawn core extracted) | 1.70 mV at tt with the drawn core and the replica's single W 384 copy of Mp5; with copies drawn as the core's units and NMOS drain switches, 0.168, 0.192 and 0.184 mV at tt, ss_cold and ff_hot | met (within 1 mV) |
