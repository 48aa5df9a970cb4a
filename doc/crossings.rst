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

Runs: commit f5fbca4, 2026-12-23 (216 runs), with the layouts that crossings.toml names (buffer), the other cells on the schematic.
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
     - 0.4112 .. 1.985
     - 1.985
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.5583 .. 1.488
     - 1.488
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.6724 .. 0.8473
     - 0.8473
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 26.06 .. 30.38
     - 30.38
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.8613 .. 0.9098
     - 0.9098 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.9098 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.301 .. 1.523
     - 1.523 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.523 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.3278 .. 27.69
     - 27.69 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.223 .. 1.262
     - 1.262 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.262 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 2.037 .. 2.108
     - 2.108 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 2.108 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 2.353 .. 2.353
     - 2.353 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 67.24 .. 85.5
     - 67.24 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 67.24 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.062 .. 6.835
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 12 .. 12
     - 12
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9757 .. 1.004
     - 0.9757
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9158 .. 0.9158
     - 0.9158
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.791 .. 2.791
     - 2.791
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 21.93 .. 21.93
     - 21.93 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 0.8926 .. 0.8926
     - 0.8926 at tramp=1e-6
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
     - 0.2968 .. 1.355
     - 1.355
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.6183 .. 0.9775
     - 0.9775
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.01134 .. 0.6137
     - 0.6137
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 7.51 .. 7.755
     - 7.755
     - D2 stretch (ladder mean) <= 10
     - met
   * - settle.t_us (eco=0)
     - 1
     - 0.5609 .. 0.5652
     - 0.5652 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.5652 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.168 .. 1.313
     - 1.313 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.313 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.04332 .. 7.631
     - 7.631 at eco=0
     - D2 stretch (ladder mean) <= 10
     - met
   * - wake.t_us (eco=0)
     - 1
     - 0.9458 .. 0.9663
     - 0.9663 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 0.9663 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.548 .. 1.585
     - 1.585 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.585 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 2.792 .. 2.792
     - 2.792 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 58.76 .. 86.5
     - 58.76 at eco=0 boost=0 column=0 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 58.76 at eco=0 boost=0 column=0 cmpos=0.5
     - plan, every state >= 60
     - MISSED
   * - loop.ugf_mhz
     - 24
     - 1.549 .. 9.802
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
     - 0.9956 .. 1.017
     - 1.017
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.076 .. 1.076
     - 1.076
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.15 .. 2.15
     - 2.15
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 19.93 .. 19.93
     - 19.93 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 1.051 .. 1.051
     - 1.051 at tramp=1e-6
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
     - 0.3727 .. 1.673
     - 1.673
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.05418 .. 1.239
     - 1.239
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 1.429 .. 2.223
     - 2.223
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 64.74 .. 79.95
     - 79.95
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 1.009 .. 1.032
     - 1.032 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 1.032 at eco=0
     - plan, fast settling <= 1
     - MISSED
   * - settle.t_us (eco=1)
     - 1
     - 1.659 .. 1.708
     - 1.708 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.708 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.7954 .. 74.67
     - 74.67 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.178 .. 1.211
     - 1.211 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.211 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 2.033 .. 2.086
     - 2.086 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 2.086 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.465 .. 3.465
     - 3.465 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 65.97 .. 86.75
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
     - 1.476 .. 9.378
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 12 .. 12
     - 12
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9927 .. 1.021
     - 1.021
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9158 .. 0.9158
     - 0.9158
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.806 .. 2.806
     - 2.806
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 18 .. 18
     - 18 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 0.894 .. 0.894
     - 0.894 at tramp=1e-6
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
     - 0.2501 .. 1.115
     - 1.115
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.4308 .. 0.8007
     - 0.8007
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.1258 .. 0.1448
     - 0.1448
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 7.241 .. 8.411
     - 8.411
     - D2 stretch (ladder mean) <= 10
     - met
   * - settle.t_us (eco=0)
     - 1
     - 0.5394 .. 0.6828
     - 0.6828 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.6828 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.095 .. 1.136
     - 1.136 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.136 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.006393 .. 8.422
     - 8.422 at eco=0
     - D2 stretch (ladder mean) <= 10
     - met
   * - wake.t_us (eco=0)
     - 1
     - 0.8422 .. 0.8652
     - 0.8652 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 0.8652 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.414 .. 1.45
     - 1.45 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.45 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 4.106 .. 4.106
     - 4.106 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 63.4 .. 85.45
     - 63.4 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 63.4 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 2.032 .. 12.51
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
     - 0.9956 .. 1.017
     - 1.017
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.076 .. 1.076
     - 1.076
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.15 .. 2.15
     - 2.15
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 19.1 .. 19.1
     - 19.1 at tramp=1e-6
     - row ref_startup <= 20
     - met
   * - startup.iref_ua
     - 1
     - 1.06 .. 1.06
     - 1.06 at tramp=1e-6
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
     - 0.2844 .. 1.232
     - 1.232
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.4784 .. 0.8739
     - 0.8739
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.4016 .. 0.9772
     - 0.9772
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 26.4 .. 31.89
     - 31.89
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.8202 .. 0.861
     - 0.861 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.861 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.186 .. 1.203
     - 1.203 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.203 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.09914 .. 30.02
     - 30.02 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 1.113 .. 1.133
     - 1.133 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.133 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.886 .. 1.924
     - 1.924 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.924 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 2.845 .. 2.846
     - 2.846 at eco=1
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 62.64 .. 89.01
     - 62.64 at eco=0 boost=0 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 62.64 at eco=0 boost=0 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.368 .. 8.018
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
     - 1.007 .. 1.03
     - 1.03
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 1.076 .. 1.076
     - 1.076
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.316 .. 2.316
     - 2.316
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 26.28 .. 26.28
     - 26.28 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 1.059 .. 1.059
     - 1.059 at tramp=1e-6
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
     - 0.3753 .. 1.755
     - 1.755
     - row ls_delay <= 10
     - met
   * - ls.pw_err_ns
     - 1
     - -0.1913 .. 1.312
     - 1.312
     - row ls_pulse -5 .. 5
     - met
   * - line_short.err_mv
     - 1
     - 0.1477 .. 0.2311
     - 0.2311
     - row line_corners <= 10
     - met
   * - line_short.mean_err_mv
     - 1
     - 10.35 .. 11.95
     - 11.95
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - settle.t_us (eco=0)
     - 1
     - 0.5631 .. 0.7442
     - 0.7442 at eco=0
     - row settle_fast <= 1.2
     - met
   * -  
     -  
     -  
     - 0.7442 at eco=0
     - plan, fast settling <= 1
     - met
   * - settle.t_us (eco=1)
     - 1
     - 1.044 .. 1.1
     - 1.1 at eco=1
     - row settle_eco <= 2.4
     - met
   * -  
     -  
     -  
     - 1.1 at eco=1
     - plan, economy settling <= 2
     - met
   * - settle.mean_err_mv
     - 2
     - 0.05884 .. 11.96
     - 11.96 at eco=0
     - D2 stretch (ladder mean) <= 10
     - MISSED
   * - wake.t_us (eco=0)
     - 1
     - 0.9744 .. 1.009
     - 1.009 at eco=0
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.009 at eco=0
     - plan, fast wake <= 2
     - met
   * - wake.t_us (eco=1)
     - 1
     - 1.622 .. 1.678
     - 1.678 at eco=1
     - row wake <= 3
     - met
   * -  
     -  
     -  
     - 1.678 at eco=1
     - plan, economy wake <= 2.5
     - met
   * - wake.pd_ua
     - 2
     - 3.422 .. 3.422
     - 3.422 at eco=0
     - row pd_current <= 5.1
     - met
   * - loop.pm_deg
     - 24
     - 63.39 .. 85.63
     - 63.39 at eco=0 boost=1 column=1 cmpos=0.5
     - row phase_margin >= 55
     - met
   * -  
     -  
     -  
     - 63.39 at eco=0 boost=1 column=1 cmpos=0.5
     - plan, every state >= 60
     - met
   * - loop.ugf_mhz
     - 24
     - 1.725 .. 11.53
     -  
     - recorded
     -  
   * - trim.code
     - 1
     - 12 .. 12
     - 12
     - row trim_code 1 .. 14
     - met
   * - trim.iref_ua
     - 1
     - 0.9757 .. 1.004
     - 0.9757
     - row iref_trimmed 0.94 .. 1.06
     - met
   * - trim.untrimmed_ua
     - 1
     - 0.9158 .. 0.9158
     - 0.9158
     - plan, untrimmed spread 0.85 .. 1.15
     - met
   * - trim.drift_pct
     - 1
     - 2.791 .. 2.791
     - 2.791
     - plan, drift span <= 3
     - met
   * - startup.t_us
     - 1
     - 23.3 .. 23.3
     - 23.3 at tramp=1e-6
     - row ref_startup <= 20
     - MISSED
   * - startup.iref_ua
     - 1
     - 0.8813 .. 0.8813
     - 0.8813 at tramp=1e-6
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
     - 0.0006586
     - 0.000502
     - 0.0007464
     - 0.0005187
     - 5.216e-07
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
     - 0.7908
     - 0.7013
     - 0.8387
     - 0.7134
     - 0.7013
     - 0.8405
   * - absent_t_us
     - row ref_startup <= 20
     - 20.82 MISSED
     - 22.97 MISSED
     - 26.43 MISSED
     - 17.47
     - 0
     - 0
   * - absent_idda_ua
     - row pd_current <= 5.1
     - 2.558
     - 3.027
     - 2.379
     - 3.06
     - 3.047
     - 2.389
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
     - 8.326e-06
     - 7.345e-06
     - 1.636e-05
     - 7.618e-06
     - 1.292e-05
     - 1.64e-05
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
     - 0.9987
     - 0.8848
     - 1.062
     - 0.9002
     - 0.8848
     - 1.062
   * - late_t_us
     - row ref_startup <= 20
     - 0.8159
     - 0.6567
     - 0.8515
     - 0.6742
     - 0.6572
     - 0.8917
   * - late_idda_ua
     - row pd_current <= 5.1
     - 2.995
     - 3.4
     - 2.844
     - 3.438
     - 3.422
     - 2.844
   * - late_idda_ramp_ua
     - recorded
     - 23.22
     - 14.32
     - 32.85
     - 30.06
     - 14.39
     - 32.9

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
     - 0.9987
     - 0.8848
     - 1.062
   * - dip_imon_min_ua
     - recorded
     - 0.903
     - 0.7812
     - 0.9383
   * - imon_after_ua
     - recorded
     - 0.9987
     - 0.8848
     - 1.06
   * - imon_change_pct
     - as a start-up (5 %) -5 .. 5
     - -0.0001783
     - 7.497e-06
     - -0.1657
   * - recovered
     - IMON back within 5 % >= 1
     - 1
     - 1
     - 1
   * - t_us
     - row ref_startup <= 20
     - 13.52
     - 10.88
     - 19.34
   * - col_err_mv
     - settling band <= 10
     - 0.03318
     - 0.01028
     - 0.2048
   * - after_s1_pct
     - at its rail (% of VDDA) >= 90
     - 100
     - 100
     - 100
   * - after_pd_h_pct
     - at its rail (% of VDDA) <= 10
     - 1.544e-07
     - 5.433e-08
     - 8.981e-07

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
     - 122.6
     - -83.02
     - 102.8
     - -73.37
     - 135.1
     - -102.1
   * - droop_mv
     - settling band, held -10 .. 10
     - 1.056
     - -0.1772
     - 1.344
     - -0.4528
     - 0.219
     - -0.3092
   * - err_at_pd_mv
     - recorded
     - -1878
     - 1858
     - -1933
     - 1960
     - -1903
     - 1775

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
     - 20.75 MISSED
     - 21.52 MISSED
     - 22.86 MISSED
     - 22.91 MISSED
     - 26.38 MISSED
     - 26.19 MISSED
   * - iref_ua
     - recorded
     - 0.7916
     - 1.175
     - 0.7009
     - 1.049
     - 0.8384
     - 1.252
   * - iref_ua / code 8
     - trim law within half a step (1.33 % of Inom)
     - 0.7954 (law 0.7895, +0.60 % of Inom)
     - 1.1803 (law 1.1842, -0.39 % of Inom)
     - 0.7953 (law 0.7895, +0.60 % of Inom)
     - 1.1900 (law 1.1842, +0.58 % of Inom)
     - 0.7915 (law 0.7895, +0.20 % of Inom)
     - 1.1814 (law 1.1842, -0.29 % of Inom)

