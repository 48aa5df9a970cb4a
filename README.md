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
| bias | xschem/bias.sch | four bias nets from IOUT, decoupled on MIM; ECO halves every branch; PD opens series and pass switches so the nets keep their voltages; the boost drivers: the buffer's boost switches on at once as BOOST rises and let go over some 100 ns as it falls (notes/19) |
| buffer | xschem/buffer.sch, layout/buffer.tcl (drawn) | complementary folded-cascode pairs, floating class-AB control, push-pull output, MIM Miller caps; boost adds parallel tail, folding and class-AB units (x3) and an auxiliary output pair |
| ls, ls_hi | xschem/ls.sch, xschem/ls_hi.sch | cross-coupled 1.8 to 5 V shifters; ls_hi (for PD) powers up high |
| tgate | xschem/tgate.sch | one transmission gate of the demultiplexer |
| demux12, channel | spice/demux12.spice, spice/channel.spice | the levels above the cells: `channel` and `channel_open` (feedback cut, for the loop bench) |
| slot_seq | rtl/slot_seq.sv, rtl/slot_seq_cosim.sv | slot sequencer and its d_cosim wrapper (Icarus) for the benches; its self-checking bench tb/seq_bench_tb.sv drives the model, tb/seq_reset_tb.sv is the reset test, flow/ takes it through ORFS (sky130hd, 25 MHz) |
| model | model/channel_model.sv | real-number SystemVerilog model of the channel (buffer, demultiplexer, 12 columns), its parameters from block runs at each corner (benches/model.py); doc/model.rst gives its equations |

The datasheet, doc/datasheet.rst, is the IP's reference manual: pins, operating conditions, the sequencer's timing,
the parameter table with min, typ and max, the comparison with the source paper, the plots and the model.

## Drawn core

The buffer's core is drawn in Magic Tcl, layout/buffer.tcl (`make layout` writes build/layout/buffer.gds), about
125 x 107 um with the two Miller caps on its right; signoff/buffer.toml holds it to DRC, LVS and its phase margin, and
signoff/channel.toml simulates it extracted in every channel bench.
![the buffer's drawn core](doc/buffer_layout.png)
The pictures (doc/buffer_layout.png, on black doc/buffer_layout_black.png) are generated from build/layout/buffer.gds
by layout/picture.py with KLayout's Python: `$PYTHON_EXE layout/picture.py build/layout/buffer.gds doc/buffer_layout.png white`.

## Results

Figures from CI's own run: `bash .ci/run` on a clean clone of commit ba768e4 with an empty HOME, 2026-12-24, which
ran `signoff run signoff/buffer.toml` and `signoff run signoff/channel.toml` (signoff 1.6c), the project's tests
and `make plots`, and passed. The table is signoff's spec/table.md of those two runs, unchanged, the buffer's row
last. In these runs the buffer is simulated from its extracted layout (build/layout/buffer.gds, Magic's
extraction) in every bench; the reference, bias generator, level shifters and gates are schematics. signoff marks
a figure "on the schematic" whenever any cell of its bench is a schematic, so these rows read "schematic" although
their buffer is the drawn, extracted core; the model's rows compare the model with that netlist, and the
sequencer's rows are RTL simulations and the routed flow. signoff/buffer.toml: SIGNOFF PASS. signoff/channel.toml:
SIGNOFF OPEN, all that failed stands in signoff/pending with its attempts (ref_startup, model_agreement at tt,
idd_fast, trim_reach, boost_release, model_steps); its three planted faults were caught; the stretch rows gate
nothing. idd_fast runs the idd bench at tap codes 52 (the worst of a sweep over the whole range, `make idd-sweep`)
and 64: 93.6 and 92.5 uA against 90 (notes/22: the drawn output stage's rest current rises at low output levels;
three attempts at a mend moved model_steps and were left out). The figure is over the idd bench's line of 20.8 us
(17.64 us of activity from line_start's clock to PD's rise, 3.16 us of blanking in power-down), a WXGA panel at
60 Hz; the panel sets the line period. At code 52 the row's 90 uA holds for lines of 21.68 us or longer (4.04 us
of blanking or more), from that run's activity and blanking currents, 109.5 and 4.93 uA (doc/line_current.rst).
The datasheet (doc/datasheet.rst) gives min, typ and max of the same run, and its plots are made from it. The
crossings and power-up runs are recorded in doc/crossings.rst, the model line in doc/model_line.rst, both from
earlier commits that they name.

