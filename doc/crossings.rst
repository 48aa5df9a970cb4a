Crossings and power-up runs
===========================

The locked corners (tt; ss_cold: ss, 4.5 V, -40 C, resistors and capacitors high, VDDD 1.62 V; ff_hot: ff,
5.5 V, 85 C, resistors and capacitors low, VDDD 1.98 V) pair slow devices with cold and the lowest supply, and
fast devices with hot and the highest. The specification's ranges allow other pairings, and some blocks are
worst at one of them: the level shifters at slow, cold, the highest VDDA and the lowest VDDD (design review
R8), the bias and the buffer where headroom is least hot, the reference and the tap where the passives go
against the devices. Power-up orders (VDDD late or absent, a VDDA dip, PD raised mid-slot, the trim's end
codes, R9) are outside every row. This page records each block's shortest bench at every such crossing and
the power-up runs: every figure against the row or budget it is judged by, met or not, with the run that made
it. These runs are made outside CI by ``make crossings``; they are recorded, not gated.

What is run
-----------

``make crossings`` runs ``crossings/run.py``. It checks that ``crossings/crossings.toml`` is in step with the
channel's configuration, then runs every bench below with ``signoff sim crossings/crossings.toml BENCH --corner C
--at NAME=VALUE ... -j 1``, two at a time (``make crossings WORKERS=N`` for N), each in its own folder under ``build/crossings/runs/``, and writes the
tables of the next section. A run whose bench did not print all its figures (a crash, a measure that failed,
a missing log) is listed as such and makes ``make crossings`` exit non-zero; it is never counted as met.

