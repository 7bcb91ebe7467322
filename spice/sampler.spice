.subckt sampler_nor VDD VSS A B Y
xm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only 3 fF to pull down
xm2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only 3 fF to pull down
xm3 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of 2, drives 3 fF; 0.2 um: off-state leakage
xm4 Y B mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of 2, drives 3 fF; 0.2 um: off-state leakage
cw_mid mid VSS 0.1f $ wire estimate
.ends

.subckt sampler VDD VSS CK INP INN Q QB

* local clock buffer
* The shared SCK line only sees the first inverter, and the second one gives the tail and the
* precharge devices a sharp edge of their own at every corner.
xck1 clockb CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls clockb down within 40 ps at ss
xck2 clockb CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge edge only; hvt, off in power-down
xck3 clock clockb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: 25 fF of tail and precharge gates in under 150 ps at ss
xck4 clock clockb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge edge only; 0.2 um, off in power-down
cw_clock clock VSS 1f $ wire estimate
cw_clockb clockb VSS 0.5f $ wire estimate

* nmos input pair and tail
xm1 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: offset near 0.03 LSB rms at 3 fF ring load
xm2 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: offset near 0.03 LSB rms at 3 fF ring load
xm3 tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: carries both bleeds and the nmos pair
xm4 dp clock tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bleed; 3 um: both crossing kinds sample within 11 ps
xm5 dn clock tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bleed; 3 um: both crossing kinds sample within 11 ps

* pmos input pair
xm6 dp INP ptail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: gm near the nmos pair
xm7 dn INN ptail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: gm near the nmos pair

* The pmos tail is switched off by the decision, not by the clock, so the held decision draws no
* static current. Through reset it is on but idle, because dp and dn sit at VDD.
xm8 pset set VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack, below the bleeds; swapped stacks load set and reset alike; hvt: hold leakage
xm9 ptail reset pset VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack, below the bleeds; swapped stacks load set and reset alike; hvt: hold leakage
xm10 preset reset VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack, below the bleeds; swapped stacks load set and reset alike; hvt: hold leakage
xm11 ptail set preset VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack, below the bleeds; swapped stacks load set and reset alike; hvt: hold leakage

* regenerative latch
xm12 lp ln dp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, as the input pair; lvt: regenerates at ss and 1.62 V
xm13 ln lp dn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, as the input pair; lvt: regenerates at ss and 1.62 V
xm14 lp ln hp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um at minimum lvt length; lvt: regenerates at ss and 1.62 V
xm15 ln lp hn VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um at minimum lvt length; lvt: regenerates at ss and 1.62 V

* The lvt pair leaks about 1 uA at ff and 125 C. Each side gets its own header, switched off when
* its output has fallen, so the off device is stacked and the on device holds the other side.
* A near-balanced input can leave both outputs below the inverter threshold with both headers
* off, and the keepers then pull the loser back up.
xm16 hp set VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as the lvt device; 0.2 um: hold leakage
xm17 hn reset VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as the lvt device; 0.2 um: hold leakage
xm18 lp ln VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, restores a loser left below the inverter threshold; 0.2 um: hold leakage
xm19 ln lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, restores a loser left below the inverter threshold; 0.2 um: hold leakage

* precharge
xm20 lp clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ full reset within 0.5 ns at ss; 0.2 um: hold leakage
xm21 ln clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ full reset within 0.5 ns at ss; 0.2 um: hold leakage
xm22 dp clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full reset within 0.5 ns at ss; 0.2 um: hold leakage
xm23 dn clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full reset within 0.5 ns at ss; 0.2 um: hold leakage
xm24 lp clock ln VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equalizer, clears the last decision; 0.2 um: hold leakage
xm25 dp clock dn VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equalizer, clears the last decision; 0.2 um: hold leakage

* Equal inverters isolate lp and ln from the set-reset latch. A latch gate on lp directly
* would load it by the held state and give hysteresis toward the last decision.
xm26 set lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls set down only in reset
xm27 set lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: fast set; 0.2 um: reset leakage
xm28 reset ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls reset down only in reset
xm29 reset ln VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: fast reset; 0.2 um: reset leakage

* set-reset latch
xq VDD VSS reset QB Q sampler_nor
xqb VDD VSS set Q QB sampler_nor

cw_dp dp VSS 0.5f $ wire estimate
cw_dn dn VSS 0.5f $ wire estimate
cw_lp lp VSS 1f $ wire estimate
cw_ln ln VSS 1f $ wire estimate
cw_tail tail VSS 0.5f $ wire estimate
cw_ptail ptail VSS 0.5f $ wire estimate
cw_pset pset VSS 0.1f $ wire estimate
cw_preset preset VSS 0.1f $ wire estimate
cw_hp hp VSS 0.2f $ wire estimate
cw_hn hn VSS 0.2f $ wire estimate
cw_set set VSS 0.5f $ wire estimate
cw_reset reset VSS 0.5f $ wire estimate
.ends
