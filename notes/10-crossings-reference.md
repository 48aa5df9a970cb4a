# 10: the reference at the crossings and in the power-up runs

Runs: `make crossings` (crossings/run.py, every bench through `signoff sim crossings/crossings.toml`),
schematic, on the cells of commit 21b38fa (xschem/iref.sch last changed in db48921). The other blocks met
every locked row at all six crossings; the reference is the one block that misses there. It is not
changed here (it is being reworked under D1); these are the cases the rework has to cover.

1. Start-up time (row ref_startup, 20 us after the 1 us ramp). Symptom: `startup` (tramp 1 us) gives
   33.6 us at ss_hot_4v5 (ss, 4.5 V, 85 C), 28.3 us at ff_hot_4v5 (ff, 4.5 V, 85 C) and 20.4 us at
   ss_cold_rc_low, against 23.5 (tt), 20.4 (ss_cold) and 19.4 us (ff_hot) at the locked corners. The
   same holds at the trim's ends (`powerup_trim`: code 0 23.8 us at tt, 20.0 us at ss_cold; code 15
   23.5 us at tt) and with VDDD absent (`powerup_vddd`: 23.6 us at tt, code 0). Seen in the waveforms:
   the start-up kick holds IMON at 14-40 uA (15-40 times its final value) for the first 9-14 us; after
   the release IMON swings to 0.68-0.82 uA and back past its final value, and the last 5 % take a slow
   tail of about 6-8 us time constant. Hot at 4.5 V the kick lasts longest (13.6 us at ss_hot_4v5) and the
   swing is widest. Cause, as D1 and notes/02 item 9 give it: the cores' RC of about 4 us, multiplied by
   the subtraction's gain of about 5, and a release that waits on a timer. Fix: none here; the case is
   listed for the reference's rework (faster cores, subtraction gain at most 3, release by sensing).

2. Drift span (plan budget: 3 % per corner over -40..85 C; the row iref_trimmed, 0.94..1.06 uA, is met).
   Symptom: `trim` gives a span of 4.0 % at ss with VDDA 5.5 V (ss_cold_5v5: 0.989..1.029 uA) and at ff
   with VDDA 4.5 V (ff_hot_4v5, ff_cold_4v5: 1.005..1.045 uA), against 0.5 % at ss, 4.5 V and 1.2 % at
   ff, 5.5 V. The trim bench sweeps temperature itself, so only process and supply set these figures: the
   drift's tilt moves with VDDA, which the locked corners (ss at 4.5 V, ff at 5.5 V) never show. Cause: the
   line term of the subtraction, which the plan budgets at 1.7 % over 4.5-5.5 V (R7) but not as a change
   of drift. Fix: none here; listed for the reference's rework, which should be held to the drift budget
   at both supplies of each process.

Not a failure of a row, and recorded only: with VDDD absent the trim shifters power up low, so the
reference runs at code 0 (IMON 0.75-0.87 uA) until VDDD arrives; then it moves to code 8 in under 1 us
(`powerup_vddd`, late_t_us 0.61-0.93 us).

After the reference's rework (notes/07), `make crossings WORKERS=4` at f5fbca4 (the buffer extracted):
item 2 is gone (drift span 2.2-2.8 % at every crossing); item 1 remains at ss_hot_4v5 (21.9 us),
ff_hot_rc_high (26.3 us) and ss_cold_rc_low (23.3 us), and is met at the other three crossings; the
ref_startup row stays in signoff/pending (doc/crossings.rst has the tables).
