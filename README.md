# bulwark-tdc

bulwark-tdc is a ring-oscillator time-to-digital converter macro on SKY130 for a microcontroller's
time-of-flight capture peripheral. A 15-stage current-starved ring starts on START and is halted after
STOP. Fifteen StrongARM samplers, each comparing two adjacent ring nodes, read the 30 fine phases at the
crossing points of complementary waveforms, and two 10-bit TSPC ripple counters on opposite ring phases
hold the coarse count. One LSB is one stage delay, 125 ps, from 30 phases of a 266.7 MHz ring, over
1024 periods (3.84 us). A 5-bit cascoded current DAC trims the ring's starving current from a 10 uA
reference, and a bias cell filters the two starving-gate lines through poly resistors into MOS
capacitors, with a precharge buffer on each line that SETTLE enables after power-down and after every
change of the trim code. The macro uses the kit's 1.8 V MOS devices only.

```
              IREF 10 uA    TRIM[4:0]      PD
                   |            |           |
               +---v------------v---+       |
               |  dac: 5-bit binary |<------+
               |  cascoded pMOS     |       |
               +---------+----------+       |
                         | IB               |
                +--------v---------+        |
     SETTLE --->| bias: RC filter, |<-------+
                | precharge buffer |        |
                +--------+---------+        |
                         | NG, PG           |
 START -->[schmitt]--+   v                  |
                     | +--------------------v--------+  N[14:0]   +-------------------+
 STOP  -->[schmitt]-+| | ring: 15 starved stages,     |----------->| 15 x sampler      |--> PH[14:0]
                    || | bias diodes, run, reset and  |            | StrongARM on      |
 CLR  ---------+    || | rail keepers, gated taps     |            | (N[k], N[k+1])    |
               v    vv +---+------------------+------+            +---------^---------+
           +-----------+   | CKA              | CKB                         | SCK
           |  control  |   v                  v                             |
           |  latches  | [counter A 10b]  [counter B 10b] --> CA[9:0], CB[9:0], OVF
           +-----------+--RUN, RST, CEN, SCK, DONE ---------------------------+
```

## Results

Every figure below comes from the `.ci/run` on a clean clone of the commit "Benches on prefix decks:
searches, the DNL ring run and the release rows on the samplers, ring, bias and DAC; DNL bisections on
the samplers alone at a 10 ps step" with an empty HOME (`signoff run`
on `signoff/tdc.toml`, `signoff/ring.toml` and `signoff/handover.toml`), with the ring drawn and
extracted (capacitance only) and every other block simulated from its schematic. The commits after it
change only documents and comments. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C,
passives high) and ff (1.98 V, 125 C, passives low), and the LSB rows also run at the other end of the
temperature range on each corner. Rows that are not met, and the model, logic and flow rows that are not
built yet, are listed in `signoff/pending`. `signoff/tdc.toml` and `signoff/ring.toml` ended in SIGNOFF
OPEN, which is not a sign-off, and `signoff/handover.toml`, whose one row is the project's own and not
the specification's locked list, in SIGNOFF PASS.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| LSB after trim at -40 C and 125 C (ps) | 120 to 130 | 125.37, 124.88 | 124.68, 124.57 | 125.14, 123.80 |
| Trim code at -40 C and 125 C | reported | 8, 4 | 28, 19 | 6, 4 |
| LSB at code 16 at -40 C and 125 C, search deck (ps) | reported | 110.09, 104.29 | 136.89, 127.28 | 101.50, 97.98 |
| 57.3 ns result off the 20 to 180 ns line (LSB) | at most 1.5 | 0.566 | 0.099 | 0.431 |
| Fine-phase DNL (LSB) | at most 0.5 | 0.156 | 0.303 | 0.070 |
| Fine-phase DNL over 20 mismatch samples at tt (LSB) | at most 0.5 | 0.205 to 0.463 |  |  |
| Active power (mW) | at most 0.7 at tt | 0.637 | 0.519 | 0.934 |
| Power-down current, worse of codes 0 and 31 (uA) | at most 5 at ff |  |  | 1.65 |
| Precharge buffer phase margin, nbias and pbias (deg) | at least 60 | 110.5, 120.9 | 77.3, 122.2 | 94.5, 106.9 |
| Release to 1 % of final frequency, lines read with the ring in reset (ns) | at most 200 | 159.7 | 168.9 | 163.7 |
| Frequency error at the first count after release, two mismatch samples (%) | at most 1 | 0.21, 0.59 | 0.01, 0.30 | 0.42, 0.51 |
| Word error, 20, 57.3 and 180 ns and the counter run (LSB) | at most 1 | 1 | 0 | 1 |
| Word error after power-down release, typ bench (LSB) | at most 1 at tt | 1 |  |  |

