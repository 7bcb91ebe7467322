Design notes
============

Each entry records a failure met while designing a block, its cause and the fix that the design now
carries.

Control
-------

RUN stuck low
   The RUN line never rose. SPICE node names are case-insensitive, so the internal net ``run`` and the
   port ``RUN`` were one net, driven by both the NOR gate and the line driver. The internal net is now
   ``running``.

Ring froze before the samplers were clocked
   At every corner RUN fell 8 to 130 ps before SCK rose, because the RUN path (NOR and driver) was as
   fast as the SCK path (driver alone). Crossings in that window would be lost from the word while the
   reference still counted them. RUN is now taken from the SCK line itself (see the next entries).

Counter clocks cut late at ss
   At ss the tap gates cut the counter clocks 1158 ps after the midpoint of SCK, inside the decoder's
   freeze window, because the count enable was a copy of RUN and RUN had been delayed behind SCK on
   purpose. The control bench also loaded SCK and RUN with lumped 150 and 120 fF, not with the macro.
   CEN is now the inverse of the SCK line, and RUN is a NOR of the SCK line and the start latch, so both
   follow the sampler clock by construction. The control bench runs the whole macro.

RUN close to its limit at tt
   With RUN taken from the SCK line through the NOR, two inverters and its driver, RUN fell 277 ps after
   SCK at tt against 312 ps. The two inverters were there only to delay RUN behind the old, slow SCK and
   are removed.

DONE before a long carry
   At ss DONE came 4.8 ns after STOP while a 511 to 512 or 1023 to overflow carry needs about 7 ns. The
   delay chain was made of inverter pairs with 5 to 9 fF on each step, while every counter output drives
   28 fF of keeper gate. DONE now waits for a replica of sixteen counter toggle stages with their
   keepers (six of them margin) and the wrap flag stage. The replica's outputs are preset high by
   the clear, so its first clock ripples a carry through every stage, and that clock rises where the
   ring's tap gates stop passing an edge.

DONE rose with STOP
   The first replica fired at the end of every clear. Its clock was gated by the clear, but CEN rises
   only after the clear has fallen and SCK has followed it, so the clock pulsed in between and the
   replica was spent before START. The replica's clock is now gated by the stop latch.

Counter
-------

Counter stood still at ss
   At ss, 1.62 V and -40 C, counter A counted no edge in 1025 clock periods. With the clock low, node X
   of the first stage rose only to 0.27 V, because its pull-up was a stacked pair of high-threshold pMOS
   devices, which at -40 C lost to the X keeper's nMOS of 0.42/1 um. The four pMOS devices of the TSPC
   core are standard-threshold devices and the keepers are 0.42/2 um.

Counter leakage of 6 uA at ff, 125 C
   In power-down the two counters drew 6.1 uA of the macro's 6.7 uA. The standard-threshold pMOS
   devices of the TSPC core, at L = 0.15 um, leak about 200 nA for each micrometre of width at ff and
   125 C. At L = 0.2 um the leakage falls by about two orders, and the core pMOS devices are
   0.84/0.2 um.

Counter gained 16 after a clear at ss
   At ss the 180 ns conversion read both counters 16 periods high. The clear assumed that every stage
   after the first had its clock high while CLR was high, which holds only when the count being
   cleared is zero. After a count of 15 the clock of stage 4 was low, then rose during the clear as
   stage 3 was cleared, and the evaluation beat the clear devices. Every stage now pulls O low, holds
   Y high, and pulls X low through a device in series with its clock, so the clear holds at either
   clock level without fighting the X pull-up. The counter bench clears from a count of 47 before its
   1025 periods.

Counter word changed 8 ns after the cut, not fixed
   In the control bench at tt, with STOP placed so that a rising N0 reached its tap gate about 270 ps
   before the midpoint of SCK, the tap gate cut CKA mid-pulse (1.68 V for about 300 ps). The first
   stage's output sat near 0.8 V for 7 ns, its inverse half-clocked the second stage, and the count
   settled 8 ns after SCK, after DONE, to a value that was neither the old count nor the new one. The
   ring's tap inverter is a minimum device with a high-threshold pMOS, so CKA rises slowly (about
   500 ps from N0 to CKA at ss) and a cut near the end of its rise leaves a runt, and the output
   keeper of 0.42/4 um regenerates slowly. A runt test on the counter alone (a pulse through a copy of
   the tap inverter, bisected on its width) settled 15 ns after the clock 1 ps from the boundary at tt,
   and not within 38 ns at ss. An output keeper of 0.42/1 um settled within 5 ns at tt, but at ss,
   -40 C it held O against the core's 0.84/0.2 um pull-up, so that no pulse of up to 2 ns through the
   tap inverter was counted and the counters of the control bench read 0. The keeper is back at
   0.42/4 um. The window of STOP instants that leaves a counter unsettled at DONE is a few ps wide
   per period, and the decoder refuses such a word as garbled. The next attempt is a stronger tap
   inverter in the ring, or a tap gate that cannot cut a pulse that has begun.

Replica preset lost at ss
   With the 0.42/1 um output keeper that was tried (previous entry), the replica's preset device (a high-threshold pMOS of 0.42 um)
   no longer won at ss, 1.62 V and -40 C. The replica outputs sat between the rails, the control drew
   320 uA in power-down and DONE never rose. The preset device is a standard-threshold pMOS of 0.84 um,
   which is on in power-down and so adds no leakage there, and it stays with the weak keeper.

Control drew 635 uA in power-down
   Each step of the DONE delay carried an nMOS of 0.42/1 um meant as a gate capacitor, but it was
   wired as a diode from the step's middle node to VSS, so the sixteen steps conducted whenever that
   node was high. The device became a gate capacitor with source and drain on VSS. The delay chain
   itself has since been replaced by the counter replica.

Ring
----

First ring too slow
   With minimum inverters and a mirror ratio of 4 the ring ran at 125 MHz. The inverter devices
   limited the current while the input ramped and left the starving devices in triode. The inverter
   devices are low-threshold, the run devices wider, and the mirror ratio larger.

No trim at ss with the run devices inside the stack
   With the run devices between the starving devices and the inverter, the ring at ss, 1.62 V and
   -40 C reached only 248 MHz at the DAC's top current (134 ps LSB), because three devices in series
   left too little voltage for the starving devices. The run devices were moved to the rails and the
   mirror ratio set to 12, so the starving devices see the whole supply and the ring trims at every
   corner (codes 18, 31 and 20 at tt, ss and ff, trim bench). The cost is a slower halt, since each
   stage's rail node holds enough charge to finish a transition: the wave stops 8 to 10 stage delays
   after RUN falls (``benches/ring.sp``). The counters do not see this, because the enable cuts the
   counter clocks directly.

Shared run switches
   One pair of run switches for the whole ring gave sneak paths through the shared rails: reset drew
   98 uA as stage 1 fought its reset device, and after RUN fell the nodes kept crossing for 78 stage
   delays. Every stage has its own run devices.

Ring not current-limited, so the trim lacked authority
   With the first cut's lvt pMOS inverters (2.52/0.35 um) the ring's frequency followed IB only as
   IB^0.45 at tt, because the inverters' own gate load and drive set much of each stage delay. A
   standard pMOS of 3.78/0.15 um and an lvt nMOS of 1.89/0.15 um carry less gate load for their
   drive, and the stage follows IB^0.55 at tt at about the same power for 125 ps.

