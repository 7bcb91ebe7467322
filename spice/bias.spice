* line capacitor, 3.4 pF
.subckt bias_ncap LINE VSS
xcap VSS LINE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate 0.4 to 0.6 V above the lvt threshold: strong inversion
.ends

.subckt bias_pcap LINE VDD
xcap VDD LINE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate 0.3 to 0.5 V beyond the lvt threshold: strong inversion
.ends

* four units in series, as in the ring's nbias diode
.subckt bias_ncolumn D G S B
xunit0 D G mid0 B sky130_fd_pr__nfet_01v8 w=30 l=0.42 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ the ring's nbias unit at 60 times its width
xunit1 mid0 G mid1 B sky130_fd_pr__nfet_01v8 w=30 l=0.42 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as above
xunit2 mid1 G mid2 B sky130_fd_pr__nfet_01v8 w=30 l=0.42 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as above
xunit3 mid2 G S B sky130_fd_pr__nfet_01v8 w=30 l=0.42 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as above
.ends

* folded cascode buffer for the nbias line, nmos inputs
.subckt bias_nbuffer VDD VSS ENABLE IN FB OUT NFOLD PFOLD NCASC PCASC
xtail_0 tail NFOLD tailsw VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 860 uA at tt: slews 40 pF through 1 V in about 50 ns
xtail_1 tail NFOLD tailsw VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 2 of 2
xtailsw tailsw ENABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch, about 50 mV
xinp_0 fold1 IN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/I near 16 /V at tt: high gm against the folding sources' and gate area, for a low offset
xinp_1 fold1 IN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 2 of 4
xinp_2 fold1 IN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 3 of 4
xinp_3 fold1 IN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 4 of 4
xinn_0 fold2 FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the other input
xinn_1 fold2 FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 2 of 4
xinn_2 fold2 FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 3 of 4
xinn_3 fold2 FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 4 of 4
xsource1_0 fold1 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 1.3 mA at tt, above the tail current; standard threshold, whose mismatch is half the lvt device's
xsource1_1 fold1 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 5
xsource1_2 fold1 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 5
xsource1_3 fold1 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 5
xsource1_4 fold1 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 5 of 5
xsource2_0 fold2 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 1.3 mA at tt, above the tail current; standard threshold, whose mismatch is half the lvt device's
xsource2_1 fold2 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 5
xsource2_2 fold2 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 5
xsource2_3 fold2 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 5
xsource2_4 fold2 PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 5 of 5
xcascode1_0 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ twice the source's length for output resistance
xcascode1_1 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 10
xcascode1_2 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 10
xcascode1_3 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 10
xcascode1_4 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 5 of 10
xcascode1_5 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 6 of 10
xcascode1_6 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 7 of 10
xcascode1_7 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 8 of 10
xcascode1_8 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 9 of 10
xcascode1_9 mirror PCASC fold1 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 10 of 10
xcascode2_0 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ twice the source's length for output resistance
xcascode2_1 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 10
xcascode2_2 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 10
xcascode2_3 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 10
xcascode2_4 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 5 of 10
xcascode2_5 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 6 of 10
xcascode2_6 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 7 of 10
xcascode2_7 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 8 of 10
xcascode2_8 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 9 of 10
xcascode2_9 OUT PCASC fold2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 10 of 10
xmcascode1_0 mirror NCASC low1 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ at the bias density, twice the mirror's length
xmcascode1_1 mirror NCASC low1 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ part 2 of 3
xmcascode1_2 mirror NCASC low1 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ part 3 of 3
xmcascode2_0 OUT NCASC low2 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ at the bias density, twice the mirror's length
xmcascode2_1 OUT NCASC low2 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ part 2 of 3
xmcascode2_2 OUT NCASC low2 VSS sky130_fd_pr__nfet_01v8 w=74.6667 l=1 ad=21.65 as=21.65 pd=149.9 ps=149.9 $ part 3 of 3
xmirror1_0 low1 mirror VSS VSS bias_ncolumn $ four columns: the ring diode's density, so the diode node sits at the output's level
xmirror1_1 low1 mirror VSS VSS bias_ncolumn $ part 2 of 4
xmirror1_2 low1 mirror VSS VSS bias_ncolumn $ part 3 of 4
xmirror1_3 low1 mirror VSS VSS bias_ncolumn $ part 4 of 4
xmirror2_0 low2 mirror VSS VSS bias_ncolumn $ four columns: the ring diode's density, so the diode node sits at the output's level
xmirror2_1 low2 mirror VSS VSS bias_ncolumn $ part 2 of 4
xmirror2_2 low2 mirror VSS VSS bias_ncolumn $ part 3 of 4
xmirror2_3 low2 mirror VSS VSS bias_ncolumn $ part 4 of 4
* The T-switch's resistance flattens the loop gain above the line's pole, so the output
* carries its own capacitor to roll the loop off below the buffer's parasitic poles.
xcomp0 OUT VSS bias_ncap
xcomp1 OUT VSS bias_ncap
.ends

