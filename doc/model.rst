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
  *r*\ :sub:`lin` = 2 pi *f*\ :sub:`u` (*v*\ :sub:`p` - *v*\ :sub:`buf`), with *f*\ :sub:`u` = *f*\ :sub:`n` +
  *w* (*f*\ :sub:`b` - *f*\ :sub:`n`), the follower's closed-loop -3 dB frequency with BOOST low and high at
  VIN (in unity gain, the common mode) and *w* M3's boost weight. It follows the common mode: one input
  pair conducts near each rail, both in the middle (R6).

M3 slew
  d\ *v*\ :sub:`buf`/d\ *t* = *SR* tanh(*r*\ :sub:`lin` / *SR*), the input pair's large-signal curve: the
  single pole for small errors, the slew rate for large ones. *SR* = *SR*\ :sub:`n`\ (*b*) + *w*
  (*SR*\ :sub:`b`\ (*b*) - *SR*\ :sub:`n`\ (*b*)), the normal and boosted tables over the output level in the
  present mode (fast or economy) and direction (rise for *r*\ :sub:`lin` > 0). *w* = 1 while BOOST is high;
  BOOST falling is an event after which *w* = exp(-(*t* - *t*\ :sub:`off`)/*tau*\ :sub:`b`\ (mode)). The rate
  follows the output level through the same one-pair and two-pair regions as M2 (D8: one rate per mode
  and direction misses by 10-19 % at ss_cold). A step, the input error \|*v*\ :sub:`p` - *b*\| rising
  through 0.1 V, first holds *v*\ :sub:`buf` for the latency *t*\ :sub:`lat`\ (mode, boost, direction), the
  time the buffer's inner nodes take before the output slews (a measured latency below zero holds
  nothing); the step ends when the error falls below 0.05 V.

M4 wake and power-down
  awake = not PD and *t* - *t*\ (PD fell) >= *t*\ :sub:`wake`\ (mode). Asleep, the buffer does not drive:
  BUFOUT is high impedance and *v*\ :sub:`buf` follows it, so the buffer restarts from where BUFOUT is.

M5 output drive and BUFOUT
  *b* = *v*\ :sub:`buf` - *L*\ :sub:`out` d\ *i*/d\ *t*: inside its bandwidth the loop's closed-loop output
  impedance is an inductance, *L*\ :sub:`out` = *L*\ :sub:`n` + *w* (*L*\ :sub:`b` - *L*\ :sub:`n`) at VIN.
  Over the closed gates, *G* = sum 1/(*R*\ :sub:`on,k` + *R*) and *S* = sum *n*\ :sub:`k,1`/(*R*\ :sub:`on,k` + *R*),
  *i* = *b* *G* - *S*, solved by backward Euler on the step: *b* = (*v*\ :sub:`buf` + (*L*/DT)(*S* +
  *i*\ :sub:`prev`))/(1 + (*L*/DT) *G*). Past -*I*\ :sub:`sink` .. *I*\ :sub:`source`, *i* is held at the limit and
  *b* = (*i* + *S*)/*G*. With every gate open, *b* = *v*\ :sub:`buf`. (With M8, *v*\ :sub:`buf` + *v*\ :sub:`k`
  stands for *v*\ :sub:`buf` throughout.) Asleep: *b* = *S*/*G*, or held with every
  gate open. Each column's current is *i*\ :sub:`k` = (*b* - *n*\ :sub:`k,1`)/(*R*\ :sub:`on,k` + *R*) and its near
  end COL\ :sub:`k` = *b* - *i*\ :sub:`k` *R*\ :sub:`on,k`; an open gate's column has COL\ :sub:`k` = *n*\ :sub:`k,1`.

M6 transmission gate
  *R*\ :sub:`on,k` = *R*\ :sub:`on`\ ((*b* + COL\ :sub:`k`)/2), the closed gate's resistance at its level.
  An open gate is open (M5).

M7 ladder
  *C* d\ *n*\ :sub:`k,j`/d\ *t* = (*n*\ :sub:`k,j-1` - *n*\ :sub:`k,j`)/*R* - (*n*\ :sub:`k,j` - *n*\ :sub:`k,j+1`)/*R*,
  the first section fed by *i*\ :sub:`k`, nothing past the fifth.

M8 boost release
  The buffer's level in M5 is *v*\ :sub:`buf` + *v*\ :sub:`k`, with *v*\ :sub:`k` = *K*\ (VIN, 0) while BOOST
  is high and *K*\ (VIN, *t* - *t*\ :sub:`off`) after BOOST falls at *t*\ :sub:`off`, 0 past the table's end.
  *K* is BUFOUT's disturbance as BOOST falls, less the level it comes to rest at, read with a column at
  rest at 0.3 V, mid-supply and VDDA-0.3 V (a table over time, linear between its points and its
  levels). Its first point is the boost units' share of the offset (BUFOUT with BOOST high less BUFOUT
  after); the rest is the turn-off kick of the boost units on the output stage and, through the input
  pair, on VIN behind the tap, with the loop's recovery from it (D13). It stands outside M2 and M3: the
  block run reads the closed loop's answer, so the model's loop does not answer it again. After the fall
  it is weighted by *w*\ :sub:`k` = 1 - (1 - *a*) exp(-(*t* - *t*\ :sub:`off`)/*tau*\ :sub:`b`), with
  *a* = 1 - \|*v*\ :sub:`p` - *v*\ :sub:`buf`\|/0.1 V at the fall, within 0..1: at rest the table holds
  whole; in a step (M3's input error of 0.1 V or more) its first part is M3's decay of the boosted rate
  (the same *tau*\ :sub:`b`), and what that decay does not stand for, the boost units letting go later on
  their ramped gates (some 200-420 ns after the fall at tt), lands whatever the step.

Time step
  Every equation is evaluated on a fixed step of 1 ns (parameter ``DT_NS``), in four phases: M1, M4,
  M6, M8 from the last network; M5; M2; then M3 and M7 by explicit Euler. Explicit Euler on the ladder is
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

``cm_{lo,mid,hi}_v`` (M1, M2)
  The common modes 0.3 V, mid-supply and VDDA-0.3 V.
``vos_{lo,mid,hi}_v`` (M1)
  ``benches/offset.sp`` at cmpos 0, 0.5, 1 (one deck: the tap's level set by ngspice's ``alter`` for each).
``ugf_{mode}_{boost}_{cm}_hz`` (M2)
  ``benches/loop.sp`` (Tian's double injection, ``benches/measure.py``) at cmpos 0, 0.5, 1, every select
  open, BOOST held low or high, fast and economy, all twelve in one deck (the tap, BOOST and ECO sources
  set by ``alter`` before each, so the kit's models are set up once): the follower's -3 dB frequency,
  where \|*T*/(1 + *T*)\| falls through 1/sqrt(2). (A single pole at the loop's unity-gain frequency
  settled the column's last 50 mV too slowly at every corner: with 70-77 deg of margin the follower is
  faster than its crossing.)
``lout_{mode}_{boost}_{cm}_h`` (M5)
  The same loop runs: their current injection (the cut's voltage source a short in AC, 1 A AC into
  BUFOUT, the loop closed, every select open) is the output-impedance test, so BUFOUT's voltage in that run
  is its closed-loop impedance *Z*: Im *Z* / (2 pi *f*) at 1 MHz (about 13 uH at tt near VDDA-0.3 V, boost
  off). Until the step set came in, twelve runs of their own gave it; on the same corner (tt) the two
  readings agree to four digits at all twelve points.
``sr_level_{k}_v``, ``sr_{mode}_{boost}_{dir}_{k}_vps`` (M3)
  Every select open, BOOST held low, or with a line's timing (the previous slot's boost window, then
  high from 10 ns before the step through it); VIN steps 0.3 V -> VDDA-0.3 V and back. BUFOUT's rate
  through 18 levels (0.05 .. 0.90 of the code range, each over +-0.02 of it), turned into M3's *SR* with
  M2's single pole at that level and error.
