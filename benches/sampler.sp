sampler bench
.include ../spice/sampler.spice
.option method=gear klu

.param supply={vdd}
.param ramp=150p
.param tinp=2n tinn=2.058n
.param inp0=0 inp1=1.8 inn0=1.8 inn1=0
.param tclock=2n clockramp=0.3n

* supplies
vdd vdd 0 {supply}
vddref vddref 0 {supply}
vddleak vddleak 0 {supply}

* input ramps, 10 to 90 % in 120 ps, through the source resistance
vinp sinp 0 pwl(0 {inp0} {tinp} {inp0} {tinp+ramp} {inp1})
vinn sinn 0 pwl(0 {inn0} {tinn} {inn0} {tinn+ramp} {inn1})
rinp sinp inp 1k
rinn sinn inn 1k
rrefinp sinp refinp 1k
rrefinn sinn refinn 1k

* clock, one early decision to set the latch, then the edge under test
* The ramp is about as slow as the shared SCK line at ss (240 ps from 10 to 90 %).
vclock sclock 0 pwl(0 0 0.1n 0 {0.1n+clockramp} {supply} 0.6n {supply} {0.6n+clockramp} 0 {tclock} 0 {tclock+clockramp} {supply})
rclock sclock ck 100
cw_ck ck 0 5f $ wire estimate, shared clock line

* sampler under test
xdut vdd 0 ck inp inn q qb sampler
cq q 0 3f
cqb qb 0 3f

* unclocked copy for the undisturbed crossing
xref vddref 0 0 refinp refinn refq refqb sampler
crefq refq 0 3f
crefqb refqb 0 3f

* power-down copy, clock high as SCK is in power-down, inputs at the rails
vleakclock leakck 0 pwl(0 0 0.1n 0 0.2n {supply})
vleakp leakinp 0 {supply}
xleak vddleak 0 leakck leakinp 0 leakq leakqb sampler
cleakq leakq 0 3f
cleakqb leakqb 0 3f

* input capacitance copy, held in reset
vcapp capinp 0 dc 0.9 ac 1
vcapn capinn 0 dc 0.9
vcapck capck 0 dc 0 ac 0
xcap vddref 0 capck capinp capinn capq capqb sampler

.control
set num_threads=1
let errors = 0
let ramp = 150p

tran 1p 1n
meas tran vsupply find v(vdd) at=0.3n
let halfway = vsupply/2
meas tran tfirst when v(ck)=$&halfway rise=1
set supply = "$&vsupply"
set first = "$&tfirst"
setplot const
destroy all
let half = $supply/2
let delay = $first - 0.15n
let lowest = $supply/10
let highest = 0.95*$supply
let upper = 0.9*$supply

* crossing cases, high and low common mode with inp rising and falling
let targets = unitvec(4)*1.25
let targets[2] = 0.5
let targets[3] = 0.5
let dirs = unitvec(4)
let dirs[1] = -1
let dirs[3] = -1
let offsets = unitvec(4)*0
let commons = unitvec(4)*0
let slopes = unitvec(4)*0
let delay1 = unitvec(4)*0
let delay10 = unitvec(4)*0
let kick = unitvec(4)*0
let edges = unitvec(4)*0
let kickdiff = unitvec(4)*0