* folded cascode buffer for the pbias line, pmos inputs
.subckt bias_pbuffer VDD VMIRROR VSS WELL ENABLE ENABLEB IN FB OUT NFOLD PFOLD NCASC PMCASC
xtail_0 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ 1.4 mA at tt: each input near half the folding source's current, so the mirror and sources add little offset
xtail_1 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 2 of 8
xtail_2 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 3 of 8
xtail_3 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 4 of 8
xtail_4 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 5 of 8
xtail_5 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 6 of 8
xtail_6 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 7 of 8
xtail_7 tail PFOLD tailsw WELL sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ part 8 of 8
xtailsw_0 tailsw ENABLEB WELL WELL sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ switch, about 20 mV; standard threshold, so it needs no header
xtailsw_1 tailsw ENABLEB WELL WELL sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ part 2 of 2
* The tail and the input pair sit in a well on VDD. On the switched supply, the well's rise at
* release lifted the pbias node 0.8 V above VDD through the input gates.
xinp_0 fold1 IN tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 0.5 um: lower Vsg, so the tail keeps its headroom at tt and ff; the pbias node carries its gate
xinp_1 fold1 IN tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 2 of 4
xinp_2 fold1 IN tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 3 of 4
xinp_3 fold1 IN tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 4 of 4
xinn_0 fold2 FB tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ as the other input
xinn_1 fold2 FB tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 2 of 4
xinn_2 fold2 FB tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 3 of 4
xinn_3 fold2 FB tail WELL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ part 4 of 4
xsource1_0 fold1 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ 1.4 mA at tt, about the tail current; 1 um for output resistance
xsource1_1 fold1 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ part 2 of 2
xsource2_0 fold2 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ 1.4 mA at tt, about the tail current; 1 um for output resistance
xsource2_1 fold2 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ part 2 of 2
xcascode1_0 shifted NCASC fold1 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 1 um: the cascode gates, 10 pF in all, settle within 60 ns
xcascode1_1 shifted NCASC fold1 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 4
xcascode1_2 shifted NCASC fold1 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 4
xcascode1_3 shifted NCASC fold1 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 4
xcascode2_0 OUT NCASC fold2 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 1 um: the cascode gates, 10 pF in all, settle within 60 ns
xcascode2_1 OUT NCASC fold2 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 2 of 4
xcascode2_2 OUT NCASC fold2 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 3 of 4
xcascode2_3 OUT NCASC fold2 VSS sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ part 4 of 4
xmcascode1_0 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ at the bias density; 0.5 um keeps the cascode bias node near 7 pF
xmcascode1_1 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 2 of 9
xmcascode1_2 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 3 of 9
xmcascode1_3 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 4 of 9
xmcascode1_4 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 5 of 9
xmcascode1_5 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 6 of 9
xmcascode1_6 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 7 of 9
xmcascode1_7 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 8 of 9
xmcascode1_8 shifted PMCASC high1 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 9 of 9
xmcascode2_0 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ at the bias density; 0.5 um keeps the cascode bias node near 7 pF
xmcascode2_1 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 2 of 9
xmcascode2_2 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 3 of 9
xmcascode2_3 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 4 of 9
xmcascode2_4 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 5 of 9
xmcascode2_5 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 6 of 9
xmcascode2_6 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 7 of 9
xmcascode2_7 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 8 of 9
xmcascode2_8 OUT PMCASC high2 VMIRROR sky130_fd_pr__pfet_01v8_lvt w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 9 of 9
xmirror1_0 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ standard threshold: the lvt device's is too low for this mirror at ff
xmirror1_1 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 2 of 9
xmirror1_2 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 3 of 9
xmirror1_3 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 4 of 9
xmirror1_4 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 5 of 9
xmirror1_5 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 6 of 9
xmirror1_6 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 7 of 9
xmirror1_7 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 8 of 9
xmirror1_8 high1 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 9 of 9
xmirror2_0 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ standard threshold: the lvt device's is too low for this mirror at ff
xmirror2_1 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 2 of 9
xmirror2_2 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 3 of 9
xmirror2_3 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 4 of 9
xmirror2_4 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 5 of 9
xmirror2_5 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 6 of 9
xmirror2_6 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 7 of 9
xmirror2_7 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 8 of 9
xmirror2_8 high2 mirror VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=93.3333 l=0.5 ad=27.07 as=27.07 pd=187.2 ps=187.2 $ part 9 of 9
* The mirror's diode node sits about 0.33 V below the output at every corner. The shift resistor
* holds the input side's drains at the output's level instead, so the mirror copies without a
* systematic error, and a matched sink on the output takes the resistor's current back out.
xshift shifted mirror VSS sky130_fd_pr__res_high_po w=1.41 l=9.2 $ 0.30 to 0.36 V at the sink's current
xsink1 mirror NCASC sink1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode at the folding cascodes' density: the sinks match 0.33 V apart
xsink1_source sink1 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ a fifth of a folding source, about 210 uA: the diode node settles in about 10 ns
xsink2 OUT NCASC sink2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the other sink
xsink2_source sink2 NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as the other sink
xcomp0 OUT VMIRROR bias_pcap
xcomp1 OUT VMIRROR bias_pcap
xpark_mirror mirror ENABLE VMIRROR VMIRROR sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the mirror off
.ends

