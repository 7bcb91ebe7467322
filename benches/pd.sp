power-down current of the macro at trim codes 0 and 31
.include $ROOT/spice/tdc.spice

* reference off, as in power-down; the mirror still loads IREF
vdd vdd 0 {vdd}
iref_source mirror 0 0
vmirror mirror_supply 0 {vdd}
xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out iref mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* inputs through 1 kOhm; clr pulses once so that every latch starts from a defined state
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k
vsettle settle_drive 0 0
rsettle settle_drive settle 1k
vclr clr_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rclr clr_drive clr 1k
vstart start_drive 0 0
rstart start_drive start 1k
vstop stop_drive 0 0
rstop stop_drive stop 1k
vt0 t0_drive 0 {bit0*vdd}
rt0 t0_drive t0 1k
vt1 t1_drive 0 {bit1*vdd}
rt1 t1_drive t1 1k
vt2 t2_drive 0 {bit2*vdd}
rt2 t2_drive t2 1k
vt3 t3_drive 0 {bit3*vdd}
rt3 t3_drive t3 1k
vt4 t4_drive 0 {bit4*vdd}
rt4 t4_drive t4 1k

xdut vdd 0 iref pd settle t0 t1 t2 t3 t4 clr start stop
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 ovf done tdc
cph0 ph0 0 5f
cph1 ph1 0 5f
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cph5 ph5 0 5f
cph6 ph6 0 5f
cph7 ph7 0 5f
cph8 ph8 0 5f
cph9 ph9 0 5f
cph10 ph10 0 5f
cph11 ph11 0 5f
cph12 ph12 0 5f
cph13 ph13 0 5f
cph14 ph14 0 5f
cca0 ca0 0 5f
cca1 ca1 0 5f
cca2 ca2 0 5f
cca3 ca3 0 5f
cca4 ca4 0 5f
cca5 ca5 0 5f
cca6 ca6 0 5f
cca7 ca7 0 5f
cca8 ca8 0 5f
cca9 ca9 0 5f
ccb0 cb0 0 5f
ccb1 cb1 0 5f
ccb2 cb2 0 5f
ccb3 cb3 0 5f
ccb4 cb4 0 5f
ccb5 cb5 0 5f
ccb6 cb6 0 5f
ccb7 cb7 0 5f
ccb8 cb8 0 5f
ccb9 cb9 0 5f
covf ovf 0 5f
cdone done 0 5f

.option klu
.control
set num_threads=1
save i(vdd)

* code 0; the current is read after the latches and the bias nodes have settled
tran 1n 300n
meas tran idd avg i(vdd) from=200n to=300n
let idd_ua = abs(idd) * 1e6
print idd_ua

* code 31
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
tran 1n 300n
meas tran idd avg i(vdd) from=200n to=300n
let idd_ua = abs(idd) * 1e6
print idd_ua
.endc
.end