Stacked diodes raised the mirror ratio
   Four units in series need a higher gate voltage than one unit at the same current, because of the
   body effect on the upper units, so the single-device starving stages ran about 30 % above twelve
   times IB. The DAC's unit current was lowered to suit.

Still slow at ss and -40 C with twelve units
   The trim bench saturated at code 31 at ss at both ends of the temperature range (149 ps at code 16
   at -40 C). At ss, 1.62 V and -40 C the starving devices' overdrive left too little headroom, and
   adding current barely helped (the frequency followed IB^0.3). Starving devices of 18 units run at
   a lower overdrive for the same frequency, and at ss and -40 C the ring reaches 125 ps at code 26.
   The slowest condition is now ss at -40 C, not at 125 C, and the fastest ff and tt at 125 C.

First periods after START no longer long
   Weak keepers now hold each stage's rail-side nodes at the rails in reset, except the pmos keeper of
   stage 1, the one stage that disagrees with the reset pattern. START then moves no rail node and
   the first period matches the steady one within 0.01 % after the operating point and after 100 ns
   of reset following a run, at tt, ss and ff (``benches/ring.sp``). The keepers are released in
   power-down.

Ring layout
-----------

Node wiring five times the estimate
   The first drawn ring carried 16.5 fF of wiring on every node against the schematic's 3 fF, because
   every met1 lane spanned the whole stage and the node tracks ran beside the tap tracks and across the
   tap and reset bands between the inverters and the nwell edge. Lanes now reach only from their
   contacts to their track, and the inverters stand next to the nwell edge, so the input track spans
   two bands. The node wires run on met4, above the met2 tracks that they cross. That gave 7.4 fF per
   node, with about 13 uW of ring power for each fF.

Node track across four bands
   With the keepers and the new inverter sizes the nodes carried 7.6 fF. The output track still
   crossed a reset band and a tap band on each side, ran 12.6 um between its end vias, and had the
   tap-enable track 1 um beside it over its whole length (0.75 fF). Each reset device now shares its
   band with the tap gate's input device, so every device on a node lies in the two bands next to the
   nwell edge and the output track is 7.8 um long. The reset and tap-enable lanes reach their met3
   rows (one tap-enable row on each side of the edge) through short stubs in place of tracks, and the
   input track shares its place with the rail track, whose pieces end beyond the inverters. The stage
   needs seven tracks in place of ten, so the pitch is 3.9 um and each node wire 6.8 um. A lane joined
   to its neighbour nearer the edge gets no via, so the output track ends at the reset devices, and
   the ties along the nwell edge sit at the well's enclosure rule. That gives 5.9 fF per node
   (``build/extracted/ring.spice``).

   The rest is mostly the devices' own contacts. Without li and poly the node carries 3.7 fF, and the
   two tap gate inputs alone (gate bar, contact and lane) cost 0.9 fF. More fingers on the inverters
   shorten the output track but add more poly and li than they save (4 fingers on the pMOS inverter
   gave 0.3 fF more).

Tap nets on tracks across the whole stage
   Every tap gate switches in every period while the count enable is high, and its inner and output
   nets ran on met2 tracks from the top of the stage to the bottom, with 10.4 and 10.8 fF of wiring.
   The tap gates stand next to the reset devices and their pMOS and nMOS devices share bands, which
   gives 4.3 and 2.8 fF.

Nodes 8 to 13 heavier than nodes 0 to 6
   The reset line ran on met3 0.8 um from the lower node channel and added 0.7 fF to the nodes on it.
   The node channels are now 1.2 um from the nwell edge and no met3 row lies near them, and the nodes
   agree within 0.5 %. N7 and N14, whose wires turn at the ends of the line where no stage lies beyond
   them, were 3 % lighter, and N0 and N6 1 %. Their wires are 0.6 to 2.6 um longer than the others.

Implant slivers where the end columns meet the line
   The bias columns' implants spanned their end column and met the stage implants at the line's ends
   at other heights, which left nsdm pieces narrower than 0.38 um. The end columns' implants stop
   0.2 um beyond their devices.

Jumps through full end columns
   The run and enable lines dropped to met1 beside the control column and crossed the end column on
   met1, which the diode columns now fill. The jumps cross on met3 and drop to met1 at the end
   column's inner edge, beside the line.

LVS against ideal capacitors
   signoff refuses a schematic with ideal elements, and ``spice/ring.spice`` holds its wire estimates as
   capacitors. ``make layout`` writes the schematic without them for LVS, since the extraction carries
   the drawn wiring.

Power above the row with the drawn ring
   With the extracted ring in every bench, active power at tt came to 0.771 mW against 0.7 mW (conv
   bench, code 6). The schematic had been held to 0.63 mW with 4 fF on each node, but the drawn ring
   carries 5.9 fF on every node and 4.3 and 2.8 fF on each stage's tap nets. One 180 ns conversion of
   the conv bench's deck at tt and code 6, with every block and each group of the extracted ring's
   devices on its own supply source (a run outside the benches), split the power as follows.

   ============================================================  ==========  ==========
   Supply                                                         Before      After
   ============================================================  ==========  ==========
   Ring stages (starving, run and inverter devices, keepers)      332 uW      328 uW
   Tap gates of the ring                                          172 uW      39 uW
   Counters                                                       192 uW      196 uW
   DAC (IREF copy, cascode bias, IB)                              33 uW       33 uW
   IREF                                                           18 uW       18 uW
   pbias diode branch                                             18 uW       18 uW
   Ring line drivers, control, samplers, Schmitt buffers, bias    6 uW        6 uW
   Total                                                          771 uW      637 uW
   ============================================================  ==========  ==========

   Every tap gate switched in every period, although only the taps of stages 0 and 1 clock a counter,
   and the thirteen others drew about 134 uW. In those stages the nand's nMOS enable is now tied to VSS
   in li, so tapb stays high and the tap output low, while the tap's input devices still load the node
   as in the two live taps. The ring then runs 1.3 % faster at the same code (126.1 against 124.5 ps at
   code 6 in the split run), because the held taps' nets no longer swing against the node. Stages 0 and
   1, whose nodes carry the live taps, now take 0.8 and 1.3 % longer than the mean stage delay, against
   0.0 and 0.1 % before (180 ns conversion of the conv bench at tt), which adds about 0.01 LSB to the
   fine-phase DNL. The conv bench at tt then gives 0.637 mW at code 6 (extracted ring, other blocks
   schematic), with the INL at 0.57 LSB and a word error of 1 LSB. The INL was 0.16 LSB before, and it
   rose because the 20 ns word now lies one LSB above its 155 crossings, within the word error. The
   crossings alone lie 0.2 LSB off their line. The DNL bench at tt reads 0.220 LSB against 0.151 LSB
   for the previous layout in the same bench (ring alone 0.068 and 0.069 LSB). The difference is one
   step of the bench's bisection, which brackets each sampler's effective crossing within about 10 ps:
   the high crossings' bracket moved from 35 to 45 ps to 25 to 36 ps after the clock, and the low
   crossings' stayed near 45 to 55 ps, so the two kinds now read 19 ps apart against 10 ps. The
   counters are now the largest item after the ring stages.

Sampler
-------

