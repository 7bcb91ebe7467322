stability of the bias-line precharge buffers in unity gain on their lines

* Each loop is cut at the buffer's output, ahead of both its feedback input and the T-switch,
* because the line also returns to the buffer's other input through the filter resistor. The
* loop gain comes from a voltage and a current injection at the cut (Middlebrook's general
* form), since neither side of the cut is a low impedance at every frequency.

* reference mirror, dac at code 16 and the ring's diodes, ring held in reset
iref_source mirror 0 dc 10u
vmirror mirror_supply 0 {vdd}
xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out iref mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdd vdd 0 {vdd}
vpd pd 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
vrun run 0 0
vrst rst 0 {vdd}
xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib dac
xring vdd 0 pd ib run rst run ib pb ng pg n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 cka ckb ring

* An idle, unpowered copy of the bias cell brings its subcircuits into the deck.
xidle 0 0 0 0 0 0 0 0 bias

* buffers enabled, as while SETTLE is high
venable enable 0 {vdd}
venableb enableb 0 0
xreference vdd 0 enable enableb ib nfold pfold ncasc pcasc pmcasc bias_reference
xnbuffer vdd 0 enable ib nout nbuffer nfold pfold ncasc pcasc bias_nbuffer
xpbuffer vdd vdd 0 vdd enable enableb pb pout pbuffer nfold pfold ncasc pmcasc bias_pbuffer
vnprobe nout nbuffer dc 0 ac 1
inprobe 0 nout dc 0 ac 0
vpprobe pout pbuffer dc 0 ac 0
ipprobe 0 pout dc 0 ac 0
xnswitch vdd 0 enable enableb enable enableb nout ib ng bias_nswitch
xpswitch vdd 0 enable enableb enable enableb pout pb pg bias_pswitch
xnline ib ng 0 bias_nline
xpline pb pg vdd 0 bias_pline

.control
set num_threads=1
let margin_n = 0
let margin_p = 0
let unity_n_mhz = 0
let unity_p_mhz = 0
let gain_n_db = 0
let gain_p_db = 0
let static_n_mv = 0
let static_p_mv = 0
op
let const.static_n_mv = 1000*(v(nout) - v(ib))
let const.static_p_mv = 1000*(v(pout) - v(pb))

* nbias buffer: voltage injection, then current injection
ac dec 40 10 10g
alter vnprobe acmag=0
alter inprobe acmag=1
ac dec 40 10 10g
let tv = -ac1.nbuffer/ac1.nout
let iab = -vnprobe#branch
let ti = -iab/(1 + iab)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_n when loop_db=0 fall=1
meas ac phase_n find loop_deg at=unity_n
meas ac dc_gain_n_db find loop_db at=10
let const.margin_n = 180 + phase_n
let const.unity_n_mhz = unity_n/1e6
let const.gain_n_db = dc_gain_n_db

* pbias buffer
alter inprobe acmag=0
alter vpprobe acmag=1
ac dec 40 10 10g
alter vpprobe acmag=0
alter ipprobe acmag=1
ac dec 40 10 10g
let tv = -ac3.pbuffer/ac3.pout
let iab = -vpprobe#branch
let ti = -iab/(1 + iab)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_p when loop_db=0 fall=1
meas ac phase_p find loop_deg at=unity_p
meas ac dc_gain_p_db find loop_db at=10
let const.margin_p = 180 + phase_p
let const.unity_p_mhz = unity_p/1e6
let const.gain_p_db = dc_gain_p_db

echo "phase_margin_deg = $&margin_n"
echo "phase_margin_deg = $&margin_p"
echo "unity_gain_n_mhz = $&unity_n_mhz"
echo "unity_gain_p_mhz = $&unity_p_mhz"
echo "loop_gain_n_db = $&gain_n_db"
echo "loop_gain_p_db = $&gain_p_db"
echo "static_error_n_mv = $&static_n_mv"
echo "static_error_p_mv = $&static_p_mv"
.endc
.end
