Design review findings and their state
======================================

One table for every finding of the channel's reviews: R1-R12 (the plan, read before any circuit), S1-S3
(the second reading of the plan) and D1-D11 (the review of the first whole channel). Severity: *binding*,
a binding row of the specification would fail; *major*, a row or budget of the plan would fail or a
figure could not be trusted; *minor*, form or cost. Each names the row, bench or run that covers it. The
figures are in README.md's results table (the whole run named there); the status column is from that run.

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
     - built (M3 slew tables over the output level, boost's end an event with its decay); met at tt and ss_cold, missed at ff_hot falling (pending, notes/18)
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
