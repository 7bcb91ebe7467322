Design review findings
======================

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and the first transistor cut was reviewed again once it ran at every corner. Each finding below was
worked as a concrete case. The tables give the fix that the design carries and the test or run that
covers it. A run named as not built is listed in ``signoff/pending`` until it exists.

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
       runs at ss, 1.98 V and ff, 1.62 V are not built yet.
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
     - The quick table (DAC operating points and the ring at two bench currents) serves dnl and release.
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
     - Row release at every corner (release bench). The crossing run at ss, 1.98 V is not built yet.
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

Review of the decoding and counting plan
----------------------------------------

These findings were met while the first cut was built. They are numbered apart from the two review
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