* buffer bias from the nbias diode, 120 uA a branch at tt and 480 uA in the cascode branches
.subckt bias_reference VDD VSS ENABLE ENABLEB NB NFOLD PFOLD NCASC PCASC PMCASC
xcopy PFOLD NB copysw VSS sky130_fd_pr__nfet_01v8 w=12 l=0.42 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 nbias units: the pmos bias node, about 9 pF, settles within 30 ns of the nbias node
xcopysw copysw ENABLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switch
xpfold PFOLD PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ pmos bias unit, low overdrive for headroom; standard threshold, as every device on its gate
xpark_pfold PFOLD ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the pmos sources off
xnfold_source NFOLD PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ three pmos bias units: the nmos bias node, about 6 pF, follows within 20 ns
xnfold NFOLD NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ nmos bias unit at three times the current, low overdrive for headroom
xpark_nfold NFOLD ENABLEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the nmos sources off
xpcasc_source PCASC NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ four nmos bias units: the cascode gates settle within 60 ns
xpcasc PCASC PCASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ a tenth of the unit's W/L: the sources keep about an overdrive of margin
xpmcasc_source PMCASC NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ four nmos bias units
xpmcasc PMCASC PMCASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 0.3 of the unit's W/L: the mirror keeps its headroom at ff
xncasc_source_0 NCASC PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four pmos bias units
xncasc_source_1 NCASC PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 2 of 4
xncasc_source_2 NCASC PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 3 of 4
xncasc_source_3 NCASC PFOLD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ part 4 of 4
xncasc NCASC NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ a tenth of the unit's W/L: the sources keep about an overdrive of margin
cw_pfold PFOLD VSS 20f $ wire estimate
cw_nfold NFOLD VSS 20f $ wire estimate
.ends

* T-switch for the nbias line
.subckt bias_nswitch VDD VSS ENABLE ENABLEB LATE LATEB BUFFER REFERENCE LINE
* When off, the middle node follows the diode node, so the line-side device has no voltage across it.
* The line-side pair opens first, while the buffer still holds the middle node, and the buffer-side
* pair and the shunt follow a few ns later, so that their charge stays off the line.
xseries1n BUFFER LATE middle VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ transmission gate, nmos half for the low part of the swing
xseries1p BUFFER LATEB middle VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ transmission gate, pmos half for the high part of the swing
xseries2n middle ENABLE LINE VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ transmission gate, nmos half for the low part of the swing
xseries2p middle ENABLEB LINE VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ transmission gate, pmos half for the high part of the swing
xshunt middle LATE REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos: the nbias diode sits 0.9 to 1.2 V above VSS
* Dummies on the line take back the charge that the line-side pair releases as it opens, which
* would otherwise move the line by 1 to 6 mV.
xdummyn LINE ENABLEB LINE VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half the line-side nmos
xdummyp LINE ENABLE LINE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two thirds of the line-side pmos, from the hand-over runs
.ends

* T-switch for the pbias line
.subckt bias_pswitch VDD VSS ENABLE ENABLEB LATE LATEB BUFFER REFERENCE LINE
xseries1n BUFFER LATE middle VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ transmission gate, nmos half for the low part of the swing
xseries1p BUFFER LATEB middle VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ transmission gate, pmos half for the high part of the swing
xseries2n middle ENABLE LINE VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ transmission gate, nmos half for the low part of the swing
xseries2p middle ENABLEB LINE VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ transmission gate, pmos half for the high part of the swing
xshunt middle LATEB REFERENCE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos: the pbias diode sits 0.7 to 1.1 V below VDD
* Dummies on the line take back the charge that the line-side pair releases as it opens, which
* would otherwise move the line by 1 to 6 mV.
xdummyn LINE ENABLEB LINE VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half the line-side nmos
xdummyp LINE ENABLE LINE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two thirds of the line-side pmos, from the hand-over runs
.ends

