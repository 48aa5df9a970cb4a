# 18: the channel model against the extracted transistors (model_agreement)

Runs: `signoff sim signoff/channel.toml model --corner C -j 1 --out build/signoff/...`; the row is
`model.settle_err_pct <= 10 %`, rising then falling, fast mode, every corner.

## 1. Boosted slew tables taken with BOOST held high from the operating point

Symptom: the first model (slew tables over the output level, boost held high or low through the whole
run, no latency, BOOST's fall changing the rate at once) met the row by compensating errors: tt 5.0 %
rising (model 0.669 us, transistors 0.637 us) and 3.0 % falling (0.690 / 0.711 us); ss_cold 7.6 % and
7.9 %, the model early (0.775 / 0.838 us, 0.812 / 0.882 us). Compared point by point, the model's column
ran 400-500 mV ahead of the transistors' from 50 ns into the slot, then fell behind after BOOST fell.

Cause: with BOOST high from the operating point, the boost units' nets are fully settled and the first
volt of a step moves at 15 V/us (ss_cold); in a line, BOOST rises 10 ns before the tap with the previous
slot's window 0.72 us behind it, and the same first volt moves at 12 V/us after a latency of 25-30 ns.
After BOOST falls, the rate does not drop to the normal table's at once: it decays over some 50 ns.

Fix: the boost runs give BOOST a line's timing (the previous slot's window, then high from 10 ns before
each step); M3 holds a step for a latency measured in the same runs, and after BOOST falls the boosted
share of the rate decays with a time constant from its own block run (BOOST falling 100 ns into a
full-scale step, every select open). No parameter comes from a column's settling waveform.

Figures after (the same transistor waveforms, ss_cold): with the line's boost timing alone 14.8 % rising
(model late, 0.962 us), 5.6 % falling; with latency and decay 7.7 % rising (0.903 us) and 2.3 % falling
(0.902 us).

## 2. Wake delay read at BUFOUT's first 0.1 V

Symptom: the economy wake delay came out 0.31 us while BUFOUT only started to slew some 0.65 us after
PD fell (ss_cold): in economy BUFOUT bumps up by 60 mV and back as the output stage wakes, and the first
0.1 V move counted from that bump.

Fix: the delay is read at BUFOUT's halfway crossing to mid-scale, less the slew table's time over that
half (and M3's latency, which the model adds when it restarts).

## 3. The column's last 50 mV: BUFOUT's output impedance and the single pole

Symptom: with the fixes of item 1, the first `make model-line` run gave tt 17.8 % rising (model 0.751 us,
transistors 0.637 us) and 6.9 % falling; ss_cold 4.2 % and 1.0 %. Point by point the two columns agree
within 80 mV until the last 50 mV, which the model took 100 ns longer: with the ladder's mean still
350 mV short, the transistors' near end was within 1 mV, the model's 18 mV.

Cause: the near end is BUFOUT less the ladder current through the gate (about 50 uA, 13 mV); the
transistors' BUFOUT rises above its level as that current decays, because inside the loop's bandwidth the
buffer's closed-loop output impedance is an inductance (13.6 uH at tt near VDDA-0.3 V, from an AC run
with every select open), which the model's ideal source did not have; and a single pole at the loop's
unity-gain frequency (3.06 MHz there) is slower than the follower, whose margin is 70-77 deg.

Fix: M5 puts the measured inductance behind the buffer (backward Euler on the step); M2 takes the
follower's -3 dB frequency from the same loop runs (4.03 MHz there); the boost weight of M3 carries over
to both after BOOST falls. Figures after, each step on the same block runs (tt rising / falling):
inductance 13.2 / 1.9 %; with the boost weight 10.0 / 1.0 %; with the -3 dB frequency 5.7 / 2.5 %.
The whole bench (`make model-line`, doc/model_line.rst): tt 5.7 / 2.5 %, ss_cold 0.8 / 5.5 %, ff_hot
7.7 / 11.4 %.

## 4. Still missed: ff_hot falling, 11.4 %

The model's falling column reaches 10 mV at 0.663 us, the transistors' at 0.595 us. Both agree within
30 mV down to 0.35 V; near 0.3 V the transistors' near end drops from 31 mV to 7 mV in 60 ns and then
rests near 3 mV, the model's takes twice as long (its -3 dB frequency at 0.3 V is 3.1 MHz, its inductance
11.4 uH). Tried on the same block runs: a hard slew clamp in place of M3's tanh (kept out: the slew tables
are read for the tanh, and it moved ss_cold's falling figure early). Next: the inductance at the level of
the tail rather than at VIN, and the output impedance's resistive part above 1 MHz.

## 5. ff_hot falling: BOOST falls in the column's tail (still missed, model unchanged)

