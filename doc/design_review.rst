Design review findings and their state
======================================

One table for every finding of the channel's reviews: R1-R12 (the plan, read before any circuit), S1-S3
(the second reading of the plan), D1-D11 (the review of the first whole channel), D12-D22 (the review
of the drawn core, the model and the datasheet) and D23 (found after it). Severity: *binding*,
a binding row of the specification would fail; *major*, a row or budget of the plan would fail or a
figure could not be trusted; *minor*, form or cost. Each names the row, bench or run that covers it. The
figures are in README.md's results table (the whole run named there); the status column is from that run,
but for D12-D22, whose statuses name their own runs; *open* is not done yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - binding
     - line rows judged the column after release; boost drive too weak for the first section
     - judge V(COLk) as SELk falls; ladder mean at release printed; output 1.5 mA peak in boost
     - rows line_typical, line_corners; stretch row line_mean_err
     - met (mean: stretch, missed, note 16)
   * - R2
     - major
     - sel_k fell with the next slot's edges: the aux pair's kick reached a half-open column
     - selects high on clocks 0..N-2, all open on N-1
     - tests/test_slot_seq.py
     - met
   * - R3
     - binding
     - boost raised only the tails: folding branches and class-AB control starved
     - tail, folding and class-AB units added in one ratio (x3); I_fold 1.5 I_tail
     - rows settle_fast, settle_eco, phase_margin (boost 1)
     - met
   * - R4
     - binding
     - economy wake from parked bias nets took 3.2-4 us
     - PD opens series switches, the IIN diode stays on, a trickle keeps the diodes alive
     - row wake (10 us power-down and from the DC state)
     - met
   * - R5
     - major
     - settle measured against the live tap, clipped at the slot end
     - ideal level, window ending as SELk falls, still out fails the run
     - benches/post_settle.py, tests/test_measure.py
     - met
   * - R6
     - binding
     - loop and model taken at mid-scale only
     - phase margin at cmpos 0, 0.5, 1; the model's unity-gain frequency follows the common mode
     - row phase_margin; row model_agreement
     - loop met; model not built (pending)
   * - R7
     - binding
     - trim re-chosen at each corner's supply, on IOUT
     - trim once at 27 C, 5.0 V on IMON; code held in 1..14
     - rows iref_trimmed, trim_code
     - met
   * - R8
     - major
     - the level shifter's worst crossing was in no corner
     - ls budget at ss -40 C, VDDA 5.5 V, VDDD 1.62 V, kept as a row on a short bench
     - project rows ls_delay, ls_pulse; ``make crossings`` (doc/crossings.rst)
     - met (rows ls_delay, ls_pulse; every crossing met)
   * - R9
     - major
     - start-up judged against its own final value; shifters powered up to the wrong state
     - ref_startup_level row; PD shifter powers up high; late VDDD, absent VDDD, a VDDA dip run
     - rows ref_startup, ref_startup_level; power-up runs (doc/crossings.rst)
     - level met; ref_startup missed (pending); power-up runs recorded
   * - R10
     - major
     - large summing mirrors put a pole-zero pair near the unity-gain frequency
     - non-dominant poles >= 8x; Cc 1.8 pF; output rest current raised
     - rows phase_margin, buffer_pm (drawn core)
     - met on the extracted core; the plan's 60 deg budget missed at ff_hot mid-supply
   * - R11
     - binding
     - 3-sigma offset budget left 0.5 mV on a 50-sample draw
     - sigma <= 2.2 mV at each rail-side CM: wide pairs, large mirrors
     - row offset
     - met
   * - R12
     - binding
     - the reference's drift plus trim step already 6.1 % at tt
     - both NTC currents alike; drift span <= 3 %; trim to a centring constant
     - rows iref_trimmed, trim_code
     - met
   * - S1
     - major
     - wake proved only after 10 us of power-down
     - wake run 2 from the DC state with PD high; trickle bias (note 06)
     - row wake
     - met
   * - S2
     - major
     - no bench read the current in power-down; class-AB control kept conducting
     - PD series switches in every branch, class-AB nets to their off rails
     - project row pd_current
     - met
   * - S3
     - binding
     - trim reach with device mismatch not simulated
     - see D1
     - project row trim_reach
     - met (trim_reach)
   * - D1
     - binding
     - reference: mismatch spread 13 % and start-up 23.5 us, from weak copies and a subtraction gain of 5
     - copies in strong inversion, core currents raised, gain IA/I <= 3, start-up released by sensed current
     - rows ref_startup, trim_reach (8 samples)
     - trim_reach met; ref_startup missed after seven recorded attempts (pending)
   * - D2
     - major
     - column mean 12.7-14.1 mV short at release at tt
     - stretch project row on the mean at release; faster slewing paid from rest current only
     - stretch row line_mean_err
     - stretch, missed (note 16)
   * - D3
     - minor
     - leaf schematics written by a program on a label grid
     - the .sch files are the only sources; generator and lists removed; every leaf cell drawn with wires
     - xschem/\*.sch; bias and buffer redrawn with their netlists compared (netgen: match uniquely, same net names)
     - done: iref, ls, ls_hi, tgate, bias and buffer drawn with wires; buffer LVS against the drawn core passes
   * - D4
     - minor
     - two review files, figures copied into four documents
     - this one table; figures only in README's table of a named run
     - this file
     - done
   * - D5
     - minor
     - the bias cell took ports it did not use
     - BSTH, BSTBH, ECOH and PDH removed from bias
     - xschem/bias.sch, spice/channel.spice
     - done
   * - D6
     - minor
     - the aux output pair shares the main output gates
     - kept; the plan says so
     - row phase_margin (boost 1)
     - kept
   * - D7
     - major
     - a stronger boost does not fit the 90 uA row
     - budget from the measured split; faster slewing only from rest current; boosted PM settled before drawing
     - row idd_fast; note 16
     - met; sizes frozen (note 16)
   * - D8
     - binding
     - one slew rate per mode and direction misses model agreement by 10-19 % at ss_cold
     - the model's slew follows the output level; the end of boost an event
     - row model_agreement; project row model_boost_ratio
     - built (M3 slew tables over the output level, boost's end an event with its decay, M8 the boost release); with the staggered release of notes/19 met at ss_cold (3.10 % rising, 0.54 % falling) and ff_hot (0.92 %, 1.08 %), missed at tt rising, 20.29 % (the release's late kick 405 ns after BOOST falls ends the step; notes/18 item 7; pending)
   * - D9
     - major
     - the buffer alone has no economy pin; an ideal bias would stand in for the reference
     - the buffer's bench builds a level of the project's reference, bias and shifters around the drawn core
     - row buffer_pm (signoff/buffer.toml)
     - met on the extracted core; signoff holds it as schematic (tool row in pending)
   * - D10
     - major
     - seq_bench with no corner would run the model on typed-in numbers
     - seq_bench at tt makes the model bench's block runs itself
     - row seq_bench
     - done: benches/seq_bench.py runs benches/model.py --params-only at tt, then the SystemVerilog bench; met
   * - D11
     - major
     - the reference's 5 uA leaves no room for higher core currents
     - the sensed start-up release switches its pull-ups off; a row on the reference's supply current
     - project row ref_idd
     - met (ref_idd)
   * - D12
     - minor
     - buffer_pm stood as a 'tool:' row, but signoff rightly called it schematic: signoff/buffer.toml listed the reference, bias generator, shifters and gate as cells with no layout
     - only the buffer listed in signoff/buffer.toml; benches/buffer_loop.sp includes the other cells' netlists; the pending row removed
     - row buffer_pm (signoff/buffer.toml), judged extracted
     - met: buffer_pm 58.4 deg at ff_hot, judged extracted; SIGNOFF PASS on signoff/buffer.toml (CI run of the README)
   * - D13
     - major
     - BOOST's fall throws a settled column 28-41 mV off for about 80 ns (spikes of about +-40 mV), at tt, ss_cold and ff_hot, both directions: no step settles before 0.55-0.63 us
     - a quiet release in the circuit (boost units, the class-AB bias's boost share and the auxiliary pair let go without a step on the output gates)
     - a project row: a column within 2 mV before BOOST falls moves at most 5 mV after, every corner
     - built, missed: the bias generator's boost drivers (notes/19); the row boost_release reads 9.98 / 8.54 mV at tt (fast / economy), 7.16 / 6.41 at ss_cold, 13.21 / 10.82 at ff_hot, against 5 (85-97 mV at tt before); seven attempts in notes/19; pending
   * - D14
     - major
     - the model was compared on the full-scale pair only; on partial steps it settles 10-35 % early, on small steps 82-84 %
     - the model compared on a set of steps (small, partial, full scale, both directions, every corner), each figure printed, misses listed
     - row model_agreement; project row model_steps (benches/model.py STEP_DECKS, tests/test_model.py)
     - built, missed: 17 steps in two line-like decks at every corner, each step's two times and error printed; 11 to 13 of the 17 within 10 % at each corner; the misses (pending, with their figures) are the full rising step at tt and small and partial steps near the low rail and at mid-scale (notes/18 item 7)
   * - D15
     - binding
     - the trim is chosen and judged on IMON, yet IOUT biases the channel: two DACs and a 1/5 mirror apart (about 3 % sigma between them, estimated, not simulated)
     - the trim bench reads IOUT too; iref_trimmed and trim_reach judge IOUT after the code is chosen on IMON; IMON shares IOUT's leg, or its mirror and DAC are large and common-centroid with IOUT's
     - rows iref_trimmed, trim_reach
     - built, missed: trim bench on IOUT (benches/trim.py); IOUT and IMON part by 3.6 % sigma (note 20); no rework of the reference attempted yet; pending
   * - D16
     - binding
     - trim_reach ran 8 samples at tt only; untrimmed sigma about 6 % against 3 %; at ss the nominal code is 12, so a die 1.6 sigma low cannot reach 0.94 uA at -40 C
     - trim_reach over 30 samples at all three corners, on IOUT; the reference's mismatch brought back to its budget where the reach misses
     - project row trim_reach
     - built, missed: trim_reach at 30 samples at tt, ss_cold, ff_hot on IOUT; 28 of 180 values outside at tt (note 20); pending
   * - D17
     - major
     - the stretch row read the ladder's mean as the select pin crossed VDDD/2, before the gate was off: the gate's charge injection was in no figure, and the column holds what follows
     - the row reads the held column: the ladder's mean 0.3 us after the gate is off (its 5 V select pair at the rails), injection included; the datasheet and the model line report it beside the near end; meeting it needs the near end about 0.9 us before the gate opens
     - stretch row line_mean_err (benches/line.sp, benches/post_line.py, tests/test_measure.py); model/line.py (tests/test_model.py); the datasheet's column-charge table (doc/tables.py fill)
     - built: the row reads the held column, 15.8 mV at tt, 30.5 mV at ss_cold, 14.2 mV at ff_hot, the near end within 1.9 mV (line bench, CI run at 4dd8f5f; stretch, missed; pending); the model line's report carries it (``make model-line`` not run since); meeting it open
   * - D18
     - major
     - the output stage's current runs on 0.29 um metal-1 tap strips; VDDA and VSS on metal 1 with no strap, OUT on 0.32 um metal 2 with one via2 a side (about 28 and 19 Ohm to the output devices' sources, estimated)
     - rails strapped on metal 3 or 4 over the output rows, OUT a wide bus, two or more vias a stripe; the width rule and the IR drop worked in a note
     - layout/buffer.tcl; DRC and LVS of signoff/buffer.toml; a note
     - open
   * - D19
     - minor
     - idd averaged a 20.8 us line with 3.16 us of blanking in power-down, which the datasheet did not name (97.6 uA over the activity alone); the bench ran at code 8 where a trimmed part runs near 9
     - the bench states its line period and blanking and prints the current of its activity and of its blanking; the datasheet gives the current as a function of blanking; idd runs at the code the trim bench chooses at tt (benches/inc/trim_chosen.spice)
     - rows idd_fast, idd_fast_stretch (benches/idd.sp, benches/post_idd.py, tests/test_measure.py); the datasheet's line-current table
     - built: idd at code 9, 88.7 uA over the 20.8 us line, 103.7 uA back to back, 4.90 uA in its blanking (CI run at 4dd8f5f, tt); the datasheet's table of current against blanking
   * - D20
     - major
     - every channel row reads "on the schematic": five of six cells, the demultiplexer gate in the signal path among them, have no layout
     - every block drawn, each with its configuration of kind analog and one row on it alone
     - signoff/\*.toml, one configuration a drawn block
     - open
   * - D21
     - minor
     - the datasheet's comparison with the source paper printed RISE_TT, FALL_TT and IDD_TT where figures belong
     - the generator fills the comparison from the named run or fails; a placeholder left in a page fails a test
     - doc/tables.py fill, tests/test_tables.py
     - built: the comparison filled from the named run (settle 0.8823 / 0.7268 us, idd 88.7 uA at tt; CI run at 4dd8f5f)
   * - D22
     - major
     - CI took 29.4 min on a quiet machine, 603 s of it the faults (the model fault reruns the whole model bench at every corner); thirty trim samples at three corners will add to it
     - each fault aimed at the shortest bench that catches it; CI within 30 min on 8 cores, measured on a clean clone and stated in the README
     - .ci/run; README.md; signoff/channel.toml's faults (the boost bench, the sequencer's timing test); notes/21
     - built, missed: the boost fault reruns the loop and slew block runs only (bench boost), the sequencer fault its timing test, the faults 348-472 s; CI 2378 s (39.6 min) at 4dd8f5f on a quiet machine (2698 s at 836498e), the spec check alone some 240 core-minutes (notes/21); pending (ci_time)
   * - D23
     - binding
     - idd at codes 44-94: 93.6 uA worst (code 52)
     - idd bench at the sweep's worst code and 64; output-stage mend
     - idd_fast; notes/22
     - open: three mends moved model_steps (CI run at ba768e4)
