ring dnl: fine-phase DNL of the drawn ring loaded by the samplers, at a bench bias current

* The ring runs alone, so its starving lines are tied to their diodes, the state that the
* bias cell's filters settle to. The samplers stay in precharge, as they are between START
* and STOP. bulwark.benches.ring_dnl takes the figure from the waveforms in ring_dnl.txt.

.option klu

* bench bias current through a pmos mirror, near 125 ps at tt
iref_source mirror 0 dc 10.3u
vmirror mirror_supply 0 {vdd}
xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the tdc benches' reference mirror
xmirror_out ib mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode

vdd vdd 0 {vdd}
vpd pd 0 0

* START at 2 ns through 1 kOhm with 100 ps edges, samplers clocked low
vrun run_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vrst rst_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vck ck_drive 0 0
rrun run_drive run 1k
rrst rst_drive rst 1k
rck ck_drive ck 1k

xring vdd 0 pd ib run rst run ib pb ib pb n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 cka ckb ring
xs0 vdd 0 ck n0 n1 ph0 phb0 sampler
xs1 vdd 0 ck n1 n2 ph1 phb1 sampler
xs2 vdd 0 ck n2 n3 ph2 phb2 sampler
xs3 vdd 0 ck n3 n4 ph3 phb3 sampler
xs4 vdd 0 ck n4 n5 ph4 phb4 sampler
xs5 vdd 0 ck n5 n6 ph5 phb5 sampler
xs6 vdd 0 ck n6 n7 ph6 phb6 sampler
xs7 vdd 0 ck n7 n8 ph7 phb7 sampler
xs8 vdd 0 ck n8 n9 ph8 phb8 sampler
xs9 vdd 0 ck n9 n10 ph9 phb9 sampler
xs10 vdd 0 ck n10 n11 ph10 phb10 sampler
xs11 vdd 0 ck n11 n12 ph11 phb11 sampler
xs12 vdd 0 ck n12 n13 ph12 phb12 sampler
xs13 vdd 0 ck n13 n14 ph13 phb13 sampler
xs14 vdd 0 ck n14 n0 ph14 phb14 sampler

* counter inputs and the phase outputs' loads
cka cka 0 5f
ckb ckb 0 5f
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

.control
set num_threads=1
save v(run) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14)
tran 10p 32n 0 10p
wrdata ring_dnl.txt v(run) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14)
.endc
.end