Symptom: as item 4, ff_hot falling 11.4 % (model 0.663 us, transistors 0.595 us). The transistor settle
deck of the ff_hot model-line run was re-run with BUFOUT and VIN saved as well (no other change). From the
step: both BUFOUTs agree within 20 mV down to 0.35 V at 480 ns; there BOOST falls (0.4 of the slot from
10 ns before the step) and the transistors' BUFOUT jumps from 0.354 V to 0.396 V in 20 ns, then falls
back through the level and undershoots to 0.288 V at 620 ns, 12 mV below 0.3 V, while the column still
discharges 60-80 uA into it (Ron 262 Ohm, near end about 19 mV above BUFOUT). The undershoot carries the
near end to within 10 mV at 0.595 us. The model's BUFOUT has no jump and comes down smoothly to 0.297 V
at 660 ns (v_buf still 4 mV above VIN at 600 ns), so its near end crosses 10 mV 68 ns later. VIN itself
(behind the tap's 58-square high-po resistor) sits 6 mV from the level while the buffer slews (-6 mV
falling at 12.6 V/us, +6.5 mV rising at 10.5 V/us) and dips to -9.4 mV from the level 20-40 ns after BOOST
falls, recovering over some 60 ns; the model's VIN is the level itself.

Cause: at tt and ss_cold BUFOUT is still slewing when BOOST falls (0.81 V and 1.13 V), where the bend
run (BOOST falling 100 ns into a full-scale step) reads the boost decay; at ff_hot the step is nearly done
when BOOST falls, and the boost units' turn-off kick (on BUFOUT and, through the input pair, on VIN behind
the tap) lands in the column's tail. M3 has no such kick: its boost weight only decays.

Tried on the ff_hot run folder (the model alone, the same transistor waveform; none committed):
- the transistors' VIN waveform fed into M1 (a diagnostic, not a parameter): falling 6.4 %, rising 9.1 %;
  the input's dip explains about half of the 68 ns.
- tau_boost x0.5 / x2: falling 12.2 / 10.9 % (the decay is not the cause).
- f_u at cm lo x1.5: 9.3 %; L_out at cm lo x2: 4.7 %. Neither is physical: an AC run at cm 0.3 V with
  100 uA / 300 uA sunk from BUFOUT gives 3.3 / 2.1 uH at 1 MHz against 11.5 uH with none, so a sinking
  buffer is stiffer, not softer, and the inductance cannot explain the undershoot.

Next: a block run with BOOST falling in the tail of a falling step at the low rail (the slot's boost
timing, BUFOUT within 60 mV of 0.3 V, VIN through the tap) that reads the kick's size and recovery time
for M3, and the input's dip behind the tap for M1; tests for both readings. Figures stay those of item 3.

## 6. The step set (model_steps) and the boost release (M8)

Runs: `signoff sim signoff/channel.toml model --corner C -j 1 --out build/steps_C` at tt, ss_cold, ff_hot
(the model at this branch's commits; the circuit as on main at b1446bc, whose BOOST fall still kicks a
settled column, D13). The row is `model.step_err_pct <= 10 %` on every step of two line-like decks
(benches/model.py, STEP_DECKS; deck A's slots 1-3 are the settle stimulus, and give the same transistor
times as benches/settle.sp: 0.6373 / 0.7111 us at tt).

