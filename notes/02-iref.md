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

Open: after the 1 us ramp IMON is within 5 % at 23.6 us (tt), 20.8 us (ss_cold), 19.1 us (ff_hot) with
the default trapezoidal method (gear: 23.6, 20.0, 19.4 us), so tt and ss_cold miss the 20 us limit; the
settling is sensitive to the timer capacitor (MCT widths of 30-45 um gave ff_hot 16-34 us in the runs
made), which says the release is not yet robust. What sets the tail: after the kick, IA settles (tt)
with a time constant of about 3 us (k IB about 1.2 us), close to the distributed RC of MRA (0.5/480:
13.7 MOhm with about 0.7 pF of channel), and the subtraction multiplies IA's error by about 5. Resizing
MRA or MRB to shorten it (W 0.42, or MRB 1/476) broke the corner balance of the slope (span 8-62 %); a
faster core A needs the pair re-chosen. The 1 ms ramp is settled before the ramp ends at every corner.
Supply current has 120 nA of margin (4.88 uA at ff, 5.5 V, -40 C, code 15, of which about 0.8 uA are the
two start-up pull-ups). The subtraction amplifies any error of IA or k IB about 5 times: copy mismatch
is not yet budgeted (no Monte Carlo run).