Code 8 at the same corners (the startup bench, tramp 1 us): tt t_us 21.47, iref_ua 0.9953; ss_cold t_us 23.3, iref_ua 0.8813; ff_hot t_us 26.28, iref_ua 1.059.

.. END GENERATED BY crossings/run.py

Findings
--------

Read from the tables above (one ``make crossings WORKERS=4`` at commit f5fbca4, 2026-12-23: the drawn
buffer extracted, the reworked reference of notes/07 and the other cells on the schematic). An earlier
record of the same plan, on the first reference and the buffer's schematic (commits a783517 and 4982734,
2026-12-22), is summed up in notes/10; these tables replace it.

- Level shifters (R8): at every crossing and power-up order the shifters of SEL1, BOOST and PD switch
  within 2.0 ns (worst at ss_hot_4v5; 1.67 ns at ss_cold_5v5, the crossing R8 names) and keep a 40 ns pulse
  within 1.5 ns; no size had to change. With VDDD absent the PD net comes up at VDDA and every select,
  boost and economy net at VSS, and they hold through VDDD's late arrival without a glitch.
- Buffer, bias, demultiplexer, wake: every locked row is met at every crossing (settle_fast, settle_eco,
  phase_margin in all 24 states, wake both modes, pd_current, line_corners). Two of the plan's tighter
  budgets are missed, no row: fast settling 1.032 us at ss_cold_5v5 against the plan's 1.0 us (row
  1.2 us; a 4.9 V step with slow, cold devices and the reference untrimmed at code 8, which at ss gives
  about 0.9 uA), and phase margin 58.8 deg at ff_hot_4v5 (fast, boost off, no column, mid-supply) against
  the plan's 60 deg (row 55 deg), as at ff_hot on the drawn core (notes/13, notes/16).
