Design review findings
======================

The plan was reviewed before design work by reviewers who had only the specification and the plan, the
first transistor cut was reviewed again once it ran at every corner, and the design once more with its
corners closed and the ring drawn. Each finding below was worked as a concrete case. The tables give
the fix that the design carries and the test or run that covers it. A run named as not built is listed
in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - DAC headroom at ss, 1.62 V, -40 C: a stacked-diode cascode bias needs about 1.69 V, and the
       units under the ring's pMOS diode fall into triode.
     - serious
     - One nMOS diode on IREF, a separate wide-swing cascode branch, pMOS units sourcing IB into the
       ring's nMOS diode, each group switched at its cascode gate. Units, cascodes and bias diode are
       low-threshold pMOS, because the standard pMOS threshold at ss and -40 C leaves no headroom.
     - ``benches/dac.sp`` prints the least Vds - Vdsat of every biased DAC device and the IREF headroom
       at each corner. Every command bench feeds IREF from a pMOS mirror of kit devices. The crossing
       runs (``doc/crossings.rst``) give 132 mV at ss, 1.98 V, -40 C, but at 1.62 V and 125 C they give
       -20, -48 and -88 mV at code 31 at ff, tt and ss, where the searched codes are 4, 8 and 20.
   * - 2
     - The search keeps the largest code whose count is below 267, so the trim error is one-sided by up
       to a full step.
     - serious
     - A sixth step at code + 1 keeps the code whose count lies nearer 266.7.
     - Row lsb at every corner (trim bench). ``tests/test_trim.py``: answers at code 0, at code 31,
       between two codes in both orders, and a table that never reaches 266.7 MHz. The logic bench on
       the same tables is not built yet.
   * - 3
     - Bias-chain white noise was left out of the jitter budget, and the band-limited form of the
       reference's equation 4 reads white frequency noise low.
     - serious
     - The bias chain runs at low gm/ID. The model that sums the white terms exactly is not built yet.
     - Row jitter (model bench, not built yet).
   * - 4
     - CI time, with searches repeated in every DNL sample.
     - serious
     - Every bench searches on its own deck, so a mismatch sample is trimmed on its own devices. The
       benches find the search's code from the pair of codes around the threshold, three runs where
       the guess from code 16 holds instead of six.
     - CI wall time and bench times, recorded with each change.
   * - 5
     - Active power closes only with a bias mirror ratio of at least 3.
     - serious
     - Every starving device is at least four diode units.
     - Row power at tt (conv bench).
   * - 6
     - After 1023 periods both counters read 0 and a far echo decodes as a near one.
     - serious
     - Sticky OVF on counter A's wrap, cleared by CLR. The decoder refuses a word with OVF set.
     - The conv bench clocks counter A alone through 1025 periods and checks the count and OVF, then
       again after 1 us. ``tests/test_decode.py`` refuses OVF.
   * - 7
     - Release criterion and chain: 1 % in frequency is about 1 mV of bias, and the DAC reference starts
       from 0 V.
     - moderate
     - IREF is stepped on as PD falls. Settling is judged against the mean of the last 200 ns of a 1 us
       run.
     - Row release at every corner (release bench). The crossing runs time the DAC's release alone
       (dac_range bench, ``doc/crossings.rst``), and the release bench does not run there.
   * - 8
     - A word read at DONE can be 16 periods wrong while a carry still ripples.
     - moderate
     - DONE waits for a chain of sixteen loaded inverter pairs after the stop latch, longer than a ten-stage
       ripple at every corner.
     - Rows function and function_typ read every word on DONE. A case on the 511 to 512 carry is not
       built yet.
   * - 9
     - Frozen ring nodes float mid-rail through the hold, and with the freeze delay the far-counter rule
       can refuse good words.
     - moderate
     - Counter clocks are gated by a RUN-derived enable. The decoder takes N from a counter whose edges
       lie outside the freeze window of the sampled phase and accepts the other counter's old or new count.
     - ``tests/test_decode.py`` at all 30 phases next to both counter edges, with freeze delays of 0, 2.5
       and 6 LSB. The typ words read 1 us after STOP at ff are not built yet.
   * - 10
     - READY is never lowered around power-down.
     - moderate
     - READY falls with PD and rises 7 clocks after PD falls (wake-up logic, not built yet).
     - Logic bench, not built yet.
   * - 11
     - Sampler input devices of 0.42 um give about 0.14 LSB rms of offset.
     - moderate
     - Input devices are at least 1 um wide. The dnl bench shifts each crossing by its sampler's offset
       measured on the same mismatch sample.
     - Rows dnl and dnl_mismatch (20 samples).

Review of the first transistor cut
----------------------------------

