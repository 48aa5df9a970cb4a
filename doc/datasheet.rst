=====================================================================
metslew: 5 V output channel of a mobile LCD source driver (SKY130)
=====================================================================

Reference manual of the IP. Every figure in it names the run that made it; the parameter table and the
plots are generated from one whole run (`Parameter table`_), and the sections on the column's charge, the
supply current over a line, the comparison with the source paper and the model's parameters are filled by
``python3 doc/tables.py fill`` from the run each of them names (doc/\*.rst.in, the templates; a figure the run does not hold fails
the fill).

What it is
==========

One output channel of a mobile LCD source-driver chip on SKY130's 5 V devices (g5v0d10v5): a rail-to-rail
class-AB buffer shared by a 1:12 transmission-gate demultiplexer drives twelve panel columns in turn, each
within a 1.2 us slot (fast mode) or a 2.4 us slot at half the bias (economy mode). For the first 0.4 of each
slot, keyed to the source driver's second latch (s_latch), the buffer's input tails, folding sources and
class-AB control run at three times their current and an auxiliary push-pull pair joins the output stage
(slew enhancement). A MOS-only current reference (the difference of two negative-temperature-coefficient
currents, 4-bit trim over about +/-20 %), a bias generator, 19 level shifters from 1.8 V to 5 V and a
synthesisable slot sequencer complete it. The buffer's core is drawn and extracted; a real-number
SystemVerilog model of the channel serves whole-line records.

Deliverables:

=========================  =============================================================================
xschem/iref.sch            current reference, 1 uA, trim TRIM3..0, IMON copy
xschem/bias.sch            bias generator: four bias nets; ECO halves them; PD opens them; boost drivers
xschem/buffer.sch          class-AB buffer with boost units and auxiliary output pair
layout/buffer.tcl          the buffer's drawn core (Magic Tcl, 125 x 107 um)
xschem/ls.sch, ls_hi.sch   1.8 to 5 V level shifters (ls_hi powers up high, for PD)
xschem/tgate.sch           one demultiplexer gate
spice/demux12.spice        1:12 demultiplexer
spice/channel.spice        the channel: ``channel`` (and ``channel_open`` with the feedback cut, for the loop bench)
rtl/slot_seq.sv            slot sequencer (25 MHz)
model/channel_model.sv     real-number model of the channel (`The channel's real-number model`_)
=========================  =============================================================================

Block diagram
=============

::

   VDDD (1.8 V) logic pins                      VDDA (4.5-5.5 V) analog
   SEL1..12 BOOST PD ECO TRIM0..3
     |                                 +------+ IREF 1 uA  +--------+ VB*  +===================+ BUFOUT +---------+ COL1
     +--> ls x19 (1.8 -> 5 V) ---------> iref |------------> bias   |----->| buffer            |------->| demux12 |--> ...
          (sel/selb, bst/bstb,   TRIM  +--+---+            | +pd    |      | drawn core        |        | tgate   |--> COL12
           pd/pdb, eco/ecob)              |        PD,ECO ->| +eco   |      | class-AB, R2R     |        | x12     |
                                        IMON (1:1 copy)    +--------+      | +aux push-pull    |        +---------+
                                                            PD, BOOST ---->|                   |
   VIN (DAC tap, through 20 kOhm) -------------------------------------------> INP   INN = BUFOUT (unity gain)
                                                                           +===================+
   rtl/slot_seq.sv (25 MHz): clk rst_n line_start eco -> sel[11:0] boost pd eco_q s_latch overrun

Pins
====

The channel (``channel`` in spice/channel.spice), in port order:

===========  =========  ======  ==================================  =====================================================
Pin          Direction  Domain  Range                               Function
===========  =========  ======  ==================================  =====================================================
VDDA         supply     5 V     4.5 to 5.5 V                        analog supply: reference, bias, buffer, shifters' 5 V side, gates
VDDD         supply     1.8 V   1.62 to 1.98 V                      logic supply: the shifters' 1.8 V side
VSS          supply     ground  0 V                                 ground of both domains
VIN          input      5 V     0.3 to VDDA - 0.3 V                 the DAC tap's level, about 20 kOhm source impedance; code c is 0.3 + c (VDDA - 0.6)/255 V
COL1..COL12  output     5 V     0.3 to VDDA - 0.3 V                 one panel column each: a five-section ladder, 15 kOhm and 20 pF in total
SEL1..SEL12  input      1.8 V   0 / VDDD                            1 closes gate k (column k driven); at most one at a time (break before make)
BOOST        input      1.8 V   0 / VDDD                            1: slew enhancement (first 0.4 of each slot)
PD           input      1.8 V   0 / VDDD                            1: buffer and bias generator off, BUFOUT high impedance; the reference stays on. Powers up high
ECO          input      1.8 V   0 / VDDD                            1: economy mode, half bias, 2.4 us slots
TRIM0..3     input      1.8 V   0 / VDDD                            reference trim code 0..15 (TRIM3 the MSB), about 0.8 + 0.4 code/15 of the untrimmed current
IMON         output     5 V     held at VDDA/2 in every bench       1:1 copy of the reference's current, sunk from the pin (production trim)
===========  =========  ======  ==================================  =====================================================

