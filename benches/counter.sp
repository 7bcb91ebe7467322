counter bench: 511 to 512 and 1023 to overflow carries read at done, hold, power-down current

.param tclear=5n tstart=10n tstop=20.03n tpd=1.1u edge=100p
.option klu

* control with its input buffers, samplers and counters on supplies of their own
vcontrol vcontrol 0 {vdd}
vsampler vsampler 0 {vdd}
vcounter vcounter 0 {vdd}
vhigh high 0 {vdd}

vpd pd_drive 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
vclr clr_drive 0 pwl(0 {vdd} {tclear} {vdd} {tclear+edge} 0)
vstart start_drive 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
vstop stop_drive 0 pwl(0 0 {tstop} 0 {tstop+edge} {vdd})
vcount count_drive 0 0
rpd pd_drive pd 1k
rclr clr_drive clr 1k
rstart start_drive start 1k
rstop stop_drive stop 1k
rcount count_drive count 1k

xstart vcontrol 0 start sta schmitt
xstop vcontrol 0 stop sto schmitt
xctl vcontrol 0 pd clr sta sto run rst cen sck done control
cw_run run 0 30f $ wire and the ring's run inverter
cw_rst rst 0 25f $ wire and the ring's reset inverter
cw_cen cen 0 12f $ wire and the ring's enable inverter
cw_sck sck 0 20f $ wire along the samplers
cdone done 0 5f

* samplers on the ring's reset pattern: nodes 0, 1 and the odd nodes low
xs0 vsampler 0 sck 0 0 ph0 phb0 sampler
xs1 vsampler 0 sck 0 high ph1 phb1 sampler
xs2 vsampler 0 sck high 0 ph2 phb2 sampler
xs3 vsampler 0 sck 0 high ph3 phb3 sampler
xs4 vsampler 0 sck high 0 ph4 phb4 sampler
xs5 vsampler 0 sck 0 high ph5 phb5 sampler
xs6 vsampler 0 sck high 0 ph6 phb6 sampler
xs7 vsampler 0 sck 0 high ph7 phb7 sampler
xs8 vsampler 0 sck high 0 ph8 phb8 sampler
xs9 vsampler 0 sck 0 high ph9 phb9 sampler
xs10 vsampler 0 sck high 0 ph10 phb10 sampler
xs11 vsampler 0 sck 0 high ph11 phb11 sampler
xs12 vsampler 0 sck high 0 ph12 phb12 sampler
xs13 vsampler 0 sck 0 high ph13 phb13 sampler
xs14 vsampler 0 sck high 0 ph14 phb14 sampler

* Both counters are clocked with the done replica's first stage, by an inverter equal to
* the replica's and the ring's tap inverter on the same node.
xtapp tick xctl.tapcutb vcounter vcounter sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapn tick xctl.tapcutb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tick tick 0 5f
xca vcounter 0 tick count ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ovf counter
xcb vcounter 0 tick count cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 wrapb counter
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
cload_wrapb wrapb 0 5f

