# metslew: 5 V output channel of a mobile LCD source driver (SKY130)

Transistor-level IP for one output channel of a mobile LCD source-driver chip, on SKY130's 5 V devices (g5v0d10v5).
A rail-to-rail class-AB buffer with slew enhancement keyed to the second latch drives 12 panel columns in turn through a
1:12 transmission-gate demultiplexer; a trimmed MOS-only current reference, a bias generator, 19 level shifters and a slot sequencer complete it.

## Block diagram

```
 VDDD (1.8 V) logic pins                      VDDA (4.5-5.5 V) analog
 SEL1..12 BOOST PD ECO TRIM0..3
   |                                 +------+ IREF 1 uA  +--------+ VB*  +===================+ BUFOUT +---------+ COL1
   +--> ls x19 (1.8 -> 5 V) ---------> iref |------------> bias   |----->| buffer            |------->| demux12 |--> ...
        (sel/selb, bst/bstb,   TRIM  +--+---+            | +pd    |      | DRAWN CORE        |        | tgate   |--> COL12
         pd/pdb, eco/ecob)              |        PD,ECO ->| +eco   |      | layout/buffer.tcl |        | x12     |
                                      IMON (1:1 copy)    +--------+      | class-AB, R2R     |        +---------+
                                                          PD, BOOST ---->| +aux push-pull    |
 VIN (DAC tap, through 20 kOhm) -------------------------------------------> INP   INN = BUFOUT (unity gain)
                                                                         +===================+
 rtl/slot_seq.sv (25 MHz): clk rst_n line_start eco -> sel[11:0] boost pd eco_q s_latch overrun
```

The double frame marks the drawn block: the buffer is simulated from its extracted layout in every channel bench;
the other blocks are schematics.

| block | source | job |
|---|---|---|
| iref | xschem/iref.sch | MOS-only difference of two NTC currents, self-biased start-up, 4-bit trim; IOUT to the bias generator, IMON a 1:1 copy at the pin |
| bias | xschem/bias.sch | four bias nets from IOUT; ECO halves every branch; PD opens series and pass switches so the nets keep their voltages |
| buffer | xschem/buffer.sch, layout/buffer.tcl (drawn) | complementary folded-cascode pairs, floating class-AB control, push-pull output, MIM Miller caps; boost adds parallel tail, folding and class-AB units (x3) and an auxiliary output pair |
| ls, ls_hi | xschem/ls.sch, xschem/ls_hi.sch | cross-coupled 1.8 to 5 V shifters; ls_hi (for PD) powers up high |
| tgate | xschem/tgate.sch | one transmission gate of the demultiplexer |
| demux12, channel | spice/demux12.spice, spice/channel.spice | the levels above the cells: `channel` and `channel_open` (feedback cut, for the loop bench) |
| slot_seq | rtl/slot_seq.sv, rtl/slot_seq_cosim.sv | slot sequencer and its d_cosim wrapper (Icarus) for the benches |

## Drawn core

