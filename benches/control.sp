control bench: sampler clock, count enable, run and done on the macro's own loads
.include ../spice/tdc.spice

.param tclear=5n tstart=10n tstop=30.03n edge=100p
.option klu

vdd vdd 0 {vdd}

* 10 uA into IREF from a pmos mirror
iref_source mirror 0 dc 10u
vmirror mirror_supply 0 {vdd}
xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out iref mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 1 kOhm, code 16
vpd pd_drive 0 0
vsettle settle_drive 0 0
vt0 t0_drive 0 0
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0
vt4 t4_drive 0 {vdd}
vclr clr_drive 0 pwl(0 {vdd} {tclear} {vdd} {tclear+edge} 0)
vstart start_drive 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
vstop stop_drive 0 pwl(0 0 {tstop} 0 {tstop+edge} {vdd})
rpd pd_drive pd 1k
rsettle settle_drive settle 1k
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rclr clr_drive clr 1k
rstart start_drive start 1k
rstop stop_drive stop 1k

xdut vdd 0 iref pd settle t0 t1 t2 t3 t4 clr start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 ovf done tdc
cload_ph0 ph0 0 5f
cload_ph1 ph1 0 5f
cload_ph2 ph2 0 5f
cload_ph3 ph3 0 5f
cload_ph4 ph4 0 5f
cload_ph5 ph5 0 5f
cload_ph6 ph6 0 5f
cload_ph7 ph7 0 5f
cload_ph8 ph8 0 5f
cload_ph9 ph9 0 5f
cload_ph10 ph10 0 5f
cload_ph11 ph11 0 5f
cload_ph12 ph12 0 5f
cload_ph13 ph13 0 5f
cload_ph14 ph14 0 5f
cload_ca0 ca0 0 5f
cload_ca1 ca1 0 5f
cload_ca2 ca2 0 5f
cload_ca3 ca3 0 5f
cload_ca4 ca4 0 5f
cload_ca5 ca5 0 5f
cload_ca6 ca6 0 5f
cload_ca7 ca7 0 5f
cload_ca8 ca8 0 5f
cload_ca9 ca9 0 5f
cload_cb0 cb0 0 5f
cload_cb1 cb1 0 5f
cload_cb2 cb2 0 5f
cload_cb3 cb3 0 5f
cload_cb4 cb4 0 5f
cload_cb5 cb5 0 5f
cload_cb6 cb6 0 5f
cload_cb7 cb7 0 5f
cload_cb8 cb8 0 5f
cload_cb9 cb9 0 5f
cload_ovf ovf 0 5f
cload_done done 0 5f

.control
set num_threads=1
save v(xdut.sck) v(xdut.cen) v(xdut.run) v(xdut.xring.tapen) v(xdut.xring.runb) v(xdut.xring.enable) v(xdut.sto) v(xdut.n0) v(xdut.n1) v(xdut.cka) v(xdut.ckb) v(vdd) v(xdut.xs0.clock) v(xdut.xs1.clock) v(xdut.xs2.clock) v(xdut.xs3.clock) v(xdut.xs4.clock) v(xdut.xs5.clock) v(xdut.xs6.clock) v(xdut.xs7.clock)
+ v(xdut.xs8.clock) v(xdut.xs9.clock) v(xdut.xs10.clock) v(xdut.xs11.clock) v(xdut.xs12.clock) v(xdut.xs13.clock) v(xdut.xs14.clock) v(xdut.xs0.set) v(xdut.xs1.set) v(xdut.xs2.set) v(xdut.xs3.set) v(xdut.xs4.set) v(xdut.xs5.set) v(xdut.xs6.set) v(xdut.xs7.set) v(xdut.xs8.set) v(xdut.xs9.set) v(xdut.xs10.set) v(xdut.xs11.set) v(xdut.xs12.set) v(xdut.xs13.set) v(xdut.xs14.set) v(xdut.xs0.reset) v(xdut.xs1.reset) v(xdut.xs2.reset)
+ v(xdut.xs3.reset) v(xdut.xs4.reset) v(xdut.xs5.reset) v(xdut.xs6.reset) v(xdut.xs7.reset) v(xdut.xs8.reset) v(xdut.xs9.reset) v(xdut.xs10.reset) v(xdut.xs11.reset) v(xdut.xs12.reset) v(xdut.xs13.reset) v(xdut.xs14.reset) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(ca6) v(ca7) v(ca8) v(ca9) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6) v(cb7) v(cb8) v(cb9) v(ovf) v(done)
* fine steps through the conversion, then a coarse run for the 1 us hold
tran 2p 45n 0 10p

