The channel's real-number model
===============================

``model/channel_model.sv`` is a real-number SystemVerilog model of one output channel: the buffer, the
1:12 demultiplexer and the twelve panel columns. It runs under Icarus Verilog (``iverilog -g2012``) with
``real`` ports: ``vdda``, ``vin``, ``sel[11:0]``, ``boost``, ``pd``, ``eco``, ``bufout`` and ``col1`` ..
``col12`` (each column's near end, the demultiplexer side of its ladder). The sequencer's benches drive it
from ``rtl/slot_seq.sv``; ``model/channel_tb.sv`` is the bench of whole lines that ``benches/model.py`` and
``make model-line`` use.

Its parameters are read at time 0 from the text file named by the plusarg ``+channel_params=FILE``:
``name value`` lines in SI units, ``#`` comments. A missing file, a missing name, a name given twice or a
garbled line ends the simulation with ``$fatal``. The file is written at one corner by the model bench's
block runs (``python3 benches/model.py --params-only`` in signoff's environment, or the whole bench,
``signoff sim signoff/channel.toml model --corner C``): no parameter comes from a column's settling
waveform. Columns start discharged; a bench precharges column *k* with the task ``precharge(k, v)``.

Equations
---------

Each equation is one ``always`` block of the model, named as here. *b* is BUFOUT, *v*\ :sub:`buf` the
buffer's own output level, *n*\ :sub:`k,j` the five capacitor nodes of column *k*, *R* = 3 kOhm and
*C* = 4 pF the column's sections (``benches/inc/column.spice``). The tables are interpolated linearly
between their levels and held flat outside them.

M1 input offset
  *v*\ :sub:`p` = VIN + *V*\ :sub:`os`\ (VIN), *V*\ :sub:`os` between its values at the three common
  modes (0.3 V, mid-supply, VDDA-0.3 V).

M2 single pole
  *r*\ :sub:`lin` = 2 pi *f*\ :sub:`u`\ (VIN, mode, boost) (*v*\ :sub:`p` - *b*). The unity-gain frequency
  follows the common mode, which in unity gain is VIN: one input pair conducts near each rail, both in
  the middle (R6).

M3 slew
  d\ *v*\ :sub:`buf`/d\ *t* = *SR* tanh(*r*\ :sub:`lin` / *SR*), with *SR* = *SR*\ :sub:`rise`\ (*b*) when
  *r*\ :sub:`lin` > 0 and *SR*\ :sub:`fall`\ (*b*) below, each a table over the output level in the present
  mode (fast or economy) and boost state. The tanh is the input pair's large-signal curve: the single pole
  for small errors, the slew rate for large ones. The rate follows the output level through the same
  one-pair and two-pair regions as M2, and BOOST falling changes it at the next step, an event (D8: one
  rate per mode and direction misses by 10-19 % at ss_cold). A step, the input error
  \|*v*\ :sub:`p` - *b*\| rising through 0.1 V, first holds *v*\ :sub:`buf` for the latency
  *t*\ :sub:`lat`\ (mode, boost, direction): the time the buffer's internal nodes and, in a slot, the boost
  units take before the output slews (a measured latency below zero holds nothing). The step ends when the
  error falls below 0.05 V.

M4 wake and power-down
  awake = not PD and *t* - *t*\ (PD fell) >= *t*\ :sub:`wake`\ (mode). Asleep, the buffer does not drive:
  BUFOUT is high impedance and *v*\ :sub:`buf` follows it, so the buffer restarts from where BUFOUT is.

M5 output drive and BUFOUT
  Over the closed gates, *G* = sum 1/(*R*\ :sub:`on,k` + *R*) and *S* = sum *n*\ :sub:`k,1`/(*R*\ :sub:`on,k` + *R*).
  Awake: *i* = clamp(*v*\ :sub:`buf` *G* - *S*, -*I*\ :sub:`sink`, *I*\ :sub:`source`) and *b* = (*i* + *S*)/*G*
  (*b* = *v*\ :sub:`buf` with every gate open). Asleep: *b* = *S*/*G*, or held with every gate open.
  Each column's current is *i*\ :sub:`k` = (*b* - *n*\ :sub:`k,1`)/(*R*\ :sub:`on,k` + *R*) and its near end
  COL\ :sub:`k` = *b* - *i*\ :sub:`k` *R*\ :sub:`on,k`; an open gate's column has COL\ :sub:`k` = *n*\ :sub:`k,1`.

M6 transmission gate
  *R*\ :sub:`on,k` = *R*\ :sub:`on`\ ((*b* + COL\ :sub:`k`)/2), the closed gate's resistance at its level.
  An open gate is open (M5).

M7 ladder
  *C* d\ *n*\ :sub:`k,j`/d\ *t* = (*n*\ :sub:`k,j-1` - *n*\ :sub:`k,j`)/*R* - (*n*\ :sub:`k,j` - *n*\ :sub:`k,j+1`)/*R*,
  the first section fed by *i*\ :sub:`k`, nothing past the fifth.

Time step
  Every equation is evaluated on a fixed step of 1 ns (parameter ``DT_NS``), in four phases: M1, M4,
  M6 from the last network; M5; M2; then M3 and M7 by explicit Euler. Explicit Euler on the ladder is
  stable for a step below 2/lambda\ :sub:`max`, and by Gershgorin's theorem lambda\ :sub:`max` <= 4/(*RC*)
  = 1/(3 ns), so below 6 ns; at 1 ns, lambda\ :sub:`max` DT <= 0.33, and the buffer's pole,
  2 pi *f*\ :sub:`u` DT <= 0.13 at 20 MHz, is resolved as well. The ladder's slowest mode (about 150 ns)
  sees some 150 steps. Halving the step moved the settle bench's times at tt by under 0.1 %.
  ``tests/test_model.py`` checks a ladder step against its closed form. A column whose gate has been open
  for 2 us is at rest (its slowest mode has decayed by e\ :sup:`-13`) and is not integrated until its gate
  closes or a bench precharges it: this keeps a whole line near 2 s of Icarus time.

Parameters
----------

Every parameter comes from a block run of the whole channel (``spice/channel.spice`` with the extracted
buffer, logic pins from kit buffers, trim pins from kit tie cells) at the corner being modelled, in
``benches/model.py``:

===================================  ============================  ==========================================
parameter (file names)               equation                      block run
===================================  ============================  ==========================================
``cm_{lo,mid,hi}_v``                 M1, M2                        the common modes 0.3 V, mid, VDDA-0.3 V
``vos_{lo,mid,hi}_v``                M1                            ``benches/offset.sp`` at cmpos 0, 0.5, 1
``ugf_{mode}_{boost}_{cm}_hz``       M2                            ``benches/loop.sp`` (Tian's double
                                                                   injection, ``benches/measure.py``) at
                                                                   cmpos 0, 0.5, 1, every select open,
                                                                   BOOST held low or high, fast and economy
``sr_level_{k}_v``,                  M3                            every select open, BOOST low or high
                                                                   (rising 10 ns before each step), VIN steps
``sr_{mode}_{boost}_{dir}_{k}_vps``                                0.3 V -> VDDA-0.3 V and back: BUFOUT's
                                                                   rate through 18 levels (0.05 .. 0.90 of
                                                                   the code range, over +-0.02 of it); the
                                                                   rate is turned into M3's *SR* with M2's
                                                                   single pole at that level and error
``lat_{mode}_{boost}_{dir}_s``       M3                            the same runs: BUFOUT's crossing of 0.1
                                                                   of the range into the step, less the
                                                                   slew table's time to it, less the moment
                                                                   the tap was 0.1 V away from BUFOUT; in
                                                                   the boost runs BOOST rises 10 ns before
                                                                   each step, as in a slot
``ilim_{mode}_{boost}_{src,snk}_a``  M5                            BUFOUT held at mid-scale by the bench,
                                                                   VIN at 0.3 V or VDDA-0.3 V: the output
                                                                   stage's current, DC
``ron_level_{k}_v``, ``ron_{k}_ohm`` M6                            PD high, SEL1 on, COL1 held at nine levels
                                                                   0.3 .. VDDA-0.3 V, +-20 uA into BUFOUT
``t_wake_{fast,eco}_s``              M4                            every select open, BUFOUT at 0.3 V, 2 us
                                                                   of power-down while VIN moves to
                                                                   mid-scale; from PD's fall to BUFOUT's
                                                                   halfway crossing, less the slew table's
                                                                   time over that half and M3's latency
===================================  ============================  ==========================================

What the model leaves out
-------------------------

- The loop's second pole and its ringing: M2 is one pole, so the model settles without overshoot.
- The buffer's output impedance inside the loop: BUFOUT is an ideal source up to the current limit.
- Charge injection and clock feedthrough of the gates, and their capacitance (about 30 fF on the buffer
  side); the wire estimates of ``spice/channel.spice``.
- The slew rate's dependence on the load: M3's tables are taken with every select open; the column's
  current goes through M5's limit only.
- The boost's own settling in the bias generator (M3 changes rate at once as BOOST falls), the level
  shifters' delay (about 1-2 ns), and the tap's 20 kOhm with the buffer's input capacitance.
- The reference and its start-up, the trim (the block runs are at trim code 8, as the other benches),
  mismatch (the offset is the nominal, systematic one) and the supply current.
- Supply and temperature inside a corner: a parameter file holds one corner.