* counter A starts at 1023 and counter B at 511, with their clock low; the keepers take
* every preset node to its rail
.ic v(xca.o0)=1.6 v(xca.k1)=0 v(xca.xs0.x)=0 v(xca.xs0.xcore.xb)=1.6 v(xca.xs0.y)=1.6 v(xca.xs0.xcore.yb)=0
.ic v(xca.o1)=1.6 v(xca.k2)=0 v(xca.xs1.x)=0 v(xca.xs1.xcore.xb)=1.6 v(xca.xs1.y)=1.6 v(xca.xs1.xcore.yb)=0
.ic v(xca.o2)=1.6 v(xca.k3)=0 v(xca.xs2.x)=0 v(xca.xs2.xcore.xb)=1.6 v(xca.xs2.y)=1.6 v(xca.xs2.xcore.yb)=0
.ic v(xca.o3)=1.6 v(xca.k4)=0 v(xca.xs3.x)=0 v(xca.xs3.xcore.xb)=1.6 v(xca.xs3.y)=1.6 v(xca.xs3.xcore.yb)=0
.ic v(xca.o4)=1.6 v(xca.k5)=0 v(xca.xs4.x)=0 v(xca.xs4.xcore.xb)=1.6 v(xca.xs4.y)=1.6 v(xca.xs4.xcore.yb)=0
.ic v(xca.o5)=1.6 v(xca.k6)=0 v(xca.xs5.x)=0 v(xca.xs5.xcore.xb)=1.6 v(xca.xs5.y)=1.6 v(xca.xs5.xcore.yb)=0
.ic v(xca.o6)=1.6 v(xca.k7)=0 v(xca.xs6.x)=0 v(xca.xs6.xcore.xb)=1.6 v(xca.xs6.y)=1.6 v(xca.xs6.xcore.yb)=0
.ic v(xca.o7)=1.6 v(xca.k8)=0 v(xca.xs7.x)=0 v(xca.xs7.xcore.xb)=1.6 v(xca.xs7.y)=1.6 v(xca.xs7.xcore.yb)=0
.ic v(xca.o8)=1.6 v(xca.k9)=0 v(xca.xs8.x)=0 v(xca.xs8.xcore.xb)=1.6 v(xca.xs8.y)=1.6 v(xca.xs8.xcore.yb)=0
.ic v(xca.o9)=1.6 v(xca.k10)=0 v(xca.xs9.x)=0 v(xca.xs9.xcore.xb)=1.6 v(xca.xs9.y)=1.6 v(xca.xs9.xcore.yb)=0
.ic v(xca.ov)=0 v(xca.ovq)=1.6 v(xca.xovf.x)=1.6 v(xca.xovf.xcore.xb)=0 v(xca.xovf.y)=1.6 v(xca.xovf.xcore.yb)=0
.ic v(xcb.o0)=1.6 v(xcb.k1)=0 v(xcb.xs0.x)=0 v(xcb.xs0.xcore.xb)=1.6 v(xcb.xs0.y)=1.6 v(xcb.xs0.xcore.yb)=0
.ic v(xcb.o1)=1.6 v(xcb.k2)=0 v(xcb.xs1.x)=0 v(xcb.xs1.xcore.xb)=1.6 v(xcb.xs1.y)=1.6 v(xcb.xs1.xcore.yb)=0
.ic v(xcb.o2)=1.6 v(xcb.k3)=0 v(xcb.xs2.x)=0 v(xcb.xs2.xcore.xb)=1.6 v(xcb.xs2.y)=1.6 v(xcb.xs2.xcore.yb)=0
.ic v(xcb.o3)=1.6 v(xcb.k4)=0 v(xcb.xs3.x)=0 v(xcb.xs3.xcore.xb)=1.6 v(xcb.xs3.y)=1.6 v(xcb.xs3.xcore.yb)=0
.ic v(xcb.o4)=1.6 v(xcb.k5)=0 v(xcb.xs4.x)=0 v(xcb.xs4.xcore.xb)=1.6 v(xcb.xs4.y)=1.6 v(xcb.xs4.xcore.yb)=0
.ic v(xcb.o5)=1.6 v(xcb.k6)=0 v(xcb.xs5.x)=0 v(xcb.xs5.xcore.xb)=1.6 v(xcb.xs5.y)=1.6 v(xcb.xs5.xcore.yb)=0
.ic v(xcb.o6)=1.6 v(xcb.k7)=0 v(xcb.xs6.x)=0 v(xcb.xs6.xcore.xb)=1.6 v(xcb.xs6.y)=1.6 v(xcb.xs6.xcore.yb)=0
.ic v(xcb.o7)=1.6 v(xcb.k8)=0 v(xcb.xs7.x)=0 v(xcb.xs7.xcore.xb)=1.6 v(xcb.xs7.y)=1.6 v(xcb.xs7.xcore.yb)=0
.ic v(xcb.o8)=1.6 v(xcb.k9)=0 v(xcb.xs8.x)=0 v(xcb.xs8.xcore.xb)=1.6 v(xcb.xs8.y)=1.6 v(xcb.xs8.xcore.yb)=0
.ic v(xcb.o9)=0 v(xcb.k10)=1.6 v(xcb.xs9.x)=1.6 v(xcb.xs9.xcore.xb)=0 v(xcb.xs9.y)=1.6 v(xcb.xs9.xcore.yb)=0
.ic v(xcb.ov)=0 v(xcb.ovq)=1.6 v(xcb.xovf.x)=0 v(xcb.xovf.xcore.xb)=1.6 v(xcb.xovf.y)=1.6 v(xcb.xovf.xcore.yb)=0

