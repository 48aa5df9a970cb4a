# 20: the trim judged on IOUT (design review D15)

Runs: the trim bench as committed here (one deck a run: the code searched on IMON at 27 C and 5.0 V, then IOUT,
the drain current of the bias generator's input diode XMNI, and IMON swept over -40..85 C at the corner's
supply), `signoff sim signoff/channel.toml trim --corner C -j 1|2 --out build/...`, schematic cells, extracted
buffer core; mismatch samples with signoff's fixed seeds. The cause below is an estimate from
notes/02 item 8's sensitivity figures and from the runs' own readings; no deck that splits IOUT's and IMON's
error device by device has been run yet.

## Symptom
Nominal runs (`--samples 0`): code 9 / 12 / 6 (tt / ss_cold / ff_hot); IOUT 1.0055-1.0274 / 0.9766-1.0044 /
1.0103-1.0341 uA over -40..85 C (iref_trimmed met); IOUT over IMON +0.12 % at every corner; untrimmed IOUT
1.0000 / 0.9170 / 1.0776 uA; ref_idd at most 4.15 / 3.75 / 4.55 uA.

Mismatch, tt, 30 samples: trim_reach missed, 28 of 180 IOUT values outside 0.94..1.06 uA (0.908-1.127 uA),
while every sample's trimmed IMON stays inside (0.946-1.045 uA). IOUT over IMON at the chosen code (track_pct):
mean +0.22 %, sigma 3.63 %, from -7.8 to +8.7 %, against the 1 % sigma of the budget. Codes 4..13; untrimmed
IOUT sigma 5.0 %; drift span 2.7-7.7 % (IOUT) and 2.1-7.8 % (IMON) against 3 % per sample.
ss_cold, first 15 samples: 10 of 90 outside (0.908-1.095 uA); track sigma 3.5 % (-4.1..+8.4 %); codes 8..15,
code 15 in 3 of the 15 (untrimmed IMON down to 0.829 uA at 27 C, 5.0 V: the top code reaches only
45/38 of it, 0.98 uA); drift span up to 8.7 % (IOUT; sample 12: code 15, trimmed IMON down to 0.901 uA, IOUT
0.908 uA at -40 C); untrimmed IOUT sigma 5.2 %.
ff_hot, first 4 samples (the run was stopped there): 2 of 24 outside (0.947-1.065 uA); track sigma
3.3 %; codes 2..9; drift span up to 6.6 %. The row's whole figures at every corner are in the CI run that the README
names.

An earlier run of the same bench at 8 samples (tt) gave the same picture: 4 of 48 outside, track sigma 3.35 %.

## Cause
IOUT and IMON come from two DACs that share only their gate (dac_pg) and cascode bias; IMON then passes a
1:1 nfet mirror (MNMD, MNMO, W/L 1/5) to be sunk from the pin. Each sample's IOUT/IMON ratio is the same at
every code it read within 0.2 % (tt sample 1: +3.65, +3.74, +3.55 % at codes 8, 12, 13) and moves by at most
2.9 % over temperature: a ratio error common to all codes, so the 30 base units of each DAC and the
mirror, not the bits. Estimate: the mirror's two 5 um2 devices gave 2.0 % each for one kit sigma of gate
offset (notes/02 item 8), 2.8 % together; each DAC's 38 pfet units of 16 um2 at 27 nA (moderate
inversion, gm/I about 15-20 /V, 3 mV sigma a unit) give about 0.7-1.0 % a DAC, 1.0-1.4 % between the
two. Sum of squares 3.0-3.1 % against the 3.6 % measured. The trim cannot remove it: the code is chosen on
IMON, so IOUT lands off by the whole ratio error. The drift span per sample (up to 7.7 %) is a second,
smaller miss of the budget: the cores' copies (notes/07 item 2) tilt each sample's curve. At ss_cold the
untrimmed spread (sigma 5.2 % against the 3 % budget, on top of ss's -8 %) reaches past the top code in
some samples: a third cause, the same copies.

## Fix
Not done here (no attempt run). What is left to try, each to be judged on this bench at 30 samples:
1. IMON mirror units of 16 times the area (MNMD, MNMO 4/20): the mirror's share to about 0.7 %. The
   large mirror brought back the trapezoidal false IMON tail of notes/02 item 7 (notes/07 item 6), and
   ref_startup reads IMON, so the start-up bench has to be checked with it.
2. DAC units of 4 times the area (8/8): the DACs' share to about 0.5-0.7 %; 76 units of 64 um2.
3. IMON on IOUT's leg: one DAC, its current copied once to the pin and once to IOUT by a pair that sits
   after the DAC (one copy error in place of two DACs and a mirror), or common-centroid copies of one
   large unit; either changes the cell's structure and its start-up.
