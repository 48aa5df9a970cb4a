# 02: reference (iref) from first cut to the present cell

Runs: scratch decks on the cell alone (IOUT into an nfet_g5v0d10v5 W 4 / L 4 diode, IMON held at VDDA/2
through an ammeter, trim pins from ideal 0 / VDDA levels), corner headers tt, ss_cold, ff_hot, with
`option temp` for the temperature sweep; the trim flow as benches/trim.py does it (code chosen at 27 C,
5.0 V, then read at the corner's supply); start-up with VDDA 0 -> vdd in 1 us and 1 ms from all nodes at
0 V (uic). Not run: the channel-level benches (bias and buffer are not drawn yet), mismatch.

1. Drift of the first cut. Symptom: code 8 span 20 % (tt), 8 % (ss_cold), 30 % (ff_hot) over -40..85 C.
   Cause: core B's Vgs device sat below threshold and core A's in strong inversion, so the corners tilted
   the two TCs differently (R12); k and the output gain were W ratios. Fix: both Vgs devices
   (MNA1 2/20, MNB1 10/10) in moderate inversion, the pair chosen from a sweep of core sizes by the
   spread of the cancelled slope over the three corners.

2. Corner tilt from W ratios. Symptom: with k = 0.58 set as a W ratio (MPKB 1.2 against 2) and gain 8
   as W 16 against 2, the slope still moved by about 13 % of span from ss to ff; the gain stage read
   9.4 (tt), 10.1 (ss), 8.8 (ff) instead of 8. Cause: the kit scales each device's corner Vth shift with
   W and L (delvto factors in models_fet.spice), so differently sized devices shift differently.
   Fix: every ratio is a count of identical units (k = 3/5 of the core mirror unit, gain 33/4 of
   MNREF's unit, DAC 30 + code units); with 2/20 units the gain of 8 then read 8.24-8.25 at every
   corner and temperature.
   The remaining slope is set by the length of MRB's twelve parts (19.825 um).

3. IOUT against IMON. Symptom: IOUT 1.71 uA against IMON 1.32 uA at code 8 (tt). Cause: the two
   outputs were different DACs with different unit widths and W/L 2/2 cascodes (the kit's pfet 2/2
   output conductance). Fix: two identical DACs of one 4/4 unit, 4/4 cascodes on one gate, a cascoded
   diode for the DAC's own diode; IMON through a cascoded 1:1 NMOS mirror. IOUT/IMON - 1 now +0.04 to
   +0.42 % over codes 0, 8, 15, 4.5-5.5 V and -40..85 C.

4. Start-up, slow node x. Symptom: after a 1 us ramp the cores ran at 1.4 us but IMON stayed near 0
   past 60 us. Cause: node x carries only I = IA - k IB (12 nA) and held the gates of the gain stage
   and cascode bias (about 3 pF); any moment with k IB > IA emptied it. Fix: small gain-stage units
   (0.5/5) and a floor: sx, raised by a weak pull-up, lifts x through follower MSX until the IMON DAC
   carries current (MDX2), and is low at rest (sx under 0.07 V in every operating point run).

5. Start-up, over-kick and relaxation. Symptoms: (a) an unclamped kick (st up to VDDA into 1/1
   devices) drove core A to a high-current state and the detector chain then oscillated with about
   5 us period; (b) with the DAC chain inside the release detector, each dip of x re-armed the kick;
   (c) a detector on ba released while core A still crept at a few nA. Cause: the kick overcharges
   node a (MN1's gate); once it ends, the follower MN2 is cut off and a discharges only through the
   triode MR, tens of us; the core's own regeneration near zero current is slow too. Fix: st clamped at
   two Vgs with the kick a copy of the clamp current; release needs both cores running and a MOS timer
   (MCT) charged by a fraction of core A's current; core B's Vgs device shortened from 20/20 to 10/10
   (a quarter of the gate charge); the DAC chain left to its own floor (item 4).

6. Steady state held by the start-up. Symptom: trimmed IMON 1.136 uA at ff_hot, -40 C (span 12 %).
   Cause: MDX2 1.5/20 could not hold sx low against its pull-up there, so MSX fed x. Fix: MDX2 4/20.

7. False IMON tail in transient runs. Symptom: IMON differed from the output device's channel current
   by 30-70 nA, decaying over 50-100 us, with every node voltage constant; IOUT settled, IMON did not.
   Cause: integration error of the default trapezoidal method on the large IMON mirror devices (4/20):
   it vanished with `option method=gear` and shrank 30x with reltol 1e-5. Fix: the IMON mirror made of
   small devices (1/5 with 4/2 cascodes); trapezoidal and gear runs then agree within 1 us.

8. Mismatch spread of the subtraction. Symptom: `signoff sim signoff/channel.toml trim --corner tt
   --samples 8` gave untrimmed IMON 0.74-1.24 uA (sigma 0.205 uA), trimmed 0.59-1.18 uA, drift 1.4-51 %,
   codes 1..15 (trim_reach missed, 20 of 48 values outside). Run: a scratch deck on the cell alone (tt,
   27 C, 5.0 V, code 8) with a gate offset of one kit sigma (8.2 / 12 mV um over sqrt(W L m)) on each
   device in turn gave sigma(IMON) 16.0 %. Largest terms: MNSB and MNKB (2/20 pair, 7.7 % each), MPA1
   against MPIA (1/40 series pairs, 5.4 + 2.5 and 4.4 + 2.1 %), MNREF (4.4 %), MPKB against MPB1 (3.6 +
   2.1 and 3.4 + 1.8 %), MPG (2.8 %), MNMD and MNMO (2.0 % each). Cause: every copy error of IA or k IB
   is multiplied by IA / I (about 5), and the same error tilts the cancelled TC: each sample's drift span
   is about as large as its untrimmed error (0.7 to 1.7 times), so the trim cannot rescue it. Fix
   (partial): MNKB and MNSB as two 2/20 parts in series (2/40: twice the area, higher Vov), sigma 13.2 %
   on the same deck; the nominal moved +0.2 % and the corner slopes stayed (code 8 spans 1.09 / 1.58 /
   2.57 % at tt / ss_cold / ff_hot, 5.0 V, against 0.86 / 1.89 / 2.37 %). Then untrimmed 0.82-1.28 uA
   (sigma 0.161), trimmed 0.83-1.17 uA (sigma 0.060), drift 6.3-26 %, 11 of 48 values outside: still
   missed. Tried and not taken: four parts (2/80) with MRB at 19.8 um, sigma 12.2 %, but start-up at
   ff_hot 23 us (cell alone, against 19); the core pfets and the k copy at 1/80 units (all listed pairs
   lengthened), sigma 8.9 %, but the nominal moved +4 to +13 %, code 8 spans 4.9-6.4 %, start-up 28.5 us
   at tt; parallel units (core B mirror m 10 / 6: 12.9 %, core A m 2: 11.6 % with +7 % nominal); MNREF,
   MNG, MNCB at L 10: 11.8 % against 12.2 %, start-up +2 us. Shorter MRB moves the slope about 4 % per
   0.1 um, so any change of the copy devices' Vds needs MRB re-chosen.

9. Start-up: the release cannot simply be earlier. Runs: cell alone, 1 us ramp, `uic`, 60 us after the
   ramp. With the release forced (MT's gate from a source) at 3, 4, 5 or 6 us, t was 19.5-52 us: released
   before the core has settled in its kicked state, core A falls far below its operating point (aa 0.52 V
   against 0.89 V) and recovers over 20 us. A weaker kick (MSA, MSB m 1, or L 20) with MCT W 15-40 um
   gave 15-41 us at tt with no trend in W, and 22-44 us at ff_hot. Cause: the kick (twice the clamp
   current, about 0.5 uA by estimate, against IA 65 nA) holds aa at 1.22 V against 0.89 V until the
   release; IA must then settle to about 1 % (the subtraction's gain of 5) with a time constant of about
   4 us, some 15 us after a release near 8.5 us. Not fixed: a kick that does not move IA's operating
   point, or a faster core A, is still needed.

Open: after the 1 us ramp IMON is within 5 % at 23.5 us (tt), 20.4 us (ss_cold), 19.4 us (ff_hot) with
the cell of item 8 (`signoff sim signoff/channel.toml startup`; before it 23.6, 20.8, 19.1 us), so tt and
ss_cold miss the 20 us limit; the settling is sensitive to the timer capacitor (MCT widths of 30-45 um
gave ff_hot 16-34 us in the runs made), which says the release is not yet robust. What sets the tail:
after the kick, IA settles (tt) with a time constant of about 3 us (k IB about 1.2 us), close to the
distributed RC of MRA (0.5/480: 13.7 MOhm with about 0.7 pF of channel), and the subtraction multiplies
IA's error by about 5. Resizing MRA or MRB to shorten it (W 0.42, or MRB 1/476) broke the corner balance
of the slope (span 8-62 %); a faster core A needs the pair re-chosen. The 1 ms ramp is settled before the
ramp ends at every corner. Supply current has about 110 nA of margin (4.89 uA at ff, 5.5 V, -40 C, code
15, of which about 0.8 uA are the two start-up pull-ups). The subtraction amplifies any error of IA or k
IB about 5 times: with mismatch the untrimmed sigma is 13 % on the cell (16 % before item 8) against the
+-8 % 3-sigma budget (about 2.7 % sigma), and trim_reach is missed (item 8). Each 1 % of untrimmed error
from a copy brings about 1 % of drift span, so the lever has to be the copies of IA and k IB (MPA1
against MPIA now the largest term, then MNREF) or a lower subtraction gain (core B's TC further from core
A's); each step re-chooses MRB's length.
The cell was reworked after this note (gain 3, strong-inversion copies, sensed start-up): notes/07-iref-rework.md.