.control
set num_threads=1
save v(done) v(tick) v(sck) v(vcontrol) i(vcontrol) i(vsampler) i(vcounter) v(ca0) v(cb0) v(ca1) v(cb1) v(ca2) v(cb2) v(ca3) v(cb3) v(ca4) v(cb4) v(ca5) v(cb5) v(ca6) v(cb6) v(ca7) v(cb7) v(ca8) v(cb8) v(ca9) v(cb9) v(ovf) v(xctl.tick) v(xctl.flag)
tran 5p 1.3u 0 0.5n

let supply = v(vcontrol)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let below = 0.2*supply
let above = 0.8*supply
meas tran tsck when v(sck)=$&half rise=1 from=15n
meas tran ttick when v(tick)=$&half rise=1 from=15n
meas tran treplica when v(xctl.tick)=$&half rise=1 from=15n
meas tran tdone when v(done)=$&half rise=1 from=15n

* carries settled within 10 % of the rails
meas tran tovf when v(ovf)=$&high rise=1 from=15n
meas tran ta9 when v(ca9)=$&low fall=1 from=15n
meas tran tb9 when v(cb9)=$&high rise=1 from=15n
meas tran tb8 when v(cb8)=$&low fall=1 from=15n
let tsettle = max(max(tovf, ta9), max(tb9, tb8))

* words at done and 1 us later
let tread = tdone
let thold = tdone + 1u
let word_errors = 0
let hold_errors = 0
meas tran r_ca0 find v(ca0) at=$&tread
meas tran h_ca0 find v(ca0) at=$&thold
if r_ca0 > below
  echo "error: ca0 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca0 > below
  echo "error: ca0 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca1 find v(ca1) at=$&tread
meas tran h_ca1 find v(ca1) at=$&thold
if r_ca1 > below
  echo "error: ca1 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca1 > below
  echo "error: ca1 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca2 find v(ca2) at=$&tread
meas tran h_ca2 find v(ca2) at=$&thold
if r_ca2 > below
  echo "error: ca2 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca2 > below
  echo "error: ca2 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca3 find v(ca3) at=$&tread
meas tran h_ca3 find v(ca3) at=$&thold
if r_ca3 > below
  echo "error: ca3 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca3 > below
  echo "error: ca3 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca4 find v(ca4) at=$&tread
meas tran h_ca4 find v(ca4) at=$&thold
if r_ca4 > below
  echo "error: ca4 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca4 > below
  echo "error: ca4 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca5 find v(ca5) at=$&tread
meas tran h_ca5 find v(ca5) at=$&thold
if r_ca5 > below
  echo "error: ca5 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca5 > below
  echo "error: ca5 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca6 find v(ca6) at=$&tread
meas tran h_ca6 find v(ca6) at=$&thold
if r_ca6 > below
  echo "error: ca6 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca6 > below
  echo "error: ca6 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca7 find v(ca7) at=$&tread
meas tran h_ca7 find v(ca7) at=$&thold
if r_ca7 > below
  echo "error: ca7 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca7 > below
  echo "error: ca7 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca8 find v(ca8) at=$&tread