let k = 0
while k < 4
  let skew = ramp*(2*targets[k]/$supply - 1)
  let dir = dirs[k]
  let tlate = 2n + skew
  if dir > 0
    alterparam inp0 = 0
    alterparam inp1 = $supply
    alterparam inn0 = $supply
    alterparam inn1 = 0
    alterparam tinp = 2n
    alterparam tinn = $&tlate
  else
    alterparam inp0 = $supply
    alterparam inp1 = 0
    alterparam inn0 = 0
    alterparam inn1 = $supply
    alterparam tinp = $&tlate
    alterparam tinn = 2n
  end

  * bisect the clock instant on the final decision, after checking the bracket
  let cross = 2n + (ramp + skew)/2
  let lo = cross - delay - 50p - 400p
  let hi = cross - delay - 50p + 100p
  let step = 0
  while step < 2
    let mid = lo
    if step > 0
      let mid = hi
    end
    alterparam tclock = $&mid
    reset
    tran 5p 3.4n
    if dir > 0
      let out = v(q)
    else
      let out = v(qb)
    end
    let last = out[length(out)-1]
    set final = "$&last"
    setplot const
    destroy all
    if step = 0
      if $final > half
        echo "error: decision already flipped at the early bracket in case $&k"
        let errors = errors + 1
      end
    else
      if $final < half
        echo "error: decision not flipped at the late bracket in case $&k"
        let errors = errors + 1
      end
    end
    let step = step + 1
  end
  let step = 0
  while step < 10
    let mid = (lo + hi)/2
    alterparam tclock = $&mid
    reset
    tran 5p 3.4n
    if dir > 0
      let out = v(q)
    else
      let out = v(qb)
    end
    let last = out[length(out)-1]
    set final = "$&last"
    setplot const
    destroy all
    if $final > half
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end

  * flip point, then the clock 1 ps and 10 ps later
  let m = 0
  while m < 3
    let tset = hi
    if m = 1
      let tset = hi + 1p
    end
    if m = 2
      let tset = hi + 10p
    end
    alterparam tclock = $&tset
    reset
    tran 5p 3.4n
    let tcross = -1
    let tck = -1
    let tout = -1
    let vcommon = -1
    let bump = -1
    let bumpdiff = -1
    let slope = -1
    meas tran tcross when v(refinp)=v(refinn) cross=1
    meas tran vcommon find v(refinp) when v(refinp)=v(refinn) cross=1
    meas tran tck when v(ck)=$&half rise=2
    let tstart = -1
    let lpstart = 0
    let lnstart = 0
    meas tran tstart when v(ck)=$&lowest rise=2
    let tfinish = -1
    meas tran tfinish when v(ck)=$&upper rise=2
    let edge = tfinish - tstart
    set run_edge = "$&edge"
    meas tran lpstart find v(xdut.lp) at=$&tstart
    meas tran lnstart find v(xdut.ln) at=$&tstart
    let precharged = min(lpstart, lnstart)
    set run_precharged = "$&precharged"
    if dir > 0
      meas tran tout when v(q)=$&half rise=1 from=$&tck
    else
      meas tran tout when v(qb)=$&half rise=1 from=$&tck
    end
    let tfrom = max(tck - 10p, 1.7n)
    let tto = tfrom + 600p
    let disturbance = max(abs(v(inp) - v(refinp)), abs(v(inn) - v(refinn)))
    meas tran bump max disturbance from=$&tfrom to=$&tto
    let imbalance = abs(v(inp) - v(inn) - v(refinp) + v(refinn))
    meas tran bumpdiff max imbalance from=$&tfrom to=$&tto
    let separation = abs(v(refinp) - v(refinn))
    let tpast = max(tcross, 1.7n) + 10p
    meas tran spread find separation at=$&tpast
    let slope = spread/10p
    let qend = v(q)[length(v(q))-1]
    let qbend = v(qb)[length(v(qb))-1]
    let split = abs(qend - qbend)
    set run_split = "$&split"
    set run_tcross = "$&tcross"
    set run_tck = "$&tck"
    set run_tout = "$&tout"
    set run_common = "$&vcommon"
    set run_bump = "$&bump"
    set run_bumpdiff = "$&bumpdiff"
    set run_slope = "$&slope"
    setplot const
    destroy all
    if $run_tcross < 0
      echo "error: no input crossing in case $&k"
      let errors = errors + 1
    end
    if $run_tck < 0
      echo "error: no clock edge in case $&k"
      let errors = errors + 1
    end
    if $run_precharged < highest
      echo "error: outputs not precharged at the clock edge in case $&k"
      let errors = errors + 1
    end
    if $run_split < half
      echo "error: q and qb not complementary in case $&k"
      let errors = errors + 1
    end
    if m = 0
      let offsets[k] = $run_tck - $run_tcross
      let commons[k] = $run_common
      let slopes[k] = $run_slope
      let edges[k] = $run_edge
    else
      if $run_tout < 0
        echo "error: output did not rise in case $&k"
        let errors = errors + 1
      end
    end
    if m = 1
      let delay1[k] = $run_tout - $run_tck
      let kick[k] = $run_bump
      let kickdiff[k] = $run_bumpdiff
    end
    if m = 2
      let delay10[k] = $run_tout - $run_tck
    end
    let m = m + 1
  end
  let k = k + 1
end