let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let below = 0.2*supply
let above = 0.8*supply
let tfrom = 25n

* sampler clock at the control and at every sampler
meas tran tsck when v(xdut.sck)=$&half rise=1 from=$&tfrom
meas tran tsto when v(xdut.sto)=$&half rise=1 from=$&tfrom
meas tran sck_line_rise trig v(xdut.sck) val=$&low rise=1 td=$&tfrom targ v(xdut.sck) val=$&high rise=1 td=$&tfrom
let edges = vector(15)
let decisions = vector(15)
let clocks = vector(15)
meas tran e0 trig v(xdut.xs0.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs0.clock) val=$&high rise=1 td=$&tfrom
meas tran c0 when v(xdut.xs0.clock)=$&half rise=1 from=$&tfrom
let split0 = abs(v(xdut.xs0.set) - v(xdut.xs0.reset))
meas tran d0 when split0=$&half rise=1 from=$&tfrom
let edges[0] = e0
let clocks[0] = c0 - tsck
let decisions[0] = d0 - tsck
meas tran e1 trig v(xdut.xs1.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs1.clock) val=$&high rise=1 td=$&tfrom
meas tran c1 when v(xdut.xs1.clock)=$&half rise=1 from=$&tfrom
let split1 = abs(v(xdut.xs1.set) - v(xdut.xs1.reset))
meas tran d1 when split1=$&half rise=1 from=$&tfrom
let edges[1] = e1
let clocks[1] = c1 - tsck
let decisions[1] = d1 - tsck
meas tran e2 trig v(xdut.xs2.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs2.clock) val=$&high rise=1 td=$&tfrom
meas tran c2 when v(xdut.xs2.clock)=$&half rise=1 from=$&tfrom
let split2 = abs(v(xdut.xs2.set) - v(xdut.xs2.reset))
meas tran d2 when split2=$&half rise=1 from=$&tfrom
let edges[2] = e2
let clocks[2] = c2 - tsck
let decisions[2] = d2 - tsck
meas tran e3 trig v(xdut.xs3.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs3.clock) val=$&high rise=1 td=$&tfrom
meas tran c3 when v(xdut.xs3.clock)=$&half rise=1 from=$&tfrom
let split3 = abs(v(xdut.xs3.set) - v(xdut.xs3.reset))
meas tran d3 when split3=$&half rise=1 from=$&tfrom
let edges[3] = e3
let clocks[3] = c3 - tsck
let decisions[3] = d3 - tsck
meas tran e4 trig v(xdut.xs4.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs4.clock) val=$&high rise=1 td=$&tfrom
meas tran c4 when v(xdut.xs4.clock)=$&half rise=1 from=$&tfrom
let split4 = abs(v(xdut.xs4.set) - v(xdut.xs4.reset))
meas tran d4 when split4=$&half rise=1 from=$&tfrom
let edges[4] = e4
let clocks[4] = c4 - tsck
let decisions[4] = d4 - tsck
meas tran e5 trig v(xdut.xs5.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs5.clock) val=$&high rise=1 td=$&tfrom
meas tran c5 when v(xdut.xs5.clock)=$&half rise=1 from=$&tfrom
let split5 = abs(v(xdut.xs5.set) - v(xdut.xs5.reset))
meas tran d5 when split5=$&half rise=1 from=$&tfrom
let edges[5] = e5
let clocks[5] = c5 - tsck
let decisions[5] = d5 - tsck
meas tran e6 trig v(xdut.xs6.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs6.clock) val=$&high rise=1 td=$&tfrom
meas tran c6 when v(xdut.xs6.clock)=$&half rise=1 from=$&tfrom
let split6 = abs(v(xdut.xs6.set) - v(xdut.xs6.reset))
meas tran d6 when split6=$&half rise=1 from=$&tfrom
let edges[6] = e6
let clocks[6] = c6 - tsck
let decisions[6] = d6 - tsck
meas tran e7 trig v(xdut.xs7.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs7.clock) val=$&high rise=1 td=$&tfrom
meas tran c7 when v(xdut.xs7.clock)=$&half rise=1 from=$&tfrom
let split7 = abs(v(xdut.xs7.set) - v(xdut.xs7.reset))
meas tran d7 when split7=$&half rise=1 from=$&tfrom
let edges[7] = e7
let clocks[7] = c7 - tsck
let decisions[7] = d7 - tsck
meas tran e8 trig v(xdut.xs8.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs8.clock) val=$&high rise=1 td=$&tfrom
meas tran c8 when v(xdut.xs8.clock)=$&half rise=1 from=$&tfrom
let split8 = abs(v(xdut.xs8.set) - v(xdut.xs8.reset))
meas tran d8 when split8=$&half rise=1 from=$&tfrom
let edges[8] = e8
let clocks[8] = c8 - tsck
let decisions[8] = d8 - tsck
meas tran e9 trig v(xdut.xs9.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs9.clock) val=$&high rise=1 td=$&tfrom
meas tran c9 when v(xdut.xs9.clock)=$&half rise=1 from=$&tfrom
let split9 = abs(v(xdut.xs9.set) - v(xdut.xs9.reset))
meas tran d9 when split9=$&half rise=1 from=$&tfrom
let edges[9] = e9
let clocks[9] = c9 - tsck
let decisions[9] = d9 - tsck
meas tran e10 trig v(xdut.xs10.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs10.clock) val=$&high rise=1 td=$&tfrom
meas tran c10 when v(xdut.xs10.clock)=$&half rise=1 from=$&tfrom
let split10 = abs(v(xdut.xs10.set) - v(xdut.xs10.reset))
meas tran d10 when split10=$&half rise=1 from=$&tfrom
let edges[10] = e10
let clocks[10] = c10 - tsck
let decisions[10] = d10 - tsck
meas tran e11 trig v(xdut.xs11.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs11.clock) val=$&high rise=1 td=$&tfrom
meas tran c11 when v(xdut.xs11.clock)=$&half rise=1 from=$&tfrom
let split11 = abs(v(xdut.xs11.set) - v(xdut.xs11.reset))
meas tran d11 when split11=$&half rise=1 from=$&tfrom
let edges[11] = e11
let clocks[11] = c11 - tsck
let decisions[11] = d11 - tsck
meas tran e12 trig v(xdut.xs12.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs12.clock) val=$&high rise=1 td=$&tfrom
meas tran c12 when v(xdut.xs12.clock)=$&half rise=1 from=$&tfrom
let split12 = abs(v(xdut.xs12.set) - v(xdut.xs12.reset))
meas tran d12 when split12=$&half rise=1 from=$&tfrom
let edges[12] = e12
let clocks[12] = c12 - tsck
let decisions[12] = d12 - tsck
meas tran e13 trig v(xdut.xs13.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs13.clock) val=$&high rise=1 td=$&tfrom
meas tran c13 when v(xdut.xs13.clock)=$&half rise=1 from=$&tfrom
let split13 = abs(v(xdut.xs13.set) - v(xdut.xs13.reset))
meas tran d13 when split13=$&half rise=1 from=$&tfrom
let edges[13] = e13
let clocks[13] = c13 - tsck
let decisions[13] = d13 - tsck
meas tran e14 trig v(xdut.xs14.clock) val=$&low rise=1 td=$&tfrom targ v(xdut.xs14.clock) val=$&high rise=1 td=$&tfrom
meas tran c14 when v(xdut.xs14.clock)=$&half rise=1 from=$&tfrom
let split14 = abs(v(xdut.xs14.set) - v(xdut.xs14.reset))
meas tran d14 when split14=$&half rise=1 from=$&tfrom
let edges[14] = e14
let clocks[14] = c14 - tsck
let decisions[14] = d14 - tsck

