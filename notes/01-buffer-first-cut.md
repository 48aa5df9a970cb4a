# 01: buffer and bias first cut (scratch runs before the cells were drawn)

Symptom 1 (a scratch deck at tt, not kept: follower with tgate and 5 x (3k, 4p) column):
the output sat at VDDA. Cause: INP and INN were on the wrong sides of both pairs (positive feedback
through the folded cascode). Fix: INN on the left (mirror-input) branch of both pairs.

Symptom 2 (same run): the output held 146 mV above 4.7 V and VDDA drew 184 uA instead of about 50.
Cause: pfet_g5v0d10v5 at W/L 2/2 has a large output conductance in the kit's model (2 uA at Vds 1.3 V,
17 uA at Vds 5 V), so every W 2 / L 2 current source ran at 2.5-8x its ratio. W/L 4/4 and 8/2 stay within
10 % from 1 to 4 V. Fix: every mirror and source is a multiple of a W/L 4/4 unit.

Figures after (scratch headers of the three corners, ideal 1 uA into IIN, ideal control levels; not the
project's benches): settling to 10 mV at the tgate's column side, rising / falling, fast: tt 0.66/0.61 us,
ss_cold 0.55/0.73, ff_hot 0.58/0.62; economy: tt 1.26/1.12, ss_cold 1.19/1.10, ff_hot 1.32/1.16.
VDDA (bias + buffer) at rest: fast 49/47/52 uA, economy 27/25/29 uA. Not run yet: loop gain, offset,
power-down current, wake.

The first cut was then drawn as xschem/bias.sch and xschem/buffer.sch; later changes are in note 03.