Latch stalled at ss
   A 1 mV input took over 2 ns to resolve at ss, 1.62 V and -40 C, because with standard or
   high-threshold latch devices both outputs stalled near 0.75 V (the two thresholds add up to about
   the supply). The cross-coupled latch devices are low-threshold.

Hold leakage of the low-threshold latch
   The low-threshold pMOS pair leaked about 1 uA at ff and 125 C while holding, through a shared
   header that the on side bypassed. Each side has its own header, switched off when that side's
   output has fallen, with a small keeper against a state where both headers are off.

Hysteresis toward the last decision
   The set-reset latch's gates loaded the two regenerating nodes differently depending on the held
   state, which gave about 15 mV of hysteresis. Two equal inverters now isolate the latch, and the
   latch is made of NOR gates.

Systematic offset at low common mode
   One pMOS tail stack loaded the set and reset sides differently, which gave 2.6 mV of offset at ff
   and low common mode. Two stacks in swapped order load both sides alike.

Previous decision remembered at ss
   The precharge devices were too weak for the larger tail and bleeds. The precharge devices are
   wider, and equalizers clear both node pairs.

Samplers decided before the clock's midpoint
   At tt a ring crossing 16 ps before the 50 % point of SCK was missed by the samplers, because the
   fifteen samplers load SCK with about 250 fF and its slow edge turns the tails on well below
   mid-supply. Two line drivers in parallel were a first fix; each sampler now has its own clock
   buffer (next entry).

Frequency kick after START
   The 57.3 ns result lies off the line through the 20 and 180 ns results by 1.1 LSB at tt, 3.1 LSB at
   ss and 6.9 LSB at ff, although the words match their ring crossings within the row function. The first ring periods after
   START run 8 to 12 % long and recover over tens of nanoseconds, so the deficit is not yet a fixed
   offset by 20 ns. With the run devices at the rails, each stage's rail-side node floats while RUN is
   low, and when RUN rises these nodes jump back to the rails and pull charge from nbias and pbias
   through the starving devices' gate capacitance. A first attempt spaced the conversions by 100 ns so
   that each one starts from a settled bias, as a user's will. That made the kick the same for every
   conversion but did not make it settle sooner (with 16 ns spacing tt had read 0.3 LSB and ff
   5.9 LSB, because the bias had not yet fallen back). The second attempt held the rail-side nodes
   at the rails in reset with weak keepers (Ring, First periods after START no longer long), and the
   conv bench then read 0.16, 0.17 and 0.14 LSB at tt, ss and ff, with every conversion starting
   from the same operating point.

First conversion after power-up read 2 LSB high
   In the typ bench the first conversion after the power-down release decoded 138 against 136
   crossings, while the others matched. Two samplers whose word had to change kept the state that
   their latches took at power-up, so the first decision of a sampler could leave its set-reset latch
   unflipped. SCK is now high through CLR and PD, so every sampler decides once on the reset pattern
   before the conversion's own clock.

Late sampling at ss
   At ss the conversions decode 1 to 2 LSB above the ring crossings counted up to the 50 % point of
   SCK: the words hold crossings that came 78 and 177 ps after that point, but not one at 243 ps.
   The samplers' decision lags the clock's midpoint by about 1.5 LSB at ss, against about 0.1 LSB at
   tt, since the clock edge into fifteen samplers is slow at ss and the tails need most of the swing.
   The local clock buffer in every sampler (next entries) gives an edge of 106 ps at ss, and the
   conv bench, which now counts the reference crossings up to the midpoint of a sampler's own clock,
   reads a word error of 1 LSB at tt, ss and ff.

Slow sampler clock at ss
   At ss SCK rose in 707 ps into about 440 fF of tails, precharge devices and wire, and the samplers
   took their decision 206 to 212 ps after its midpoint. Each sampler now has a two-inverter clock
   buffer, so the shared line carries fifteen small inverters (about 2.2 fF each) and has a driver
   of its own. The local clock rises in 85 ps at tt and 106 ps at ss (``benches/control.sp``).
   The samplers now take the ring's state a buffer delay after the midpoint of the shared line,
   so a word error counted against that midpoint includes the buffer delay.

Benches
-------

Reference crossings counted through the reset
   The word error counted ring crossings from the rise of CLR, but the reset devices move the nodes
   into their pattern and make crossings of their own, so a good word at ss showed an error of 9 LSB.
   Crossings are counted from the START pin's edge.

First clock of the offset staircase
   In the DNL bench's offset run, the first sampler clock after the operating point decided from an
   unsettled latch, so every sampler with a falling input showed a second flip. The first step is
   applied twice and its decision dropped.

LSB read from the search's table
   The trim bench reported the period that the search read at its code, over 8 periods inside the
   start transient, on a deck without the control, the counters or their wires. Measured on the whole
   macro at the same code, over 8 periods from 40 ns after START, the LSB at tt, 27 C came out 122.3 ps
   against the table's 124.6 ps (and 123.6 against 125.3 ps at -40 C), because the first periods after
   START run long. The trim bench now runs the search and the measurement in one ngspice session on
   the macro's own deck and prints the table's value only beside the measured one.

Edge times moved with the time step
   Two ss runs of the same control bench read the local clock edges as 136 and 156 ps, with a
   maximum step of 0.2 ns, against 106 ps with 10 ps. The 10 to 90 % points were interpolated across
   steps as long as the edge. The control bench now runs the conversion with a 10 ps maximum step and
   the 1 us hold in a second, coarse run.

Sampler bench left too little precharge
   With the clock bracket widened for the later decision, the first clock edge under test came 0.2 ns
   after the setting pulse had fallen, and at ss the outputs were not precharged at the edge. Every
   input and clock instant of the bench is now 0.5 ns later.

Crossing kinds sampled 32 to 40 ps apart
   The first cut's DNL bench took each sampler's offset from a static staircase, and gave 0.21 LSB at
   tt. The DNL bench now finds each sampler's effective crossing time for both kinds, with ramps at the
   ring's own slopes and crossing voltages (1.24 V and 0.38 V at tt), and on the first cut it read
   0.57 LSB at tt: the low crossing, which only the pMOS pair resolves, was taken 32 to 40 ps later
   than the high one, while the ring alone gave 0.20 LSB. The sampler alone on a sharp clock showed
   about 15 ps, so most of the difference came from the slow shared SCK edge. With the local clock
   buffer in every sampler the two kinds sit about 7 ps apart at tt (the DNL bench on an interim
   integration at code 4).

DNL bench past its time limit
   Ramps on shared ring nodes allow only seven disjoint pairs a cycle, so the bisection needed five
   patterns, and at about 2 s of run time for every nanosecond a DNL run took over 20 minutes. The ramp
   runs now use a copy of the macro's deck in which only the samplers' input nets are renamed, so each
   sampler is driven alone while the devices and their order, and with them a mismatch sample's draws,
   stay those of the macro. A bisection step is then four clocks for all thirty crossings.

DNL bisection window too narrow under mismatch
   In mismatch sample 1 of the DNL row, sampler 4 turned on the low crossing outside the window of
   40 ps around the median aperture that the bisection searched, so the sample gave no figure, and 8
   of the 20 samples failed in the same way. The window was centred from a coarse sweep of half the
   samplers on each kind, and its three steps left brackets of 10 ps. Every sampler and kind is now
   bisected on its own over a fixed window after the clock's midpoint. The samplers turned 4 to 58 ps
   after the clock in samples 1 and 2 at tt and 30 to 65 ps at ss and ff, so the window runs from -40
   to 120 ps.