``lat_{mode}_{boost}_{dir}_s`` (M3)
  The same runs: BUFOUT's crossing of 0.1 of the range into the step, less the slew table's time to it,
  less the moment the tap was 0.1 V away from where BUFOUT stood 15 ns before the tap moved (before
  BOOST rises, whose turn-on kick moves BUFOUT by up to 0.1 V in the boosted runs).
``tau_boost_{mode}_s`` (M3)
  Every select open, the previous slot's boost window, BOOST high from 10 ns before a full-scale rising
  step and falling 100 ns (economy 200 ns) into it: the integral, from BOOST's fall until BUFOUT reaches
  0.8 of the range, of the boosted share of BUFOUT's rate, (rate - *SR*\ :sub:`n`)/(*SR*\ :sub:`b` -
  *SR*\ :sub:`n`) clipped to 0..1.
``ilim_{mode}_{boost}_{src,snk}_a`` (M5)
  BUFOUT held at mid-scale by the bench, VIN at 0.3 V or VDDA-0.3 V: the output stage's current, DC.
``ron_level_{k}_v``, ``ron_{k}_ohm`` (M6)
  PD high, SEL1 on, COL1 swept over nine levels 0.3 .. VDDA-0.3 V with +-20 uA into BUFOUT.
``t_wake_{fast,eco}_s`` (M4)
  Every select open, BUFOUT at 0.3 V, 2 us of power-down while VIN moves to mid-scale: from PD's fall
  to BUFOUT's halfway crossing, less the slew table's time over that half and M3's latency.