The ring alone, loaded by schematic samplers at a bench current of 10.3 uA, gives a DNL of 0.071, 0.179
and 0.043 LSB at tt, ss and ff (`signoff/ring.toml`, ring_dnl bench). That row stays open because the
samplers have no layout yet. The bias cell's .noise estimate of the ring jitter at 1 us is 28.0, 23.7
and 32.8 ps at tt, ss and ff (`benches/bias_noise.sp` at code 16 on the extracted ring, run by `signoff
sim`, not by the sign-off run, which runs only the benches that rows name). At the codes that the search
picks at tt and ff, the same bench gives more than the row's 40 ps from the bias chain alone, so the
built bias cell misses the jitter row there. The jitter row itself needs the model, which is not built
yet. The crossings of supply, temperature and passives with the process corners are tabled in
`doc/crossings.rst`, generated from a run of `make crossings`.

The release row's figures come from the lines with the ring in reset. The running-ring release on the
whole macro (release_running bench), in the CI run before this one on the same circuits, gave 159.7,
170.2 and 165.1 ns.

That CI run took 79 minutes on 8 cores and about 370 bench core-minutes (dnl 156 in 23 runs of 6 to 8
minutes, conv 87 in 3 runs of 29, trim 45 in 6 runs, typ 34, handover 29 in 6 runs, release 13),
against the budget of 30 minutes and 180 core-minutes; `doc/design_notes.rst` (CI over its budget) says
why. The run before it, with every search and bisection on the whole macro, took 112 minutes and about
680 core-minutes on the same machine.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA sunk into one nMOS diode, at least 0.3 V below VDD |
| PD | input | power-down, high: every bias branch and both precharge buffers off, ring in reset, latches cleared |
| SETTLE | input | high for 7 clocks of 32 MHz (219 ns) after PD falls and after every change of TRIM: the precharge buffers copy the diode voltages onto the filtered lines, then hand over to the filters |
| T0 to T4 | input | trim code (TRIM[4:0]), held by the wake-up logic, searched again after a change of supply or temperature |
| CLR | input | clear and arm, high: resets the counters, OVF and the START and STOP latches |
| START, STOP | input | rising edges through Schmitt buffers; a STOP pulse before START is ignored |
| PH0 to PH14 | output | phase word, PH[k] high when N[k] lay above N[k+1] at the sampler clock |
| CA0 to CA9, CB0 to CB9 | output | counts of counter A (rising N0) and counter B (rising N1) |
| OVF | output | sticky, set when counter A wraps; the word is then out of range |
| DONE | output | PH, CA, CB and OVF are settled; they hold until CLR |

## Operation

A conversion is CLR high, CLR low, START, STOP, DONE, then reading the words. In reset the ring holds
N0 and N1 low and the other nodes alternating, and weak keepers hold every stage's rail-side nodes at
the rails, so START draws no charge from the bias lines and the first period matches the steady one.
The first transition after START is N1 rising, and neither counter clock can rise as the tap enable
rises. STOP raises SCK, which every sampler buffers locally. The count enable CEN is the inverse of
SCK, so the counter clocks are cut right after the sampler clock rises, and RUN falls a few gates
later. SCK is also held high through CLR and PD, so that every sampler has decided once before a
conversion. DONE rises after a replica of real counter stages has rippled a full carry.

After PD falls, and after every change of TRIM, SETTLE must be high for 219 ns before a conversion
starts. The precharge buffers then drive the filtered lines NG and PG to the diode voltages NB and PB
and are switched off, and in steady operation the ring sees only the filters (658 kOhm of res_high_po
into 41 pF of gate capacitance, a corner near 6.5 kHz). The buffers' outputs reach the lines through
T-switches, and the power-down clamps sit on the diode nodes, so nothing with a voltage across it
touches the line side of a resistor. When SETTLE falls, the line-side half of each T-switch opens first,
with dummies on the line taking back its channel charge, and the buffer-side half, the shunt and the
buffers' supply follow a few ns later. A buffer's offset stays on its line after the hand-over and
decays only with the filter, so the buffers are sized for a random offset of about 1.3 mV rms on the
nbias line and 1.5 mV rms on the pbias line (an operating-point estimate on the schematic from the kit's
mismatch coefficients, `doc/design_notes.rst`), against a ring frequency that moves by about 0.24 % a
millivolt of NG and -0.13 % a millivolt of PG at tt (handover bench, tt samples of the CI run, schematic
blocks and extracted ring).

