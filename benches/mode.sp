* mode: the tester's wait after a code step and a change of test-pin source, and VOUT's step at a change of TSEL alone
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=100p
* codes and test-pin selects before and after the step at 150 us
.param ca=31 cb=0 sa=2 sb=1
.param tstep=150u
* a second change of the selects alone, to sc at tstep2 (beyond the run unless set)
.param sc=1 tstep2=1

* supply ramp
* dc 0, and uic on each run: each run starts from the unpowered circuit, as the start-up bench does
* (an operating point at full supply landed on a false state at ss_cold, VOUT -0.81 V)
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})

* pins through 1 kOhm with 10 ns edges
.param b4a={floor(ca/16)} b3a={floor(ca/8)-2*floor(ca/16)} b2a={floor(ca/4)-2*floor(ca/8)}
.param b1a={floor(ca/2)-2*floor(ca/4)} b0a={ca-2*floor(ca/2)}
.param b4b={floor(cb/16)} b3b={floor(cb/8)-2*floor(cb/16)} b2b={floor(cb/4)-2*floor(cb/8)}
.param b1b={floor(cb/2)-2*floor(cb/4)} b0b={cb-2*floor(cb/2)}
.param t1a={floor(sa/2)} t0a={sa-2*floor(sa/2)} t1b={floor(sb/2)} t0b={sb-2*floor(sb/2)}
.param t1c={floor(sc/2)} t0c={sc-2*floor(sc/2)}
vt4 t4i 0 pwl(0 0 10u {vdd*b4a} {tstep} {vdd*b4a} {tstep+10n} {vdd*b4b})
vt3 t3i 0 pwl(0 0 10u {vdd*b3a} {tstep} {vdd*b3a} {tstep+10n} {vdd*b3b})
vt2 t2i 0 pwl(0 0 10u {vdd*b2a} {tstep} {vdd*b2a} {tstep+10n} {vdd*b2b})
vt1 t1i 0 pwl(0 0 10u {vdd*b1a} {tstep} {vdd*b1a} {tstep+10n} {vdd*b1b})
vt0 t0i 0 pwl(0 0 10u {vdd*b0a} {tstep} {vdd*b0a} {tstep+10n} {vdd*b0b})
vs1 s1i 0 pwl(0 0 10u {vdd*t1a} {tstep} {vdd*t1a} {tstep+10n} {vdd*t1b} {tstep2} {vdd*t1b} {tstep2+10n} {vdd*t1c})
vs0 s0i 0 pwl(0 0 10u {vdd*t0a} {tstep} {vdd*t0a} {tstep+10n} {vdd*t0b} {tstep2} {vdd*t0b} {tstep2+10n} {vdd*t0c})
rpd pd 0 1k
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i ts1 1k
rs0 s0i ts0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 ts1 ts0 vout tp vetref

* loads: ladder and CL, tester channel on TP
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

.control
* code 31 to 0 while TP changes from VBE to VOUT
* The wait is the last time that TP lies more than a quarter LSB (0.5 mV) from its final value.
tran 20n 600u uic
meas tran tp_final find v(tp) at=600u
meas tran vout_final find v(vout) at=600u
meas tran tp_before find v(tp) at=149u
let tp_out = abs(v(tp) - tp_final) gt 0.5m
let vout_out = abs(v(vout) - vout_final) gt 0.5m
let wait_down_us = vecmax(time * tp_out) * 1e6 - 150
let vout_wait_down_us = vecmax(time * vout_out) * 1e6 - 150
set wait_down_us = $&wait_down_us
set vout_wait_down_us = $&vout_wait_down_us
set tp_final_down = $&tp_final
set tp_before = $&tp_before
set vout_final = $&vout_final

