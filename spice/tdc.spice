* bulwark-tdc macro: connects the blocks
* Blocks are created in the order samplers, ring, bias, DAC, then the rest. A mismatch sample's
* draws follow creation order, so a bench deck that holds only the first blocks (the samplers
* alone, or the samplers, ring, bias and DAC) gives each of its devices the macro's draw.

.subckt tdc VDD VSS IREF PD SETTLE T0 T1 T2 T3 T4 CLR START STOP
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9
+ CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 OVF DONE

* phase samplers on adjacent node pairs
xs0 VDD VSS sck n0 n1 PH0 phb0 sampler
xs1 VDD VSS sck n1 n2 PH1 phb1 sampler
xs2 VDD VSS sck n2 n3 PH2 phb2 sampler
xs3 VDD VSS sck n3 n4 PH3 phb3 sampler
xs4 VDD VSS sck n4 n5 PH4 phb4 sampler
xs5 VDD VSS sck n5 n6 PH5 phb5 sampler
xs6 VDD VSS sck n6 n7 PH6 phb6 sampler
xs7 VDD VSS sck n7 n8 PH7 phb7 sampler
xs8 VDD VSS sck n8 n9 PH8 phb8 sampler
xs9 VDD VSS sck n9 n10 PH9 phb9 sampler
xs10 VDD VSS sck n10 n11 PH10 phb10 sampler
xs11 VDD VSS sck n11 n12 PH11 phb11 sampler
xs12 VDD VSS sck n12 n13 PH12 phb12 sampler
xs13 VDD VSS sck n13 n14 PH13 phb13 sampler
xs14 VDD VSS sck n14 n0 PH14 phb14 sampler
cw_sck sck VSS 20f $ wire estimate, along the samplers

* ring
xring VDD VSS PD ib run rst cen ib pb ng pg n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 cka ckb ring
cw_run run VSS 20f $ wire estimate, along the ring
cw_rst rst VSS 20f $ wire estimate, along the ring
cw_cen cen VSS 10f $ wire estimate, control to ring
cw_cka cka VSS 5f $ wire estimate, tap to counter
cw_ckb ckb VSS 5f $ wire estimate, tap to counter

* filtered bias lines
xbias VDD VSS PD SETTLE ib pb ng pg bias

* reference current DAC
xdac VDD VSS IREF PD T0 T1 T2 T3 T4 ib dac
cw_ib ib VSS 10f $ wire estimate, dac to ring

* input buffers and control
xstart VDD VSS START sta schmitt
xstop VDD VSS STOP sto schmitt
xcontrol VDD VSS PD CLR sta sto run rst cen sck DONE control

* coarse counters on opposite phases
xca VDD VSS cka CLR CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 OVF counter
xcb VDD VSS ckb CLR CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 wrapb counter
.ends