* cut of the counter clocks and freeze
meas tran tcen when v(xdut.cen)=$&half fall=1 from=$&tfrom
meas tran ttapen when v(xdut.xring.tapen)=$&half fall=1 from=$&tfrom
meas tran trun when v(xdut.run)=$&half fall=1 from=$&tfrom
meas tran trunb when v(xdut.xring.runb)=$&half rise=1 from=$&tfrom
meas tran tenable when v(xdut.xring.enable)=$&half fall=1 from=$&tfrom
meas tran tlasta when v(xdut.cka)=$&half rise=last
meas tran tlastb when v(xdut.ckb)=$&half rise=last
meas tran tdone when v(done)=$&half rise=1 from=$&tfrom

* ring lsb over three periods before stop
meas tran tring1 when v(xdut.n0)=$&half rise=2
meas tran tring2 when v(xdut.n0)=$&half rise=5

let lsb_ps = (tring2 - tring1)/3/30*1e12
let stop_to_sck_ps = (tsck - tsto)*1e12
let sck_line_edge_ps = sck_line_rise*1e12
let sck_edge_ps = vecmax(edges)*1e12
let sck_buffer_ps = vecmax(clocks)*1e12
let decision_ps = vecmax(decisions)*1e12
let decision_first_ps = vecmin(decisions)*1e12
let sck_to_cen_ps = (tcen - tsck)*1e12
let sck_to_cut_ps = (ttapen - tsck)*1e12
let sck_to_run_ps = (trun - tsck)*1e12
let sck_to_run_gate_ps = (trunb - tsck)*1e12
let sck_to_enable_ps = (tenable - tsck)*1e12
let sck_to_last_cka_ps = (tlasta - tsck)*1e12
let sck_to_last_ckb_ps = (tlastb - tsck)*1e12
let sck_to_done_ns = (tdone - tsck)*1e9
print lsb_ps stop_to_sck_ps sck_line_edge_ps sck_edge_ps sck_buffer_ps decision_ps decision_first_ps
print sck_to_cen_ps sck_to_cut_ps sck_to_run_ps sck_to_run_gate_ps sck_to_enable_ps
print sck_to_last_cka_ps sck_to_last_ckb_ps sck_to_done_ns