The logic pins are driven from kit cells (sky130_fd_sc_hd__buf_2 on VDDD) in every bench, with 1 ns edges.
IMON's compliance away from VDDA/2 has not been characterised.

The sequencer (rtl/slot_seq.sv), on VDDD, clock 25 MHz:

==========  =========  ==================================================================================
Pin         Direction  Function
==========  =========  ==================================================================================
clk         input      25 MHz clock; every output is a flop on its rising edge
rst_n       input      asynchronous reset, active low: pd = 1, every other output 0
line_start  input      rising edge starts a line; during a line it is ignored and sets overrun
eco         input      sampled at line_start: 1 runs the line in economy mode
sel[11:0]   output     to SEL1..SEL12
boost       output     to BOOST
pd          output     to PD
eco_q       output     to ECO: the mode of the current line
s_latch     output     the second latch's load strobe (clock 0 of each slot); the DAC tap steps after it
overrun     output     sticky: a line_start came during a line; cleared by rst_n only
==========  =========  ==================================================================================

Operating conditions
====================

==============================  ====================  =============================================
Condition                       Range                 Note
==============================  ====================  =============================================
VDDA                            4.5 to 5.5 V          corners: tt 5.0 V 27 C, ss 4.5 V -40 C, ff 5.5 V 85 C
VDDD                            1.62 to 1.98 V        shifter rows at both ends
Temperature                     -40 to 85 C
Column load                     5 x (3 kOhm, 4 pF)    panel glass, ideal in the benches
Tap impedance at VIN            20 kOhm               sky130_fd_pr__res_high_po in the benches
Clock                           25 MHz                40 ns; the slot counts below assume it
Trim                            code from a tester    at 27 C, VDDA 5.0 V: the code whose IMON is nearest 1.02 uA
==============================  ====================  =============================================

Sequencer timing
================

One line, counted in clocks of 40 ns from the clock edge that samples line_start high (edge 0):

==========================  =======================  =======================  ======================================
Event                       Fast (N = 30)            Economy (N = 60)         Note
==========================  =======================  =======================  ======================================
pd falls                    edge 1                   edge 1                   eco_q loaded at edge 0
wake (every select open)    80 clocks, 3.2 us        80 clocks, 3.2 us        bias and buffer restart
slot k starts               edge 81 + (k-1) N        edge 81 + (k-1) N        N clocks a slot: 1.2 / 2.4 us
s_latch                     clock 0 of the slot      clock 0 of the slot      one clock high
boost                       clocks 0..11, 0.48 us    clocks 0..23, 0.96 us    0.4 of the slot
sel[k]                      clocks 0..28             clocks 0..58             opens one clock before the next slot
every select open           clock 29                 clock 59                 break before make: 40 ns
pd rises                    edge 441                 edge 801                 blanking until the next line_start
activity                    441 clocks, 17.64 us     801 clocks, 32.04 us     edge 0 to pd high
==========================  =======================  =======================  ======================================

The line period, and with it the blanking in power-down after pd rises, is set by the panel through
line_start: the benches use 520 clocks (20.8 us) fast and 1040 (41.6 us) economy, a WXGA panel at 60 Hz.
The supply current over a line depends on it (`Supply current over a line`_).

::

   clk        _|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~| ... |~|_|~|_|~|_ ... _|~|_|~|_
   line_start _|~~~~~|_______________________________________________________
   pd         ~~~~~~~~~~|__________________________ ... _____________________|~~~~
   s_latch    __________________ ... _|~|_________________ ... _|~|_________
   boost      __________________ ... _|~~~~~~~~|__________ ... _|~~~~~~~~|__   (0.4 N clocks)
   sel[0]     __________________ ... _|~~~~~~~~~~~~~~~~~~~|_____________
   sel[1]     ________________________________________________|~~~~~~~~~~ ...
                                       <-- slot 1, N clocks --><-- slot 2

Parameter table
===============

.. include:: parameters.rst

Column charge: the near end and the held column
===============================================

.. include:: held_column.rst

Supply current over a line
==========================

.. include:: line_current.rst

Comparison with the source paper
================================

.. include:: comparison.rst

Curves
======

