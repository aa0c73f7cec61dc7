* vr_buf and vr_rtrim block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../ip/vr_buf.spice
.include ../ip/vr_rtrim.spice

* Supply and core stand-in
vdd vdd 0 {supply}
xmp1 v1 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
ibias v1 0 0.333u

* Logic drivers through 1 kOhm
ven en_drive 0 {supply}
venb enb_drive 0 0
vrdy rdy_drive 0 dc {supply} pwl(0 0 5u 0 5.01u {supply})
ren en_drive en 1k
renb enb_drive en_b 1k
rrdy rdy_drive rdy 1k
vs0 s0_drive 0 {supply}
vs1 s1_drive 0 {supply}
vs2 s2_drive 0 {supply}
vs3 s3_drive 0 {supply}
vs4 s4_drive 0 0
vs0b s0b_drive 0 0
vs1b s1b_drive 0 0
vs2b s2b_drive 0 0
vs3b s3b_drive 0 0
vs4b s4b_drive 0 {supply}
rs0 s0_drive s0 1k
rs1 s1_drive s1 1k
rs2 s2_drive s2 1k
rs3 s3_drive s3 1k
rs4 s4_drive s4 1k
rs0b s0b_drive s0b 1k
rs1b s1b_drive s1b 1k
rs2b s2b_drive s2b 1k
rs3b s3b_drive s3b 1k
rs4b s4b_drive s4b 1k

* Blocks under test
xbuf vdd 0 en en_b rdy v1 vout vzb vt v2f vr_buf
xtrim vfb vt 0 s0 s1 s2 s3 s4 s0b s1b s2b s3b s4b vr_rtrim

* Loop break for the Tian probe
vprobe vout vfb dc 0 ac 0
iprobe 0 vout dc 0 ac 0

* Ladder, load, and test-mode stand-in
rladder vout 0 120k
cload vout 0 10p
rgate vout tp 1e12
ctester tp 0 30p
rtester tp 0 100meg

* Steer the first solution away from the resistor model's false operating point
.nodeset v(vout)=0.6 v(vfb)=0.6 v(vt)=0.57 v(vzb)=0.4

.control
let logic_high = 1.8

* Set mid code and check the operating point
op
let vout_mid = v(vout)
let vzb_op = v(vzb)
let v8_op = v(xbuf.v8)
let v7_op = v(xbuf.v7)
let vza_op = v(xbuf.vza)
let idd_buf_ua = (-i(vdd) - 0.333e-6 - v(vout)/120e3) * 1e6
let iza_ua = v(xbuf.vza) / 1.2e6 * 1e6
let vds_mn8 = v(xbuf.v8) - v(vzb)
let vds_mn8_upper = v(xbuf.v8) - v(xbuf.m8)
let op_ok = (v(vout) gt 0.5) * (v(vout) lt 0.7) * (v(vt) gt 0.4) * (v(vt) lt 0.7) * (v(vzb) gt 0.3) * (v(vzb) lt 0.5)
echo "op_ok = $&op_ok"
set vout_c16 = $&vout_mid
echo "vout_c16_v = $&vout_mid"
echo "vzb_v = $&vzb_op"
echo "vza_v = $&vza_op"
echo "v7_v = $&v7_op"
echo "v8_v = $&v8_op"
echo "vds_mn8_v = $&vds_mn8"
echo "vds_mn8_upper_v = $&vds_mn8_upper"
echo "iza_ua = $&iza_ua"
echo "idd_buf_ua = $&idd_buf_ua"

* Step the trim code to 0 and 31
alter vs4 dc = $&logic_high
alter vs4b dc = 0
op
let vout_low = v(vout)
set vout_c0 = $&vout_low
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vs0b dc = $&logic_high
alter vs1b dc = $&logic_high
alter vs2b dc = $&logic_high
alter vs3b dc = $&logic_high
alter vs4b dc = $&logic_high
op
let vout_high = v(vout)
set vout_c31 = $&vout_high
alter vs0 dc = $&logic_high
alter vs1 dc = $&logic_high
alter vs2 dc = $&logic_high
alter vs3 dc = $&logic_high
alter vs0b dc = 0
alter vs1b dc = 0
alter vs2b dc = 0
alter vs3b dc = 0
let delta_c0_mv = ($vout_c0 - $vout_c16) * 1e3
let delta_c31_mv = ($vout_c31 - $vout_c16) * 1e3
let step_low_lsb = delta_c0_mv / -16 / 2
let step_high_lsb = delta_c31_mv / 15 / 2
echo "vout_c0_v = $vout_c0"
echo "vout_c31_v = $vout_c31"
echo "delta_c0_mv = $&delta_c0_mv"
echo "delta_c31_mv = $&delta_c31_mv"
echo "step_low_lsb = $&step_low_lsb"
echo "step_high_lsb = $&step_high_lsb"

* Measure loop gain at each load, then in test mode
set loads = ( 10p 30p 100p 10p 100p )
set gates = ( 1e12 1e12 1e12 3k 3k )
set case = 1
foreach label 10p 30p 100p test_10p test_100p
  alter cload = $loads[$case]
  alter rgate = $gates[$case]
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 50 1 100meg
  let vx = v(vout)
  let ix = i(vprobe)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 1 100meg
  let loop = -1/(1 - 1/(2*({$first}.ix*v(vout) - {$first}.vx*i(vprobe)) + {$first}.vx + i(vprobe)))
  let mag = abs(loop)
  let phase = cph(loop) * 180 / pi
  let count = length(mag)
  let index = 1
  let found = 0
  while index < count
    if found = 0
      if mag[index] < 1
        if mag[index-1] >= 1
          let found = index
        end
      end
    end
    let index = index + 1
  end
  if found = 0
    echo "pm_error = no unity-gain crossing at $label"
  else
    let weight = ln(mag[found-1]) / (ln(mag[found-1]) - ln(mag[found]))
    let ugf = exp(ln(real(frequency[found-1])) + weight * (ln(real(frequency[found])) - ln(real(frequency[found-1]))))
    let pm = 180 + phase[found-1] + weight * (phase[found] - phase[found-1])
    let ugf_khz = ugf / 1e3
    let low_gain_db = db(mag[0])
    echo "pm_deg_$label = $&pm"
    echo "ugf_khz_$label = $&ugf_khz"
    echo "loop_gain_1hz_db_$label = $&low_gain_db"
  end
  let next = $case + 1
  set case = $&next
end
alter rgate = 1e12
alter vprobe ac = 0
alter iprobe ac = 0

* Release RDY at 5 us and measure the rise
foreach load 10p 100p
  alter cload = $load
  tran 10n 65u
  let vfinal = $vout_c16
  let outside = abs(v(vout) - vfinal) gt 0.01 * vfinal
  let released = time gt 5.01u
  let t_settle_us = (vecmax(time * outside) - 5.01u) * 1e6
  let peak = vecmax(v(vout) * released)
  let overshoot_pct = (peak - vfinal) / vfinal * 100
  let vout_hold = v(vout)[0]
  echo "vout_hold_v_$load = $&vout_hold"
  echo "t_settle_us_$load = $&t_settle_us"
  echo "vout_peak_v_$load = $&peak"
  echo "overshoot_pct_$load = $&overshoot_pct"
end

* Sweep the supply across its range at mid code
alter cload = 10p
dc vdd 1.62 1.98 0.36
let line_mv_per_v = (v(vout)[1] - v(vout)[0]) / 0.36 * 1e3
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