* words read at done and 1 us later
tran 10p 1.08u 0 0.5n
let supply = v(vdd)[0]
let half = supply/2
let below = 0.2*supply
let above = 0.8*supply
let tfrom = 25n
meas tran tdone when v(done)=$&half rise=1 from=$&tfrom
let tread = tdone
let thold = tdone + 1u
let hold_errors = 0
meas tran r_ph0 find v(ph0) at=$&tread
meas tran h_ph0 find v(ph0) at=$&thold
if (r_ph0 > below & r_ph0 < above) | (h_ph0 > below & h_ph0 < above) | abs(r_ph0 - h_ph0) > half
  echo "error: ph0 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph1 find v(ph1) at=$&tread
meas tran h_ph1 find v(ph1) at=$&thold
if (r_ph1 > below & r_ph1 < above) | (h_ph1 > below & h_ph1 < above) | abs(r_ph1 - h_ph1) > half
  echo "error: ph1 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph2 find v(ph2) at=$&tread
meas tran h_ph2 find v(ph2) at=$&thold
if (r_ph2 > below & r_ph2 < above) | (h_ph2 > below & h_ph2 < above) | abs(r_ph2 - h_ph2) > half
  echo "error: ph2 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph3 find v(ph3) at=$&tread
meas tran h_ph3 find v(ph3) at=$&thold
if (r_ph3 > below & r_ph3 < above) | (h_ph3 > below & h_ph3 < above) | abs(r_ph3 - h_ph3) > half
  echo "error: ph3 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph4 find v(ph4) at=$&tread