CI time: that run took 2160 s (36.0 min) on this machine's 8 cores with nothing else running: buffer.toml about
2.5 min, channel.toml's spec check 1518 s and its faults 368 s, the tests 172 s. That is over the 30 minutes
aimed at; notes/21 gives the split and what is left (signoff/pending, ci_time).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 10 mV at the demultiplexer output, 0.3 V to VDDA-0.3 V and back (extracted core) | at most 1.2 | 0.97763 | us | ff_hot eco=0 | 0.72679 | 0.97763 | met on the schematic |
| Fast-mode settling, stretch goal | at most 0.8 | 0.97763 | us | ff_hot eco=0 | 0.72679 | 0.97763 | missed on the schematic (stretch) |
| Economy-mode settling to 10 mV at the demultiplexer output, 0.3 V to VDDA-0.3 V and back (extracted core) | at most 2.4 | 1.5518 | us | ss_cold eco=1 | 1.0376 | 1.5518 | met on the schematic |
| Input offset before trim, 3-sigma, at 0.3 V, mid-supply crossover and VDDA-0.3 V common mode (Monte Carlo) | at least -10, at most 10 | -8.9722 | mV | tt cmpos=0, 3sigma of 50 samples | -8.9722 | 7.3343 | met on the schematic |
| Phase margin, both modes, boost on and off, column load and all switches open, output at 0.3 V, mid-supply and VDDA-0.3 V | at least 55 | 58.435 | deg | ff_hot boost=1 cmpos=0.5 column=1 eco=0 | 58.435 | 88.557 | met on the schematic |
| Reference current trimmed at 27 C, over -40 to 85 C: target 1.00 uA within 6% | at least 0.94, at most 1.06 | 1.0341 | uA | ff_hot | 0.97661 | 1.0341 | met on the schematic |
| Wake-up from the power-down pin to mid-scale within 10 mV on a loaded column | at most 3 | 2.4358 | us | ss_cold eco=1 | 1.437 | 2.4358 | met on the schematic |
| Average VDDA current in fast mode over a line held at a constant code | at most 90 | 93.594 | uA | tt | 92.486 | 93.594 | missed on the schematic |
| Average VDDA current in fast mode, stretch goal | at most 60 | 93.594 | uA | tt | 92.486 | 93.594 | missed on the schematic (stretch) |
| Real-number model against extracted transistors: fast-mode settling time, rising and falling | at most 10 | 20.288 | % | tt | 0.30513 | 20.288 | missed on the schematic |
| Whole channel, fast mode: each of 12 columns within 10 mV of its target at the demultiplexer output as its select opens | at most 10 | 1.8434 | mV | tt | 0.093121 | 1.8434 | met on the schematic |
| Whole channel, fast mode, wake and three slots: each driven column within 10 mV of its target as its select opens | at most 10 | 1.8434 | mV | tt | 0.20554 | 1.8434 | met on the schematic |
| Reference start-up from a dead supply: end of the VDDA ramp until IMON stays within 5% of its final current | at most 20 | 26.283 | us | ff_hot tramp=1e-06 | 0 | 26.283 | missed on the schematic |
| Reference after start-up, untrimmed at code 8: in its designed state, inside the trim's reach with its temperature drift | at least 0.8, at most 1.3 | 0.88126 | uA | ss_cold tramp=1e-06 | 0.88126 | 1.0617 | met on the schematic |
| Self-checking bench of the slot sequencer around the channel model, both speeds | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Icarus reset test: outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer after routing: setup slack at the slow corner | at least 0 | 29.294 | ns | tt | 29.294 | 29.294 | met |
| Sequencer after routing: hold slack at the slow corner | at least 0 | 0.429 | ns | tt | 0.429 | 0.429 | met |
| Sequencer after routing: setup slack at the fast corner | at least 0 | 31.014 | ns | tt | 31.014 | 31.014 | met |
| Sequencer after routing: hold slack at the fast corner | at least 0 | 0.188 | ns | tt | 0.188 | 0.188 | met |
| Sequencer after routing: detailed-route and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Project row (R7): the code chosen at 27 C and VDDA 5.0 V lies inside 1..14, leaving a step of reach each way | at least 1, at most 14 | 12 |  | ss_cold | 6 | 12 | met on the schematic |
| Project row (power-down budget): VDDA current settled in power-down, the reference's 5 uA and under 0.1 uA for the rest | at most 5.1 | 3.4223 | uA | ss_cold eco=0 | 2.8468 | 3.4223 | met on the schematic |
| Project row (design review D15, trim reach): with fixed-seed device mismatch, the code chosen on IMON at 27 C and 5.0 V brings every sample's IOUT (the reference's current into the bias generator) into 0.94..1.06 uA over -40..85 C at the corner's supply | at least 0.94, at most 1.06 | 1.1383 | uA | ff_hot sample 15 | 0.88908 | 1.1383 | missed on the schematic |
| Project design figure (architecture, iref budget): IOUT over IMON less one at the chosen code, 27 C, 5.0 V, sigma over the mismatch samples; IOUT and IMON track within 1 % sigma (printed, gates nothing) | at most 1 | 3.7056 | % | ff_hot, sigma of 30 samples | 3.6229 | 3.7056 | missed on the schematic (stretch) |
| Project stretch row (D2, D17): the held column, the column ladder's mean 0.3 us after its gate is off (the gate's charge injection included), within 10 mV of its target, whole fast line, every corner (printed, gates nothing) | at most 10 | 30.498 | mV | ss_cold | 0.72852 | 30.498 | missed on the schematic (stretch) |
| Project row (R8): level shifters of SEL1, BOOST and PD, pin to 5 V nets, both edges, at VDDA 4.5/5.5 V by VDDD 1.62/1.98 V | at most 10 | 1.7068 | ns | ss_cold vdd=4.5 vddd=1.62 | 0.24555 | 1.7068 | met on the schematic |
| Project row (R8): width of a 40 ns pin pulse on the 5 V nets, less the pin's, at VDDA 4.5/5.5 V by VDDD 1.62/1.98 V | at least -5, at most 5 | 1.3045 | ns | ss_cold vdd=4.5 vddd=1.62 | -0.62332 | 1.3045 | met on the schematic |
| Project row (D11, reference budget): VDDA current of the whole channel in reset (PD high) at trim code 15, over -40..85 C at the corner's supply; the rest of the channel draws under 0.1 uA in power-down (pd_current), so this bounds the reference's own current from above | at most 5 | 4.5452 | uA | ff_hot | 2.6845 | 4.5452 | met on the schematic |
| Project row (R3, D8): boost at least doubles the buffer's internal slew rate at mid-scale, the smaller direction, fast and economy, from the model bench's loop and slew block runs (benches/model.py --boost-only: every select open, a line's boost timing); the design's units are x3 and the model at ss_cold needs about 2.2 to settle a full-scale fast step in its slot | at least 2 | 2.3026 |  | tt | 2.3026 | 2.403 | met on the schematic |
| Project row (D13, boost release): a column settled within 2 mV of its level moves at most 5 mV after BOOST falls, small steps (16 codes) at mid-scale, both directions, fast and economy; near the rails the model bench's step set covers them | at most 5 | 13.211 | mV | ff_hot eco=0 | 6.2132 | 13.211 | missed on the schematic |
| Project row (D14): the real-number model against the extracted transistors on a set of steps, fast mode, every corner: each step's settling time to 10 mV at the demultiplexer output, \|model - transistors\| / transistors. Seventeen steps in two line-like decks (each slot one step, its column precharged to its start level): small (15 codes) rising and falling near each rail and at mid-scale, partial (64 to 135 codes) from and to each rail and across mid-scale, and the full-scale pair; the parameters come from the model bench's block runs only | at most 10 | 106.07 | % | ff_hot | 0.052147 | 106.07 | missed on the schematic |
| Phase margin of the drawn buffer in unity gain, biased by the channel's own reference, bias generator and level shifters without the demultiplexer, both modes, boost on and off, output at 0.3 V, mid-supply and VDDA-0.3 V, with one column behind a demultiplexer gate and with every gate open (extracted core) | at least 55 | 58.435 | deg | ff_hot boost=1 cmpos=0.5 column=1 eco=0 | 58.435 | 88.557 | met |

## Set up and run

The tools come with this machine's image: ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD
with ORFS under `$FLOW_HOME`, python3, the SKY130 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the rest
(make, patch, and pytest and matplotlib from PyPI in a virtual environment).

    make sim BENCH=line          # one bench at one corner (CORNER=tt by default)
    make layout                  # the buffer's drawn core, layout/buffer.tcl -> build/layout/buffer.gds
    make test                    # what CI runs: signoff run on each configuration, the own tests, the pending list
    make crossings               # outside CI: the crossings and power-up runs, recorded in doc/crossings.rst
    make model-line              # outside CI: every code through the model at each corner, recorded in doc/model_line.rst
    make idd-sweep               # outside CI: the idd bench at tt at each tap code of IDD_CODES (its worst code goes into benches/idd.py)
    make compare                 # outside CI: the plain buffer (BOOST held low), for the datasheet's comparison
    make plots RUN=COMMIT        # the datasheet's plots (doc/img) from the whole run in build/signoff
    make flow                    # the sequencer through ORFS sky130hd (also the seq_flow bench)

`make help` lists the other targets. Each leaf cell's xschem schematic (xschem/CELL.sch) is its only source, with the reason
for each size as text beside the device; `make netlists` turns them into build/netlist/CELL.spice. Benches are in benches/, their post scripts and the project's measurements
in benches/*.py, with tests in tests/.

## Sign-off

`signoff` is a tool this project needs: it judges the built channel against the locked limits
(signoff/channel.limits.toml, included by signoff/channel.toml; the drawn buffer alone by signoff/buffer.toml
with signoff/buffer.limits.toml: DRC, LVS and its phase margin) at every corner. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means all that failed is on the pending list, signoff/pending, which
CI prints: rows not met yet, with their best figures and attempts, and the parts not built yet.

Design notes, one for each failure met with its cause and fix, are in notes/; the design review's findings
and their coverage in doc/design_review.rst (one table).