* code 0 to 31 with TP on VOUT throughout
alterparam ca=0
alterparam cb=31
alterparam sa=1
alterparam sb=1
reset
tran 20n 600u uic
meas tran tp_final find v(tp) at=600u
let tp_out = abs(v(tp) - tp_final) gt 0.5m
let wait_up_us = vecmax(time * tp_out) * 1e6 - 150
meas tran tp_peak max v(tp) from=150u to=600u
let tp_overshoot_mv = (tp_peak - tp_final) * 1000
set wait_up_us = $&wait_up_us
set tp_overshoot_mv = $&tp_overshoot_mv
set tp_final = $&tp_final

* mid code throughout, TSEL from 00 to 10 at 150 us and back to 00 at 375 us
* The replica's drain switches and the VBE gate move charge onto the core's gate line and TP, not
* onto VOUT, so VOUT's step here is what the test multiplexer's switching does to the core.
alterparam ca=16
alterparam cb=16
alterparam sa=0
alterparam sb=2
alterparam sc=0
alterparam tstep2=375u
reset
tran 20n 600u uic
meas tran vout_set_on avg v(vout) from=140u to=150u
meas tran vout_hi_on max v(vout) from=150u to=375u
meas tran vout_lo_on min v(vout) from=150u to=375u
meas tran vout_hi_off max v(vout) from=375u to=600u
meas tran vout_lo_off min v(vout) from=375u to=600u
meas tran vout_end_on avg v(vout) from=365u to=375u
meas tran vout_end_off avg v(vout) from=590u to=600u
let tsel_step_on_mv = max(vout_hi_on - vout_set_on, vout_set_on - vout_lo_on) * 1000
let tsel_step_off_mv = max(vout_hi_off - vout_set_on, vout_set_on - vout_lo_off) * 1000
let vout_tsel_step_mv = max(tsel_step_on_mv, tsel_step_off_mv)
let tsel_shift_uv = (vout_end_on - vout_set_on) * 1e6
let tsel_out_on = (abs(v(vout) - vout_set_on) gt 0.5m) * (time ge 150u) * (time lt 375u)
let tsel_out_off = (abs(v(vout) - vout_set_on) gt 0.5m) * (time ge 375u)
let tsel_wait_on_us = max(vecmax(time * tsel_out_on) * 1e6 - 150, 0)
let tsel_wait_off_us = max(vecmax(time * tsel_out_off) * 1e6 - 375, 0)
let vout_tsel_wait_us = max(tsel_wait_on_us, tsel_wait_off_us)
let vout_tsel_set = vout_set_on
let vout_tsel_end = vout_end_off

* figures
let wait_down_us = $wait_down_us
let vout_wait_down_us = $vout_wait_down_us
let tp_final_down = $tp_final_down
let tp_before = $tp_before
let wait_up_us = $wait_up_us
let tp_overshoot_mv = $tp_overshoot_mv
let tp_final = $tp_final
let wait_us = max(wait_down_us, wait_up_us)
let vout_final = $vout_final
print tp_before tp_final_down tp_final vout_final vout_tsel_set vout_tsel_end

* the circuit's state at the end of the first two runs: VOUT inside 0.55 to 0.65 V (code 0 and 31 lie
* within 0.57 to 0.63 V) and TP on VOUT; in the third, VOUT there before and after; waits of any
* other state are not printed
let state_ok = 1
if vout_final < 0.55
  let state_ok = 0
end
if vout_final > 0.65
  let state_ok = 0
end
if tp_final < 0.55
  let state_ok = 0
end
if tp_final > 0.65
  let state_ok = 0
end
if vout_tsel_set < 0.55
  let state_ok = 0
end
if vout_tsel_set > 0.65
  let state_ok = 0
end
if vout_tsel_end < 0.55
  let state_ok = 0
end
if vout_tsel_end > 0.65
  let state_ok = 0
end
print state_ok
if state_ok = 1
  print wait_down_us vout_wait_down_us wait_up_us tp_overshoot_mv wait_us
  print tsel_step_on_mv tsel_step_off_mv vout_tsel_step_mv tsel_shift_uv tsel_wait_on_us tsel_wait_off_us vout_tsel_wait_us
else
  echo "not the circuit's state: waits not measured"
end
.endc
.end