`bulwark/decode.py` turns the words into a code of 125 ps steps. PH must be one of the 30 phase words
(each crossing flips one sampler). N is taken from the counter whose edges lie outside the freeze
window of the sampled phase (0.5 LSB before the sampler clock to 6.5 LSB after it), and the other
counter must hold its old or new count for that window. A word with OVF set, a count that needs counter
A to have wrapped while OVF is clear, a phase word that no conversion produces, counters that disagree,
a wrong width or a value that is not an integer bit raises `DecodeError` naming the fault.

The trim code comes from a successive-approximation search (`bulwark/trim.py`, the same steps as the
wake-up logic). Five steps from the top bit keep a trial bit while the ring counts fewer than 267
periods in 1 us, and a sixth step keeps code + 1 where its count lies nearer 266.7. The LSB holds at the
supply and temperature of the last search, so the search must run again after either moves. On a table
whose count rises with the code, only the two codes on either side of 267 decide those steps, so the
benches count code 16 and then the codes that the counts so far place next to the threshold, until that
pair is known (`trim.bracket`). That takes three runs where the first guess is right instead of six, and
the unit tests hold it to the search's code over 400 random rising tables.

## Ring layout

`layout/ring.py` draws the ring with gdstk from tables of devices at the top of the script, so a change
of the schematic is a change of a table row. A stage is a column of bands, with the pMOS devices above
the lower edge of the nwell and the nMOS devices below it, every gate toward that edge. The inverters
stand next to the edge, and on each side the reset device shares the next band with the tap gate's
input device, so every device on a node lies in the two bands beside the edge. The rail keepers stand
at the rails, beyond the run devices. Sources, gates and drains reach horizontal met1 lanes. The lanes
of the keeper lines, the run gates and the starving gates run along the whole line, and the other nets
of a stage join on its seven vertical met2 tracks. The reset and tap-enable lanes reach their met3 rows
through short stubs. A gate that a stage ties to a rail (the reset device that the stage does not use,
the pMOS keeper of stage 1, and the tap gate's nMOS enable in every stage but 0 and 1) is tied to its
own source in li. Only the taps of stages 0 and 1 clock a counter, so the other thirteen hold their
tap nets still and keep their input devices only as node load.

The fifteen stages stand in one line at a pitch of 3.9 um in the order 0, 14, 1, 13, 2, 12, ... 7,
with the returning stages 8 to 14 mirrored, so every node runs on met4 from its stage over one
neighbour to the next stage, N14 back to stage 0 included. Every node wire is drawn to the same length,
and the nodes near the ends of the line, which see less of their neighbours, get 0.6 to 2.6 um more
(`WIRE_TRIM`, set from the extracted netlist). Beyond each end of the line a dummy
finger of each starving device stands as far from the line as a stage's own device stands from the
edge of its column.

Each diode column (four units in series on one diffusion) is a band of its own in the end columns,
between two dummies tied to the rail. The eight columns of the nMOS diode and its mirror stand at the
left end, from the nwell edge down, in the order A B B A A B B A (A the diode, B the mirror). The four
columns of the pMOS diode stand two at each end, so that its centre is the line's centre. The shared
devices, the keeper-line driver among them, stand in a column left of the line.

| Figure | Value |
|---|---|
| Size | 92.1 x 42.2 um |
| Wiring capacitance of each node, Magic, coupling included | 5.88 to 5.91 fF |
| Wiring capacitance of each tap's inner and output nets | 4.3 fF and 2.8 fF |
| DRC, KLayout deck and Magic's full rules | clean |
| LVS, netgen through signoff | 310 devices and 28 ports match |

The ring's schematic carries no wire estimates, because every bench of `signoff/tdc.toml` simulates
the ring extracted from this layout (capacitance only, `signoff extract`). The schematic had assumed
4 fF on each node, and the extracted ring runs about 12 % slower, which the DAC's range now covers.
`signoff/ring.toml` judges the drawn ring alone with the `ring_dnl` bench (`benches/ring_dnl.sp`),
which runs the extracted ring from a 10.3 uA bench mirror with its starving lines tied to their diodes
and its nodes loaded by the fifteen samplers' schematics, and takes the DNL of the last period's 30
crossings, at least 20 ns after START.

![ring layout](doc/ring_layout.png)

## Verification

The project needs `signoff`, the sign-off command installed on the design machines. It judges every row
of the specification on the project's benches at the tt, ss and ff corners, and with mismatch where the
specification asks. Only a run whose last line is SIGNOFF PASS is signed off. The rows not met or not
built yet are listed in `signoff/pending`, which `make check` prints. The command benches are in
`bulwark/benches`, one module a bench, each with the bench's pMOS mirror feeding IREF and every input
driven through 1 kOhm with 100 ps edges. `spice/tdc.spice` creates the samplers, ring, bias cell and
DAC first, and a mismatch sample's draws follow creation order, so a deck that holds only the first
blocks gives each of their devices the macro's draw. Each bench searches its own trim code on the
samplers, ring, bias and DAC, with the control's own output gates standing in for the control (their
inputs set from the control's logic) and 7 fF for each counter's clock input; at tt that deck ran the
ring within 0.005 % of the macro's frequency at codes 6 and 16 (one search run of each deck, extracted
ring, other blocks from their schematics). The bench then measures at that code on
the whole macro, except where a row needs less: the DNL bench runs the ring on the search's deck and
its bisections on the samplers alone, and the release rows read the lines with the ring in reset on
the search's deck. So a mismatch sample's code and figures come from the same devices. Every output is
read as a bit only below 0.2 or above 0.8 of VDD.

