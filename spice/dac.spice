.subckt dac_cell VDD PBIAS CASCODE OUT
xunit drain PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.28 uA unit, lvt for headroom at ss
xcascode OUT CASCODE drain VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1, Vdsat 0.11 to 0.18 V; L 1 keeps off-state leakage at 19 nA, ff 125 C
.ends

.subckt dac_octet VDD PBIAS CASCODE OUT
xcell0 VDD PBIAS CASCODE OUT dac_cell
xcell1 VDD PBIAS CASCODE OUT dac_cell
xcell2 VDD PBIAS CASCODE OUT dac_cell
xcell3 VDD PBIAS CASCODE OUT dac_cell
xcell4 VDD PBIAS CASCODE OUT dac_cell
xcell5 VDD PBIAS CASCODE OUT dac_cell
xcell6 VDD PBIAS CASCODE OUT dac_cell
xcell7 VDD PBIAS CASCODE OUT dac_cell
.ends

.subckt dac_reference VDD PBIAS
xunit0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 1 of 20
xunit1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 2 of 20
xunit2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 3 of 20
xunit3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 4 of 20
xunit4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 5 of 20
xunit5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 6 of 20
xunit6 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 7 of 20
xunit7 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 8 of 20
xunit8 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 9 of 20
xunit9 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 10 of 20
xunit10 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 11 of 20
xunit11 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 12 of 20
xunit12 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 13 of 20
xunit13 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 14 of 20
xunit14 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 15 of 20
xunit15 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 16 of 20
xunit16 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 17 of 20
xunit17 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 18 of 20
xunit18 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 19 of 20
xunit19 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit 20 of 20
.ends

.subckt dac VDD VSS IREF PD T0 T1 T2 T3 T4 IB
* power-down inverter
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt: off-state leakage at ff 125 C
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* reference input
xinput IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1/2 at 10 uA: gm/ID 4.4, 8 um2 for flicker
xpark_input IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
cw_iref IREF VSS 5f $ wire estimate

* pmos reference diode
xcopy pbias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=4 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ 0.72 of the input diode, 7.2 uA: 0.36 uA a unit
xreference VDD pbias dac_reference
xpark_pbias pbias pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
cw_pbias pbias VSS 15f $ wire estimate

* wide-swing cascode bias
xcopy_bias pcascode IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=6 ad=0.1566 as=0.1566 pd=2.16 ps=2.16 $ 0.18 of the input diode, 1.8 uA, five unit currents
xenable enabled PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series switch, a few mV at 2.5 uA
xbias pcascode pcascode enabled VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit at five unit currents: the units keep their margin at ss
xpark_pcascode pcascode PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
cw_pcascode pcascode VSS 15f $ wire estimate

* The cascode bias is parked at VSS, not VDD, because the bias diode then recharges it
* at once on release. The units are off anyway with pbias at VDD.

* base, 24 units
* The base keeps the largest step near 3 % in frequency and spans the fast hot and slow cold
* corners of the extracted ring.
xbase0 VDD pbias pcascode IB dac_octet
xbase1 VDD pbias pcascode IB dac_octet
xbase2 VDD pbias pcascode IB dac_octet

* bit 0, 1 unit
xpass0 gate0 T0 pcascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, static
xoff0 gate0 T0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
xbit0 VDD pbias gate0 IB dac_cell

* bit 1, 2 units
xpass1 gate1 T1 pcascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, static
xoff1 gate1 T1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
xbit1_0 VDD pbias gate1 IB dac_cell
xbit1_1 VDD pbias gate1 IB dac_cell

* bit 2, 4 units
xpass2 gate2 T2 pcascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, static
xoff2 gate2 T2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
xbit2_0 VDD pbias gate2 IB dac_cell
xbit2_1 VDD pbias gate2 IB dac_cell
xbit2_2 VDD pbias gate2 IB dac_cell
xbit2_3 VDD pbias gate2 IB dac_cell

* bit 3, 8 units
xpass3 gate3 T3 pcascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, static
xoff3 gate3 T3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
xbit3 VDD pbias gate3 IB dac_octet

* bit 4, 16 units
xpass4 gate4 T4 pcascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, static
xoff4 gate4 T4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, hvt
xbit4_0 VDD pbias gate4 IB dac_octet
xbit4_1 VDD pbias gate4 IB dac_octet
cw_ib IB VSS 10f $ wire estimate
.ends