meas tran h_ph4 find v(ph4) at=$&thold
if (r_ph4 > below & r_ph4 < above) | (h_ph4 > below & h_ph4 < above) | abs(r_ph4 - h_ph4) > half
  echo "error: ph4 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph5 find v(ph5) at=$&tread
meas tran h_ph5 find v(ph5) at=$&thold
if (r_ph5 > below & r_ph5 < above) | (h_ph5 > below & h_ph5 < above) | abs(r_ph5 - h_ph5) > half
  echo "error: ph5 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph6 find v(ph6) at=$&tread
meas tran h_ph6 find v(ph6) at=$&thold
if (r_ph6 > below & r_ph6 < above) | (h_ph6 > below & h_ph6 < above) | abs(r_ph6 - h_ph6) > half
  echo "error: ph6 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph7 find v(ph7) at=$&tread
meas tran h_ph7 find v(ph7) at=$&thold
if (r_ph7 > below & r_ph7 < above) | (h_ph7 > below & h_ph7 < above) | abs(r_ph7 - h_ph7) > half
  echo "error: ph7 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph8 find v(ph8) at=$&tread
meas tran h_ph8 find v(ph8) at=$&thold
if (r_ph8 > below & r_ph8 < above) | (h_ph8 > below & h_ph8 < above) | abs(r_ph8 - h_ph8) > half
  echo "error: ph8 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph9 find v(ph9) at=$&tread
meas tran h_ph9 find v(ph9) at=$&thold
if (r_ph9 > below & r_ph9 < above) | (h_ph9 > below & h_ph9 < above) | abs(r_ph9 - h_ph9) > half
  echo "error: ph9 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph10 find v(ph10) at=$&tread
meas tran h_ph10 find v(ph10) at=$&thold
if (r_ph10 > below & r_ph10 < above) | (h_ph10 > below & h_ph10 < above) | abs(r_ph10 - h_ph10) > half
  echo "error: ph10 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph11 find v(ph11) at=$&tread
meas tran h_ph11 find v(ph11) at=$&thold
if (r_ph11 > below & r_ph11 < above) | (h_ph11 > below & h_ph11 < above) | abs(r_ph11 - h_ph11) > half
  echo "error: ph11 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph12 find v(ph12) at=$&tread
meas tran h_ph12 find v(ph12) at=$&thold
if (r_ph12 > below & r_ph12 < above) | (h_ph12 > below & h_ph12 < above) | abs(r_ph12 - h_ph12) > half
  echo "error: ph12 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph13 find v(ph13) at=$&tread
meas tran h_ph13 find v(ph13) at=$&thold
if (r_ph13 > below & r_ph13 < above) | (h_ph13 > below & h_ph13 < above) | abs(r_ph13 - h_ph13) > half
  echo "error: ph13 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ph14 find v(ph14) at=$&tread
meas tran h_ph14 find v(ph14) at=$&thold
if (r_ph14 > below & r_ph14 < above) | (h_ph14 > below & h_ph14 < above) | abs(r_ph14 - h_ph14) > half
  echo "error: ph14 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca0 find v(ca0) at=$&tread
meas tran h_ca0 find v(ca0) at=$&thold
if (r_ca0 > below & r_ca0 < above) | (h_ca0 > below & h_ca0 < above) | abs(r_ca0 - h_ca0) > half
  echo "error: ca0 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca1 find v(ca1) at=$&tread
meas tran h_ca1 find v(ca1) at=$&thold
if (r_ca1 > below & r_ca1 < above) | (h_ca1 > below & h_ca1 < above) | abs(r_ca1 - h_ca1) > half
  echo "error: ca1 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca2 find v(ca2) at=$&tread