``crossings/crossings.toml`` is a configuration of kind models outside ``signoff/``, so CI (which runs
``signoff/*.toml``) never picks it up. It has no rows and includes no file. Its ``[library]``, ``[spice]`` and
``[[bench]]`` entries are those of ``signoff/channel.toml``, unchanged, and the three locked corners are copied
unchanged for the power-up runs; ``crossings/run.py`` refuses to run, and ``tests/test_crossings.py`` fails, when
they drift. ``signoff sim --at`` can move supply and temperature but not process or the passives apart from
a corner, so each crossing is a ``[[corner]]`` of that file:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors, capacitors
     - VDDD
     - Why
   * - ss_hot_4v5
     - ss
     - 4.5 V
     - 85 C
     - high
     - 1.62 V
     - slow devices hot at the lowest supply: least headroom for the rail-to-rail pairs, the cascodes and the switches
   * - ff_hot_4v5
     - ff
     - 4.5 V
     - 85 C
     - low
     - 1.98 V
     - fast and hot at the lowest supply: highest leakage and threshold loss with least headroom
   * - ss_cold_5v5
     - ss
     - 5.5 V
     - -40 C
     - high
     - 1.62 V
     - the level shifters' worst: the strongest 5 V pull-up against the weakest 1.8 V pull-down (R8)
   * - ff_cold_4v5
     - ff
     - 4.5 V
     - -40 C
     - low
     - 1.98 V
     - fast devices cold at the lowest supply: the highest mobility, so the fastest and least damped loop, with the least headroom
   * - ff_hot_rc_high
     - ff
     - 5.5 V
     - 85 C
     - high
     - 1.98 V
     - passives against transistors: ff_hot with resistors and capacitors high
   * - ss_cold_rc_low
     - ss
     - 4.5 V
     - -40 C
     - low
     - 1.62 V
     - passives against transistors: ss_cold with resistors and capacitors low

In the first four, the passives and VDDD follow the process as in the locked corners.

Each block's shortest bench, once at each crossing:

- level shifters: ``ls`` (the new bench: 40 ns pulses on SEL1, BOOST and PD through their kit buffers; delay
  to the 5 V nets, both edges and both nets, and the change of pulse width), held by the project rows
  ``ls_delay`` and ``ls_pulse``;
- reference: ``startup`` with the 1 us ramp (``ref_startup``, ``ref_startup_level``) and ``trim``, the tester's
  trim at 27 C and 5.0 V then the current over -40..85 C at the crossing's supply (``iref_trimmed``,
  ``trim_code``; the plan's untrimmed spread and drift budgets);
- bias and buffer: ``settle`` in both modes (``settle_fast``, ``settle_eco`` and the plan's 1.0 / 2.0 us) and
  ``loop`` in all 24 states (both modes, boost on and off, column and open, common mode 0, 0.5 and 1): an AC
  run costs seconds, so every state is run rather than the mid-supply one alone (``phase_margin``, the plan's
  60 deg);
- demultiplexer gates: ``line_short`` (``line_corners``; the ladder mean against the D2 stretch of 10 mV);
- wake: ``wake`` in both modes (``wake``, ``pd_current``; the plan's 2.0 / 2.5 us, stated at ss_cold).

Power-up runs (R9), each a plain deck instantiating ``channel``, figures from ``benches/post_powerup.py``
(tests in ``tests/test_powerup.py``) or ``benches/post_startup.py``:

- ``benches/powerup_vddd.sp``: every node at 0 V, VDDA ramps from 0 in 1 us (and in 1 ms at ss_cold and
  ff_hot), VDDD stays at 0 V for 50 us (VDDD absent), then ramps in 1 us (VDDD late). The logic pins are the
  sequencer's reset state from kit buffers on VDDD. Figures: the PD net's lowest level and the highest
  select, boost or economy net in % of VDDA, the trim code the shifters give the reference, IMON and its
  settling, and the VDDA current, in each phase. Run at tt, ss_cold, ff_hot and ss_cold_5v5.
- ``benches/powerup_dip.sp``: with the channel running (PD low, SEL1 on, tap at mid-scale), VDDA falls to 3 V in
  1 us, stays 10 us and returns in 1 us. Figures: IMON before, during, after and its recovery time; the
  column against the tap at the end; the select and PD nets at the end. Run at tt, ss_cold, ff_hot.
- ``benches/powerup_pd.sp``: a full-scale step (up and down), PD raised 0.6 us into the slot with SEL1 still
  on, so that the column hangs on the powered-down output (a reset in the middle of a line opens the
  select with PD; this order is the harder one). Figures: the column ladder's mean moved while the output
  turns off (cut_mv) and over the next 9.8 us with it off (droop_mv, the column holding); the column's
  distance to the tap when PD rose. Run at tt, ss_cold, ff_hot.
- ``benches/powerup_trim.sp``: the startup bench's stimulus with the trim at codes 0 and 15 from kit buffers.
  Figures: start-up time and the current reached, set against code 8 (the startup bench at the same corner)
  and the trim law I = Inom (0.8 + 0.4 code/15). Run at tt, ss_cold, ff_hot.

Criteria that no row states are written beside each figure: a logic net "at its rail" is within 10 % of
VDDA; the column holds within the 10 mV settling band over 9.8 us (the longest blanking, 9.6 us); IMON after
a dip is judged as a start-up (within 5 %, ``ref_startup``'s 20 us); the trim ends are held to the trim law
within half a step (1.33 % of Inom). Figures marked "recorded" have no row or budget.

Results
-------

.. BEGIN GENERATED BY crossings/run.py

The tables from here to the end of this section are written by ``make crossings``
(crossings/run.py) from the runs under build/crossings/runs/; do not edit them by hand.

Runs: commit 4982734, 2026-12-22 (146 runs); commit a783517, 2026-12-22 (70 runs), on the schematic.
216 of 216 planned runs gave their figures.
Each run: ``signoff sim crossings/crossings.toml BENCH --corner C --at NAME=VALUE ... -j 1``.

Crossing ss_hot_4v5: ss, VDDA 4.5 V, 85 C, res/cap high, VDDD 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.4112 .. 1.964
     - 1.964
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.5583 .. 1.492
     - 1.492
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.3023 .. 1.543
     - 1.543
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 17.22 .. 18.96
     - 18.96
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.7493 .. 0.8084
     - 0.8084 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.8084 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.081 .. 1.306
     - 1.306 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.306 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.257 .. 17.68
     - 17.68 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.095 .. 1.128
     - 1.128 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.128 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.803 .. 1.862
     - 1.862 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.862 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 2.722 .. 2.722
     - 2.722 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 68.4 .. 85.32
     - 68.4 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 68.4 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.149 .. 7.242
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 10 .. 10
     - 10
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9899 .. 0.9949
     - 0.9899
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9457 .. 0.9457
     - 0.9457
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 0.5014 .. 0.5014
     - 0.5014
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 33.6 .. 33.6
     - 33.6 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 0.9475 .. 0.9475
     - 0.9475 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Crossing ff_hot_4v5: ff, VDDA 4.5 V, 85 C, res/cap low, VDDD 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.2968 .. 1.335
     - 1.335
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.6183 .. 0.9816
     - 0.9816
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.05723 .. 1.318
     - 1.318
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 6.081 .. 7.186
     - 7.186
     - D2 stretch (ladder mean) <= 10
     - met
   * - settle.t_us (eco=0)
     - 1
     - 0.5539 .. 0.5552
     - 0.5552 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.5552 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.166 .. 1.282
     - 1.282 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.282 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.07859 .. 6.967
     - 6.967 at eco=0
     - D2 stretch (ladder mean) <= 10
     - met
   * - wake.t_us (eco=0)
     - 1
     - 0.8638 .. 0.8823
     - 0.8823 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 0.8823 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.407 .. 1.439
     - 1.439 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.439 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.148 .. 3.148
     - 3.148 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 60.29 .. 83.58
     - 60.29 at eco=0 boost=0 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 60.29 at eco=0 boost=0 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.558 .. 10.24
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 6 .. 6
     - 6
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 1.005 .. 1.045
     - 1.045
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.068 .. 1.068
     - 1.068
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 4.004 .. 4.004
     - 4.004
     - plan, drift span <= 3
     - MISSED
   * - startup.t_us
     - 1
     - 28.3 .. 28.3
     - 28.3 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 1.063 .. 1.063
     - 1.063 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Crossing ss_cold_5v5: ss, VDDA 5.5 V, -40 C, res/cap high, VDDD 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.3727 .. 1.658
     - 1.658
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.05416 .. 1.242
     - 1.242
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.7426 .. 0.9642
     - 0.9642
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 39.12 .. 46.26
     - 46.26
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.9026 .. 0.9268
     - 0.9268 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.9268 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.436 .. 1.511
     - 1.511 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.511 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.1833 .. 43.93
     - 43.93 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.054 .. 1.087
     - 1.087 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.087 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.815 .. 1.864
     - 1.864 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.864 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.859 .. 3.859
     - 3.859 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 65.97 .. 85.98
     - 65.97 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 65.97 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.57 .. 9.856
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 10 .. 10
     - 10
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9886 .. 1.029
     - 1.029
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9457 .. 0.9457
     - 0.9457
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 3.995 .. 3.995
     - 3.995
     - plan, drift span <= 3
     - MISSED
   * - startup.t_us
     - 1
     - 17.53 .. 17.53
     - 17.53 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 0.9423 .. 0.9423
     - 0.9423 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Crossing ff_cold_4v5: ff, VDDA 4.5 V, -40 C, res/cap low, VDDD 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.2501 .. 1.098
     - 1.098
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.4309 .. 0.8032
     - 0.8032
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.01794 .. 0.1338
     - 0.1338
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 6.434 .. 7.245
     - 7.245
     - D2 stretch (ladder mean) <= 10
     - met
   * - settle.t_us (eco=0)
     - 1
     - 0.5306 .. 0.5504
     - 0.5504 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.5504 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.082 .. 1.124
     - 1.124 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.124 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.01553 .. 7.253
     - 7.253 at eco=0
     - D2 stretch (ladder mean) <= 10
     - met
   * - wake.t_us (eco=0)
     - 1
     - 0.7943 .. 0.8189
     - 0.8189 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 0.8189 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.229 .. 1.26
     - 1.26 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.26 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 4.158 .. 4.158
     - 4.158 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 63.43 .. 83.99
     - 63.43 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 63.43 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 2.152 .. 13.22
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 6 .. 6
     - 6
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 1.005 .. 1.045
     - 1.045
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.068 .. 1.068
     - 1.068
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 4.004 .. 4.004
     - 4.004
     - plan, drift span <= 3
     - MISSED
   * - startup.t_us
     - 1
     - 16.57 .. 16.57
     - 16.57 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 1.107 .. 1.107
     - 1.107 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Crossing ff_hot_rc_high: ff, VDDA 5.5 V, 85 C, res/cap high, VDDD 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.2844 .. 1.215
     - 1.215
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.4784 .. 0.8787
     - 0.8787
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.4192 .. 1.886
     - 1.886
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 18.68 .. 23.7
     - 23.7
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.7508 .. 0.7782
     - 0.7782 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.7782 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.06 .. 1.28
     - 1.28 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.28 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.03397 .. 22.61
     - 22.61 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.02 .. 1.037
     - 1.037 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.037 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.714 .. 1.746
     - 1.746 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.746 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.529 .. 3.53
     - 3.53 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 63.37 .. 85.94
     - 63.37 at eco=0 boost=0 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 63.37 at eco=0 boost=0 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.362 .. 8.408
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 6 .. 6
     - 6
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 1.026 .. 1.038
     - 1.038
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.068 .. 1.068
     - 1.068
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 1.179 .. 1.179
     - 1.179
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 19.39 .. 19.39
     - 19.39 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 1.098 .. 1.098
     - 1.098 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Crossing ss_cold_rc_low: ss, VDDA 4.5 V, -40 C, res/cap low, VDDD 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Span
     - Worst (where)
     - Judged by
     - Status
   * - ls.delay_ns
     - 1
     - 0.3753 .. 1.736
     - 1.736
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.1913 .. 1.314
     - 1.314
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.1048 .. 0.158
     - 0.158
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 8.482 .. 9.619
     - 9.619
     - D2 stretch (ladder mean) <= 10
     - met
   * - settle.t_us (eco=0)
     - 1
     - 0.5415 .. 0.6962
     - 0.6962 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.6962 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.09 .. 1.129
     - 1.129 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.129 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.03096 .. 9.63
     - 9.63 at eco=0
     - D2 stretch (ladder mean) <= 10
     - met
   * - wake.t_us (eco=0)
     - 1
     - 0.8901 .. 0.9257
     - 0.9257 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 0.9257 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.395 .. 1.446
     - 1.446 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.446 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.495 .. 3.495
     - 3.495 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 63.92 .. 84.65
     - 63.92 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 63.92 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.883 .. 12.33
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 10 .. 10
     - 10
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9899 .. 0.9949
     - 0.9899
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9457 .. 0.9457
     - 0.9457
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 0.5014 .. 0.5014
     - 0.5014
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 20.39 .. 20.39
     - 20.39 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 0.9461 .. 0.9461
     - 0.9461 at tramp=1e-6
     - row ref_startup_level 0.8 .. 1.3
     - met

Power-up: powerup_vddd
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Judged by
     - tt tramp=1e-6
     - ss_cold tramp=1e-6
     - ff_hot tramp=1e-6
     - ss_cold_5v5 tramp=1e-6
     - ss_cold tramp=1e-3
     - ff_hot tramp=1e-3
   * - absent_pd_h_pct
     - at its rail (% of VDDA) >= 90
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 99.9
   * - absent_sel_pct
     - at its rail (% of VDDA) <= 10
     - 0.0005705
     - 0.0004629
     - 0.0006461
     - 0.0004476
     - 5.133e-07
     - 1.44e-06
   * - absent_code
     - recorded
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - absent_imon_ua
     - recorded
     - 0.8044
     - 0.7532
     - 0.8702
     - 0.7484
     - 0.7491
     - 0.867
   * - absent_t_us
     - row ref_startup <= 20
     - 23.61 MISSED
     - 19.96
     - 19.58
     - 17.43
     - 0
     - 0
   * - absent_idda_ua
     - row pd_current <= 5.1
     - 2.968
     - 3.132
     - 3.084
     - 3.5
     - 3.092
     - 3.071
   * - late_pd_h_pct
     - at its rail (% of VDDA) >= 90
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
   * - late_sel_pct
     - at its rail (% of VDDA) <= 10
     - 1.007e-05
     - 9.231e-06
     - 1.126e-05
     - 1.008e-05
     - 7.039e-06
     - 1.109e-05
   * - late_code
     - the reset code = 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - late_imon_ua
     - row ref_startup_level 0.8 .. 1.3
     - 1.013
     - 0.9479
     - 1.096
     - 0.9419
     - 0.9465
     - 1.095
   * - late_t_us
     - row ref_startup <= 20
     - 0.8495
     - 0.6751
     - 0.9278
     - 0.6989
     - 0.6066
     - 0.8787
   * - late_idda_ua
     - row pd_current <= 5.1
     - 3.39
     - 3.528
     - 3.545
     - 3.893
     - 3.495
     - 3.54
   * - late_idda_ramp_ua
     - recorded
     - 23.62
     - 14.44
     - 33.52
     - 30.51
     - 14.45
     - 33.58

Power-up: powerup_dip
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Judged by
     - tt
     - ss_cold
     - ff_hot
   * - dip_v
     - recorded
     - 3
     - 3
     - 3
   * - imon_before_ua
     - recorded
     - 1.011
     - 0.9462
     - 1.095
   * - dip_imon_min_ua
     - recorded
     - 0.1608
     - 0.06594
     - 0.2652
   * - imon_after_ua
     - recorded
     - 1.011
     - 0.9458
     - 1.095
   * - imon_change_pct
     - as a start-up (5 %) -5 .. 5
     - -0.01517
     - -0.04266
     - -0.003812
   * - recovered
     - IMON back within 5 % >= 1
     - 1
     - 1
     - 1
   * - t_us
     - row ref_startup <= 20
     - 8.764
     - 6.971
     - 6.704
   * - col_err_mv
     - settling band <= 10
     - 0.02255
     - 0.007192
     - 0.1961
   * - after_s1_pct
     - at its rail (% of VDDA) >= 90
     - 100
     - 100
     - 100
   * - after_pd_h_pct
     - at its rail (% of VDDA) <= 10
     - 1.57e-07
     - 5.247e-08
     - 9.032e-07

Power-up: powerup_pd
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Judged by
     - tt up=1
     - tt up=0
     - ss_cold up=1
     - ss_cold up=0
     - ff_hot up=1
     - ff_hot up=0
   * - cut_mv
     - recorded
     - 121.7
     - -87.75
     - 106.4
     - -81.74
     - 138.4
     - -107.1
   * - droop_mv
     - settling band, held -10 .. 10
     - 0.8833
     - -0.1461
     - 1.294
     - -0.3974
     - 0.3506
     - -0.08159
   * - err_at_pd_mv
     - recorded
     - -1735
     - 1727
     - -1734
     - 1762
     - -1651
     - 1539

Power-up: powerup_trim
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Judged by
     - tt code=0
     - tt code=15
     - ss_cold code=0
     - ss_cold code=15
     - ff_hot code=0
     - ff_hot code=15
   * - code
     - the code asked
     - 0
     - 15
     - 0
     - 15
     - 0
     - 15
   * - t_us
     - row ref_startup <= 20
     - 23.78 MISSED
     - 23.48 MISSED
     - 20.04 MISSED
     - 19.89
     - 19.47
     - 19.21
   * - iref_ua
     - recorded
     - 0.8026
     - 1.197
     - 0.7522
     - 1.121
     - 0.8685
     - 1.296
   * - iref_ua / code 8
     - trim law within half a step (1.33 % of Inom)
     - 0.7912 (law 0.7895, +0.18 % of Inom)
     - 1.1802 (law 1.1842, -0.40 % of Inom)
     - 0.7950 (law 0.7895, +0.56 % of Inom)
     - 1.1845 (law 1.1842, +0.03 % of Inom)
     - 0.7913 (law 0.7895, +0.19 % of Inom)
     - 1.1808 (law 1.1842, -0.35 % of Inom)

Code 8 at the same corners (the startup bench, tramp 1 us): tt t_us 23.51, iref_ua 1.014; ss_cold t_us 20.39, iref_ua 0.9461; ff_hot t_us 19.37, iref_ua 1.098.

.. END GENERATED BY crossings/run.py

Findings
--------

From the runs recorded above: one ``make crossings`` (commits a783517 and 4982734, which differ in a
test's comment only; 2026-12-22; schematic); an earlier run of the same plan at 21b38fa gave the same
figures. Figures here are copied from the tables; after the next ``make crossings`` the tables are the
record and this section is read against them. After these runs, ``xschem/ls.sch`` and
``xschem/ls_hi.sch`` were redrawn with wires (83fa6f6): their netlists hold the same devices on the same
nets, and ``ls`` at ss_cold_5v5, ``line_short`` and ``settle`` (fast) at tt, run again on 83fa6f6, gave the
same figures (1.658 ns, 0.138 mV, 0.588 us).

- Level shifters (R8): at every crossing and power-up order the shifters of SEL1, BOOST and PD switch within
  2.0 ns (worst 1.96 ns at ss_hot_4v5; 1.66 ns at ss_cold_5v5, the crossing R8 names) and keep a 40 ns
  pulse within 1.5 ns; no size in ``xschem/ls.sch`` or ``xschem/ls_hi.sch`` had to change. With VDDD absent,
  the PD net comes up at VDDA and every select, boost and economy net at VSS, with the 1 us ramp at tt,
  ss_cold, ff_hot and ss_cold_5v5 and the 1 ms ramp at ss_cold and ff_hot; they hold through VDDD's arrival without a glitch (highest select net 0.0006 % of
  VDDA, lowest PD net 99.9 %).
- Buffer, bias, demultiplexer, wake: every locked row is met at every crossing (settle_fast, settle_eco,
  phase_margin in all 24 states, wake both modes, pd_current, line_corners), and so are the plan's
  tighter budgets (fast settling 1.0 us: worst 0.93 us at ss_cold_5v5; phase margin 60 deg: worst 60.3 deg
  at ff_hot_4v5, fast, boost off, column on, mid-supply).
- Reference: start-up misses ``ref_startup`` (20 us) at ss_hot_4v5 (33.6 us), ff_hot_4v5 (28.3 us) and
  ss_cold_rc_low (20.4 us), as it does at tt (23.5 us); at the trim's ends and with VDDD absent it misses
  the same way (23.5-23.8 us at tt). Its trimmed current stays inside ``iref_trimmed`` everywhere, but the
  drift span is 4.0 % at ss with 5.5 V and at ff with 4.5 V against the plan's 3 %. Not changed here;
  see notes/10-crossings-reference.md.
- The ladder mean at release (the D2 stretch, not yet a row) is 39-46 mV short at ss_cold_5v5, 17-19 mV at
  ss_hot_4v5 and 19-24 mV at ff_hot_rc_high: full-scale steps of 4.9 V with slow devices slew longest.
- Power-up: a dip of VDDA to 3 V for 10 us takes IMON down to 0.07-0.27 uA; it returns within 5 % in
  6.7-8.8 us and the driven column comes back within 0.2 mV of the tap. PD raised mid-slot with the
  select on: the output turning off moves the column by 80-140 mV in the first 0.2 us (the slewing it was
  doing), then the column holds within 1.3 mV over 9.8 us. The trim's ends follow the trim law within
  0.6 % of Inom. While VDDD ramps, the VDDA current averages 14-34 uA for that microsecond (the TRIM3
  shifter's input rising slowly through its threshold), and settles at 3.4-3.9 uA.