* static inputs 1 mV apart, clock well after the inputs settle
let delaystatic = unitvec(2)*0
let k = 0
while k < 2
  let centre = targets[2*k]
  let start = centre - 50m
  let below = centre - 0.5m
  let above = centre + 0.5m
  let finish = centre + 50m
  alterparam inp0 = $&start
  alterparam inp1 = $&above
  alterparam inn0 = $&finish
  alterparam inn1 = $&below
  alterparam tinp = 1.7n
  alterparam tinn = 1.7n
  alterparam tclock = 2.3n
  reset
  tran 5p 3.8n
  let tck = -1
  let tout = -1
  meas tran tck when v(ck)=$&half rise=2
  meas tran tout when v(q)=$&half rise=1 from=$&tck
  set run_tck = "$&tck"
  set run_tout = "$&tout"
  setplot const
  destroy all
  if $run_tout < 0
    echo "error: no decision on static inputs in case $&k"
    let errors = errors + 1
  end
  let delaystatic[k] = $run_tout - $run_tck
  let k = k + 1
end

let value = commons[0]
echo "common_high_v = $&value"
let value = commons[2]
echo "common_low_v = $&value"
let value = slopes[0]*1e-9
echo "slope_high_mv_per_ps = $&value"
let value = slopes[2]*1e-9
echo "slope_low_mv_per_ps = $&value"
let value = edges[0]*1e12
echo "clock_edge_ps = $&value"
let value = offsets[0]*1e12
echo "offset_high_rise_ps = $&value"
let value = offsets[1]*1e12
echo "offset_high_fall_ps = $&value"
let value = offsets[2]*1e12
echo "offset_low_rise_ps = $&value"
let value = offsets[3]*1e12
echo "offset_low_fall_ps = $&value"
let value = (offsets[0] + offsets[1] - offsets[2] - offsets[3])/2*1e12
echo "offset_high_minus_low_ps = $&value"
let value = delay1[0]*1e12
echo "clock_to_q_1ps_high_ps = $&value"
let value = delay1[2]*1e12
echo "clock_to_q_1ps_low_ps = $&value"
let value = delay10[0]*1e12
echo "clock_to_q_10ps_high_ps = $&value"
let value = delay10[2]*1e12
echo "clock_to_q_10ps_low_ps = $&value"
let value = delaystatic[0]*1e12
echo "clock_to_q_1mv_high_ps = $&value"
let value = delaystatic[1]*1e12
echo "clock_to_q_1mv_low_ps = $&value"
let value = kick[0]*1e3
echo "kickback_high_mv = $&value"
let value = kick[2]*1e3
echo "kickback_low_mv = $&value"
let value = kickdiff[0]*1e3
echo "kickback_differential_high_mv = $&value"
let value = kickdiff[2]*1e3
echo "kickback_differential_low_mv = $&value"

* input and clock capacitance in reset
let levels = unitvec(3)*0.5
let levels[1] = 0.9
let levels[2] = 1.25
let cin = unitvec(3)*0
let j = 0
while j < 3
  let level = levels[j]
  alter vcapp dc = $&level
  alter vcapn dc = $&level
  ac lin 1 100meg 100meg
  let capacitance = abs(imag(i(vcapp)))/(2*pi*100e6)
  set run_cap = "$&capacitance"
  setplot const
  destroy all
  let cin[j] = $run_cap*1e15
  let j = j + 1
end
alter vcapp acmag = 0
alter vcapck acmag = 1
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vcapck)))/(2*pi*100e6)
set run_cap = "$&capacitance"
setplot const
destroy all
let value = cin[0]
echo "input_capacitance_0v5_ff = $&value"
let value = cin[1]
echo "input_capacitance_0v9_ff = $&value"
let value = cin[2]
echo "input_capacitance_1v25_ff = $&value"
let value = $run_cap*1e15
echo "clock_capacitance_ff = $&value"

* power-down leakage and current in hold, after settling
reset
tran 10p 40n
let ileak = 1
let ihold = 1
meas tran ileak avg i(vddleak) from=30n to=40n
meas tran ihold avg i(vdd) from=30n to=40n
let value = abs(ileak)*1e6
echo "leakage_pd_ua = $&value"
let value = abs(ihold)*1e6
echo "current_hold_ua = $&value"
echo "errors = $&errors"
.endc
.end