meas tran h_ca2 find v(ca2) at=$&thold
if (r_ca2 > below & r_ca2 < above) | (h_ca2 > below & h_ca2 < above) | abs(r_ca2 - h_ca2) > half
  echo "error: ca2 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca3 find v(ca3) at=$&tread
meas tran h_ca3 find v(ca3) at=$&thold
if (r_ca3 > below & r_ca3 < above) | (h_ca3 > below & h_ca3 < above) | abs(r_ca3 - h_ca3) > half
  echo "error: ca3 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca4 find v(ca4) at=$&tread
meas tran h_ca4 find v(ca4) at=$&thold
if (r_ca4 > below & r_ca4 < above) | (h_ca4 > below & h_ca4 < above) | abs(r_ca4 - h_ca4) > half
  echo "error: ca4 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca5 find v(ca5) at=$&tread
meas tran h_ca5 find v(ca5) at=$&thold
if (r_ca5 > below & r_ca5 < above) | (h_ca5 > below & h_ca5 < above) | abs(r_ca5 - h_ca5) > half
  echo "error: ca5 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca6 find v(ca6) at=$&tread
meas tran h_ca6 find v(ca6) at=$&thold
if (r_ca6 > below & r_ca6 < above) | (h_ca6 > below & h_ca6 < above) | abs(r_ca6 - h_ca6) > half
  echo "error: ca6 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca7 find v(ca7) at=$&tread
meas tran h_ca7 find v(ca7) at=$&thold
if (r_ca7 > below & r_ca7 < above) | (h_ca7 > below & h_ca7 < above) | abs(r_ca7 - h_ca7) > half
  echo "error: ca7 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca8 find v(ca8) at=$&tread
meas tran h_ca8 find v(ca8) at=$&thold
if (r_ca8 > below & r_ca8 < above) | (h_ca8 > below & h_ca8 < above) | abs(r_ca8 - h_ca8) > half
  echo "error: ca8 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ca9 find v(ca9) at=$&tread
meas tran h_ca9 find v(ca9) at=$&thold
if (r_ca9 > below & r_ca9 < above) | (h_ca9 > below & h_ca9 < above) | abs(r_ca9 - h_ca9) > half
  echo "error: ca9 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb0 find v(cb0) at=$&tread
meas tran h_cb0 find v(cb0) at=$&thold
if (r_cb0 > below & r_cb0 < above) | (h_cb0 > below & h_cb0 < above) | abs(r_cb0 - h_cb0) > half
  echo "error: cb0 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb1 find v(cb1) at=$&tread
meas tran h_cb1 find v(cb1) at=$&thold
if (r_cb1 > below & r_cb1 < above) | (h_cb1 > below & h_cb1 < above) | abs(r_cb1 - h_cb1) > half
  echo "error: cb1 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb2 find v(cb2) at=$&tread
meas tran h_cb2 find v(cb2) at=$&thold
if (r_cb2 > below & r_cb2 < above) | (h_cb2 > below & h_cb2 < above) | abs(r_cb2 - h_cb2) > half
  echo "error: cb2 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb3 find v(cb3) at=$&tread
meas tran h_cb3 find v(cb3) at=$&thold
if (r_cb3 > below & r_cb3 < above) | (h_cb3 > below & h_cb3 < above) | abs(r_cb3 - h_cb3) > half
  echo "error: cb3 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb4 find v(cb4) at=$&tread
meas tran h_cb4 find v(cb4) at=$&thold
if (r_cb4 > below & r_cb4 < above) | (h_cb4 > below & h_cb4 < above) | abs(r_cb4 - h_cb4) > half
  echo "error: cb4 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb5 find v(cb5) at=$&tread
meas tran h_cb5 find v(cb5) at=$&thold
if (r_cb5 > below & r_cb5 < above) | (h_cb5 > below & h_cb5 < above) | abs(r_cb5 - h_cb5) > half
  echo "error: cb5 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb6 find v(cb6) at=$&tread
