# 21: CI time (design review D22)

Runs: `bash .ci/run` on clean clones with an empty HOME, on this machine's 8 cores; the per-bench times below are
the span from each run's command file to its last log in build/signoff/channel/spec/BENCH/POINT (summed over a
bench's runs: core-minutes), read from the run at d09dd12, which shared the machine with two other simulations
of one or two cores each for most of its time. The figure of the quiet run is the README's.

## Symptom
CI did not finish inside its 7200 s: `make test` was ended after signoff/channel.toml's spec check, in its
faults. Before this work it took 29.4 min (D22); since then trim_reach went from 8 samples at tt to 30 at three
corners, the line bench runs at every corner (line_mean_err), the release bench and the model's second step
deck were added.

## Cause
- The faults run last, each in a copy with the cores shared among them (8 cores, three faults: two each).
  boost_pins_swapped was aimed at model_boost_ratio, a figure of the whole model bench: its three corners
  (19 to 26 minutes each on one core: block runs, then two step decks of 17.96 and 11.96 us of the whole
  channel) reran on two cores, some 45 minutes after the rest had ended. seq_boost_present_state, aimed at the
  seq_bench row, reran the model's block runs at tt (15 minutes) before its logic bench.
- The spec check itself: 324 core-minutes in the run at d09dd12. trim 82 (93 runs of 0.9 to 1.5 minutes:
  about 10 s of each is ngspice expanding some 800 kit transistors, the rest three operating points and a
  six-point temperature sweep), model 55, offset 29 (150 runs), loop 20, line 19, settle 18, release 17,
  seq_bench 16, ls 14, idd 14 (one run of 41.9 us), boost 14, line_short 10, startup 8, wake 7, seq_flow 3.
- The level-shifter bench ran 320 ns at 20 ps steps: 145 s a run at tt.

## Fix
- A bench `boost` (benches/model.py --boost-only): the model bench's loop and slew block runs only, which give
  boost_ratio by the same code as the whole bench (2.30258 / 2.38045 at tt on both, fast / economy); the row
  model_boost_ratio reads it, so the boost fault reruns 4 to 5 minutes a corner and still moves a model figure.
- seq_boost_present_state is aimed at the sequencer's own timing test (tests/test_slot_seq.py, every edge of a
  fast and an economy line against the plan): with the fault it prints 48 mismatches and "1 failed" in under a
  second. The seq_bench row also catches it; it is no longer rerun for it.
- The level-shifter bench steps at 100 ps at most: 52 s a run at tt, every edge time within 2 ps of the 20 ps
  run's (tt, VDDA 4.5 V, VDDD 1.62 V).
- `make plots`, the last step of CI, stopped at 836498e: the trim plot still parsed the trim bench's earlier
  lines ('* trimmed IMON at ...'), which the bench no longer prints since it reads IOUT. Fix: doc/plots.py reads
  the '* trimmed at T C, V V: IOUT I uA, IMON J uA' lines and both figures after them, its test case rewritten
  to that form; the plot shows IOUT with every sample in view. Green at 4dd8f5f.
- Tried and not taken: `option itl1=400` in the trim deck gave the same search readings and temperature
  curves on all 31 tt runs (within 1e-4) and 25 s against 31 s on one run; the gain, about 20 % of trim's
  time, was left for a later change. `option gminsteps=0` found the reference's dead state (IMON 57 pA):
  never.

## What is left
Run at d09dd12 with these changes and two other simulations beside it: 3286 s (54.8 min), the spec check
2544 s, the faults 431 s (it failed: the slew latency could not be read at ss_cold, so model_boost_ratio had no
value there with or without the fault; notes/18 item 7 mends the reading).
Run at 836498e on a quiet machine: 2698 s (45.0 min), stopped in `make plots`: buffer.toml about 2.5 min, the spec check
1880 s, the faults 472 s (all three caught), the tests 218 s. The spec check's runs summed to 242 core-minutes:
trim 57, model 51 (its slowest corner 19.6 minutes), offset 16, release 15, loop 15, line 15, boost 14, ls 13,
settle 12, seq_bench 11, idd 9, startup 5, wake 5, line_short 4, seq_flow 2. About 55 of them are ngspice's
netlist expansion (about 9 s a run by its rusage on the offset deck, over some 370 runs). On 8 cores that is
30 minutes of spec check before the faults and the tests. Meeting 30 minutes for the whole of CI needs cheaper
runs (fewer separate transistors in the flattened channel, the trim's search in fewer operating points) or
fewer of them; the row counts and corners are the specification's and the project's rows', and are kept.
Run at 4dd8f5f on a quiet machine (the README's, green): 2378 s (39.6 min): the spec check 1754 s, the faults
348 s, the tests 177 s.
Run at ba768e4 on a quiet machine (the README's, green): 2160 s (36.0 min): the spec check 1518 s (the idd bench now
runs two tap codes one after the other), the faults 368 s, the tests 172 s.
