* ring stage
.subckt ring_stage VDD VSS IN OUT NBIAS PBIAS RUNB ENABLE TAPEN TAPEN_N RESET RESETB KEEP KEEPB TAP
xprun prail RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rail side: under 0.1 V drop at 240 uA, ss
xpstarve pupper PBIAS prail VDD sky130_fd_pr__pfet_01v8_lvt w=19.8 l=0.35 ad=5.742 as=5.742 pd=40.18 ps=40.18 $ 18 pbias units against the diode's one: lower overdrive, so the stage stays current-limited at ss and -40 C
xpinv OUT IN pupper VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ standard pmos at 0.15 um: strong for its gate load, so the stage is limited by its starving current
xninv OUT IN nlower VSS sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ lvt passes the starving current early in the edge
xnstarve nlower NBIAS nrail VSS sky130_fd_pr__nfet_01v8 w=9 l=0.42 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 18 nbias units against the diode's one: lower overdrive, so the stage stays current-limited at ss and -40 C
xnrun nrail ENABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rail side: under 0.1 V drop at 240 uA, ss

* rail keepers
* In reset the run devices are off and these hold the rail-side nodes at the rails, so START
* moves no rail node and draws no charge from the bias lines. They are weak, so a stage that
* disagrees with the reset pattern loses to its reset device at once.
xpkeep prail KEEPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: a few uA, far below the reset devices
xnkeep nrail KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: a few uA, far below the reset devices

* The run devices sit at the rails, so the starving devices see the whole supply and the
* ring trims at ss. The wave then takes up to 54 stage delays to stop after RUN falls, but
* the counter clocks are cut by the enable at once.

* reset, one device active per node
* The unused device of each pair has its gate tied off, so every node carries the same junction load.
xnreset OUT RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpreset OUT RESETB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hvt for leakage

* tap, nand and inverter
* Only stages 0 and 1 clock a counter. The other stages tie the nand's nmos enable to VSS, so
* their tap nets stay still while the input devices load the node as in the two live taps.
* While the count enable is high such a tap's tapb is held only by its input pmos, which
* recharges it every period.
xptapa tapb OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the node
xptapb tapb TAPEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xntapa tapb OUT tapmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the node
xntapb tapmid TAPEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xptapout TAP tapb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as the nand, hvt for leakage
xntapout TAP tapb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as the nand
.ends

* four diode units in series
.subckt ring_ncolumn D G S B
xunit0 D G mid0 B sky130_fd_pr__nfet_01v8 w=0.5 l=0.42 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nbias unit
xunit1 mid0 G mid1 B sky130_fd_pr__nfet_01v8 w=0.5 l=0.42 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nbias unit
xunit2 mid1 G mid2 B sky130_fd_pr__nfet_01v8 w=0.5 l=0.42 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nbias unit
xunit3 mid2 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.42 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nbias unit
.ends

.subckt ring_pcolumn D G S B
xunit0 D G mid0 B sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ pbias unit
xunit1 mid0 G mid1 B sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ pbias unit
xunit2 mid1 G mid2 B sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ pbias unit
xunit3 mid2 G S B sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ pbias unit
.ends

.subckt ring VDD VSS PD IB RUN RST CEN NB PB NG PG N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 CKA CKB

* bias diodes
* Each diode is four columns of four units in series: the W/L of one unit, so the starving devices
* stay in strong inversion, at sixteen times the gate area for flicker noise.
xnbias0 NB NB VSS VSS ring_ncolumn
xnbias1 NB NB VSS VSS ring_ncolumn
xnbias2 NB NB VSS VSS ring_ncolumn
xnbias3 NB NB VSS VSS ring_ncolumn
xnmirror0 PB NB VSS VSS ring_ncolumn
xnmirror1 PB NB VSS VSS ring_ncolumn
xnmirror2 PB NB VSS VSS ring_ncolumn
xnmirror3 PB NB VSS VSS ring_ncolumn
xpbias0 PB PB VDD VDD ring_pcolumn
xpbias1 PB PB VDD VDD ring_pcolumn
xpbias2 PB PB VDD VDD ring_pcolumn
xpbias3 PB PB VDD VDD ring_pcolumn

