* vr_ctrl truth table on transistors
* All 256 input states by operating point, tt, 1.8 V, 27 C. Needs make logic.
* Prints the failures and the worst levels; exits 1 on any failure.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/vr_ctrl.spice
.temp 27

* Supply
vdd vdd 0 dc 1.8
vss vss 0 dc 0

* Pins through 1 kOhm
vpd    dpd    0 dc 0
vtrim4 dtrim4 0 dc 0
vtrim3 dtrim3 0 dc 0
vtrim2 dtrim2 0 dc 0
vtrim1 dtrim1 0 dc 0
vtrim0 dtrim0 0 dc 0
vtsel1 dtsel1 0 dc 0
vtsel0 dtsel0 0 dc 0
rpd    dpd    pd    1k
rtrim4 dtrim4 trim4 1k
rtrim3 dtrim3 trim3 1k
rtrim2 dtrim2 trim2 1k
rtrim1 dtrim1 trim1 1k
rtrim0 dtrim0 trim0 1k
rtsel1 dtsel1 tsel1 1k
rtsel0 dtsel0 tsel0 1k

xctrl vdd vss pd trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 en en_b s4 s3 s2 s1 s0
+ sb4 sb3 sb2 sb1 sb0 tout toutb tvbe tvbeb vr_ctrl

.control
let supply = 1.8
let failures = 0
let states = 0
let low_max = 0
let high_min = supply
let idd_max = 0
let n = 0
while n < 256
  * input bits: n = pd trim4..trim0 tsel1 tsel0, tsel0 the LSB
  let b = vector(8)
  let k = 0
  while k < 8
    let b[k] = floor(n/2^k) - 2*floor(n/2^(k+1))
    let k = k + 1
  end
  let ts0 = b[0]
  let ts1 = b[1]
  let t0 = b[2]
  let t1 = b[3]
  let t2 = b[4]
  let t3 = b[5]
  let t4 = b[6]
  let p = b[7]
  alter vtsel0 dc = supply*ts0
  alter vtsel1 dc = supply*ts1
  alter vtrim0 dc = supply*t0
  alter vtrim1 dc = supply*t1
  alter vtrim2 dc = supply*t2
  alter vtrim3 dc = supply*t3
  alter vtrim4 dc = supply*t4
  alter vpd dc = supply*p
  op
  * expected outputs
  let e_en = 1 - p
  let e_s4 = (1 - t4)*(1 - p)
  let e_s3 = (1 - t3)*(1 - p)
  let e_s2 = (1 - t2)*(1 - p)
  let e_s1 = (1 - t1)*(1 - p)
  let e_s0 = (1 - t0)*(1 - p)
  let e_tout = (1 - ts1)*ts0*(1 - p)
  let e_tvbe = ts1*(1 - ts0)*(1 - p)
  let got = vector(16)
  let want = vector(16)
  let got[0] = v(en)
  let want[0] = e_en
  let got[1] = v(en_b)
  let want[1] = 1 - e_en
  let got[2] = v(s4)
  let want[2] = e_s4
  let got[3] = v(s3)
  let want[3] = e_s3
  let got[4] = v(s2)
  let want[4] = e_s2
  let got[5] = v(s1)
  let want[5] = e_s1
  let got[6] = v(s0)
  let want[6] = e_s0
  let got[7] = v(sb4)
  let want[7] = 1 - e_s4
  let got[8] = v(sb3)
  let want[8] = 1 - e_s3
  let got[9] = v(sb2)
  let want[9] = 1 - e_s2
  let got[10] = v(sb1)
  let want[10] = 1 - e_s1
  let got[11] = v(sb0)
  let want[11] = 1 - e_s0
  let got[12] = v(tout)
  let want[12] = e_tout
  let got[13] = v(toutb)
  let want[13] = 1 - e_tout
  let got[14] = v(tvbe)
  let want[14] = e_tvbe
  let got[15] = v(tvbeb)
  let want[15] = 1 - e_tvbe
  * compare at 10 % and 90 % of the supply
  let bad = 0
  let j = 0
  while j < 16
    if want[j] > 0.5
      if got[j] < 0.9*supply
        let bad = bad + 1
      end
      if got[j] < high_min
        let high_min = got[j]
      end
    else
      if got[j] > 0.1*supply
        let bad = bad + 1
      end
      if got[j] > low_max
        let low_max = got[j]
      end
    end
    let j = j + 1
  end
  if bad > 0
    echo "logic_dc: state $&n has $&bad wrong outputs"
    let failures = failures + bad
  end
  let idd = -i(vdd)
  if idd > idd_max
    let idd_max = idd
  end
  let states = states + 1
  destroy $curplot
  let n = n + 1
end
echo "logic_dc.states = $&states"
echo "logic_dc.failures = $&failures"
echo "logic_dc.low_max_v = $&low_max"
echo "logic_dc.high_min_v = $&high_min"
let idd_max_na = idd_max*1e9
echo "logic_dc.idd_max_na = $&idd_max_na"
if states = 256
  if failures = 0
    quit 0
  end
end
quit 1
.endc
.end