The plots are made by ``make plots RUN=COMMIT`` (doc/plots.py, matplotlib) from the whole run named under
`Parameter table`_; each says in its caption that it is generated, by which script and from which run.

.. figure:: img/settle.png

   Fast-mode settling at the demultiplexer output, COL2 rising and COL3 falling, at tt, ss_cold and
   ff_hot, with the 10 mV band (settle bench; extracted buffer).

.. figure:: img/loop.png

   Loop gain and phase of the channel at the three common modes, and of the drawn buffer alone (loop and
   buffer_loop benches).

.. figure:: img/trim.png

   The trimmed reference current over temperature at each corner, with the 0.94-1.06 uA window (trim
   bench).

.. figure:: img/offset.png

   Input offset of the fixed-seed mismatch samples at each common mode (offset bench, tt).

.. figure:: img/model.png

   The real-number model against the transistors: COL2 rising and COL3 falling in the model bench's
   settle stimulus (model bench, tt).

.. figure:: buffer_layout.png

   The buffer's drawn core, 125 x 107 um (layout/buffer.tcl; picture by layout/picture.py).

Model parameters
================

.. include:: model_params.rst

.. include:: model.rst

.. include:: model_line.rst

Sign-off status
===============

The named run is CI's own: ``bash .ci/run`` on a clean clone of commit ba768e4 with an empty HOME, on
2026-12-24, which runs ``signoff run`` (signoff 1.6c) on signoff/buffer.toml and signoff/channel.toml, the
project's tests and ``make plots``. signoff/buffer.toml is SIGNOFF PASS; signoff/channel.toml is SIGNOFF OPEN:
everything that failed is on signoff/pending. Only SIGNOFF PASS is signed off, so this channel is not signed
off. Rows not met in that run:

- ref_startup: the reference settles 21.5 us (tt), 23.3 us (ss_cold) and 26.3 us (ff_hot) after a 1 us
  VDDA ramp, against 20 us; the 1 ms ramp settles before its end. Nine attempts are recorded (notes/02,
  notes/07 items 4-9).
- model_agreement: met at ss_cold (3.10 % rising, 0.54 % falling) and ff_hot (0.92 %, 1.08 %), missed at tt
  rising, 20.29 % (model 0.7033 us, transistors 0.8823 us): a late part of the staggered boost release,
  about 405 ns after BOOST falls, takes the column 10.0 mV off at the band's edge (notes/18 item 7).
- model_steps: 11 to 13 of the 17 steps within 10 % at each corner; the misses are the full rising step at
  tt and small and partial steps near the low rail and at mid-scale (worst 106 % at ff_hot, 0 to 64 codes).
- idd_fast: at tt the idd bench's worst tap code, 52 (1.19 V), draws 93.6 uA over the 20.8 us line and code 64
  92.5 uA, against 90 uA; the row is missed from about code 44 to 94 (`Supply current over a line`_). The drawn
  output stage rests at up to 23.5 uA at low output levels where its schematic rests at 16 uA; three attempts
  at a mend are recorded and were left out, each having moved model_steps (notes/22).
- trim_reach: with mismatch, 28 / 31 / 40 of 180 trimmed IOUT values per corner outside 0.94..1.06 uA
  (tt / ss_cold / ff_hot): IOUT and IMON part by 3.6-3.7 % sigma (notes/20).
- boost_release: a settled column moves 6.2 to 13.2 mV as BOOST falls, against 5 mV (notes/19).
- Stretch rows (gate nothing): settle_fast_stretch 0.978 us against 0.8, idd_fast_stretch 93.6 uA against
  60, line_mean_err 30.5 mV against 10 (ss_cold); the design figure iref_track 3.71 % sigma against 1 %.

What the figures are simulated on: in every channel bench the buffer is its drawn core, extracted by
Magic from build/layout/buffer.gds; the reference, bias generator, level shifters and gates are
schematics with the kit's junction areas and the wire estimates of spice/channel.spice. signoff marks
such a figure "on the schematic" because some cells of its bench are schematics; the parameter table marks
it "extracted buffer". The model's figures are marked "model"; the sequencer's bench and reset test are
RTL simulations (Icarus); the flow's slacks are after routing (OpenROAD's parasitics from the routed
wires, slow and fast Liberty each loaded alone).

Not run for this datasheet: IMON's compliance away from VDDA/2; noise (ngspice's devices are silent in
transient and no .noise estimate was made); the crossings (``make crossings``) were recorded at f5fbca4
(doc/crossings.rst), before the bias generator's boost drivers (notes/19), and have not been run since;
``make model-line`` was run at f5ab60b (doc/model_line.rst), before the model's release table and weight
of notes/18 item 7, and not since; ``make compare`` at 7a62dbf.