DNL figure moved with the bisection's bracket
   With brackets of 5 ps and then 6 ps, the tt figure read 0.150 and then 0.202 LSB and the two
   crossing kinds 10.2 and 16.8 ps apart, because at the nominal corner every sampler shares one
   bracket and the midpoints of two brackets can be 5 ps off together. With 2 ps brackets tt read
   0.187 LSB and 14.9 ps, and samples 1 and 2 read 0.403 and 0.277 LSB (``signoff sim
   signoff/tdc.toml dnl --corner tt --samples 2``, extracted ring). The bench now bisects to brackets
   of 2.5 ps. The clock before each test, which sets the latch's last decision, holds the inputs at
   their rails instead of ramping them, because each ramp corner of its own costs the run a burst of
   short time steps.

DNL brackets left open at ss and under mismatch
   Both crossing kinds' test clocks were planned on one STOP to clock delay, the median over the four
   clocks of the last step. At ss the low kind's test clock came 10 to 17 ps later than planned in
   every step, so its tests landed below the brackets' middles, and the low kind's brackets ended
   25 ps wide (37.3 to 62.6 ps). In mismatch samples 1 and 2 at tt, 19 and 21 of the 30 brackets
   were wider than 2.5 ps (up to 6.3 ps), and 7 and 1 had closed to zero width on a test that landed
   outside them. The bench then read 0.227 LSB and 4.3 ps between the kinds at ss, and 0.421 and
   0.316 LSB in samples 1 and 2. Each kind's test clock is now planned on its own delay, and after
   the sixth step the bisection goes on, for twelve steps at most, until every bracket is 2.5 ps or
   finer. A bracket still wider then fails the bench. The test clock still moves by up to 3.5 ps from
   step to step with the other samplers' ramps, and the fifteen local clocks move together within
   0.2 ps, so sampler 0's clock stands for all of them. Samples 1 and 2 took seven and eight steps,
   ss seven and ff nine. With this and the held clock below, tt reads 0.185 LSB and 14.5 ps, samples
   1 and 2 read 0.463 and 0.305 LSB (``signoff sim signoff/tdc.toml dnl --corner tt --samples 2``),
   ss 0.322 LSB and 16.1 ps and ff 0.121 LSB and 15.1 ps (``--corner ss`` and ``--corner ff``), all
   with the extracted ring and the other blocks from their schematics. The tt brackets overlap the
   earlier ones (high kind 32.7 to 35.1 ps against 31.5 to 33.8 ps, low kind 47.6 to 49.1 ps against
   47.5 to 49.5 ps), so the 1.4 ps change between the kinds lies within the brackets.

Held clock from CLR
   To save a cycle, the clock that sets each latch's last decision before a test now comes from CLR
   at the start of the test's own cycle, since SCK is high whenever CLR is. A clear first lets SCK
   fall, and the held levels are applied after it. With a clear of 0.5 ns the stop latch stayed set
   at ss and SCK never fell before the next test, so the bench stopped with no sampler clock edge
   after CLR. The clear is now 1 ns, as in every cycle. SCK rises 0.9 ns (tt) to 1.3 ns (ss) after
   the CLR edge and falls 1.3 to 2 ns after the clear ends, so the held part takes 2.8 ns against
   5.2 ns for a cycle of its own.

Ramp runs on a coarse grid or a longer time step
   The ramp runs spend about 45 % of their time points in bursts of short steps at ramp corners.
   With every corner on a 10 ps grid shared by all samplers, a test's burst fell from about 330 to
   73 points, but at tt the kinds read 10.0 ps apart against 15.9 ps. A run of fixed tests showed
   the measured clock about 1.6 ps later with the gridded corners, which lie within 10 ps of the
   clock edge. A maximum step of 100 ps instead of 20 ps moved the turning points by 2 to 5 ps, and
   differently after the two held decisions. The sampler's decision is integrated at the 20 ps
   maximum step (steps of 12 and 20 ps through the first 130 ps after the clock edge at tt), and it
   regenerates over about 200 ps, so where the corners and the steps fall moves an effective
   crossing by about a picosecond. Both were dropped, and every test's waveforms stay as they were.

Operating point printed no line voltage
   After a transient that saved only the ring node, an operating point in the same session printed no
   vector for the bias lines, because the save list carries over between analyses. The session now
   clears the save list before every analysis.

CI over its budget
   The whole CI run on the commit "Crossing runs tabled by bulwark.crossings from make crossings"
   (``.ci/run`` on a clean clone, empty HOME, nothing else running) took 80 minutes and about 510 bench
   core-minutes on 8 cores, against 30 minutes and 180. The dnl bench took 333 of them in 23 runs of 12
   to 18 minutes: the search of three codes and the DNL run took about 3 minutes, the held-clock run
   about 1, and each of six or seven bisection steps about 1.3, every one a run of the whole macro,
   since every deck of a bench creates the same instances in the same order. conv took 61 (three runs
   of about 20 minutes), trim 45 (nine runs of 4 to 6), release 42 (three of 14 to 15), typ 22, and pd,
   stability, the faults and the ring's configuration about 6 together. conv, typ, release and dnl each
   run longer than the 12 minutes a bench is allowed.

   The whole CI run before it took 56 minutes and about 351 bench core-minutes. Each of the 39 runs of
   the trim, conv, typ, dnl and release benches began with the six steps of the search, about 100 ns of
   the macro. The benches now find the search's code from the two codes around the threshold
   (``trim.bracket``): code 16, then the codes that the counts so far place next to the threshold, with
   a step of 1.6 % a code until two counts give the slope. At tt the trim bench ran three codes at each
   temperature instead of five or six and read the same codes and LSBs as before (8, 6 and 4; 125.37,
   124.49 and 124.90 ps at -40, 27 and 125 C, ``signoff sim signoff/tdc.toml trim --corner tt``,
   extracted ring) in 25 % less CPU time. At ss and ff, where a code moves the frequency by about 0.8
   and 2.5 %, it ran four or five codes and read the same codes as the last CI run (28 and 19 at ss, 6
   and 4 at ff, at -40 and 125 C). The LSB window is two periods instead of four, typ waits 5 ns
   instead of 20 before PD falls and between conversions, and release runs 270 ns instead of 300.

   The floor is the simulator. The macro has 2,590 BSIM4 devices and 14,011 equations, and an
   iteration takes about 8.6 ms, nearly all of it in device evaluation, with four iterations a step
   of 20 ps. A bench therefore costs 1.5 to 2.3 s for every simulated ns. Faster settings were tried
   on code 16 at tt over 61 ns from the operating point, against 314.52 MHz with a 10 ps maximum
   step. The 20 ps step reads 0.17 % low, 30 ps 0.45 % low, error control with trtol of 0.5 to 2 and
   steps up to 50 or 100 ps 0.5 to 1.2 % low, and device bypass saved 15 % of the time but moved the
   frequency by 0.15 %. None of them was taken, because the trim steps are under 3 % and the LSB row
   allows 4 %.

   The CI run on the bias cell's hand-over fix took 112 minutes and about 680 bench core-minutes, on
   a machine on which the trim bench at tt and -40 C took 469 s on the commit before that fix and
   431 s on it. ``signoff/handover.toml`` added about 10 minutes, its ss run searching six codes. The
   longest runs of trim, conv, typ, dnl and release reached 70 to 78 % of their time-outs there, so
   the time-outs are now about twice those runs.

   With the searches, the DNL ring run and the release rows on the samplers, ring, bias and DAC and
   the bisections on the samplers alone, the CI run on the commit "Benches on prefix decks" took 79
   minutes (``signoff/tdc.toml`` 71, ``signoff/ring.toml`` 2, ``signoff/handover.toml`` 6) and about 370
   bench core-minutes: dnl 156 in 23 runs of 5.7 to 7.8 minutes, conv 87 in three runs of 28.5 to 29.2,
   trim 45 in six of 6.8 to 8.1, typ 34, handover 29 in six of 4.0 to 5.7, release 13 in three of 3.7
   to 5.0. signoff starts the benches in the order of the specification's rows, so typ, whose row is
   last, started 36 minutes in, when the trim, conv and dnl runs had all started, and ran alone for
   its last 20 minutes. conv (three conversions of 257 ns of ring time in all and the counter's 5 us
   run) and typ (a 600 ns run) are whole-macro runs at about 4 s a simulated ns, so each stays over the
   12 minutes a bench is allowed, and the wall time stays over 30 minutes, while the 23 dnl runs of a
   search, a ring run and seven or eight bisection steps keep the core-minutes over 180.

