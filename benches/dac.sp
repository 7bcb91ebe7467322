dac bench: trim current, headroom and power-down release

vdd vdd 0 {vdd}
vdac dac_vdd 0 {vdd}

* reference mirror, off until release
iref_source mirror 0 dc 10u pwl(0 0 5n 0 5.1n 10u)
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out iref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* digital inputs
vpd pd_drive 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_drive pd 1k
vt0 t0_drive 0 dc 0
rt0 t0_drive t0 1k
vt1 t1_drive 0 dc 0
rt1 t1_drive t1 1k
vt2 t2_drive 0 dc 0
rt2 t2_drive t2 1k
vt3 t3_drive 0 dc 0
rt3 t3_drive t3 1k
vt4 t4_drive 0 dc 0
rt4 t4_drive t4 1k

xdac dac_vdd 0 iref pd t0 t1 t2 t3 t4 ib dac

* the ring's own diode as load, ring held in reset
vsense ib ring_ib 0
vrun run 0 0
vrst rst 0 {vdd}
xring vdd 0 pd ring_ib run rst run ring_ib pb ring_ib pb n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 cka ckb ring

.control
set num_threads=1
op
set first = $curplot
setplot const
let vs = {$first}.v(vdd)
let current = vector(32)
let headroom = 10
let iref_headroom = 0
let settle_ns = 0
let held = 1
let power_uw = 0

* code sweep
let code = 0
while code < 32
  let rest = code
  foreach source vt0 vt1 vt2 vt3 vt4
    let bit = rest - 2*floor(rest/2)
    let level = bit*vs
    alter $source dc = $&level
    let rest = floor(rest/2)
  end
  op
  let const.current[code] = i(vsense)
  let code = code + 1
end

* headroom at code 31, where IB and the output node are highest
set worst = none
foreach cell xbase0.xcell0 xbase0.xcell1 xbase0.xcell2 xbase0.xcell3 xbase0.xcell4 xbase0.xcell5 xbase0.xcell6 xbase0.xcell7 xbase1.xcell0 xbase1.xcell1 xbase1.xcell2 xbase1.xcell3 xbase1.xcell4 xbase1.xcell5 xbase1.xcell6 xbase1.xcell7 xbase2.xcell0 xbase2.xcell1 xbase2.xcell2 xbase2.xcell3 xbase2.xcell4 xbase2.xcell5 xbase2.xcell6 xbase2.xcell7 xbit0 xbit1_0 xbit1_1 xbit2_0 xbit2_1 xbit2_2 xbit2_3 xbit3.xcell0 xbit3.xcell1 xbit3.xcell2 xbit3.xcell3 xbit3.xcell4 xbit3.xcell5 xbit3.xcell6 xbit3.xcell7 xbit4_0.xcell0 xbit4_0.xcell1 xbit4_0.xcell2 xbit4_0.xcell3 xbit4_0.xcell4 xbit4_0.xcell5 xbit4_0.xcell6 xbit4_0.xcell7 xbit4_1.xcell0 xbit4_1.xcell1 xbit4_1.xcell2 xbit4_1.xcell3 xbit4_1.xcell4 xbit4_1.xcell5 xbit4_1.xcell6 xbit4_1.xcell7
  foreach device xunit xcascode
    let margin = @m.xdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    if margin < headroom
      let const.headroom = margin
      set worst = "$cell $device"
    end
  end
end
foreach device xunit0 xunit1 xunit2 xunit3 xunit4 xunit5 xunit6 xunit7 xunit8 xunit9 xunit10 xunit11 xunit12 xunit13 xunit14 xunit15 xunit16 xunit17 xunit18 xunit19
  let margin = @m.xdac.xreference.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdac.xreference.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < headroom
    let const.headroom = margin
    set worst = "xreference $device"
  end
end
let margin = @m.xdac.xbias.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdac.xbias.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if margin < headroom
  let const.headroom = margin
  set worst = xbias
end
foreach device xinput xcopy xcopy_bias
  let margin = @m.xdac.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < headroom
    let const.headroom = margin
    set worst = $device
  end
end
let const.iref_headroom = vs - v(iref)

setplot const
let ib_ua = current*1e6
let step = ib_ua[1,31] - ib_ua[0,30]
let step_mean = (ib_ua[31] - ib_ua[0])/31
let step_error = vecmax(abs(step/step_mean - 1))
let step_pct_0 = 100*step[0]/ib_ua[0]
let step_pct_15 = 100*step[15]/ib_ua[15]
let step_pct_30 = 100*step[30]/ib_ua[30]
let min_headroom_mv = 1000*headroom
let iref_headroom_v = iref_headroom

* release at code 16: PD falls and the reference starts at 5 ns
let final = current[16]
foreach source vt0 vt1 vt2 vt3
  alter $source dc = 0
end
alter vt4 dc = $&vs
save i(vsense) i(vdac)
tran 0.1n 150n 0 0.1n
let outside = abs(i(vsense) - final) gt 0.01*abs(final)
let last = length(time) - 1
let const.settle_ns = (vecmax(outside*time) - 5.05n)*1e9
let const.held = outside[last]
let const.power_uw = (-vs*mean(i(vdac)[last-100,last]) + vs*10u)*1e6

* power-down leakage at code 31
setplot const
foreach source vt0 vt1 vt2 vt3 vt4
  alter $source dc = $&vs
end
alter iref_source dc = 0
alter vpd dc = $&vs
op
let pd_current_ua = -1e6*i(vdac)

let ib_ua_0 = ib_ua[0]
let ib_ua_15 = ib_ua[15]
let ib_ua_16 = ib_ua[16]
let ib_ua_31 = ib_ua[31]
echo "ib_ua_0 = $&ib_ua_0"
echo "ib_ua_15 = $&ib_ua_15"
echo "ib_ua_16 = $&ib_ua_16"
echo "ib_ua_31 = $&ib_ua_31"
echo "step_pct_0 = $&step_pct_0"
echo "step_pct_15 = $&step_pct_15"
echo "step_pct_30 = $&step_pct_30"
echo "step_error_lsb = $&step_error"
echo "min_headroom_mv = $&min_headroom_mv"
echo "iref_headroom_v = $&iref_headroom_v"
echo "least headroom: $worst"
if held > 0
  echo "error: IB is not within 1 % at the end of the release run"
else
  echo "settle_ns = $&settle_ns"
  echo "power_uw = $&power_uw"
end
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