``kick_{mode}_{cm}_{j}_v`` (M8)
  SEL1 on with its column, BOOST pulsing with a line's timing (high for 0.4 of each slot from 10 ns
  before the slot's tap moment), the tap at 0.3 V, then mid-supply, then VDDA-0.3 V, moving in the slot
  before each reading so that the column is at rest as BOOST falls (BUFOUT may move at most 2 mV in the
  50 ns before, or the run fails): BUFOUT at 0, 10, .. 640 ns after BOOST's fall (economy 0 .. 1280 ns in
  20 ns steps), less BUFOUT 0.55 of a slot after it. The run prints each table's largest point,
  ``release_{mode}_{cm}_mv``. It is a block run of the release itself, not of a step: no column settles
  in it.

Compared with the transistors
-----------------------------

The model bench runs two line-like decks on the extracted core and on the model, fast mode, at every
corner. Each is one line driven by the sequencer as ``benches/line.sp``; slot *k*'s tap steps from slot
*k*-1's code to its own, and column *k* is precharged to slot *k*-1's level, so that every slot from the
second on is one step, with a line's boost history before it:

=====  ====================================================  ==============================================
deck   codes of slots 1, 2, ...                              steps (from -> to)
=====  ====================================================  ==============================================
A      0 255 0 15 0 128 0 64 192 64 120 135                  full pair (the settle stimulus), small at the
                                                             low rail and mid-scale, half and quarter steps
                                                             from and to the low rail and across mid-scale
B      255 240 255 127 255 135 120                           small at the high rail and mid-scale, half
                                                             steps from and to the high rail
=====  ====================================================  ==============================================

A small step is 15 codes (under 1/16 of the range). Each step's settling time is read as the settle
bench reads it: from its s_latch to the last time the column's near end is 10 mV or more from the code's
level, in the window that ends as its select falls. ``model_agreement`` holds slots A2 and A3
(``settle_err_pct``); the project row ``model_steps`` holds all seventeen (``step_err_pct``), each printed
in the bench's log with both times. Figures are in ``notes/18-model-agreement.md`` (item 6).

What the model leaves out
-------------------------

- The loop's second pole and its ringing: M2 is one pole, so the model settles without overshoot.
- The output impedance's resistive part and its change above a few MHz: M5 keeps an inductance read at
  1 MHz.
- Charge injection and clock feedthrough of the gates, and their capacitance (about 30 fF on the buffer
  side); the wire estimates of ``spice/channel.spice``.
- The slew rate's dependence on the load: M3's tables are taken with every select open; the column's
  current goes through M5's limit only.
- The level shifters' delay (about 1-2 ns), and the tap's 20 kOhm with the buffer's input
  capacitance.
- The boost release in a step's tail: M8's table is read with the column at rest and, in a step, its
  first part is weighted down as the buffer's error at BOOST's fall nears 0.1 V; between the release run's three levels its shape is
  interpolated, though it changes sign between 0.3 V and mid-supply.
- The kick of BUFOUT the wrong way as a step starts and as a gate closes (up to 0.15 V for some 20 ns):
  M3's latency stands for its time, not its shape.
- The reference and its start-up, the trim (the block runs are at trim code 8, as the other benches),
  mismatch (the offset is the nominal, systematic one) and the supply current.
- Supply and temperature inside a corner: a parameter file holds one corner.
