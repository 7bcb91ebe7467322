* start and stop latches, sampler clock, count enable and done

.subckt control_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for equal edges
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt control_nor VDD VSS A B Y
xpa m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.0 ps=4.0 $ series pair, 4x n
xpb Y B m VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.0 ps=4.0 $ series pair, 4x n
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt control_nand VDD VSS A B Y
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xna Y A m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
.ends

* line driver for RUN and RST
.subckt control_drive VDD VSS A Y
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4 into the last stage
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fanout 4 into the last stage
xp2 Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 loads and 20 fF of wire in about 80 ps
xn2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 loads and 20 fF of wire in about 80 ps
.ends

* driver for the SCK line
* SCK is high in power-down, so its pull-ups are on there and need no high threshold.
.subckt control_clock VDD VSS A Y
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on in power-down; fanout 3
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falling edge only
xp2 mb m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge only; hvt, off in power-down
xn2 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4 into the last stage
xp3 Y mb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15 local buffers, CEN and 20 fF of wire in about 100 ps at tt
xn3 Y mb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge only; off in power-down
.ends

* Copy of the counter's keepers and tspc core for the done replica. Keep it equal to
* counter_core in spice/counter.spice, device for device.
.subckt control_weak VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l: loses to the core at ss, -40 C
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l: loses to the stacked pull-up at ss, -40 C
.ends

.subckt control_core VDD VSS CK D X Y O Q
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
xkx VDD VSS X xb control_inv
xwx VDD VSS xb X control_weak
xky VDD VSS Y yb control_inv
xwy VDD VSS yb Y control_weak
xwo VDD VSS Q O control_weak
xqo VDD VSS O Q control_inv
cw_o O VSS 0.5f $ wire estimate
.ends

* replica toggle stage, loaded as a counter stage
* CLR presets O high instead of low, so that the first clock ripples a carry through every
* stage, as the count 1023 does. Its clock is low through the clear.
.subckt control_ripple VDD VSS CK CLR CLRB D O Q
xcore VDD VSS CK D X Y O Q control_core
xseto O CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the weak keeper at ss, -40 C; on in power-down, so standard threshold
xclry Y CLRB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the counter
xclrx X CLR m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the counter
xclrk m CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the counter
xbuf VDD VSS Q B control_inv
cw_b B VSS 5f $ output load, as a counter bit
.ends

* replica of the wrap flag stage: loads a one, as OVF does after 1023
.subckt control_flag VDD VSS CK CLR CLRB O Q
xcore VDD VSS CK VSS X Y O Q control_core
xclro O CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the counter
xclry Y CLRB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the counter
xclrx X CLR m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the counter
xclrk m CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the counter
.ends

.subckt control VDD VSS PD CLR STA STO RUN RST CEN SCK DONE

* clear or power-down
xr1 VDD VSS CLR PD clearn control_nor
xr2 VDD VSS clearn clear control_inv

* start latch
xs1 VDD VSS clear startb start control_nor
xs2 VDD VSS STA start startb control_nor
xs3 VDD VSS start startn control_inv

* stop latch, armed by start
xt0 VDD VSS STO start stopsetn control_nand
xt1 VDD VSS stopsetn stopset control_inv
xt2 VDD VSS clear stopb stop control_nor
xt3 VDD VSS stopset stop stopb control_nor

* sampler clock
* SCK is also high through CLR and PD, so that every sampler has decided once before the
* conversion's own clock; a first decision after power-up can leave a latch unflipped.
xk1 VDD VSS stop clear sckn control_nor
xk2 VDD VSS sckn SCK control_clock

* count enable and run, both taken from the SCK line
* CEN is the inverse of SCK, so the counter clocks are cut right after the sampler clock rises.
* RUN falls a few gates later, once the samplers have taken the ring's state.
xe1 CEN SCK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises in clear only; hvt for leakage
xe2 CEN SCK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring's enable inverter and 10 fF of wire within 50 ps
xu1 VDD VSS startn SCK running control_nor
xu2 VDD VSS running RUN control_drive
xu3 VDD VSS startn RST control_drive

* done replica
* The replica clock rises where the ring's tap gates stop passing an edge (two inverters and
* the tap gate after CEN), through a tap-sized inverter, and then ripples a 1023 to 1024 carry
* through sixteen real toggle stages (six of margin) and the wrap flag stage. The clock is gated
* by the stop latch, not by the clear, since CEN rises only after the clear has fallen.
xd1 VDD VSS CEN cenb control_inv
xd2 VDD VSS cenb tapen control_inv
xd3 VDD VSS tapen stopb tapcut control_nor
xd4 VDD VSS tapcut tapcutb control_inv
xd5 tick tapcutb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ring's tap inverter
xd6 tick tapcutb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ring's tap inverter
cw_tick tick VSS 5f $ wire estimate, as tap to counter
xd10 VDD VSS tick clear clearn o0 o0 q0 control_ripple
xd11 VDD VSS q0 clear clearn o1 o1 q1 control_ripple
xd12 VDD VSS q1 clear clearn o2 o2 q2 control_ripple
xd13 VDD VSS q2 clear clearn o3 o3 q3 control_ripple
xd14 VDD VSS q3 clear clearn o4 o4 q4 control_ripple
xd15 VDD VSS q4 clear clearn o5 o5 q5 control_ripple
xd16 VDD VSS q5 clear clearn o6 o6 q6 control_ripple
xd17 VDD VSS q6 clear clearn o7 o7 q7 control_ripple
xd18 VDD VSS q7 clear clearn o8 o8 q8 control_ripple
xd19 VDD VSS q8 clear clearn o9 o9 q9 control_ripple
xd20 VDD VSS q9 clear clearn o10 o10 q10 control_ripple
xd21 VDD VSS q10 clear clearn o11 o11 q11 control_ripple
xd22 VDD VSS q11 clear clearn o12 o12 q12 control_ripple
xd23 VDD VSS q12 clear clearn o13 o13 q13 control_ripple
xd24 VDD VSS q13 clear clearn o14 o14 q14 control_ripple
xd25 VDD VSS q14 clear clearn o15 o15 q15 control_ripple
xd26 VDD VSS q15 clear clearn flag flagq control_flag
xd27 VDD VSS flagq flagb control_inv
xdn VDD VSS stop flagb donen control_nand
xdo VDD VSS donen DONE control_inv
.ends