Symptom: without a release in the model, small steps settle 72-85 % early and partial ones 5-59 % early at
every corner (model 0.09-0.49 us, transistors 0.51-0.71 us): every transistor step that is within 10 mV
before BOOST falls at 0.48 us is thrown out again by 28-68 mV (the block run's largest points) and comes
back 60-150 ns later. Largest errors without M8: tt 83.3 %, ss_cold 84.1 %, ff_hot 85.3 %.

Cause: D13, the boost units' turn-off kick on the output stage and, through the input pair, on VIN behind
the tap; the model had none (item 5).

Fix: its own block run and equation, as item 5 proposed. `release` (benches/model.py): SEL1 on with its
column, BOOST pulsing with a line's timing, the tap at 0.3 V, mid-supply and VDDA-0.3 V in turn, each read
a slot after the tap moved (the column at rest, or the run fails); BUFOUT 0 .. 400 ns after BOOST's fall
(economy 800 ns) less its level 0.55 slot after, a table per mode and level. M8 adds the table to the
buffer's level from BOOST's fall (its first point while BOOST is high), weighted by 1 - |error| / 0.1 V
at the fall: the table was read at rest, and a buffer still in a step (M3's 0.1 V) has M3's decay of the
boosted rate for the same event. The shape changes sign with the level (at 0.3 V +37 mV at 20 ns, then
-19 mV; at mid-supply -29 mV at 50 ns, then +9 mV; at tt): the levels are interpolated.

Figures after (17 steps; deck and slot, error):
- tt: 15 of 17 within 3 % (the settle pair A2 5.69 %, A3 2.52 %); B4 (255 -> 127) 18.03 % and B6
  (255 -> 135) 18.74 %, the model late (0.656 / 0.556 us, 0.661 / 0.557 us). On B4 both columns come
  back from the kick to an overshoot of about 10 mV at 620-660 ns: the transistors' peaks at +10.0 mV
  and stays inside, the model's at +11 mV and crosses, so 1 mV decides 0.1 us.
- ss_cold: 15 of 17 within 2.2 %; A6 (0 -> 128) 10.12 % (model late, 0.599 / 0.544 us) and A10
  (192 -> 64) 17.59 % (model early, 0.553 / 0.671 us). Both columns hover at the band's edge after the
  kick (transistors +13 mV at 600-620 ns on A10, the model +6 mV; on A6 the model's recovery overshoot
  reaches +10 mV, the transistors' +9 mV): a few mV decide 0.1 us. A10 ends at 1.28 V, between the
  release run's 0.3 V (a positive kick first) and mid-supply (a negative one): the linear interpolation
  between two shapes of opposite sign is the likely cause.
- ff_hot: 15 of 17 within 6.1 %; A2 10.28 % (model early, 0.5165 / 0.5756 us) and A3 9.12 % (0.6494 /
  0.5952 us). model_agreement there was 7.74 / 11.43 % before M8.
Tried (the model alone on the same run folders, not committed): the release applied only when M3's step
has ended (a hard gate in place of the weight): ss_cold unchanged, ff_hot 7.7 / 11.3 % on the full-scale
pair (falling missed as before), tt B4 and B6 18.0 / 18.7 %. The weight is kept.

Next: the release run at five levels (cmpos 0, 0.25, 0.5, 0.75, 1), so that no step ends between two
kicks of opposite sign (about +2 min a corner); on ff_hot's full-scale pair the model slews some 10 ns
ahead before BOOST falls (rising) and its tail after the fall is slower than the transistors' at the low
rail (falling): the boost weight's decay of M2's bandwidth, read at mid-swing in the bend run, is the
place to look. Once BOOST's fall is quiet in the circuit (the design review's fix), the release run reads
its new, small kick and M8 carries it: no model change is needed for that.

Bench time at tt, the bench before this item (b1446bc) and after it run side by side on this 8-core
machine under the same load (`signoff sim ... model --corner tt -j 1`), per group of decks in seconds:

| decks | before | after |
|---|---|---|
| offset (3 runs -> 1 deck) | 27 | 21 |
| loop (12 decks -> 1 deck, the sources set by `alter`) and zout (12 decks -> read from the loop's current injection) | 234 + 108 | 191 |
| slew, bend, drive, ron, wake (unchanged) | 564 | 510 |
| release (new, M8) | - | 212 |
| settle deck (before) / step decks A and B (after) | 242 | 464 + 287 |
| whole bench | 1185 (19 min 46 s) | 1741 (29 min 2 s) |

The block runs cost the same (933 / 934 s): the loop and offset decks pay for the release run. The step set
adds 509 s over the settle deck it replaces (about 2.6 times the settle deck's transistor time at any
load). CI measured 7-10 min a corner for the bench before; on that scale the bench is now about 11-15
min a corner. Still open: the release run's two decks in one, and the slew, bend and wake decks in fewer
decks by `alter` (each deck's load of the kit is some 15-25 s of it).

## 7. The staggered boost release (notes/19): its late kick, in a step and past the table's end

Runs: `signoff sim signoff/channel.toml model --corner C -j 1 --out /tmp/h2/NAME` (schematic cells, as
signoff gives them); tt at e1b47a6 (tt1) and at 68fc306 (tt2), ss_cold and ff_hot at c86a74d (ss2, ff2;
68fc306 changes only comments and doc/model.rst). The transistor records are the same at tt in the base
run (d09dd12) and both tt runs.

Symptom (tt, d09dd12): A2 (0 -> 255) 21.98 %, the model early (0.6884 us, transistors 0.8823 us); A3 2.44 %.
Point by point the two columns agree within 20 mV to 0.6 us and within 1.5 mV from 0.62 to 0.84 us (4 mV
short); at 0.865-0.885 us, 385-405 ns after BOOST's fall, the transistors' column dips to -10.0 mV and
back within 40 ns, the model's stays at -2.4 mV.

Cause: the boost drivers of notes/19 let the units go on ramped gates, each as its gate passes its
source's level, so the release comes in two parts: the first 100 ns as before, and a late lobe whose time
depends on the level. In the release run (tt, from the rest level 0.55 slot after the fall): +3.3 mV at
210 ns (0.3 V), -4.2 mV at 260 ns (mid-supply), -6.8 mV at 420 ns (VDDA-0.3 V); ss_cold -5.2 mV at 400 ns
and ff_hot -13.4 mV at 460 ns at VDDA-0.3 V. M8's table ended at 400 ns, and its weight a = 1 - |error| /
0.1 V at the fall dropped the whole table in any step still 0.1 V out as BOOST fell (A2 is 0.4 V out).

Fix: the release table to 640 ns (65 points; economy 1280 ns in 20 ns steps), still before its rest level
0.55 slot after the fall. M8's weight after the fall w = 1 - (1 - a) exp(-(t - t_off) / tau_b): at rest the
table holds whole, as before; in a step its first part is M3's decay of the boosted rate (the same tau_b,
the bend run's), and the later part lands whatever the step. No new parameter. Tests: the weight in a step
against 1 - exp(-x / tau_b) at two time constants (tests/test_model.py), the table holding a lobe at 420 ns.

Reading fixed on the way (ss_cold, c86a74d): the boosted slew run failed there ("the tap has no falling
edge through 4.208"): BOOST rises 10 ns before the tap moves and throws BUFOUT more than 0.1 V the wrong way
by 5 ns before the tap, where the latency took its start level. The latency now takes BUFOUT 15 ns before
the tap moves (LAT_REST, before BOOST rises); test with a 120 mV kick both ways. At tt this moves
lat_fast_boost_fall from -1.85 ns to +7.45 ns (rise 14.28 -> 13.75 ns).

Figures after (model_agreement rising / falling; steps over 10 %):
- tt (tt1, the release change alone): 20.11 / 0.93 % (model 0.7049 us, transistors 0.8823 us; A3 0.7200 /
  0.7268 us). tt2 (with the latency reading): 20.29 / 0.31 % (0.7033 / 0.8823 us, 0.7290 / 0.7268 us). Steps over
  10 % (tt2): A4 0 -> 15 26.87 % (0.1383 / 0.1892 us), A12 120 -> 135 17.30 % (0.0849 / 0.0724 us), A9 64 -> 192
  13.84 % (0.4806 / 0.5578 us), A6 0 -> 128 11.27 % (0.4269 / 0.4810 us), A7 128 -> 0 10.90 % (0.5351 / 0.4825 us);
  A5 8.17 % (was 11.93), the high-rail steps B2-B6 within 0.5 %.
- ss_cold (ss2): 3.10 / 0.54 % (0.8987 / 0.8717 us, 0.8936 / 0.8985 us). Steps over 10 %: A4 0 -> 15 26.49 %
  (0.1329 / 0.1808 us), A6 0 -> 128 22.30 % (0.4299 / 0.5533 us), A12 120 -> 135 13.28 % (0.0870 / 0.0768 us),
  A8 0 -> 64 10.10 % (0.2436 / 0.2710 us).
- ff_hot (ff2): 0.92 / 1.08 % (0.9866 / 0.9776 us, 0.7353 / 0.7274 us). Steps over 10 %: A8 0 -> 64 106.07 %
  (0.6138 / 0.2979 us), A9 64 -> 192 14.13 %, A11 64 -> 120 13.10 %, A12 120 -> 135 12.59 %, A7 128 -> 0 11.87 %,
  A6 0 -> 128 10.78 %.
- The weight alone, the model on the same run folders with w = a (the table to 640 ns kept): ff_hot A2 45.74 %
  (model 0.5305 us: the -13.4 mV lobe at 460 ns left out), A3 8.40 %; ss_cold 0.24 / 0.09 %; the other
  steps as above at both corners.

Still missed:
- tt A2: the model's late lobe comes at 430 ns after the fall and takes its column to -8.8 mV; the
  transistors' comes at 405 ns and reaches -10.0 mV (from -4.0 mV; the release run's lobe is -4.9 mV from
  the level before it). 1.2 mV decides 0.18 us. The lobe in a step is larger and earlier than at rest:
  a reading of it in a step (BOOST falling with BUFOUT 0.4 V short, the bend run's timing, near VDDA-0.3 V)
  is the next block run to try.
- A4 (0 -> 15, low rail) at tt and ss_cold, model early by 50 ns: the transistors' column rises at 2.8 V/us
  with a 0.23 V error, the model's at 5.6. Halving f_u at cm lo (the model alone, tt; a diagnostic)
  gives A4 0.44 % but A5 49 % and A3 22 %: near the low rail the transistors' small-signal rise is slower
  than their fall, which M2's one pole a level cannot be. A loop run at more common modes near the rail
  does not answer that; a small-step block run each way near 0.3 V (every select open) would.
- ff_hot A8 and the mid-scale partial steps: the column is settled as BOOST falls (a = 1), and the kick
  interpolated between the release run's levels (+10.5 mV at 220 ns at 0.3 V, -5.3 mV at 300 ns at mid)
  throws the model out where the transistors stay inside: the release run at five levels (item 6, Next).