Mismatch draws moved with the bias cell's device count
   The bias cell's hand-over fix added 23 MOS devices, and in a given sample the ring, samplers and
   counters, created after the bias cell, then drew other mismatch values (the DNL row with mismatch
   went from 0.243 to 0.453 LSB to 0.187 to 0.495 LSB over its 20 tt samples). Drawing the fix with 207
   devices, as before (fewer, wider cascodes and header devices, and lvt devices in place of two
   standard ones), kept the DAC's and the bias cell's first draws but still moved the samplers' (an
   operating point of sample 2 at tt gave a sampler clock device a threshold of 0.738 V instead of
   0.727 V), so the draws do not follow the device count alone. The count was not kept; the figures
   quoted for mismatch samples are from runs on the current netlist.

CI past its 120-minute limit
   The CI run on the commit "Design notes: the CI run on the hand-over fix and why the bench time-outs
   rose, and the mismatch draws that moved with the bias cell's device count" did not finish within
   CI's 120 minutes (the same run here took 112 minutes and about 680 bench core-minutes). Every search,
   every DNL ring run and bisection step, and the release run were runs of the whole macro (about 2,650
   MOS devices and 4 s of CPU time for each simulated ns at 20 ps steps on this machine, 16 ms an
   iteration, nearly all of it in device evaluation; device bypass made it slower). ``spice/tdc.spice``
   now creates the samplers, ring, bias cell and DAC first, so a deck of those blocks is a prefix of the
   macro's creation order and its devices keep their draws. The searches, the DNL bench's ring run and
   the release rows run on that deck (about 1,500 devices), with the control's own output gates
   standing in for the control and 7 fF for each counter's clock input. In one search run of each deck
   at tt (extracted ring, other blocks from their schematics) it ran code 16 and code 6 at 313.822 and
   267.619 MHz against the macro's 313.808 and 267.613 MHz, in 36 and 47 s of transient against 76
   and 71 s. The DNL bisections run on the samplers alone (about 620 devices).
   The release row is read from the lines with the ring in reset (the handover bench) instead of a
   300 ns run of the macro with the ring running; ``release_running`` keeps that run as the method's
   check. DONE rises 8.4, 14.1 and 6.6 ns after STOP at tt, ss and ff, so the conversions run 20 ns
   after STOP instead of 25. The CI run on the commit "Benches on prefix decks" read the same trim codes
   and LSBs as before at all six points, the release at 159.7, 168.9 and 163.7 ns at tt, ss and ff
   against 159.7, 170.2 and 165.1 ns from the running ring in the CI run before it (same circuits), and
   the frequency error at the first count within 0.59 % over its six mismatch samples, whose draws the
   new creation order changed.