The buffer's core is drawn in Magic Tcl, layout/buffer.tcl (`make layout` writes build/layout/buffer.gds), about
125 x 107 um with the two Miller caps on its right; signoff/buffer.toml holds it to DRC, LVS and its phase margin, and
signoff/channel.toml simulates it extracted in every channel bench.
![the buffer's drawn core](doc/buffer_layout.png)
The pictures (doc/buffer_layout.png, on black doc/buffer_layout_black.png) are generated from build/layout/buffer.gds
by layout/picture.py with KLayout's Python: `$PYTHON_EXE layout/picture.py build/layout/buffer.gds doc/buffer_layout.png white`.

## Results

Figures from `signoff run signoff/channel.toml` (signoff 1.6c) at commit 3553620, 2026-12-22, on the schematic (no layout is drawn yet). The table is signoff's spec/table.md of that run, unchanged; "met on the schematic" marks a schematic figure, and the rows not met stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 10 mV at the demultiplexer output, 0.3 V to VDDA-0.3 V and back (extracted core) | at most 1.2 | 0.80209 | us | ss_cold eco=0 | 0.55683 | 0.80209 | met on the schematic |
| Fast-mode settling, stretch goal | at most 0.8 | 0.80209 | us | ss_cold eco=0 | 0.55683 | 0.80209 | missed on the schematic (stretch) |
| Economy-mode settling to 10 mV at the demultiplexer output, 0.3 V to VDDA-0.3 V and back (extracted core) | at most 2.4 | 1.256 | us | ss_cold eco=1 | 1.0938 | 1.256 | met on the schematic |
| Input offset before trim, 3-sigma, at 0.3 V, mid-supply crossover and VDDA-0.3 V common mode (Monte Carlo) | at least -10, at most 10 | -8.7068 | mV | tt cmpos=0, 3sigma of 50 samples | -8.7068 | 6.3811 | met on the schematic |
| Phase margin, both modes, boost on and off, column load and all switches open, output at 0.3 V, mid-supply and VDDA-0.3 V | at least 55 | 60.125 | deg | ff_hot boost=0 cmpos=0.5 column=1 eco=0 | 60.125 | 85.762 | met on the schematic |
| Reference current trimmed at 27 C, over -40 to 85 C: target 1.00 uA within 6% | at least 0.94, at most 1.06 | 1.0378 | uA | ff_hot | 0.98991 | 1.0378 | met on the schematic |
| Wake-up from the power-down pin to mid-scale within 10 mV on a loaded column | at most 3 | 1.6856 | us | ss_cold eco=1 | 0.88918 | 1.6856 | met on the schematic |
| Average VDDA current in fast mode over a line held at a constant code | at most 90 | 80.492 | uA | tt | 80.492 | 80.492 | met on the schematic |
| Average VDDA current in fast mode, stretch goal | at most 60 | 80.492 | uA | tt | 80.492 | 80.492 | missed on the schematic (stretch) |
| Real-number model against extracted transistors: fast-mode settling time, rising and falling | at most 10 |  | % |  |  |  | not measured |
| Whole channel, fast mode: each of 12 columns within 10 mV of its target at the demultiplexer output as its select opens | at most 10 | 0.13782 | mV | tt | 0.014783 | 0.13782 | met on the schematic |
| Whole channel, fast mode, wake and three slots: each driven column within 10 mV of its target as its select opens | at most 10 | 1.179 | mV | ff_hot | 0.041476 | 1.179 | met on the schematic |
| Reference start-up from a dead supply: end of the VDDA ramp until IMON stays within 5% of its final current | at most 20 | 23.509 | us | tt tramp=1e-06 | 0 | 23.509 | missed on the schematic |
| Reference after start-up, untrimmed at code 8: in its designed state, inside the trim's reach with its temperature drift | at least 0.8, at most 1.3 | 0.94572 | uA | ss_cold tramp=0.001 | 0.94572 | 1.0975 | met on the schematic |
| Self-checking bench of the slot sequencer around the channel model, both speeds | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer after routing: setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: detailed-route and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Project row (R7): the code chosen at 27 C and VDDA 5.0 V lies inside 1..14, leaving a step of reach each way | at least 1, at most 14 | 10 |  | ss_cold | 6 | 10 | met on the schematic |
| Project row (power-down budget): VDDA current settled in power-down, the reference's 5 uA and under 0.1 uA for the rest | at most 5.1 | 3.5298 | uA | ff_hot eco=1 | 3.3672 | 3.5298 | met on the schematic |
| Project row (design review, trim reach): with fixed-seed device mismatch, the production trim brings every sample's current into 0.94..1.06 uA over temperature | at least 0.94, at most 1.06 | 0.81012 | uA | tt sample 6 | 0.81012 | 1.1795 | missed on the schematic |

## Set up and run

The tools come with this machine's image: ngspice 45, xschem, Icarus Verilog, python3, the SKY130 kit under
`$PDK_ROOT`, and `signoff`. `.ci/run` installs the rest (make, patch, pytest in a virtual environment).

    make sim BENCH=line          # one bench at one corner (CORNER=tt by default)
    make test                    # what CI runs: signoff run on each configuration, the own tests, the pending list

`make help` lists the other targets. Each leaf cell's xschem schematic (xschem/CELL.sch) is its only source, with the reason
for each size as text beside the device; `make netlists` turns them into build/netlist/CELL.spice. Benches are in benches/, their post scripts and the project's measurements
in benches/*.py, with tests in tests/.

## Sign-off

`signoff` is a tool this project needs: it judges the built channel against the locked limits
(signoff/channel.limits.toml, included by signoff/channel.toml) at every corner. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means all that failed is on the pending list, signoff/pending, which
CI prints: rows not met yet, with their best figures and attempts, and the parts not built yet.

Design notes, one for each failure met with its cause and fix, are in notes/; the design review's findings
and their coverage in doc/design_review.rst (one table).
