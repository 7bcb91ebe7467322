ring start: first period after START against the steady period, after two histories

* The ring runs from the dac and the filtered bias lines at code 16. The first start follows
* the operating point, the second follows a 60 ns run and 100 ns of reset. Each run's first
* period of n0 is compared with the mean of its periods 7 to 12.

.option klu

iref_source mirror 0 dc 10u
vmirror mirror_supply 0 {vdd}
xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out iref mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdd vdd 0 {vdd}
vpd pd 0 0
vsettle settle 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
vck ck 0 0

* START at 2 ns and 163 ns, STOP at 62 ns, through 1 kOhm with 100 ps edges
vrun run_drive 0 pwl(0 0 2n 0 2.1n {vdd} 62n {vdd} 62.1n 0 163n 0 163.1n {vdd})
vrst rst_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 63n 0 63.1n {vdd} 163n {vdd} 163.1n 0)
rrun run_drive run 1k
rrst rst_drive rst 1k

xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib dac
xbias vdd 0 pd settle ib pb ng pg bias
xring vdd 0 pd ib run rst run ib pb ng pg n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 cka ckb ring
xs0 vdd 0 ck n0 n1 q0 qb0 sampler
xs1 vdd 0 ck n1 n2 q1 qb1 sampler
xs2 vdd 0 ck n2 n3 q2 qb2 sampler
xs3 vdd 0 ck n3 n4 q3 qb3 sampler
xs4 vdd 0 ck n4 n5 q4 qb4 sampler
xs5 vdd 0 ck n5 n6 q5 qb5 sampler
xs6 vdd 0 ck n6 n7 q6 qb6 sampler
xs7 vdd 0 ck n7 n8 q7 qb7 sampler
xs8 vdd 0 ck n8 n9 q8 qb8 sampler
xs9 vdd 0 ck n9 n10 q9 qb9 sampler
xs10 vdd 0 ck n10 n11 q10 qb10 sampler
xs11 vdd 0 ck n11 n12 q11 qb11 sampler
xs12 vdd 0 ck n12 n13 q12 qb12 sampler
xs13 vdd 0 ck n13 n14 q13 qb13 sampler
xs14 vdd 0 ck n14 n0 q14 qb14 sampler
cka cka 0 5f
ckb ckb 0 5f

.control
set num_threads=1
let first_op_pct = 0
let first_reset_pct = 0
let lsb_ps = 0
let vs = 0
op
let const.vs = v(vdd)
save v(vdd) v(n0) v(ng) v(pg) v(ib) v(pb)
tran 20p 225n
let half = v(vdd)[0]/2

* first run, after the operating point
meas tran a1 when v(n0)=$&half rise=1 from=2n
meas tran a2 when v(n0)=$&half rise=2 from=2n
meas tran a7 when v(n0)=$&half rise=7 from=2n
meas tran a13 when v(n0)=$&half rise=13 from=2n
let steady = (a13 - a7)/6
let const.first_op_pct = 100*((a2 - a1)/steady - 1)
let const.lsb_ps = 1e12*steady/30

* second run, after a run and 100 ns of reset
meas tran b1 when v(n0)=$&half rise=1 from=163n
meas tran b2 when v(n0)=$&half rise=2 from=163n
meas tran b7 when v(n0)=$&half rise=7 from=163n
meas tran b13 when v(n0)=$&half rise=13 from=163n
let steady = (b13 - b7)/6
let const.first_reset_pct = 100*((b2 - b1)/steady - 1)

* line disturbance from the two starts
meas tran ng_before find v(ng) at=1.9n
meas tran ng_after find v(ng) at=225n
meas tran pg_before find v(pg) at=1.9n
meas tran pg_after find v(pg) at=225n
let ng_shift_mv = 1000*(ng_after - ng_before)
let pg_shift_mv = 1000*(pg_after - pg_before)

echo "first_period_op_pct = $&first_op_pct"
echo "first_period_reset_pct = $&first_reset_pct"
echo "lsb_ps = $&lsb_ps"
echo "ng_shift_mv = $&ng_shift_mv"
echo "pg_shift_mv = $&pg_shift_mv"
.endc
.end