Sampler crossings moved with the time step
   On the samplers alone (``signoff sim signoff/tdc.toml dnl --corner tt --samples 0``, schematic
   samplers, extracted ring) the DNL bench read 0.194 LSB at tt with the two crossing kinds 15.6 ps apart,
   against 0.118 LSB and 6.1 ps in the last CI run on the whole macro, and 0.134 LSB and 8.4 ps with a
   first stand-in that drove the clock stage straight from a source. The same ramps and ring waveforms
   (that run's, nominal devices) with a maximum step of 20, 10 and 5 ps put the high kind at 35.3, 34.6 and 34.4 ps and the low kind at
   51.0, 45.5 and 45.2 ps after the clock: at 20 ps the latch's regeneration is integrated coarsely
   enough that the low kind moves by 5.7 ps with the deck around it. The ramp runs now take a 10 ps
   maximum step, within 0.3 ps of 5 ps, at 1.5 times the 20 ps run's time. The ring's run stays at
   20 ps: at 10 ps its DNL moved from 0.0688 to 0.0673 LSB. With the 10 ps step the CI run on the
   commit "Benches on prefix decks" read 0.156, 0.303 and 0.070 LSB at tt, ss and ff, with the kinds
   10.8, 13.7 and 8.8 ps apart, and 0.205 to 0.463 LSB over the 20 mismatch samples at tt (sample 12).

Netlists
--------

Device comments broke the netlist
   A trailing ``* comment`` on a device line is read by ngspice as more parameters, and the whole
   netlist is refused. Every device comment uses ``$``.

DAC
---

No headroom with standard pMOS units at ss
   The standard pMOS threshold is 1.0 to 1.15 V at ss and -40 C, which put the mirror gate near 0.32 V
   and the cascode bias below the nMOS sink's saturation voltage. Units, cascodes and the cascode bias
   diode are low-threshold pMOS.

Reference cascode out of saturation at ff
   With a wide-swing cascode in the reference branch, the low-threshold pMOS at ff and 125 C left the
   unit's source-gate voltage below its drain-source voltage plus the cascode's saturation voltage
   (down to -313 mV of margin). The reference is a plain diode of 20 units, and the gain error that
   this leaves is trimmed.

Power-down leakage of 0.36 uA at ff, 125 C
   The power-down inverter's pMOS, the series bias switch and the pull-ups were standard-threshold
   devices at minimum length. They are high-threshold devices, which gives 0.15 uA.

Trim range compressed at ff
   Low-threshold cascodes of 0.5/0.5 um leaked 79 nA each when their group was off. Cascodes of 1/1 um
   leak 19 nA each.

Slow release with the cascode bias parked at VDD
   Only the 2.5 uA sink pulled the cascode bias down from VDD, which took over 40 ns. It is parked at
   VSS behind a series switch, so its diode recharges it at once.

Release limited by unit gate area
   The mirror gate slews through about 1 V on 10 uA into 75 unit gates, so units of L = 2.5 um gave
   68 ns at ff. Units are 0.42/2 um, which trades noise and matching area for release time.

Trim range too narrow for the current-limited ring
   Once the ring followed IB more closely, the first cut's DAC (24 units of 0.5 uA) put the fast hot
   corners at code 2 and the slow cold one near the top. The base is 27 units of 0.28 uA (a 5.6 uA
   copy of IREF into the 20-unit reference), which keeps the largest step under 3 % in frequency and
   puts every corner and temperature end between codes 3 and 28 (trim bench).

Extracted ring out of the trim range at ss
   The drawn ring carries 5.9 fF of wiring on every node, against the 4 fF that the schematic had
   assumed, and the extracted ring ran about 12 % slower. At ss and -40 C the trim bench saturated at
   code 31 with 135.5 ps (ss at 125 C saturated with 125.3 ps). The DAC's unit is 0.36 uA (a 7.2 uA
   copy of IREF) on a base of 24 units, and the trim bench on the extracted ring then gives codes 4
   (ff, 125 C) to 29 (ss, -40 C) with 124.0 to 126.4 ps. The plan's range of codes 3 to 28 is missed
   by one code at ss and -40 C, because the conditions span 26 codes. With the unused taps held
   (Ring layout, Power above the row with the drawn ring) the ring runs 1.3 % faster, and the trim
   bench gives code 28 with 124.7 ps at ss and -40 C and code 4 with 123.9 ps at ff and 125 C, so
   every code lies in the range with no change of the DAC (at tt it gives codes 8, 6 and 4 with
   125.4, 124.5 and 124.9 ps at -40, 27 and 125 C, and at ss and 125 C code 19 with 124.6 ps). Both ends sit on the range's limits. The
   largest steps, at the fast end, are 2.8 and 2.6 % in frequency (codes 2 to 4 at ff and 125 C,
   from the search's runs of that trim bench). The crossing runs made before the taps were held gave
   code 29 at ss, 1.62 V and -40 C with the passives low; those of ``make crossings`` on commit
   1738765 give code 28 with 124.7 ps there, and codes 3 to 28 at all ten points (trim bench,
   ``doc/crossings.rst``).

Headroom at code 31 lost at 1.62 V and 125 C, not fixed
   In the crossing runs the least Vds - Vdsat of the DAC at code 31 is -20, -48 and -88 mV at ff, tt
   and ss, each at 1.62 V and 125 C, in the base cells' cascodes (dac_range bench, schematic DAC into
   the extracted ring's diode). The cause is not traced yet. The DAC stays monotonic there with a step
   error of at most 0.015 LSB, and the trim searches at those points stop at codes 3, 7 and 19
   (``make crossings`` on commit 1738765), so the LSB row is met, but the top codes no longer come
   from saturated cascodes.

Bias
----

Line charged too slowly through single-device switches
   A T-switch of two pmos devices starved the line while it was still low: at tt the line rose at
   about 6 V/us and was 200 mV short at the hand-over. Each switch is a transmission gate, and the
   line now reaches the diode's voltage within SETTLE at tt.

Buffer bias too slow once the cascodes were long
   Cascodes of 2 and 4 um, added for gain, put about 25 pF on the cascode bias nodes, which their
   120 uA branches took several hundred ns to charge, so the lines were still 0.9 V short at the
   hand-over. The cascodes were cut to 1 to 2 um with 120 uA branches, which still left the pbias
   buffer's mirror cascodes too slow (see the release entry below).

Low-voltage cascode mirror in triode at ff
   With lvt devices the pbias buffer's mirror had too low a threshold at ff and 125 C for its own
   cascode, which fell into triode and left 15 to 65 mV of static error. The mirror uses standard
   devices. The pbias buffer still shows 1.5, 1.9 and 2.4 mV of static error at tt, ss and ff in the
   stability bench, and the pbias line is 1.3 to 2.8 mV off at the release bench's hand-over,
   above the 0.5 mV budget, while the nbias buffer shows 0.49 to 0.61 mV in the stability bench.
   The error is the mirror's diode node, 0.3 to 0.4 V below the output, over a loop gain of 36 to
   46 dB. An lvt mirror at the ring diode's density would remove it, but its cascode falls into
   triode at ff.

Loop gain read across the filter resistor
   With the loop opened at the buffer's feedback input, the loop gain came out negative at low
   frequency, because the line also returns to the buffer's other input, the diode node, through the
   filter resistor. The stability bench cuts the loop at the buffer's output, ahead of both paths,
   and combines a voltage and a current injection there.

Phase margin of 57 degrees at ss
   The T-switch's resistance flattened the loop gain near 10 dB above the line's pole, so the nbias
   loop crossed unity at 466 MHz at ss among the buffer's parasitic poles. Two 3.4 pF capacitors on
   each buffer's output roll the loop off first, which gives 95 to 109 degrees at tt, ss and ff.

Buffers leaked 11 uA in power-down
   The buffers' wide lvt devices leaked about 11 uA at ff and 125 C with their gates parked, and the
   macro drew 12 uA in power-down (pd bench). The buffers and their bias run from an hvt header that
   SETTLE turns on, and the macro draws 1.8 uA.

Jitter of the bias chain above target, not fixed
   The bias noise bench gives 37, 35 and 41 ps at 1 us at tt, ss and ff, against 22 ps at tt and
   30 ps at every corner. The filtered plateau of the relative current PSD is 3 to 6e-13 /Hz, of
   which the resistors' noise frozen on the lines is about half, since the starving devices run at
   gm/I of 3.6 to 6.6 /V rather than 4, and the ring's trim exponent is 0.48 to 0.73. Those figures
   come from the schematic ring. With the extracted ring the bench gives 28.0, 23.7 and 32.8 ps, against
   28.0, 23.6 and 32.6 ps before the release fix, so the fix leaves the noise as it was, with the whole
   figure in the Lorentzian term.

   Both parts of that term, the resistor's kT/C and the chain's noise below the corner, fall as 1/C.
   One attempt doubled each line's capacitance: 20 MOS units instead of 12, with a MIM capacitor of 19
   by 19 um over each unit, about 83 pF, and a corner of 3.2 kHz instead of 6.6 kHz at tt. The bias
   noise bench then gave 18.9, 15.5 and 22.6 ps (``signoff sim signoff/tdc.toml bias_noise --corner
   tt,ss,ff``, extracted ring), inside the target. But the buffers slewed into twice the load, and the
   release bench gave 299, 297 and 298 ns. With each buffer and its bias built as two halves in
   parallel, T-switches twice as wide and 6 um enable pull-ups, it gave 181.2, 196.9 and 155.2 ns at
   tt, ss and ff, against 200 ns, with the nbias line 5.0 mV short at the hand-over at ss. That change
   was not kept: it leaves 3 ns of the release row at ss, the release bench took 25 minutes at tt
   instead of about 12 and ran past 25 minutes at ss and ff when twelve runs shared the eight cores, the
   bias noise bench ran past its 6 minutes, and the wider T-switches put 0.48 nA across each filter
   resistor at ff and 125 C, against 0.5 nA. The jitter row itself comes from the model, which is not
   built yet; the 40 ps of that row leaves room for the inverter's 13 ps beside 32.8 ps at ff.

Active power above the 0.63 mW budget
   One 180 ns conversion of the whole macro at tt and code 8 draws 0.642 mW with 4 fF of wire on each
   ring node, against 0.63 mW before extraction (0.673 mW in the first cut). The bias branches carry
   twice IB and the ring most of the rest. The next attempts were to be a pbias branch at half the
   current, with a longer stack for the same gate area, and a smaller inverter pmos. Neither was
   tried, because a split by supply showed the unused tap gates and the counters ahead of the bias
   branches, and holding the unused taps met the row (Ring layout, Power above the row with the
   drawn ring).

Hand-over late at tt, not fixed
   In a release run of the dac, ring and bias cell at tt and code 16 (IREF on as PD falls, SETTLE for
   219 ns), the nbias line is still 9.8 mV short 180 ns after PD falls and 1.4 mV short at the
   hand-over, and the pbias line 0.7 mV. The DAC alone takes 78 to 92 ns to come within 1 %
   (``benches/dac.sp``), against 40 to 60 ns in the release budget. The release bench of the command
   benches did not include the bias cell then; it does now (Pbias line driven below its diode at
   release), and at ss the nbias line is still 2.9 mV short at the hand-over (Static error of the
   precharge buffers).

nbias buffer static error at 1.62 V and 125 C, not fixed
   In the crossing runs the nbias precharge buffer's loop gain falls to 28, 26 and 23 dB at ff, tt and
   ss at 1.62 V and 125 C, against 45 to 53 dB at the other points, and its static error reaches
   -3.0, -4.2 and -6.5 mV against the 0.5 mV of the release budget (stability bench, schematic bias
   cell with the extracted ring's diodes). The cause is not traced yet. The phase margin there is
   still 118 to 128 degrees. With the mirror of four-unit columns (Static error of the precharge
   buffers) the crossing runs of ``make crossings`` on commit 1738765 give loop gains of 27.6, 25.1
   and 21.9 dB and static errors of 1.47, 0.75 and -0.37 mV there, so ff and tt at 1.62 V and 125 C
   still miss the budget.

Pbias line driven below its diode at release
   In the release bench (whole macro, extracted ring) the pbias line sat 712 mV below its diode at
   the hand-over at tt and 439 mV at ss, and the ring was still more than 1 % off its final
   frequency at 298 ns at tt, ss and ff. Three faults added up. The pbias buffer's mirror cascodes
   (34 fingers of 98.8 by 2 um a side) put about 110 pF on their bias node, which its 120 uA branch
   took over 500 ns to pull down, so the cascodes stayed off, the buffer could only sink current and
   it pulled the line to 0.35 V. The input pair's well sat on the switched supply, whose rise at
   release lifted the pbias node 0.8 V above VDD through the input gates for about 60 ns. And the
   tail, fed through the header, had under 100 mV of headroom, so the buffer slewed on a fraction of
   its tail current and settled with a time constant near 35 ns. The attempts below were run on a
   deck of the dac, the extracted ring and the bias cell at code 8 (tt) and 24 (ss), then on the
   release bench.

   ======= ================================================ =========================================
   Attempt Change                                           Result
   ======= ================================================ =========================================
   1       mirror cascodes 0.5 um and nmos cascodes 1 um at bias nodes settle within 60 ns and the
           the same W/L, cascode bias branches at four      pbias node no longer rises, but at tt the
           units (480 uA at tt), input pair's well on VDD   line is still 8 mV above its diode at the
                                                            hand-over (block deck)
   2       tail and tail switch on VDD, input pair 0.5 um   at tt the line is within 1 mV by 180 ns
                                                            and 1.3 mV off at the hand-over, at ss
                                                            5.1 mV off, from the header's 76 mV drop
                                                            (block deck)
   3       mirror, its cascodes and output capacitors on    release met: 158.7 ns at tt, see below
           VDD, header twice as wide
   ======= ================================================ =========================================

   The release bench then gives these figures on the extracted ring. The hand-over errors are
   mostly the buffers' static errors. At ss the nbias line is still settling at the hand-over,
   and the two lines' errors partly cancel in the ring's frequency, so the margin there is small.

   ============================= ======== ======== ========
   Figure                        tt       ss       ff
   ============================= ======== ======== ========
   Searched code                 6        29       4
   Settling to 1 % (ns)          158.7    171.3    148.8
   Error at 300 ns (%)           -0.23    -0.77    -0.35
   NG - NB at hand-over (mV)     -0.55    -3.12    -0.49
   PG - PB at hand-over (mV)     -1.32    -2.68    -2.80
   ============================= ======== ======== ========

Static error of the precharge buffers
   The stability bench gave 1.5, 1.9 and 2.4 mV of static error at tt, ss and ff for the pbias
   buffer and 0.49 to 0.61 mV for the nbias buffer, against the 0.5 mV of the release budget. In
   each buffer the input side's drains sit at the mirror's diode node, while the output side's sit
   at the line's voltage, so the two sides' cascodes carry unequal currents. In the pbias buffer the
   diode node of the standard mirror is 0.30 to 0.35 V below the output at every corner. The
   attempts were run on the stability bench's circuit in a block deck (operating point, schematic
   bias cell and DAC, extracted ring), then on the stability bench.

   ======= ================================================ =========================================
   Attempt Change                                           Result
   ======= ================================================ =========================================
   1       each mirror as columns of four units in series,  nbias met (-0.05, -0.20 and 0.13 mV).
           at the ring diode's density (nmos units of 30    pbias 1.0, 0.6 and 4.5 mV: at the ring's
           by 0.42 um, lvt pmos units of 48 by 0.35 um),    density the lvt mirror needs about 0.4 V
           so the diode node sits at the output's level;    of its own, and at ff, with 0.59 V from
           for the pbias mirror also with its cascode gate  VDD to PB, it and its cascode fall into
           tied to the diode node through a resistor        triode (4.1 to 4.3 mV with the resistor)
   2       standard pbias mirror again, a resistor in the   -0.32, -0.81 and -0.41 mV: at ss the
           input branch holding the pmos cascode's drain    diode node, 0.39 V above VSS, leaves the
           0.30 to 0.36 V above the diode node, folding     input side's nmos cascode in triode
           sources 1 um long for output resistance
   3       both input-side cascodes' drains joined above    met, see below
           the resistor, which a cascoded sink of about
           210 uA feeds, with a matched sink on the output
   ======= ================================================ =========================================

   The nbias buffer keeps the mirror of attempt 1 and the pbias buffer the circuit of attempt 3.
   The stability bench now gives a static error of -0.05, -0.21 and 0.13 mV for the nbias buffer
   and -0.05, 0.08 and -0.03 mV for the pbias buffer at tt, ss and ff, loop gains of 46 to 49 dB
   and 35 to 44 dB, and phase margins of 98.7 to 112.7 degrees (``signoff sim signoff/tdc.toml
   stability --corner tt``, and ss and ff, extracted ring, schematic bias cell and DAC).

   The release bench then gives 164.9, 187.2 and 148.7 ns at tt, ss and ff (codes 6, 28 and 4,
   ``signoff sim signoff/tdc.toml release --corner tt``, and ss and ff), against 157.8 ns at tt
   before. NG - NB at the hand-over is -0.06, -2.93 and -0.03 mV, and PG - PB -0.41, 0.40 and
   -1.84 mV. At ss the pbias line's error of -2.7 mV had offset the nbias line's shortfall in the
   ring's frequency; that shortfall follows the DAC, which is still settling at the hand-over (Hand-over
   late at tt), so the release row keeps 13 ns at ss instead of about 29. The bias noise bench gives
   27.9 ps at tt, as before (``signoff sim signoff/tdc.toml bias_noise --corner tt``), and took about
   6 minutes, so its time-out is now 12 minutes instead of 6.