| Bench | What it measures |
|---|---|
| trim | the search, then the LSB at the searched code: the mean period of N0 over 2 periods from 40 ns after START, divided by 30; the search's own value beside it |
| conv | 20, 57.3 and 180 ns conversions from the same history, read on DONE against the ring crossings up to the samplers' clock; linearity, gain, offset, power over the 180 ns conversion; a counter run of 1025 periods and a 1 us hold |
| typ | release from power-down with SETTLE as the wake-up logic drives it, then the three conversions |
| dnl | the last period's 30 crossings of the running ring, each moved by its sampler's effective crossing time for its kind, found by bisection with ramps at the ring's own slopes on the samplers alone, at a 10 ps maximum step |
| handover (the release row's bench too) | release from discharged lines with the ring held in reset: each line's error against its DC voltage, turned into the ring's frequency error through that line's own sensitivity (a current into the line moves it by about 3 mV for one ring run); the time until that error stays within 1 %, and the error at the first count 300 ns after PD falls; `signoff/handover.toml` runs it on mismatch samples at tt, ss and ff |
| release_running | the same release with the ring running on the whole macro: time to 1 % of the frequency that the code gives with the lines at their DC voltages; the check of the handover bench's method, which no row runs |
| pd, stability, bias_noise, ring_start, dac_range, control, counter | plain decks: power-down current at codes 0 and 31, buffer phase margin and static error, .noise of the bias chain, first period after two histories, DAC range and headroom, control and counter timing |

| Command | What it does |
|---|---|
| `make typ` | the whole macro on transistors at typical: release from power-down, then conversions of 20, 57.3 and 180 ns |
| `make check` | the unit tests, the ring's layout, then `signoff run` on `signoff/tdc.toml`, `signoff/ring.toml` and `signoff/handover.toml`, then `signoff/pending` |
| `make tables` | gm/ID and starved-inverter delay tables of the kit's devices, into `build/tables` |
| `make corners`, `make mismatch` | the benches at tt, ss and ff, and the DNL bench at tt and the handover bench at tt, ss and ff over 20 mismatch samples |
| `make crossings` | the shortest benches at the crossings of supply, temperature, process and passives (`benches/crossings.toml`), with results in `doc/crossings.rst`; `JOBS=2` limits it to two runs at a time |
| `make layout` | the ring's layout from `layout/ring.py` into `build/layout/ring.gds`, and its picture `doc/ring_layout.png` |
| `make extract` | DRC and LVS of the ring, then its extracted netlist `build/extracted/ring.spice` |

`make typ` and `make check` install the Python packages that they import. `make wake` and
`make datasheet` are not built yet and fail with that message.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (dac, bias, ring, sampler, counter, schmitt, control) and `tdc.spice`, which connects them |
| `benches/` | plain ngspice decks, the crossings configuration and the decks of `make tables` |
| `bulwark/` | decoder, trim search, measurement code and the command benches |
| `layout/` | the ring's layout script and the script that renders its picture |
| `signoff/` | the sign-off configurations (`tdc.toml`, `ring.toml` for the drawn ring, and `handover.toml` for the release of mismatch samples), the locked limits and the pending list |
| `doc/` | design review findings, design notes and the layout picture |
| `tests/` | unit tests of the decoder, the search, the measurements and the DNL bench, and the planted faults |