* filter of the nbias line, 660 kOhm into 41 pF, corner near 6 kHz
.subckt bias_nline DIODE LINE VSS
xres DIODE LINE VSS sky130_fd_pr__res_high_po w=0.35 l=660 $ 325 Ohm a square nominal
xcap0 LINE VSS bias_ncap
xcap1 LINE VSS bias_ncap
xcap2 LINE VSS bias_ncap
xcap3 LINE VSS bias_ncap
xcap4 LINE VSS bias_ncap
xcap5 LINE VSS bias_ncap
xcap6 LINE VSS bias_ncap
xcap7 LINE VSS bias_ncap
xcap8 LINE VSS bias_ncap
xcap9 LINE VSS bias_ncap
xcap10 LINE VSS bias_ncap
xcap11 LINE VSS bias_ncap
.ends

* filter of the pbias line
.subckt bias_pline DIODE LINE VDD VSS
xres DIODE LINE VSS sky130_fd_pr__res_high_po w=0.35 l=660 $ 325 Ohm a square nominal
xcap0 LINE VDD bias_pcap
xcap1 LINE VDD bias_pcap
xcap2 LINE VDD bias_pcap
xcap3 LINE VDD bias_pcap
xcap4 LINE VDD bias_pcap
xcap5 LINE VDD bias_pcap
xcap6 LINE VDD bias_pcap
xcap7 LINE VDD bias_pcap
xcap8 LINE VDD bias_pcap
xcap9 LINE VDD bias_pcap
xcap10 LINE VDD bias_pcap
xcap11 LINE VDD bias_pcap
.ends

.subckt bias VDD VSS PD SETTLE NB PB NG PG

* enable, SETTLE and not PD
xpdb pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate load, hvt for leakage
xnpdb pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load
xpenb enableb SETTLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the pmos switches within a few ns; hvt for leakage
xpenb_pd enableb pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt for leakage
xnenb enableb SETTLE enmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of 2, drives the pmos switches
xnenb_pd enmid pdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of 2, drives the pmos switches
xpen enable enableb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nmos switches
xnen enable enableb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nmos switches
cw_enable enable VSS 20f $ wire estimate
cw_enableb enableb VSS 20f $ wire estimate

* buffer enable, after the switches
* The buffers turn off only once the switches have opened, because a buffer losing its supply
* while still on its line pulls the line by several mV.
xpbenb benableb enable VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the header off a few ns after the switches open
xnbenb benableb enable VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the header on within a few ns
xpben benable benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt for leakage
xnben benable benableb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one gate load a buffer
cw_benable benable VSS 20f $ wire estimate
cw_benableb benableb VSS 20f $ wire estimate

* supply switch
* The buffers' wide lvt devices leak about 11 uA at ff and 125 C with their gates parked, so
* the buffers and their bias run from a switched supply.
xheader_0 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ about 30 mV at the buffers' 8 mA at ss; hvt for its own leakage
xheader_1 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 2 of 10
xheader_2 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 3 of 10
xheader_3 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 4 of 10
xheader_4 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 5 of 10
xheader_5 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 6 of 10
xheader_6 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 7 of 10
xheader_7 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 8 of 10
xheader_8 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 9 of 10
xheader_9 supply benableb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ part 10 of 10
cw_supply supply VSS 50f $ wire estimate

* buffers, in unity gain
* The pbias buffer's mirror, tail switch and wells run from VDD, because the header's drop left
* its mirror and tail in triode at ss. The mirror and the tail switch are standard-threshold
* devices, parked off in power-down.
xreference supply VSS benable benableb NB nfold pfold ncasc pcasc pmcasc bias_reference
xnbuffer supply VSS benable NB nout nout nfold pfold ncasc pcasc bias_nbuffer
xpbuffer supply VDD VSS VDD benable benableb PB pout pout nfold pfold ncasc pmcasc bias_pbuffer
xnswitch VDD VSS enable enableb benable benableb nout NB NG bias_nswitch
xpswitch VDD VSS enable enableb benable benableb pout PB PG bias_pswitch

* filters
xnline NB NG VSS bias_nline
xpline PB PG VDD VSS bias_pline
.ends
