bias chain noise at the starving gates, reference mirror to filtered lines

* The starving current's relative noise is 0.5 (gn v(ng) - gp v(pg)), with gn and gp the
* starving devices' gm/I taken from replicas on the lines. The same sum on the diode nodes gives
* the unfiltered chain, whose white and flicker parts are read at 100 kHz and 1 MHz. Everything
* the filter shapes is treated as one Lorentzian with the corner of the nbias line, integrated
* exactly over the window; what lies above it is integrated from 1/T only.

* reference mirror, dac, ring held in reset, bias cell with SETTLE low
iref_source mirror 0 dc 10u ac 1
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
vrun run_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rrun run_drive run 1k
vrst rst_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_drive rst 1k
vck ck 0 0
xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib_dac dac
vsense ib_dac ib 0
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

* replicas of one stage's starving devices, half the supply across each
vhalf half 0 {vdd/2}
xnreplica half ng 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.42 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpreplica half pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.8 l=0.35 ad=5.742 as=5.742 pd=40.18 ps=40.18

* relative starving current, lines and diode nodes
eline_n line mid ng 0 1
eline_p mid 0 pg 0 -1
ediode_n diode dmid ib 0 1
ediode_p dmid 0 pb 0 -1

.control
set num_threads=1
let alpha = 0
let gn = 0
let gp = 0
let fc = 0
let period12 = 0
let period20 = 0
let current12 = 0
let current20 = 0
let vs = 0
let half = 0
op
let const.vs = v(vdd)
let const.half = v(vdd)/2

* trim exponent near code 16, from the ring's frequency at codes 12 and 20
alter vt4 dc = 0
alter vt2 dc = $&vs
alter vt3 dc = $&vs
tran 20p 50n
let half = v(vdd)[0]/2
meas tran i12 avg i(vsense) from=0 to=1.5n
meas tran a12 when v(n0)=$&half rise=3
meas tran b12 when v(n0)=$&half rise=9
let const.period12 = (b12 - a12)/6
let const.current12 = i12
alter vt3 dc = 0
alter vt4 dc = $&vs
tran 20p 50n
let half = v(vdd)[0]/2
meas tran i20 avg i(vsense) from=0 to=1.5n
meas tran a20 when v(n0)=$&half rise=3
meas tran b20 when v(n0)=$&half rise=9
let const.period20 = (b20 - a20)/6
let const.current20 = i20
let const.alpha = ln(period12/period20)/ln(current20/current12)
alter vt2 dc = 0

* operating point at code 16, gm/I of the starving devices
op
let const.gn = @m.xnreplica.msky130_fd_pr__nfet_01v8[gm]/@m.xnreplica.msky130_fd_pr__nfet_01v8[id]
let const.gp = @m.xpreplica.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xpreplica.msky130_fd_pr__pfet_01v8_lvt[id])
let half_gn = 0.5*gn
let half_gp = -0.5*gp
alter eline_n gain = $&half_gn
alter eline_p gain = $&half_gp
alter ediode_n gain = $&half_gn
alter ediode_p gain = $&half_gp

* filter corner, from the nbias diode to its line
ac dec 50 10 10meg
let filter_db = db(v(ng)/v(ib))
meas ac corner when filter_db=-3.0103 fall=1
let const.fc = corner

* spectra, 20 points a decade from 10 Hz: 1 kHz, 100 kHz and 1 MHz are points 40, 80 and 100
noise v(line) iref_source dec 20 10 100meg
setplot previous
set lineplot = $curplot
noise v(diode) iref_source dec 20 10 100meg
setplot previous
set diodeplot = $curplot
setplot $lineplot
let line_psd = onoise_spectrum*onoise_spectrum
let f = real(frequency)
let diode_psd = {$diodeplot}.onoise_spectrum*{$diodeplot}.onoise_spectrum

* chain white and flicker at the diode nodes
let s1 = diode_psd[80]
let s2 = diode_psd[100]
let white = (1e6*s2 - 1e5*s1)/(1e6 - 1e5)
let flicker = (s1 - white)*1e5

* Lorentzian of the filter: plateau from 100 kHz, exact window integral
let window = 1e-6
let plateau = line_psd[80]*(1 + (1e5/fc)^2) - flicker/1e5
let tau = 1/(2*pi*fc)
let var_y = plateau*pi*fc/2
let var_lorentz = 2*var_y*tau^2*(window/tau - 1 + exp(-window/tau))

* whatever lies above the Lorentzian, from 1/T
let n = length(f)
let var_above = 0
let k = 1
while k < n
  if f[k] >= 1/window
    let model = plateau/(1 + (f[k]/fc)^2)
    let rest = line_psd[k] - model
    if rest > 0
      let weight = (sin(pi*f[k]*window)/(pi*f[k]))^2
      let var_above = var_above + rest*weight*(f[k] - f[k-1])
    end
  end
  let k = k + 1
end

let a = alpha
let jitter_lorentz_ps = 1e12*a*sqrt(var_lorentz)
let jitter_above_ps = 1e12*a*sqrt(var_above)
let jitter_1us_ps = sqrt(jitter_lorentz_ps^2 + jitter_above_ps^2)
let psd_1k = line_psd[40]
let psd_100k = line_psd[80]
let psd_1m = line_psd[100]
let corner_khz = fc/1e3
let gm_id_n = gn
let gm_id_p = gp
echo "rel_psd_1khz = $&psd_1k"
echo "rel_psd_100khz = $&psd_100k"
echo "rel_psd_1mhz = $&psd_1m"
echo "chain_white_psd = $&white"
echo "lorentz_plateau_psd = $&plateau"
echo "corner_khz = $&corner_khz"
echo "alpha = $&a"
echo "gm_id_n = $&gm_id_n"
echo "gm_id_p = $&gm_id_p"
echo "jitter_lorentz_ps = $&jitter_lorentz_ps"
echo "jitter_above_ps = $&jitter_above_ps"
echo "jitter_1us_ps = $&jitter_1us_ps"
.endc
.end