The second round read the first cut's circuits, benches, measurement code and sign-off configuration,
ran small operating-point, transient and .noise runs on copies of the circuits, and ran the first cut's
trim bench at the crossings of the supply and temperature ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - The bias chain gives about 92, 62 and 105 ps of jitter at 1 us at tt, ss and ff, and more current
       or degeneration cannot close it.
     - serious
     - Bias cell: res_high_po filters into MOS capacitors held in strong inversion on both lines, a
       precharge buffer per line enabled by SETTLE, lines isolated in power-down. Ring diodes of sixteen
       units.
     - ``benches/bias_noise.sp`` (.noise estimate at every corner), row stability. The jitter row needs
       the model bench, which is not built yet.
   * - 13
     - No trim reserve at ss, cascodes at 44 mV against 50 mV, diode mismatch and wiring push parts
       above 130 ps.
     - serious
     - Wider DAC range, a faster ring at mid-code, diodes of sixteen units.
     - Row lsb at six corner and temperature points (trim bench prints the code); ``benches/dac.sp``.
   * - 14
     - The START kick depends on what came before START, and the 20 ns conversion started from another
       history than the others.
     - serious
     - Rail keepers hold the rail-side nodes at the rails in reset. Every conversion of the conv bench
       starts from the same operating point.
     - ``benches/ring.sp`` (first period after two histories), row linearity.
   * - 15
     - SCK rose in 707 ps at ss, the samplers decided about 210 ps after its midpoint, and the counters
       were cut 1158 ps after SCK. The control bench loaded SCK and RUN lightly.
     - serious
     - A local clock buffer in every sampler, CEN taken from the SCK line, the control bench loaded as
       the macro loads it.
     - Row function at every corner; conv prints the decision delay and the last counter edge after the
       sampler clock; ``benches/control.sp``.
   * - 16
     - DONE came 4.8 ns after STOP at ss, before a 511 to 512 or 1023 to OVF carry settles.
     - serious
     - DONE follows a replica of real toggle stages with their keepers.
     - ``benches/counter.sp`` reads both carries at DONE at the corner.
   * - 17
     - The LSB row read the search's table value from inside the start transient, on a deck without the
       control, counters or wires.
     - serious
     - The LSB runs on the macro's own deck at the searched code: the mean period over 2 periods from
       40 ns after START, the search's table value printed beside it.
     - Row lsb (trim bench).
   * - 18
     - Outputs were read as bits against VDD/2, so a mid-rail output decoded as a plausible word.
     - serious
     - Every output is read below 0.2 or above 0.8 of VDD, and a level between raises an error that
       names the output.
     - ``tests/test_measure.py``; rows function and function_typ.
   * - 19
     - DNL left out the samplers' dynamic behaviour and the aperture difference of the two crossing kinds.
     - serious
     - Each sampler's effective crossing time for both kinds, found by bisection with complementary ramps
       at the ring's own slopes and crossing voltages against the sampler clock, each test after a
       decision of the other sense from the last.
     - Rows dnl and dnl_mismatch; ``tests/test_dnl.py``.
   * - 20
     - The quick table fed the ring from an ideal current source and built its instances in another
       order than the DNL deck.
     - serious
     - No quick table. Every command bench searches on the macro's first blocks (samplers, ring, bias,
       DAC), fed by the DAC, and every reduced deck keeps the macro's creation order, so each device
       keeps its draw.
     - Rows dnl_mismatch and release.
   * - 21
     - A word that needs counter A to have wrapped with OVF clear decoded to the top of the range, and
       None, NaN or non-integer inputs passed or raised a bare TypeError.
     - serious
     - Such words refused; every input of the decoder, the search and the measurements validated with a
       named error.
     - ``tests/test_decode.py`` (hand-typed words), ``tests/test_trim.py``, ``tests/test_measure.py``.
   * - 22
     - CI took 49 minutes on 8 cores, and 92 minutes with a little other load, with time-outs.
     - serious
     - One ngspice session a bench, shorter search windows, the DNL ramps on every sampler at once.
     - CI's wall time and every bench's time, recorded with each change. The budget of 180 bench
       core-minutes is not met yet: the last run took 80 minutes and about 510 core-minutes on 8 cores,
       dnl 333 of them.
   * - 23
     - The ring's nodes carried 3 fF of wire, while a straight row returns N14 over about 250 um.
     - moderate
     - The layout folds the line so that N14 returns in one stage pitch; the schematic carries 4 fF a
       node until the extracted ring replaces it.
     - ``signoff/ring.toml`` (drc, lvs, pex); rows power and dnl.
   * - 24
     - Measurement code without known-answer tests, decoder tests built from the decoder's helpers, a
       fixed 10 uA for IREF in the power figure, pd at code 0 only.
     - moderate
     - Known-answer tests; hand-typed decoder words and a ring model of the tests' own; IREF's current
       from the simulated mirror; pd at codes 0 and 31.
     - Unit tests; row pd_current.
   * - 25
     - With sixteen parallel diode units, gm/I falls to about 13 /V and the filter's kT/C alone exceeds
       the jitter row.
     - serious
     - Diodes as four columns of four units in series, keeping the unit's W/L.
     - ``benches/bias_noise.sp``.
   * - 26
     - The model could not see the filter's Lorentzian noise.
     - serious
     - A term of its own in the model, integrated from f = 0 with the exact window.
     - The model and its tests are not built yet.
   * - 27
     - The release chain ran longer than SETTLE, the buffer's static error was unbounded, and final was
       the tail of the same run.
     - serious
     - SETTLE of seven clocks. The release bench starts from discharged lines, takes final from the run's
       last periods moved to the lines' DC voltages through the ring's Hz per volt, and prints NG - NB and
       PG - PB at hand-over and at DC. The buffers' mirrors hold their input side's drains at the
       output's level, which brings the static error from up to 2.4 mV to at most 0.21 mV at tt, ss and ff.
     - Row release at every corner; row stability (static error beside the margin).
   * - 28
     - Leakage into the 660 kOhm lines at ff and 125 C from clamps and the disabled buffers.
     - serious
     - Clamps on the diode nodes, buffer outputs through T-switches.
     - The release bench's NG - NB at DC at ff; row pd_current.
   * - 29
     - READY rose during a search, and the sixth step could change TRIM without SETTLE.
     - moderate
     - Wake-up logic, not built yet.
     - Logic bench, not built yet.
   * - 30
     - The CI shares added up to more than 180 core-minutes.
     - moderate
     - Shares restated; see finding 22.
     - CI's wall time, recorded with each change.
   * - 31
     - At ss, 1.62 V and 125 C the first cut saturated at code 31 with 155 ps, and the trim range could not
       carry the ring over the whole supply and temperature range.
     - serious
     - The lsb row at -40 and 125 C on every corner; a wider DAC range and a more current-limited ring.
     - Row lsb at six points; ``make crossings``.