- Reference: start-up misses ``ref_startup`` (20 us) at ss_hot_4v5, ff_hot_rc_high and ss_cold_rc_low,
  with VDDD absent at tt, ss_cold and ff_hot, and at the trim's ends at every locked corner, as it does
  at the locked corners themselves (the row is in signoff/pending; notes/07). It meets it at ff_hot_4v5,
  ss_cold_5v5 and ff_cold_4v5. The trimmed current stays inside ``iref_trimmed`` everywhere, the drift
  span within the plan's 3 % at every crossing (it was 4.0 % at ss, 5.5 V and ff, 4.5 V with the first
  reference, notes/10), and the trim's ends follow the trim law within 0.6 % of Inom.
- The ladder mean at release (the stretch row line_mean_err) misses at most crossings: 75-80 mV at
  ss_cold_5v5, 27-32 mV at ss_hot_4v5 and ff_hot_rc_high, 7.6-12 mV elsewhere (notes/16).
- Power-up: a dip of VDDA to 3 V for 10 us takes IMON down by about 10 %; it is back within 5 % in
  10.9-19.3 us and the driven column comes back within 0.2 mV of the tap. PD raised mid-slot with the
  select on: the output turning off moves the column by 73-135 mV in the first 0.2 us (the slewing it was
  doing), then the column holds within 1.4 mV. While VDDD ramps, the VDDA current averages 14-33 uA for
  that microsecond (the TRIM3 shifter's input rising slowly through its threshold), and settles at
  2.8-3.4 uA.