* power-down clamps
* The clamps sit on the diode nodes, not on the filtered lines, so nothing with a voltage
* across it touches the line side of the filter resistors.
xnclamp NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the nbias line within a few ns
xpclamp PB pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fills the pbias line within a few ns at ss
xnpd pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xppd pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate load, hvt for leakage

* run and enable
xnrunb runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 run gates of 6 um
xprunb runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 run gates of 6 um
xnenable enable runb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15 run gates
xpenable enable runb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 run gates, hvt for leakage

* tap enable from the count enable
xncenb cenb CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load
xpcenb cenb CEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate load, hvt for leakage
xntapen tapen cenb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 tap gates
xptapen tapen cenb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 tap gates, hvt for leakage

* reset
xnresetb resetb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7 reset gates
xpresetb resetb RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7 reset gates, hvt for leakage
xnreset reset resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 reset gates
xpreset reset resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 8 reset gates

* rail keeper lines, apart from the reset lines so that the reset edge keeps its load
* The keepers are released in power-down, where the stacks then leak through three off devices.
xnkeepb keepb RST keepmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of RST and not PD, stack of 2
xnkeepb_pd keepmid pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of RST and not PD, stack of 2
xpkeepb keepb RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 keeper gates, hvt for leakage
xpkeepb_pd keepb pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 keeper gates, hvt for leakage
xnkeep keep keepb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 15 keeper gates, edge not critical
xpkeep keep keepb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 keeper gates, hvt for leakage

* stages
* Nodes 0, 1 and the odd nodes reset low, the even nodes from 2 reset high. Stage 1 is the one
* stage that disagrees with the pattern, so its pmos keeper stays off and it does not fight
* its reset device.
xstage0 VDD VSS N14 N0 NG PG runb enable tapen tapen reset VDD keep keepb CKA ring_stage
xstage1 VDD VSS N0 N1 NG PG runb enable tapen tapen reset VDD keep VDD CKB ring_stage
xstage2 VDD VSS N1 N2 NG PG runb enable tapen VSS VSS resetb keep keepb tap2 ring_stage
xstage3 VDD VSS N2 N3 NG PG runb enable tapen VSS reset VDD keep keepb tap3 ring_stage
xstage4 VDD VSS N3 N4 NG PG runb enable tapen VSS VSS resetb keep keepb tap4 ring_stage
xstage5 VDD VSS N4 N5 NG PG runb enable tapen VSS reset VDD keep keepb tap5 ring_stage
xstage6 VDD VSS N5 N6 NG PG runb enable tapen VSS VSS resetb keep keepb tap6 ring_stage
xstage7 VDD VSS N6 N7 NG PG runb enable tapen VSS reset VDD keep keepb tap7 ring_stage
xstage8 VDD VSS N7 N8 NG PG runb enable tapen VSS VSS resetb keep keepb tap8 ring_stage
xstage9 VDD VSS N8 N9 NG PG runb enable tapen VSS reset VDD keep keepb tap9 ring_stage
xstage10 VDD VSS N9 N10 NG PG runb enable tapen VSS VSS resetb keep keepb tap10 ring_stage
xstage11 VDD VSS N10 N11 NG PG runb enable tapen VSS reset VDD keep keepb tap11 ring_stage
xstage12 VDD VSS N11 N12 NG PG runb enable tapen VSS VSS resetb keep keepb tap12 ring_stage
xstage13 VDD VSS N12 N13 NG PG runb enable tapen VSS reset VDD keep keepb tap13 ring_stage
xstage14 VDD VSS N13 N14 NG PG runb enable tapen VSS VSS resetb keep keepb tap14 ring_stage
.ends
