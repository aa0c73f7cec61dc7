Design review table
===================

Every finding of the design reviews of vetref, with the case that fails without its fix, its
severity, the fix, the test or run that covers it, and its state. These reviews and runs stand behind it:

* DR-1 to DR-10: the review of the plan, by reading only, before any circuit existed.
* SR-1: the second review of the plan, by reading the requirements and the plan only.
* R-1 to R-4 and R-5: the review of the first cut, by reading its netlists, benches and results and by
  the runs that each finding names; R-5 holds the reviewer's two cases that were not yet shown.
* B-1 to B-4: the review of the changed output stage (the nfet follower with its compensation to
  VSS), by one reviewer who had no part in it, reading only the specification and the changed plan,
  before it was built. B-5 to B-10: the same kind of review of the buffer's gate filter and its
  start-up bypass, after they were built.
* B-11 to B-16: the same kind of review of the gate filter's two-step bypass release and of the
  test multiplexer's own gate line V2R, by one reviewer who had no part in them, reading the
  specification, the plan and the two changes, after they were built.
* C-1: a finding of the runs at the crossings of the specification's ranges (``make crossings``).
* T-1 to T-9: the review of the drawn core, the model and the datasheet, by reading the whole design
  and by runs beyond CI (supply ripple and steps, start-up at the crossings, both kit readings of the
  resistor TC, a thermal gradient, the comparators' kick).
* G-1 to G-6: the review of the third revision's plan (doc/blocks.md, "Supply ripple, gradients and
  ready"), by one reviewer who had no part in it, reading the specification, the architecture and the
  plan, before it was built.

Unless a row says otherwise, a figure comes from a transistor-level ngspice run with the drawn core's
extracted netlist and every other block's schematic, at the corners of the specification (tt: 1.8 V,
27 C; ss_cold: ss, 1.62 V, 0 C, resistors and capacitors high; ff_hot: ff, 1.98 V, 100 C, low). The
run is named in each row: ``signoff run`` is the whole ``signoff run signoff/vetref.toml`` of CI;
``signoff sim`` names one bench and corner; ``runs`` is the configuration sweeps/runs.toml of the
runs outside CI (``make crossings``, ``make review-runs``).

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1 Untrimmed mismatch spread beyond the trim range
     - vout_trimmed at tt over 30 samples: first cut 26.5 mV sigma, 7 of 30 samples out of the trim
       range
     - high
     - VX raised to about 0.5 V; cell current cut to I5/4.5; pair sizes from the sensitivity table
       (doc/sensitivity.md)
     - trim bench, 30 samples at every corner in ``signoff run`` (rows vout_trimmed,
       vout_untrimmed_spread, trim_code, untrimmed_sigma); ``make sens``; ``make mc`` (doc/mc.md)
     - met: vout_trimmed 1.04 mV worst over 30 samples at tt (``signoff run``); ``make trim-sweep``: every one of 100 samples trimmed, worst +1.04 mV (sample 7), no refusal. The spread itself stays open under R-1
   * - DR-2 Resistor TC that ngspice drops
     - tc_untrimmed: the card's tc1 moves VEB2 through IQ = VT ln 8 / R1, worth about 60 ppm/C
     - high
     - S/R1 centred between the ngspice and the card tilt; card-mode characterisation bench
     - tc bench (row tc_untrimmed) and the command bench tc_card (project row tc_untrimmed_card) in
       ``signoff run``; ``make tc-card``; the model's card mode against tc_card (``make
       model-records``, doc/model.md) and its known answers in pytest
       (tests/test_model.py: VEB2 -1.45 mV at 0 C and +6.0 mV at 100 C through IQ = VT ln 8 / R1)
     - ngspice: 17.1 to 18.6 ppm/C (met); model against tc_card at tt, ss_cold, ff_hot: 53.5/54.8,
       62.9/63.4, 48.5/50.1 ppm/C (model/transistors, ``make model-records``); card mode: 50.1 to 63.4 ppm/C, missed at ss_cold (63.4 against 60), pending: the card tilt rose from 57.2 ppm/C with the buffer's gate filter, and a re-centring toward the card moves the ngspice-mode tilt the other way (tc_untrimmed_mismatch 41.2 ppm/C worst of this draw, 59.5 of the draw before; the model's 99.87 % point 56.6), with R1 in the drawn core
   * - DR-3 A lead across R4 cannot hold 45 degrees from 10 to 100 pF
     - buffer_pm at 10 and 100 pF
     - high
     - Compensation at V8 (now Cc from V8 to VSS, see B-2); test-mode row with the tester's load
     - pm bench at 10, 30 and 100 pF (row buffer_pm); pm_test bench (project row
       buffer_pm_test_mode) in ``signoff run``
     - met: buffer_pm 78.8 deg worst (ff_hot, 100 pF), buffer_pm_test_mode 76.8 deg worst
   * - DR-4 Start-up releasing in the neutral zone
     - ss_cold ramp or PD release with the core parked where Q1 and Q2 are off
     - high
     - Release on a PTAT drop across R1 (Q1 conducts); every bench checks V5/VX and V6 - VE1
     - startup bench from the ramp, PD release and a held 0.3 IREF state at each corner (rows
       startup_time, startup_margin, startup_peak); ``runs`` dr4_sweep (forced V2G with the
       start-up off) and startup over 30 samples at tt (``make review-runs``, doc/review-runs.md)
     - met: every start settles at each corner (startup bench); over 30 samples at tt the worst start took 35.1 us (``runs`` row startup_time_samples, 60 values; run before the two-step bypass and the V2R line, not repeated: signoff/pending, review-runs-stale); the sweep with the start-up off finds one equilibrium (VSG 0.905, 0.965 and 0.755 V at tt, ss_cold and ff_hot) and a neutral zone of 23 to 24 points from 0.33 to 3.5 uA whose weakest drive is 6.1, 2.7 and 15.9 mV (doc/review-runs.md; the sweep too was run before this version's circuit changes). At the crossings the start-up misses its margin and peak (R-3)
   * - DR-5 Leakage into the core's high-gain nodes at ff and 100 C
     - tc_untrimmed at ff_hot: 1 nA into V2 or VX is 2 to 4 mV at VOUT
     - medium
     - No lvt off switch on the core's nodes; standard-VT power-down devices of L 1
     - leakage command bench (benches/leakage.py): an .op at ff, 1.98 V, 100 C with every off
       device metered in its drain, and again without them (``runs`` rows dr5_leakage, dr5_dvout
       at ff_hot, ff_hot_rhigh and ff_cold_hv)
     - met: ff_hot 38.0 pA worst (into V8; 2.4 pA into V1, 19.5 into V2G with both bypass gates), VOUT moves 112.4 uV; ff_hot_rhigh 37.9 pA and 159.0 uV; ff_cold_hv 4.9 pA and 8.4 uV (``runs`` leakage in ``make review-runs`` on this version, doc/review-runs.md)
   * - DR-5, test pin: the test multiplexer's off leakage onto TP
     - TP at VDD, TSEL = 00, ff_hot: 193.9 nA through the transmission gates' PMOS at L 0.15
     - medium
     - Transmission-gate PMOS at L 0.5
     - tp_leak bench, project row tp_leakage (at most 1 nA at each corner) in ``signoff run``;
       planted fault tests/faults/tmux_tg_pmos_min_length.patch, caught by tp_leakage
     - met: 216 pA at ff_hot (``signoff run``), 5.3 pA at tt and 3.6 pA at ss_cold (``signoff sim``); the fault is caught at ff_hot (193.9 nA, ``signoff run --only faults``)
   * - DR-6 Loops not measurable through the top
     - core_loop and pm benches could not break a loop inside vetref
     - medium
     - vr_analog with its loop pairs as ports; vetref ties them
     - core_loop bench (project row split_top_match) in ``signoff run``; LVS of the drawn core with
       V2 and V2G as two pins (``signoff run signoff/vr_core.toml``)
     - met: at most 4.79 uV; LVS of the drawn core matches with V2 and V2G as two pins
   * - DR-7 VOUT can only be pulled down by its loads
     - startup at 100 pF, ff_hot and ss_cold: an overshoot takes tens of us to bleed
     - high
     - V8 and VOUT held at VSS until ready; VOUT rises from below
     - startup bench (rows startup_peak at 10 and 100 pF); ``runs`` mode bench (code 31 to 0 with
       TSEL 10 to 01, then 0 to 31, TP precharged) at 10 and 100 pF, the tester's wait
     - the ramp, PD and held starts meet the 1 % peak at the three corners (0.62 % worst); the tester waits 263.2, 305.9 and 223.6 us after TSEL leaves 10 (mode bench, 10 and 100 pF), 25.8 to 31.7 us after a code step alone: the long wait is B-7's, open, pending
   * - DR-8 Trim step scales with IREF
     - a sample 29 mV high with 2.10 mV steps: one code too many
     - medium
     - The tester procedure measures the step from two codes and checks the neighbours
     - pytest tests/test_tester.py (known answers, readings in both orders, missing and garbled
       readings, the range edge at 2.9 and 3.1 mV at both ends); trim bench (row trim_code);
       ``make trim-sweep`` (doc/trim-sweep.md)
     - met: the pytest cases pass; trim_code 0 LSB at every corner and sample; the procedure on 112
       transistor runs (3 corners, 9 crossings, 100 samples at tt) picks the best code every time,
       worst trimmed error +1.04 mV (``make trim-sweep`` on this version); beyond the range the end code's reading decides against 3 mV
   * - DR-9 Inverted trim slope
     - trim_code and vout_trimmed with the switch closed on TRIM[k] = 1
     - high
     - s[k] = !trim[k] & !pd
     - func bench: VOUT at codes 0, 16 and 31 and the slope, in ``signoff run``
     - met: slope 1.93 to 1.94 mV a code at every corner; the known-answer case in the logic's own bench waits for that bench
   * - DR-10 VBE replica at the wrong density
     - TSEL = 10: TP about 17 mV from V5
     - low
     - Replica at Q2's density: copies of Mp5 and of the cell current drawn as the core's units,
       NMOS drain switches
     - func bench, project row tp_vbe_error (TP with TSEL = 10 within 1 mV of V5 at each corner)
     - met: 0.15 to 0.23 mV at the five corners (row tp_vbe_error, ``signoff run``, with the
       replica's copies on their own gate line V2R since B-7)
   * - SR-1 The binding temperature-coefficient row was planned to stand pending
     - tc_untrimmed: centred flat for the kit's card, the netlist that ngspice runs tilts by about
       4 mV over 0 to 100 C, which with curvature and corner spread reads over 60 ppm/C
     - high (a binding row pending bars a release)
     - R1 centred midway between the ratio that is flat in ngspice and the one that is flat with
       the card's tc1 and tc2; the locked row and a card-mode project row both held to 60 ppm/C
     - tc bench (row tc_untrimmed) and tc_card bench (project row tc_untrimmed_card) at every
       corner in ``signoff run``
     - ngspice row met with margin (18.6 ppm/C); the card-mode row missed at ss_cold (63.4 ppm/C), pending (see DR-2)
   * - R-1 Untrimmed spread leaves parts untrimmable
     - trim bench, 60 samples at tt, first cut: sigma 10.05 mV, one part at -31.9 mV refused
     - high
     - Mp8 a full copy of Mp5 (six units each, as drawn); mirror pairs resized (see the notes)
     - project row untrimmed_sigma (trim bench, 30 samples, sigma at most 7 mV); ``make sens``
       (doc/sensitivity.md); ``make trim-sweep``, 100 samples at tt (doc/trim-sweep.md)
     - met on the draw that CI makes, 6.41 mV over its 30 samples (``signoff run``), but missed over
       100: 7.13 mV (``make trim-sweep``), and the sensitivity table adds to 7.20 mV; open in
       signoff/pending (untrimmed-spread-100, doc/design-notes.md); every sample is trimmed
   * - R-2 VOUT follows VDD through the droop band
     - psrr deck to 100 MHz at tt: 1.4 dB at 300 kHz; a fast supply step moves VOUT by most of
       the step
     - high
     - nfet_01v8_lvt source follower with Cc to VSS (B-1 to B-4), then Mp7/Mp8 on a filtered gate
       line V2F (B-5 to B-10)
     - psrr bench over 10 Hz to 100 MHz (project row psrr_band, at least 20 dB, 10 and 100 pF);
       step bench (project rows supply_step, supply_step_in_range, at most 10 mV) in
       ``signoff run``
     - met at every corner with 10 and 100 pF: psrr_band 26.7 dB worst, supply_step 8.86 mV worst, from 1.8 and 1.98 V 8.86 mV worst; psrr_100hz 45.9 dB (``signoff run``, after the V2R line); the crossings add misses (doc/crossings.md)
   * - R-3 Start-up margin and peak
     - start-up 39.7 us at ss_cold with 10 pF; 1.8 % peak at ff_hot, 100 pF, held start
     - medium
     - Stronger kick and shorter ready delay; filter bypass timed after ready, opened in two steps
     - startup bench (project rows startup_margin at most 40 us, startup_peak at most 1 %, 10 and
       100 pF) in ``signoff run``; startup at the crossings (``make crossings``, doc/crossings.md)
     - met at the three corners since the two-step bypass (B-5, doc/design-notes.md, Bypass release):
       startup_margin 39.1 us at ss_cold with 10 pF, startup_peak 0.60 % (``signoff run``); at the
       crossings the peak misses at 5 of 9 (up to 11.5 %) and settling at 3 (up to 43.8 us), open in
       signoff/pending (row crossings)
   * - R-4 Mismatch leaves each die a temperature slope
     - tc bench over 30 samples at tt, first cut: 12.0 to 84.6 ppm/C, 4 of 30 over 60
     - high
     - Tilt column in the sensitivity deck; the pairs that lead it sized (see the notes)
     - project row tc_untrimmed_mismatch (tc bench, 30 samples at tt, every sample at most 60
       ppm/C) with tc_card_mismatch printed beside it, in ``signoff run``; ``make sens``
     - met: 41.2 ppm/C worst (sample 6), 8.8 to 41.2 ppm/C over 30 samples on this draw (59.5 worst on the draw before the circuit changes added devices; the model's 99.87 % point is 56.6 ppm/C, doc/model.md); card mode beside it 34.8 to 80.5 ppm/C, 13 of 30 over 60 (stretch, printed)
   * - R-5 The reviewer's cases not yet shown: the start-up where the kick is strongest (ff,
       1.98 V, 0 C), and V7 in the DR-5 leakage run
     - start-up overshoot with the strongest kick; an off leakage of a V7 clamp moved VOUT by
       about 1.9 mV per nA
     - medium
     - The V7 clamp is gone with the new output stage; V7 has no off device
     - startup at the crossing ff_cold_hv (``make crossings``); leakage bench (targets follow the
       product netlists, tests/test_leakage.py checks that no V7 device is missed)
     - the strongest kick (ff_cold_hv) settles in 29.0 us but peaks 11.5 % with 100 pF (``make crossings`` on this version): missed, pending (row crossings); V7 carries no off device, and the leakage bench fails if a listed node has none
   * - B-1 Mp8's output conductance carries VDD into IZB
     - psrr_100hz at ss_cold: with V8 no longer following VDD, Mp8's VSD moves with the supply
     - high
     - Mp8 cascoded (xmp8c), its gate from R7's tap, referred to VDD at high frequency
     - psrr bench (row psrr_100hz, project row psrr_band) in ``signoff run``
     - met: psrr_100hz 45.9 dB worst (ss_cold, 100 pF, ``signoff run``)
   * - B-2 A series Rc lets VDD into V8
     - psrr_band above the loop's crossover
     - low
     - Cc from V8 to VSS without a series resistor
     - psrr bench (project row psrr_band); pm bench (row buffer_pm)
     - met: psrr_band 29.0 dB, buffer_pm 78.8 deg worst
   * - B-3 The offset formula left out n UT and R7/R8
     - the untrimmed budget of the buffer understated
     - low
     - Offset terms corrected in doc/blocks.md (Output stage for the droop band)
     - ``make sens`` (the buffer's pairs in doc/sensitivity.md)
     - done: the buffer's pairs stand in doc/sensitivity.md (Mp8 against Mp5 2.5 mV, the largest of the buffer)
   * - B-4 A 10 % step from 1.62 V leaves the specified range
     - supply_step at ss_cold: VDD falls to 1.46 V, where the core's pfets need about 1.6 V
     - medium
     - Step rows from each corner's supply and also from 1.8 and 1.98 V
     - step bench, project rows supply_step and supply_step_in_range in ``signoff run``
     - met: 8.86 mV worst from the corner's supply (ff_hot, 100 pF; from 1.62 V at ss_cold 6.9 and 6.7 mV), 8.86 mV from 1.8 and 1.98 V (``signoff run``; 7.38 and 7.47 before the V2R line)
   * - B-5 Leakage on V2F through Rg shifts VOUT at the hot end (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - ff, 1.98 V, 100 C: 10 pA net on V2F is 38 uV across Rg and about 0.5 mV at VOUT (reviewer's
       arithmetic)
     - high
     - none beyond the present sizes while the run shows it small
     - func bench prints V2G - V2F (v2f_drop_uv); tc bench at ff_hot (row tc_untrimmed)
     - measured: V2G - V2F is 7.2 uV at tt and 39.8 uV at ff_hot, about 0.13 and 0.55 mV of VOUT; tc_untrimmed at ff_hot stays met (18.8 ppm/C)
   * - B-6 Charge injection when the bypass opens (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - start-up: about 3 fC onto 9 pF, about 1 % of VOUT, near the end of the start-up window
       (reviewer's arithmetic)
     - high
     - Half-width NMOS dummy on V2F; bypass timed from a copy of V2G
     - startup bench: the last exit of VOUT from its 1 % band is the figure (rows startup_margin,
       startup_peak) at every corner and at the crossings
     - confirmed at the crossings: at ss_cold_rlow V2F sits 1.62 mV below V2G just after the bypass opens (probe copy of the startup deck), VOUT about +25 mV, decaying with 35 us; start-up misses at 7 of 9 crossings; open, pending (rows crossings and vetref:spec:startup_margin); a two-step release is the fix not yet made
   * - B-7 The test copies on V2F kick VOUT on every TSEL change
     - TSEL 10 to 01: the replica's channel charge lands on V2F and VOUT recovers with the filter's
       35 us time constant
     - high
     - the replica's copies on their own gate line V2R, a copy of V2F made by Mu, a cascoded NMOS
       mirror and the diode Md, with stand-ins on V2F for the copies' capacitance (vr_tmux); earlier
       attempts in doc/design-notes.md (copies on V2G with Cg 6 pF, replica always on)
     - ``runs`` mode bench (wait_down_us and vout_wait_down_us at tt, ss_cold and ff_hot, 10 and
       100 pF), ``make review-runs``
     - met: the wait after TSEL leaves 10 is 24.8/22.3, 33.2/30.7 and 18.1/15.0 us at tt, ss_cold and
       ff_hot with 10/100 pF (263.2, 305.9 and 223.6 us before); after a code step alone 19.4 to
       35.4 us
   * - B-8 V2F's capacitance to nodes other than VDD eats the step row (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - 1.98 V, 0 C, 10 % step: 3.7 mV at VOUT per 0.1 % of V2F's capacitance to fixed nodes
       (reviewer's arithmetic)
     - medium
     - Rg and Rf over n-wells at VDD; Cg to VDD
     - step bench (project rows supply_step, supply_step_in_range) at every corner and crossing
     - met at the three corners (8.86 mV worst, ``signoff run``); missed at ss_cold_rlow (12.2 mV) and sf_cold_lv (14.0 mV), pending (row crossings)
   * - B-9 Rg's noise at VOUT (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - kT/C of 9 pF through the copies' gain: about 0.36 mVrms (reviewer's arithmetic)
     - medium
     - none: the stretch row stays unmet
     - noise bench with proxies for Rg and Rf (stretch row noise_stretch, .noise estimate)
     - noise_stretch 228.7 to 250.2 uVrms (stretch, ``signoff run``; missed as before the filter, when it read 291.6 at tt)
   * - B-10 V2F keeps a stale value after brown-outs, short PD pulses and slow ramps (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - VDD dips, 1 us PD pulses, 1 ms ramps: VOUT recovers with the filter's time constant
     - medium
     - PD resets the bypass delay and closes the bypass at once (checked); no fix for brown-outs
     - scratch transient at tt, 100 pF, PD high for 1 us (doc/design-notes.md); brownout bench in
       ``make review-runs`` (runs rows b10_brownout_settle and b10_brownout_peak, doc/review-runs.md):
       10 us dips to 0.9 V and 0.3 V and a 1 ms ramp, 100 pF, at tt, ss_cold and ff_hot
     - 1 us PD pulse: RDY falls 10 ns after PD, the bypass closes 23 ns after, VOUT back within 1 %
       23.7 us after release; dips: back within 1 % in 14.5 to 39.7 us (39.7 at ss_cold, 0.9 V); 1 ms
       ramp: 59.7 us after the ramp ends at ss_cold against the plan's 40 (85.0 with one bypass gate;
       missed, open in signoff/pending); peaks 0.05 to 0.66 % (``make review-runs``, doc/review-runs.md)
   * - B-11 Mismatch of the V2R mirror moves the VBE reading
     - Mu/Md (W 64 L 4) and mna2/mnb2 (W 16 L 8) add about 0.67 mV sigma onto V2R; with 0.56 mV of
       systematic error at ss_cold, about one part in six would read TP more than 1 mV from V5
       (reviewer's arithmetic from the kit's threshold coefficients)
     - medium
     - Mu and Md three W 64 L 4 units each (about 0.30 mV sigma for the pair, estimate); the
       mirror in nfet_01v8_lvt with wider pairs (mna2/mnb2 W 128 L 8, mna/mnb W 64 L 8)
     - func bench (row tp_vbe_error) in ``signoff run``; review row tp_vbe_error_samples over 30
       samples at ss_cold in ``make review-runs`` (doc/review-runs.md)
     - open: the nominal die is met at the five corners (DR-10); over 30 samples at ss_cold, on an
       earlier version, 26 within 1 mV, two at 1.24 and 1.17 mV, two with no operating point, and
       11 runs voided by ngspice range errors in the func deck (signoff/pending, tp-vbe-samples); 9
       over 1 mV before the fix
   * - B-12 Mu's gate capacitance on V2F is new load on V2G during the kick (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - the stand-ins replace the former copies gate for gate, Mu adds about 0.5 to 1 pF; more
       capacitance there raised the start-up overshoot before; ff, 1.98 V, 0 C, 100 pF already peaks
       at 9.6 %
     - medium
     - the stand-ins on V2F cut by Mu's gate capacitance (four W 64 L 2 and eight W 16 L 4): V2F
       5.86 pF at ss_cold against the idle copies' 5.49 pF; restoring the total exactly missed
       startup_margin (40.37 us) and, with six Mu units, supply_step (10.37 mV)
     - startup bench at the three corners in ``signoff run``; ``make crossings``
     - startup_peak 0.60 % and startup_margin 39.1 us at ss_cold (met, ``signoff run``);
       supply_step 8.86 mV at ff_hot (7.56 before); at the crossings the peak still reaches 11.5 % at
       ff_cold_hv with 100 pF, settling there in 29.0 us (doc/crossings.md; open, signoff/pending)
   * - B-13 On a slow supply ramp both releases happen while VDD is still rising
     - 1 ms ramp at ss_cold: RDY at about 1.45 V, both gates open 34 us later, V2F then holds a gate
       voltage of a lower supply and decays with 35 us: VOUT about 5 % off when VDD arrives
     - medium
     - none yet: a release held until a supply-level detector fires (not a dV/dt detector, which the
       10 % step would trip) is the fix named; the mechanism predates the two-step release
     - brownout bench in ``make review-runs`` (1 ms ramp at three corners)
     - open: settles 59.7 us after the ramp ends at ss_cold against the plan's 40 us (0 at tt and
       ff_hot), ``make review-runs``; signoff/pending, b10-brownout
   * - B-14 The bypass delays shrink where the core is slowest (the gate filter and its bypass are gone in the third revision, T-3; the state below is of the version before)
     - the delay from a W 0.42 L 8 copy is 17 us at ss_cold against 25 at tt; the second delay copies
       it, so V2F is free at RDY + 34 us at ss_cold, and at ss_cold_rlow, with a higher IREF, earlier
     - low
     - none: the margin is reported by the runs; a larger DT2 capacitor is the fix named
     - startup bench at ss_cold in ``signoff run``; ``make crossings`` (ss_cold_rlow)
     - ss_cold: 39.1 us against 40 (met, under 1 us of margin); ss_cold_rlow: settles in 37.4 us,
       peak 9.5 % (doc/crossings.md; the peak open with the crossings)
   * - B-15 The V2R mirror's cascode has no headroom at ss, 1.62 V, 0 C
     - V2R about 0.66 V against NM about 0.57 V: mnb at 90 mV of VDS, the saturation edge
     - low
     - the lvt mirror lowers NB to 0.37 V at ss, 1.62 V, 0 C, so mnb has 0.29 V of VDS (func deck's
       operating point)
     - func bench (tp_vbe_error) at ss_cold
     - met: tp_vbe_error at ss_cold (DR-10, ``signoff run``)
   * - B-16 TP's 30 pF dumps its VBE charge onto VOUT when TSEL leaves 10
     - TP at 0.73 V at 0 C joins VOUT through the gate: +16 % with 10 pF, +30 mV with 100 pF,
       sunk only by the ladder and the feedback path (tau 3.5 and 11.3 us)
     - low
     - none in the circuit: the datasheet gives the tester's wait after TSEL leaves 10, with its
       criterion (TP within 0.5 mV), at each corner and load
     - mode bench in ``make review-runs`` (wait after TSEL 10 to 01 with a code step, 10 and 100 pF)
     - TP within 0.5 mV 33.2 us after TSEL leaves 10 at ss_cold with 10 pF, 15.0 us at ff_hot with
       100 pF (``make review-runs``); the datasheet gives the tester 40 us
   * - C-1 Benches judged a figure from a false operating point (found by ``make crossings``)
     - pm_test at the crossing fs_cold_lv printed a phase margin from an operating point with VOUT at
       5.44 V (doc/crossings.md); pm, pm_test, core_loop, psrr, step, idd and noise checked only the
       core's state
     - medium
     - each of these benches prints state_ok (bipolars conducting, VOUT inside 0.55 to 0.65 V at mid
       code, TP following VOUT in pm_test) and its row's figures only from that state, so that any
       other state fails its row as not measured
     - every row of these benches in ``signoff run``; ``signoff sim sweeps/runs.toml pm_test --corner
       fs_cold_lv``
     - met: figures at tt unchanged; pm_test at fs_cold_lv finds the circuit's state (VOUT 0.603 V,
       81.2 degrees with 100 pF)
   * - T-1 The TC rows are judged with a resistor that has no temperature coefficient
     - ngspice drops res_xhigh_po's body TC; with the continuous card's TC the nominal die read
       63.4 ppm/C at ss_cold and 13 of 30 dice over 60 at tt; the card deck's dice had no resistor
       mismatch
     - high
     - the card deck restores the body TC on the kit devices by their length, at both kit readings
       (the continuous card's and the reference instance's), so their mismatch stays; the divider
       lengths centred on the drawn core (R1 146.32 um, R5A/R6A 584.67 um, S/R1 10.72)
     - tc and tc_card benches in ``signoff run`` (rows tc_untrimmed, tc_untrimmed_card,
       tc_untrimmed_card_ref, tc_untrimmed_mismatch; stretch rows tc_card_mismatch and
       tc_card_ref_mismatch over the same 30 samples); tests/test_res_tc.py, tests/test_tc_card.py
     - partly met: tc_untrimmed_card 52.5, 54.5, 51.9 and 51.9 ppm/C and tc_untrimmed_card_ref 22.6,
       20.3, 25.8 and 25.8 ppm/C at tt, ss_cold, ff_hot and ff_cold_hv (``signoff run`` (five corners, commit 6dd1561)); tc_untrimmed 26.5 and
       20.5 ppm/C at ss_cold and ff_hot; at tt and in some samples the tc deck lands on the
       zero-current state and at sf_cold_lv stops on the kit resistor's range error (its start
       values name the earlier start-up's nodes): open in signoff/pending; every die at the card's
       reading is the curvature-corrected variant's
   * - T-2 A thermal gradient between the core and the buffer's copies moves VOUT 22 mV per kelvin
     - a 1 K difference between the buffer's Mp7/Mp8 and the core's Mp5 moved VOUT 22.5 mV; R7/R8 lay
       apart from R5/R6
     - high
     - Mp7/Mp8 and R7/R8 moved into vr_core; the whole PMOS mirror (Mp3 to Mp8) drawn as one
       common-centroid row, R1, the dividers and R7/R8 in one common-centroid array
     - gradient bench (row gradient_shift: every device at its drawn position's temperature, 1 K
       across the core in x and in y, both kit readings) in ``signoff run``; tests/test_gradient.py
     - met where measured: 0.115, 0.077 and 0.124 mV at ss_cold, ff_hot and sf_cold_lv (``signoff run`` (five corners, commit 6dd1561));
       0.084 and 0.100 mV at tt and ss_cold before the start-up change (``signoff sim``); at tt and
       ff_cold_hv the bench's base operating point is not found (signoff/pending)
   * - T-3 Sustained supply ripple drags VOUT's mean down
     - 50 mV of ripple at 10 MHz for 40 us moved VOUT's mean -6.6 mV and still falling; the core's
       gate line rectified it and the gate filter carried the mean to the copies
     - high
     - cascoded mirror with a VDD-referenced cascode bias (VCP), copies on the core's gate line in the
       core's array, the gate filter removed
     - ripple bench (row ripple_shift: 1, 10 and 100 MHz, 50 mV peak to peak for 40 us, 10 and 100 pF)
       in ``signoff run``
     - met: ripple_shift at most 0.82 mV (sf_cold_lv, 10 pF, 100 MHz), 0.37 to 0.77 mV at the other
       corners (``signoff run`` (five corners, commit 6dd1561)); at sf_cold_lv the mean still drifts about 0.1 mV over the last 20 us
       (signoff/pending, ripple-settling)
   * - T-4 VOUT recovers slowly from a supply step
     - 61.7 us outside 1 % after a 1.62 to 1.98 V step in 1 us at ss_cold; 4.1 mV low 25 us after the
       10 % step
     - medium
     - with T-3: no filter holds the copies' gate
     - step bench (row step_recovery: back within 1 mV after each step, and supply_step,
       supply_step_in_range) in ``signoff run``
     - met where the step stays in the supply range: step_recovery 17.5, 15.1 and 14.2 us at tt,
       ff_hot and ff_cold_hv; missed from 1.62 V (23.0 us at ss_cold, 24.6 at sf_cold_lv), where the
       cell loses its current at 1.458 V (``signoff run`` (five corners, commit 6dd1561)); supply_step 49.0 and 107.4 mV there; three attempts
       in doc/design-notes.md; open in signoff/pending
   * - T-5 Start-up overshoots at combinations inside the range
     - peaks of 11.5, 9.8, 9.5, 4.6 and 2.1 % at the crossings and 8.4 % from PD release at fs, 0 C,
       1.98 V: ready came while the core's current was still about twice IREF
     - high
     - ready only after the drop across R1 has stayed inside a 1 : 8 window (the core back below about
       1.5 IREF) for a timer charged from the core's current, restarted outside the window, latched;
       V8 waits at the follower's threshold rather than at VSS; Cc 9.2 pF
     - startup bench from the ramp, PD release, the held state and starts from 1.05 and 1.2 IREF
       (rows startup_time, startup_margin, startup_peak) at the five corners of ``signoff run``;
       ``make crossings``
     - peaks met: startup_peak at most 0.84 % (sf_cold_lv, 100 pF), startup_time 28.5 to 45.3 us at
       the five corners (``signoff run`` (five corners, commit 6dd1561)); startup_margin 45.3 us at ss_cold against 40 (open, signoff/pending);
       the seven other crossings not run on this version
   * - T-6 A binding row misses inside the range, and some benches cannot find the circuit
     - psrr_100hz 39.5 dB at sf, 0 C, 1.62 V; supply_step 14.0 mV there; func not measured at two
       crossings; a false operating point (VOUT 6.76 V) in the step bench at fs, 0 C
     - medium
     - the cascoded core (psrr_100hz); func, pm_test and step start from a supply ramp's settled
       solution; the crossings sf_cold_lv and ff_cold_hv held by CI as corners
     - every row at the five corners of ``signoff run``; ``make crossings`` (doc/crossings.md)
     - psrr_100hz 52.9 to 56.5 dB at the five corners (``signoff run`` (five corners, commit 6dd1561)); func measured at sf_cold_lv and
       fs_cold_lv (7.2 and 2.4 mV before the re-centring, ``signoff sim sweeps/runs.toml``);
       supply_step_in_range 10.4 mV and psrr_band 19.8 dB at sf_cold_lv after Cc went to 9.2 pF;
       make crossings not run on this version (signoff/pending)
   * - T-7 Output noise is set by the gate filter's resistor
     - 234 uVrms at tt, about 198 uV of it Rg's kT/C gained by the copies
     - medium
     - the gate filter removed; project row noise_floor (120 uVrms)
     - noise bench (rows noise_floor, noise_stretch) in ``signoff run``; the split by device in
       doc/design-notes.md
     - missed: noise_floor 237.8, 222.8, 269.5 and 236.8 uVrms at tt, ss_cold, ff_hot and ff_cold_hv
       (``signoff run`` (five corners, commit 6dd1561)); the cell's MOS, the dividers and the bipolars' 1/f lead; three attempts in
       doc/design-notes.md; open in signoff/pending
   * - T-8 The stacked MIM pairs are netlisted so that they cannot be drawn stacked
     - xcc1/xcc2 and xcf1/xcf2 named one terminal order for cap_mim_m3_1 and cap_mim_m3_2
     - low
     - the upper device of each pair reversed (xcc2); the filter's pair is gone with the filter
     - scripts/mim_stack.py over ip/ in tests/test_mim_stack.py (with a same-order case that must fail)
     - met: the one pair (xcc1/xcc2, V8 on the shared metal 4) is stackable (pytest in CI)
   * - T-9 Kickback from the monitors' comparators is charge sharing on CL
     - 50 fF kicked by 1.8 V at 100 MHz: 8.6 mV peak to peak with 10 pF, 0.96 mV with 100 pF
     - note
     - none in the circuit: the datasheet's application note gives dV = Q / (CL + Ck) and the
       smallest CL for a given kick
     - kick bench (``signoff sim sweeps/runs.toml kick --corner tt,ss_cold,ff_hot --at
       cload=10p,100p``)
     - note given: 8.75 mV peak to peak with 10 pF (8.96 by Q / (CL + Ck)), 1.02 mV with 100 pF, back
       within 1 mV 79 ns after the last edge (kick bench at tt, extracted core, before Cc went to
       9.2 pF); the other corners not run
   * - G-1 The cascodes' drains couple the supply into the cell
     - 25 mV of ripple at 100 MHz through the cascode drains' capacitance into V3 to V7, rectified by the
       bipolars and Mn3/Mn4: -2.6 to -3.3 mV at VOUT (reviewer's open-loop estimate)
     - high
     - none needed: the closed loop holds it (capacitance to VSS on V3 to V7 was the fix held ready)
     - ripple bench (row ripple_shift) at the five corners
     - met without the capacitors: ripple_shift at most 0.82 mV at the five corners (``signoff run`` (five corners, commit 6dd1561))
   * - G-2 A window on the PTAT drop lets overshoots through and chatters
     - a 1 : 8 pair trips between 1.30 and 1.43 VT ln 8; an overshoot under 30 % passes; a tail biased
       from V2 widens the window during the kick
     - high
     - ready only after the drop has stayed in the window for a timer, restarted outside it, latched;
       the detector's bias boosted until ready and off after it
     - startup bench starts from 1.05 and 1.2 IREF (operating point from the ramp's solution)
     - met: starts from 1.05 and 1.2 IREF read no overshoot (vout_peak 0.000 %) at tt, and
       startup_peak is at most 0.84 % over the five starts at the five corners (``signoff run`` (five corners, commit 6dd1561))
   * - G-3 The cascode bias may start late or not at all
     - VCP held at VDD by its capacitor keeps the cascodes off; a bias from a copy of the core has a
       zero-current state
     - medium
     - VCP from a resistor-fed PMOS diode (Mbd, Rb, enabled by Mbe), independent of the core's current
     - startup bench prints t_vcp_pd_us and t_kick_pd_us
     - met: VCP settles 2.9, 1.7 and 3.2 us after PD release at tt, ff_cold_hv and sf_cold_lv, before
       the kick ends (4.2, 2.8 and 5.2 us) (startup bench, schematic core); at ss_cold VDD - VCP is within
       3 mV of its final 1.225 V at 12 us, 4 us before ready
   * - G-4 The test multiplexer's switching kicks the core's gate line
     - 51 fC of channel charge on V2G at a TSEL change: about 3.6 mV (reviewer's arithmetic)
     - medium
     - the VBE replica's copies on their own gate line V2R (Mu, Md, now cascoded on VCP)
     - mode bench in ``make review-runs`` (a TSEL change alone at mid code, and with a code step)
     - met: VOUT's step at a TSEL change alone 0.127 to 0.148 mV at tt, ss_cold and ff_hot (mode
       bench, schematic core); the tester's wait after a code and TSEL change 25.0, 33.2 and 17.6 us
   * - G-5 The cascodes' headroom at ss, 0 C
     - VDD - VCP must lie near 1.18 to 1.24 V with V8 at 1.13 to 1.3 V at code 31
     - low
     - VCP's diode and resistor sized for it
     - func bench at ss_cold (prints vb_cascode)
     - met: VDD - VCP 1.225 V, V8 1.164 V, Mp8's cascode 0.260 V across it against 0.058 V for
       saturation, IZB equal to I5 within 0.03 % (scratch operating point at ss_cold, code 31,
       schematic)
   * - G-6 R1 apart from the dividers, and the gradient bench without resistor TC
     - R1 not interleaved with R5/R6 (0.67 mV/K by the card); R4 in the buffer
     - low
     - R1 in the common-centroid resistor array; the gradient bench gives every resistor unit its body
       TC at both kit readings
     - gradient bench (row gradient_shift)
     - fixed: R1 interleaved; the gradient bench restores each unit's body TC at both readings;
       gradient_shift as T-2