pbias buffer static error at the crossings, not fixed
   In the crossing runs of ``make crossings`` on commit 1738765 the stability bench (code 16,
   schematic bias cell and DAC, extracted ring) gives the pbias buffer a static error of 0.53 to
   3.49 mV in magnitude at nine of the ten points, the most at ff, 1.98 V and 125 C with the passives high,
   against 0.5 mV at tt, ss and ff. The shift resistor does not track what it stands for. An
   operating point of that bench's deck at five points gives the shift that the mirror needs (the
   output's level less the diode node's) and the one the resistor makes:

   ===================  ============  ============  ===============
   Point                needed (mV)   made (mV)     static error (mV)
   ===================  ============  ============  ===============
   ff fast supply cold  472           298           -1.00
   tt slow supply cold  396           310           -0.69
   ff passives high     368           485           3.49
   tt fast supply hot   302           431           1.71
   ss slow supply hot   227           440           1.80
   ===================  ============  ============  ===============

   The need is the standard mirror's source-gate voltage less that of the ring's lvt diode, and it
   falls with temperature, while the resistor's drop rises with temperature and with the passives'
   corner. With the buffer's loop gain of 35 to 44 dB, each 100 mV of difference gives about 1 mV.
   A shift that tracks needs a level from the two device types themselves, for instance the
   mirror's gate taken from an lvt replica of the ring's diode; that was not tried. The release
   bench at the four points where a buffer's static error is largest still meets its row
   (``signoff sim benches/crossings.toml release --corner ff_passives_high,ss_slow_supply_hot,
   tt_fast_supply_hot,ff_slow_supply_hot``): 152.0, 179.6, 163.4 and 165.4 ns at codes 4, 19, 4
   and 3, with PG - PB at the hand-over of -0.74, 2.87, -0.04 and -1.56 mV and NG - NB of 0.15,
   -2.90, -0.12 and 0.12 mV, because the line at the searched code and the filter's slow pull to
   the diode make the hand-over error differ from the stability bench's figure at code 16.

