# metslew: 5 V output channel of a mobile LCD source driver (SKY130)

Transistor-level IP for one output channel of a mobile LCD source-driver chip, on SKY130's 5 V devices (g5v0d10v5).
A rail-to-rail class-AB buffer with slew enhancement keyed to the second latch drives 12 panel columns in turn through a
1:12 transmission-gate demultiplexer; a trimmed MOS-only current reference, a bias generator, 19 level shifters and a slot sequencer complete it.

## Block diagram

```
 VDDD (1.8 V) logic pins                      VDDA (4.5-5.5 V) analog
 SEL1..12 BOOST PD ECO TRIM0..3
   |                                 +------+ IREF 1 uA  +--------+ VB*  +---------------+ BUFOUT  +---------+ COL1
   +--> ls x19 (1.8 -> 5 V) ---------> iref |------------> bias   |----->| buffer        |-------->| demux12 |--> ...
        (sel/selb, bst/bstb,   TRIM  +--+---+            | +pd    |      | class-AB, R2R |         | tgate   |--> COL12
         pd/pdb, eco/ecob)              |  PD,BST,ECO --->| +eco   |      | +aux push-pull|         | x12     |
                                      IMON (1:1 copy)    +--------+      +-------^-------+         +---------+
 VIN (DAC tap, through 20 kOhm) ------------------------------------------ INP    INN = BUFOUT (unity gain)
 rtl/slot_seq.sv (25 MHz): clk rst_n line_start eco -> sel[11:0] boost pd eco_q s_latch overrun
```

| block | source | job |
|---|---|---|
| iref | xschem/iref.sch | MOS-only difference of two NTC currents, self-biased start-up, 4-bit trim; IOUT to the bias generator, IMON a 1:1 copy at the pin |
| bias | xschem/bias.sch | four bias nets from IOUT; ECO halves every branch; PD opens series and pass switches so the nets keep their voltages |
| buffer | xschem/buffer.sch | complementary folded-cascode pairs, floating class-AB control, push-pull output, MIM Miller caps; boost adds parallel tail, folding and class-AB units (x3) and an auxiliary output pair |
| ls, ls_hi | xschem/ls.sch, xschem/ls_hi.sch | cross-coupled 1.8 to 5 V shifters; ls_hi (for PD) powers up high |
| tgate | xschem/tgate.sch | one transmission gate of the demultiplexer |
| demux12, channel | spice/demux12.spice, spice/channel.spice | the levels above the cells: `channel` and `channel_open` (feedback cut, for the loop bench) |
| slot_seq | rtl/slot_seq.sv, rtl/slot_seq_cosim.sv | slot sequencer and its d_cosim wrapper (Icarus) for the benches |

## Results

RESULTS_TABLE

## Set up and run

The tools come with this machine's image: ngspice 45, xschem, Icarus Verilog, python3, the SKY130 kit under
`$PDK_ROOT`, and `signoff`. `.ci/run` installs the rest (make, patch, pytest in a virtual environment).

    make sim BENCH=line          # one bench at one corner (CORNER=tt by default)
    make test                    # what CI runs: signoff run on each configuration, the own tests, the pending list

`make help` lists the other targets. Benches are in benches/, their post scripts and the project's measurements
in benches/*.py, with tests in tests/.

## Sign-off

`signoff` is a tool this project needs: it judges the built channel against the locked limits
(signoff/channel.limits.toml, included by signoff/channel.toml) at every corner. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means all that failed is on the pending list, signoff/pending, which
CI prints: rows not met yet, with their best figures and attempts, and the parts not built yet.

Design notes, one for each failure met with its cause and fix, are in notes/; the design review's findings
and their coverage in docs/design-review.md and doc/design_review.rst.
