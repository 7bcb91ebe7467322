* start and stop latches, sampler clock and done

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

* line driver for RUN, RST and SCK
.subckt control_drive VDD VSS A Y
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4 into the last stage
xn1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fanout 4 into the last stage
xp2 Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 loads and 20 fF of wire in about 80 ps
xn2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 loads and 20 fF of wire in about 80 ps
.ends

* one step of the done delay: two inverters loaded as a counter stage loads its clock
.subckt control_step VDD VSS A Y
xi1 VDD VSS A m control_inv
xi2 VDD VSS m Y control_inv
cw_m m VSS 4f $ wire estimate with a tspc clock load
cw_y Y VSS 4f $ wire estimate with a tspc clock load
xs1 VSS m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate capacitor, slows the step to track a ripple stage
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

* run, reset and the sampler clock
* Two drivers in parallel on SCK: its 15 sampler loads take 250 fF, and a slow edge lets the
* samplers decide before the clock's midpoint. SCK is also high through CLR and PD, so that
* every sampler has decided once before the conversion's own clock; a first decision after
* power-up can leave a latch unflipped.
xu1 VDD VSS startn stop running control_nor
xu5 VDD VSS running runb control_inv
xu6 VDD VSS runb rund control_inv
cw_runb runb VSS 4f $ slows the freeze to follow the sampler clock
cw_rund rund VSS 4f $ slows the freeze to follow the sampler clock
xu2 VDD VSS rund RUN control_drive
xu9 VDD VSS rund CEN control_drive
xu3 VDD VSS startn RST control_drive
xu7 VDD VSS stop clear sckn control_nor
xu8 VDD VSS sckn sckin control_inv
xu4 VDD VSS sckin SCK control_drive
xu4b VDD VSS sckin SCK control_drive

* done after a replica of the ten-stage ripple
xd1 VDD VSS stop d1 control_step
xd2 VDD VSS d1 d2 control_step
xd3 VDD VSS d2 d3 control_step
xd4 VDD VSS d3 d4 control_step
xd5 VDD VSS d4 d5 control_step
xd6 VDD VSS d5 d6 control_step
xd7 VDD VSS d6 d7 control_step
xd8 VDD VSS d7 d8 control_step
xd9 VDD VSS d8 d9 control_step
xd10 VDD VSS d9 d10 control_step
xd11 VDD VSS d10 d11 control_step
xd12 VDD VSS d11 d12 control_step
xd13 VDD VSS d12 d13 control_step
xd14 VDD VSS d13 d14 control_step
xd15 VDD VSS d14 d15 control_step
xd16 VDD VSS d15 d16 control_step
xdn VDD VSS stop d16 donen control_nand
xdo VDD VSS donen DONE control_inv
.ends