Review of the closed corners
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 32
     - Buffer offset with mismatch (2.9 mV rms a line) stays on the lines after the hand-over, so 3 of 10
       tt samples start counting over 1 % off.
     - serious
     - Lower-offset buffers, turned off after the line-side switches open, with dummies.
     - Row release_mismatch, handover bench.
   * - 42
     - CI cost: every search and DNL bisection step ran on the whole macro.
     - serious
     - Searches, the DNL ring run and the release rows on the samplers, ring, bias and DAC; bisections on
       the samplers alone; every reduced deck a prefix of the macro's creation order.
     - CI wall time and bench times, recorded.

Review of the decoding and counting plan
----------------------------------------

These findings were met while the first cut was built. They are numbered apart from the review
rounds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The ring runs on between SCK and the freeze, so a counter whose edge follows the sampled phase
       counts once more, and the plan's rule refuses the good word.
     - serious
     - The decoder takes N from whichever counter has no edge inside the freeze window of the sampled
       phase (from 0.5 LSB before SCK to 6.5 LSB after it) and accepts the other's old or new count.
     - ``tests/test_decode.py`` builds each word from the edge positions and the freeze delay, not from the
       decoding rule, at all 30 phases, sampled early, mid and late in the phase, with freeze delays of
       0, 2.5 and 6 LSB.
   * - D2
     - Enabling the gated taps at START sends a runt clock to a counter when N0 and N1 differ.
     - serious
     - The reset pattern holds N0 and N1 both low, so neither counter clock rises with the enable. The
       first transition is N1 rising, a full edge that counter B counts, and the decoder's edge positions
       include it.
     - Rows function and function_typ at every corner.
   * - D3
     - The 10 uA IREF diode alone gives about 38 to 47 ps of jitter at 1 us, so the budget of 30 ps for the
       bias chain cannot close.
     - serious
     - Held open: the DAC's own .noise at tt gives 4.2e-14 /Hz relative to IB, about 145 ps at 1 us, so
       the bias chain must be redesigned together with a filter that stays charged through power-down.
     - Row jitter (model bench, not built yet).
   * - D4
     - No transistor run exercised the upper counter bits, OVF or the 1 us hold.
     - moderate
     - Keepers on every dynamic node of every TSPC stage.
     - The conv bench clocks counter A alone through 1025 periods of 3.75 ns at every corner, checks the
       ten bits and OVF, reads again 1 us later, and adds any error to ``conv.word_error_lsb``.