meas tran h_cb6 find v(cb6) at=$&thold
if (r_cb6 > below & r_cb6 < above) | (h_cb6 > below & h_cb6 < above) | abs(r_cb6 - h_cb6) > half
  echo "error: cb6 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb7 find v(cb7) at=$&tread
meas tran h_cb7 find v(cb7) at=$&thold
if (r_cb7 > below & r_cb7 < above) | (h_cb7 > below & h_cb7 < above) | abs(r_cb7 - h_cb7) > half
  echo "error: cb7 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb8 find v(cb8) at=$&tread
meas tran h_cb8 find v(cb8) at=$&thold
if (r_cb8 > below & r_cb8 < above) | (h_cb8 > below & h_cb8 < above) | abs(r_cb8 - h_cb8) > half
  echo "error: cb8 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_cb9 find v(cb9) at=$&tread
meas tran h_cb9 find v(cb9) at=$&thold
if (r_cb9 > below & r_cb9 < above) | (h_cb9 > below & h_cb9 < above) | abs(r_cb9 - h_cb9) > half
  echo "error: cb9 not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran r_ovf find v(ovf) at=$&tread
meas tran h_ovf find v(ovf) at=$&thold
if (r_ovf > below & r_ovf < above) | (h_ovf > below & h_ovf < above) | abs(r_ovf - h_ovf) > half
  echo "error: ovf not held from done to 1 us later"
  let hold_errors = hold_errors + 1
end
meas tran h_done find v(done) at=$&thold
if h_done < above
  echo "error: done not held 1 us"
  let hold_errors = hold_errors + 1
end


* counts at done against the tap edges before the sampler clock
meas tran tsck2 when v(xdut.sck)=$&half rise=1 from=$&tfrom
meas tran ta1 when v(xdut.n0)=$&half rise=1 from=10n
meas tran ta2 when v(xdut.n0)=$&half rise=4 from=10n
meas tran tb1 when v(xdut.n1)=$&half rise=1 from=10n
let period = (ta2 - ta1)/3
let edges_a = floor((tsck2 - ta1)/period) + 1
let edges_b = floor((tsck2 - tb1)/period) + 1
let count_a = 0
let count_b = 0
if r_ca0 > half
  let count_a = count_a + 1
end
if r_cb0 > half
  let count_b = count_b + 1
end
if r_ca1 > half
  let count_a = count_a + 2
end
if r_cb1 > half
  let count_b = count_b + 2
end
if r_ca2 > half
  let count_a = count_a + 4
end
if r_cb2 > half
  let count_b = count_b + 4
end
if r_ca3 > half
  let count_a = count_a + 8
end
if r_cb3 > half
  let count_b = count_b + 8
end
if r_ca4 > half
  let count_a = count_a + 16
end
if r_cb4 > half
  let count_b = count_b + 16
end
if r_ca5 > half
  let count_a = count_a + 32
end
if r_cb5 > half
  let count_b = count_b + 32
end
if r_ca6 > half
  let count_a = count_a + 64
end
if r_cb6 > half
  let count_b = count_b + 64
end
if r_ca7 > half
  let count_a = count_a + 128
end
if r_cb7 > half
  let count_b = count_b + 128
end
if r_ca8 > half
  let count_a = count_a + 256
end
if r_cb8 > half
  let count_b = count_b + 256
end
if r_ca9 > half
  let count_a = count_a + 512
end
if r_cb9 > half
  let count_b = count_b + 512
end
let count_errors = 0
if (count_a > edges_a) | (count_a < edges_a - 1)
  echo "error: counter A off the tap edges"
  let count_errors = count_errors + 1
end
if (count_b > edges_b) | (count_b < edges_b - 1)
  echo "error: counter B off the tap edges"
  let count_errors = count_errors + 1
end
print hold_errors count_a edges_a count_b edges_b count_errors
.endc
.end
