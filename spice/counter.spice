* tspc toggle stages and the 10-bit ripple counter

* weak keeper inverter
.subckt counter_weak VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l: loses to the core at ss, -40 C
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l: loses to the stacked pull-up at ss, -40 C
.ends

* minimum inverter
.subckt counter_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

* tspc core: O = not D, taken on the rising edge of CK
.subckt counter_core VDD VSS CK D X Y O Q
xp1 a D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ standard vt: an hvt pair lost to the x keeper at ss, -40 C; l 0.2 cuts leakage 100x at ff, 125 C
xp2 X CK a VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair beats the x keeper at ss, -40 C
xn1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 3.75 ns period at ss
xn2 Y X b VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pair overpowers the y keeper
xn3 b CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pair overpowers the y keeper
xp4 O Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the o keeper
xn4 O Y c VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pair overpowers the o keeper
xn5 c CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pair overpowers the o keeper

* keepers for the 1 us hold with a frozen clock
xkx VDD VSS X xb counter_inv
xwx VDD VSS xb X counter_weak
xky VDD VSS Y yb counter_inv
xwy VDD VSS yb Y counter_weak
xwo VDD VSS Q O counter_weak
xqo VDD VSS O Q counter_inv
cw_o O VSS 0.5f $ wire estimate
.ends

* toggle stage with clear: the clock can be at either level while CLR is high, so O is pulled
* low, Y held high, and X pulled low only while the clock is high
.subckt counter_stage VDD VSS CK CLR CLRB D O Q B
xcore VDD VSS CK D X Y O Q counter_core
xclro O CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats the weak keeper only
xclry Y CLRB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the y keeper, and the evaluation once x is low
xclrx X CLR m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked with the clock, so it never fights the x pull-up
xclrk m CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked with the clock, so it never fights the x pull-up
xbuf VDD VSS Q B counter_inv
.ends

.subckt counter VDD VSS CK CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 OVF
xclrb VDD VSS CLR clrb counter_inv

* toggle chain: O is the true bit, its inverse clocks the next stage
xs0 VDD VSS CK CLR clrb o0 o0 k1 Q0 counter_stage
xs1 VDD VSS k1 CLR clrb o1 o1 k2 Q1 counter_stage
xs2 VDD VSS k2 CLR clrb o2 o2 k3 Q2 counter_stage
xs3 VDD VSS k3 CLR clrb o3 o3 k4 Q3 counter_stage
xs4 VDD VSS k4 CLR clrb o4 o4 k5 Q4 counter_stage
xs5 VDD VSS k5 CLR clrb o5 o5 k6 Q5 counter_stage
xs6 VDD VSS k6 CLR clrb o6 o6 k7 Q6 counter_stage
xs7 VDD VSS k7 CLR clrb o7 o7 k8 Q7 counter_stage
xs8 VDD VSS k8 CLR clrb o8 o8 k9 Q8 counter_stage
xs9 VDD VSS k9 CLR clrb o9 o9 k10 Q9 counter_stage

* sticky wrap flag: D low loads a one on every wrap of bit 9
xovf VDD VSS k10 CLR clrb VSS ov ovq OVF counter_stage
.ends