meas tran h_ca8 find v(ca8) at=$&thold
if r_ca8 > below
  echo "error: ca8 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca8 > below
  echo "error: ca8 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ca9 find v(ca9) at=$&tread
meas tran h_ca9 find v(ca9) at=$&thold
if r_ca9 > below
  echo "error: ca9 wrong at done"
  let word_errors = word_errors + 1
end
if h_ca9 > below
  echo "error: ca9 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb0 find v(cb0) at=$&tread
meas tran h_cb0 find v(cb0) at=$&thold
if r_cb0 > below
  echo "error: cb0 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb0 > below
  echo "error: cb0 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb1 find v(cb1) at=$&tread
meas tran h_cb1 find v(cb1) at=$&thold
if r_cb1 > below
  echo "error: cb1 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb1 > below
  echo "error: cb1 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb2 find v(cb2) at=$&tread
meas tran h_cb2 find v(cb2) at=$&thold
if r_cb2 > below
  echo "error: cb2 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb2 > below
  echo "error: cb2 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb3 find v(cb3) at=$&tread
meas tran h_cb3 find v(cb3) at=$&thold
if r_cb3 > below
  echo "error: cb3 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb3 > below
  echo "error: cb3 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb4 find v(cb4) at=$&tread
meas tran h_cb4 find v(cb4) at=$&thold
if r_cb4 > below
  echo "error: cb4 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb4 > below
  echo "error: cb4 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb5 find v(cb5) at=$&tread
meas tran h_cb5 find v(cb5) at=$&thold
if r_cb5 > below
  echo "error: cb5 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb5 > below
  echo "error: cb5 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb6 find v(cb6) at=$&tread
meas tran h_cb6 find v(cb6) at=$&thold
if r_cb6 > below
  echo "error: cb6 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb6 > below
  echo "error: cb6 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb7 find v(cb7) at=$&tread
meas tran h_cb7 find v(cb7) at=$&thold
if r_cb7 > below
  echo "error: cb7 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb7 > below
  echo "error: cb7 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb8 find v(cb8) at=$&tread
meas tran h_cb8 find v(cb8) at=$&thold
if r_cb8 > below
  echo "error: cb8 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb8 > below
  echo "error: cb8 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_cb9 find v(cb9) at=$&tread
meas tran h_cb9 find v(cb9) at=$&thold
if r_cb9 < above
  echo "error: cb9 wrong at done"
  let word_errors = word_errors + 1
end
if h_cb9 < above
  echo "error: cb9 not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran r_ovf find v(ovf) at=$&tread
meas tran h_ovf find v(ovf) at=$&thold
if r_ovf < above
  echo "error: ovf wrong at done"
  let word_errors = word_errors + 1
end
if h_ovf < above
  echo "error: ovf not held 1 us after done"
  let hold_errors = hold_errors + 1
end
meas tran h_done find v(done) at=$&thold
if h_done < above
  echo "error: done not held 1 us"
  let hold_errors = hold_errors + 1
end

* power-down current of each block, after settling
meas tran icontrol avg i(vcontrol) from=1.2u to=1.3u
meas tran isampler avg i(vsampler) from=1.2u to=1.3u
meas tran icounter avg i(vcounter) from=1.2u to=1.3u

let sck_to_replica_ps = (treplica - tsck)*1e12
let sck_to_done_ns = (tdone - tsck)*1e9
let carry_ns = (tsettle - ttick)*1e9
let done_slack_ns = (tdone - tsettle)*1e9
let pd_control_ua = abs(icontrol)*1e6
let pd_samplers_ua = abs(isampler)*1e6
let pd_counters_ua = abs(icounter)*1e6
print sck_to_replica_ps sck_to_done_ns carry_ns done_slack_ns word_errors hold_errors
print pd_control_ua pd_samplers_ua pd_counters_ua
.endc
.end