Mirror cascodes' well forward-biased in power-down
   With the pbias buffer's mirror moved to VDD, its park device held the cascodes' drains at VDD
   while their well, still on the switched supply, fell in power-down. The junction conducted and
   the macro drew 15.8 uA at ff (pd bench). The cascodes share the mirror's well on VDD, and the
   macro draws 1.70 uA.

Hand-over error with mismatch
   The handover bench (the release with the ring held in reset, each line's error against its DC
   voltage turned into the ring's frequency error through that line's own sensitivity, read at the
   first count 300 ns after PD falls) gave up to 1.84 % over ten fixed-seed samples at tt, three of
   them above 1 %, and -0.39, -0.62 and +0.08 % at tt, ss and ff on nominal devices. At tt the ring
   moves by 0.24 % a millivolt of NG and -0.13 % a millivolt of PG. Its settling times on nominal
   devices (164.4, 184.1 and 145.4 ns) agree with the release bench's running ring (164.9, 187.2 and
   148.6 ns).

   Two causes added up. Each buffer's offset was copied onto its line and stayed there, since the line
   relaxes only with the filter's 27 us. The offset of each group of devices, from a 1 mV step on
   its gates in an operating point of the stability bench's circuit at tt and the kit's mismatch
   coefficients, gave 2.95 mV rms for the nbias buffer, from its lvt input pair (1.2 mV a side) and
   its lvt folding sources (1.7 mV a side at 2.4 times the input pair's gm), and 2.96 mV for the pbias
   buffer, whose mirror carried 4.6 times its input pair's current (1.4 mV a side) beside the input
   pair (1.2 mV) and the folding sources (0.9 mV). The nominal error came from the hand-over itself.
   The enable line rose through a 0.84 um pull-up into about 2.5 pF, so the header cut the buffers'
   supply 15 ns before the T-switches had opened and the sagging buffers pulled the lines by 1 to
   4 mV, and the line-side half of each switch then released its channel charge onto the line, which
   moved PG by up to 6 mV at ff. A deck of the DAC, the bias cell and the extracted ring in reset
   (about 25 s a corner) was used for the attempts below before the handover bench.

   ======= ================================================ =========================================
   Attempt Change                                           Result
   ======= ================================================ =========================================
   1       nbias input pair four lvt devices of 40/0.5 a    offsets 1.26 and 1.51 mV rms, loop gains
           side and folding sources on standard pMOS        56 to 59 dB, phase margin at least 77
           (half the lvt device's mismatch) with every      degrees; but the buffers started 30 to
           device on their bias line; pbias tail doubled,   50 ns later, because the standard pMOS
           input pair four devices of 80/0.5 a side; the    bias line (about 9 pF) charged from an
           enable pull-up five times wider and the buffers' 80 uA copy, and NG was 217 mV short at
           supply and bias turned off from a later enable   150 ns at tt
   2       bias copy and nmos bias branch three times       NG within 0.5 mV by 180 ns at tt and
           wider, half-size dummies on the line side of     3 mV by 200 ns at ss; the supply kick is
           each T-switch                                    gone, the switch charge still moves NG by
                                                            0.6 to 1.7 mV and PG by 1.5 to 3.6 mV
   3       line-side pair of each T-switch on the early     the hand-over moves the lines by at most
           enable, buffer-side pair and shunt on the later  0.15 mV at tt, ss and ff
           one, dummies on the line of half the nmos and
           two thirds of the pmos
   ======= ================================================ =========================================

   The same estimate now gives 1.26 mV rms for the nbias buffer (inputs 0.61 mV and sources 0.63 mV a
   side) and 1.51 mV rms for the pbias buffer (inputs 0.86, mirror 0.46 and sources 0.41 mV a side),
   with static errors within 0.06 mV, loop gains of 50 to 58 dB and phase margins of 77 to 122 degrees
   in the stability bench. The bias cell has 230 MOS devices instead of 207, so every block created
   after it in the macro (ring, samplers, counters) draws other mismatch values in a given
   sample than before. The lines sit 0.29 mV below their diodes at ff and 125 C from the dummies'
   junction leakage, against 0.15 mV before; the search and the operating points include it.

   The handover bench then gives 0.06 and 0.28 % at tt and ff on nominal devices, with settling times
   of 159.7 and 163.8 ns (``signoff sim signoff/handover.toml handover --corner tt,ss,ff --samples
   0``). Its ss run ran past the 12 minutes that the bench then had, while 20 runs shared the eight
   cores, and gave no figure; the bench now has 25. Over fixed-seed samples (``--samples 10`` at tt,
   ``--samples 5`` at ss and ff) the error at the first count is 0.003 to 0.27 % at tt, 0.05 to 0.21 %
   at ss and 0.03 to 0.48 % at ff, and every sample settles to 1 % within 158 to 172 ns. NG and PG sit
   0.75 and 1.0 mV rms off their DC voltages at tt, against 3.3 and 2.9 mV before. In the CI run on the
   commit that carries the fix the release row gives 159.7, 170.2 and 165.1 ns at tt, ss and ff, and the DNL row with
   mismatch, whose 20 samples now draw other values in the ring and samplers, 0.187 to 0.495 LSB
   against 0.243 to 0.453 before.
