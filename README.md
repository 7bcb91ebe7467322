# bulwark-tdc

bulwark-tdc is a ring-oscillator time-to-digital converter macro on SKY130 for a microcontroller's
time-of-flight capture peripheral. A 15-stage current-starved ring starts on START and is halted after
STOP. Fifteen StrongARM samplers, each comparing two adjacent ring nodes, read the 30 fine phases at the
crossing points of complementary waveforms, and two 10-bit TSPC ripple counters on opposite ring phases
hold the coarse count. One LSB is one stage delay, 125 ps, from 30 phases of a 266.7 MHz ring, over
1024 periods (3.84 us). A 5-bit cascoded current DAC trims the ring's starving current from a 10 uA
reference. The macro uses the kit's 1.8 V MOS devices only.

```
              IREF 10 uA    TRIM[4:0]      PD
                   |            |           |
               +---v------------v---+       |
               |  dac: 5-bit binary |<------+
               |  cascoded pMOS     |       |
               +---------+----------+       |
                         | IB               |
 START -->[schmitt]--+   v                  |
                     | +--------------------v--------+  N[14:0]   +-------------------+
 STOP  -->[schmitt]-+| | ring: 15 starved stages,     |----------->| 15 x sampler      |--> PH[14:0]
                    || | run and reset gates,         |            | StrongARM on      |
 CLR  ---------+    || | gated taps                   |            | (N[k], N[k+1])    |
               v    vv +---+------------------+------+            +---------^---------+
           +-----------+   | CKA              | CKB                         | SCK
           |  control  |   v                  v                             |
           |  latches  | [counter A 10b]  [counter B 10b] --> CA[9:0], CB[9:0], OVF
           +-----------+--RUN, RST, SCK, DONE --------------------------------+
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the sign-off run (`signoff run signoff/tdc.toml`) that `make check` made on a clean clone of the commit "Sampler clock high through clear and power-down"; the commits after it change only documents and `signoff/pending`. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 125 C). Rows that are not met, and the model, layout and logic rows that are not built yet, are listed in `signoff/pending`: linearity fails at ss and ff, the word error at ss, and the jitter, model agreement, logic and flow rows have no bench yet. That run ended in SIGNOFF FAIL, because the word error at ss was not yet in `signoff/pending`; with the list as it stands now the same figures give SIGNOFF OPEN, which is not a sign-off either.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| LSB after trim (ps) | 120 to 130 | 125.50 | 126.48 | 125.25 |
| Trim code | reported | 18 | 31 (top of the range) | 20 |
| LSB at code 16, untrimmed (ps) | reported | 128.37 | 140.91 | 131.94 |
| 57.3 ns result off the 20 to 180 ns line (LSB) | at most 1.5 | 1.10 | 3.14 | 6.87 |
| Gain error of that line (%) | reported | 0.23 | -1.09 | 0.16 |
| Offset of that line (LSB) | reported | -10.38 | -6.25 | -8.25 |
| Fine-phase DNL (LSB) | at most 0.5 | 0.208 | 0.246 | 0.134 |
| Fine-phase DNL, worst of 20 mismatch samples (LSB) | at most 0.5 | 0.350 |  |  |
| Active power (mW) | at most 0.7 at tt | 0.673 |  |  |
| Power-down current (uA) | at most 5 at ff |  |  | 0.860 |
| Release to 1 % of final frequency (ns) | at most 200 | 65.4 | 59.4 | 68.7 |
| Word error, 20, 57.3 and 180 ns and the counter run (LSB) | at most 1 | 1 | 2 | 1 |
| Word error after power-down release, typ bench (LSB) | at most 1 at tt | 1 |  |  |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA sunk into one nMOS diode, at least 0.3 V below VDD |
| PD | input | power-down, high: every bias branch off, ring in reset, latches cleared |
| T0 to T4 | input | trim code (TRIM[4:0]), held by the wake-up logic |
| CLR | input | clear and arm, high: resets the counters, OVF and the START and STOP latches |
| START, STOP | input | rising edges through Schmitt buffers; a STOP pulse before START is ignored |
| PH0 to PH14 | output | phase word, PH[k] high when N[k] lay above N[k+1] at the sampler clock |
| CA0 to CA9, CB0 to CB9 | output | counts of counter A (rising N0) and counter B (rising N1) |
| OVF | output | sticky, set when counter A wraps; the word is then out of range |
| DONE | output | PH, CA, CB and OVF are settled; they hold until CLR |

## Operation

A conversion is CLR high, CLR low, START, STOP, DONE, then reading the words. In reset the ring holds
N0 and N1 low and the other nodes alternating, so the first transition after START is N1 rising, and
neither counter clock can rise as the tap enable rises. STOP clocks the samplers (SCK) and drops RUN
about 75 ps later. SCK is also held high through CLR and PD, so that every sampler has decided once
before a conversion. The enable derived from RUN cuts both counter clocks, while the wave itself stops
within a few periods.

Conversions must be spaced by at least 100 ns from STOP to the next START. The first ring periods
after START run 8 to 12 % long while the bias lines recover from the stages' start, and this start
transient is the same for every conversion only when each one starts from a settled bias. The benches
convert at that spacing. The transient is not yet over by 20 ns, which is why the linearity row is not
met at ss and ff.

`bulwark/decode.py` turns the words into a code of 125 ps steps. PH must be one of the 30 phase words
(each crossing flips one sampler). N is taken from the counter whose edges lie outside the freeze
window of the sampled phase (0.5 LSB before the sampler clock to 6.5 LSB after it), and the other
counter must hold its old or new count for that window. A word with OVF set, a phase word that no
conversion produces, counters that disagree or a wrong width raises `DecodeError` naming the fault.

The trim code comes from a successive-approximation search (`bulwark/trim.py`, the same steps as the
wake-up logic). Five steps from the top bit keep a trial bit while the ring counts fewer than 267
periods in 1 us, and a sixth step keeps code + 1 where its count lies nearer 266.7.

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
and the pMOS keeper of stage 1) is tied to its own source in li.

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
| Wiring capacitance of each node, Magic, coupling included | 5.88 to 5.91 fF, against 4 fF estimated in the schematic |
| Wiring capacitance of each tap's inner and output nets | 4.3 fF and 2.8 fF |
| DRC, KLayout deck and Magic's full rules | clean |
| LVS, netgen through signoff | 310 devices and 28 ports match |

LVS compares the layout with the schematic less its wire-estimate capacitors, which `make layout`
writes to `build/layout/ring_lvs.spice`, because signoff refuses ideal elements.

## Verification

The project needs `signoff`, the sign-off command installed on the design machines. It judges every row
of the specification on the project's benches at the tt, ss and ff corners, and with mismatch where the
specification asks. Only a run whose last line is SIGNOFF PASS is signed off. The rows not met or not
built yet are listed in `signoff/pending`, which `make check` prints. The command benches are in
`bulwark/benches`, and they search their own trim code at their corner and sample.

| Command | What it does |
|---|---|
| `make typ` | the whole macro on transistors at typical: release from power-down, then conversions of 20, 57.3 and 180 ns |
| `make check` | the unit tests, then `signoff run signoff/tdc.toml` at every corner, then `signoff/pending` |
| `make tables` | gm/ID and starved-inverter delay tables of the kit's devices, into `build/tables` |
| `make corners`, `make mismatch` | the benches at tt, ss and ff, and the DNL bench over 20 mismatch samples |
| `make layout` | the ring's layout from `layout/ring.py` into `build/layout/ring.gds`, and its picture `doc/ring_layout.png` |
| `make extract` | DRC and LVS of the ring (`signoff run signoff/ring.toml --only drc,lvs`), then its extracted netlist `build/extracted/ring.spice` |

`make wake` and `make datasheet` are not built yet and fail with that message.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (dac, ring, sampler, counter, schmitt, control) and `tdc.spice`, which connects them |
| `benches/` | block benches as plain ngspice decks, and the decks of `make tables` |
| `bulwark/` | decoder, trim search, measurement code and the command benches |
| `layout/` | the ring's layout script and the script that renders its picture |
| `signoff/` | the sign-off configurations (`tdc.toml`, and `ring.toml` for the drawn ring), the locked limits and the pending list |
| `doc/` | design review findings and design notes |
| `tests/` | unit tests of the decoder, the search, the measurements and the tables |
