* mode: the tester's wait after a code step and a change of test-pin source
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=100p
* codes and test-pin selects before and after the step at 150 us
.param ca=31 cb=0 sa=2 sb=1
.param tstep=150u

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
vt4 t4i 0 pwl(0 0 10u {vdd*b4a} {tstep} {vdd*b4a} {tstep+10n} {vdd*b4b})
vt3 t3i 0 pwl(0 0 10u {vdd*b3a} {tstep} {vdd*b3a} {tstep+10n} {vdd*b3b})
vt2 t2i 0 pwl(0 0 10u {vdd*b2a} {tstep} {vdd*b2a} {tstep+10n} {vdd*b2b})
vt1 t1i 0 pwl(0 0 10u {vdd*b1a} {tstep} {vdd*b1a} {tstep+10n} {vdd*b1b})
vt0 t0i 0 pwl(0 0 10u {vdd*b0a} {tstep} {vdd*b0a} {tstep+10n} {vdd*b0b})
vs1 s1i 0 pwl(0 0 10u {vdd*t1a} {tstep} {vdd*t1a} {tstep+10n} {vdd*t1b})
vs0 s0i 0 pwl(0 0 10u {vdd*t0a} {tstep} {vdd*t0a} {tstep+10n} {vdd*t0b})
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

* figures
let wait_down_us = $wait_down_us
let vout_wait_down_us = $vout_wait_down_us
let tp_final_down = $tp_final_down
let tp_before = $tp_before
let wait_us = max(wait_down_us, wait_up_us)
let vout_final = $vout_final
print tp_before tp_final_down tp_final vout_final

* the circuit's state at the end of both runs: VOUT inside 0.55 to 0.65 V (code 0 and 31 lie within
* 0.57 to 0.63 V) and TP on VOUT; waits of any other state are not printed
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
print state_ok
if state_ok = 1
  print wait_down_us vout_wait_down_us wait_up_us tp_overshoot_mv wait_us
else
  echo "not the circuit's state: waits not measured"
end
.endc
.end
