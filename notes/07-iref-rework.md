# 07: reference rework (design review D1, D11, S3)

Runs: scratch decks on the cell alone, as in notes/02 (IOUT into an nfet_g5v0d10v5 W 4 / L 4 diode, IMON
held at VDDA/2 through an ammeter, trim pins from ideal levels), with the corner headers of tt, ss_cold and
ff_hot and `option temp` for the temperature sweep; the trim flow as benches/trim.py does it; mismatch
with the kit's switch on and seeds 1..24; start-up with VDDA 0 -> vdd in 1 us and 1 ms from all nodes at
0 V (uic), 60 us after the ramp; an operating-point robustness sweep: every operating point of the six
temperatures at the three corners for nine values of MRB's length 0.07 % apart (162 points), counting
those where ngspice fell back to a transient operating point. Channel-level figures are at the end.

1. Gain of the subtraction and the corner tilt. Symptom: the first cell reached its zero TC with
   IA/I about 5 (notes/02). With both Vgs devices the same unit at the same current density (R12), the
   TC difference has to come from elsewhere; a sweep of core variants (Vgs device 4/20, 2/20 or 1/20 at
   150 nA; followers from 0.5/40 to 80/1; triode length tuned to the current) gave IA's TC 0.83-0.93 %/K
   with strong-inversion followers and 1.2-1.5 %/K with weak-inversion ones. The pair with the lowest
   gain and curvature, a 0.5/40 follower against an 80/1 one, gave gain 2.8 and drift spans 2.3 / 3.0 /
   2.7 % (tt / ss / ff), but in the cell the untrimmed current moved -18 % at ss and +18 % at ff (27 C,
   5.0 V): ss_cold untrimmed 0.77 uA, under the 0.8 uA of ref_startup_level, and code 15 at ss. Cause:
   the kit scales a device's corner Vth shift with 1/L, and the short (L 1) weak follower shifts
   differently from the long strong one; the subtraction multiplies the difference. Fix: core A's
   follower MNA2 1/20, core B's MNB2 160/4 (L 4). After: gain IA/I 2.98 (157 and 105 nA against 53 nA
   at tt, 27 C), untrimmed -9.4 % (ss) and +9.0 % (ff) at 27 C and 5.0 V, code-8 spans 2.1 / 4.4 / 3.5 %.

2. Mismatch of the copies. Symptom: a linear sensitivity run (one kit sigma of gate offset on each
   device in turn, -40 / 27 / 85 C) on the first sizing of the new cores (pfet copies 2/120, nfet copies
   1/120, gain stage 0.42/80 units) gave sigma(I) 3.7 % at 27 C and 2.4 % for the drift span's change
   (tilt); the largest tilt terms were the copies that enter the subtraction (MPA1 against MPIA,
   MPB1 against MPKB, MNKB against MNSB: 0.6-0.8 % each) and the Vgs devices (0.6 % each). Each series
   stack's drain-end part carries most of its sensitivity (the saturated part), so a stack averages less
   than its total area suggests. Cause and fix: every copy that enters the subtraction is a long
   strong-inversion device at Vov 0.6-0.9 V (pfet 1/80 units, nfet 1/120), the Vgs devices 2/20 units,
   and the gain IA/I is 3, not 5. After: 24 seeds on the cell gave untrimmed sigma 3.9 % (13 % before)
   and every sample's trimmed current inside 0.945..1.015 uA; the tilt sigma is 3.0 % by the sensitivity
   run, most of it the DAC diode (MPG, 1.0 %) and IMON mirror (0.7 %), which follow the subtraction.

3. Operating points that are not DC. Symptom: start-up variants that sense the cores on their Vgs
   nodes (a_vgs, b_vgs), or push current into b_drv, lost 9 to 25 of the 162 operating points to
   ngspice's transient fallback, with wrong results (IMON 0.035 uA, 12 uA from VDDA); one that sensed core
   A alone had a second DC state with core B dead (ff, 50 and 85 C: IMON 2.12 and 1.52 uA). Cause: a
   sense device gated by a node near its own threshold, and a push into a high-impedance core node, make
   Newton's continuation fail; a release that needs only one core lets the other stay off. Fix: the
   release senses both cores' drive nodes in series (MDA on a_drv, MDB on b_drv, as the first cell did),
   the kicks only pull the pfet gates, and the pull-up switch follows a current comparison (a copy of IA
   in MPRN against a copy of the clamp current in MNRD). After: 0 of 162 points fall back; trim.py now
   fails a run in which any operating point does.

4. Start-up, attempt 1: one kick, a latch that cuts the pull-up. Symptom: 26.4 us at tt (cell, 1 us
   ramp): the kick (2x the pull-up current) drove core A to 2.7x and core B to 4x their currents, then the
   cores relaxed with about 5 us, and the DAC gate (about 3 pF) slewed at 108 nA. Cause: the kick was as
   large as the pull-up at every corner while the cores' currents span 7x over temperature, and the DAC
   gate had no kick. Fix tried: a proportional kick (the shortfall of IA against a copy of IB), with a DAC
   gate kick: 21.5 us at tt, but 12 of 162 operating points failed (item 3); with DC-safe sensing through
   a copy of a_pg the kick hid the core's own current and core A fell to 15-30 % after the kick (40-50 us).

5. Start-up, attempt 2: why a kicked core A collapses. Runs: ideal current kicks on the cell without
   its start-up. Pulling a_pg alone (200 nA, 3 us, then a 6 us ramp down) left core A at 0.2x after the
   kick; pulling a_pg and pushing a_drv (100 nA) held it and settled IMON in 17.9 us. Cause: a pull on
   a_pg raises MNA1's share through the mirror, so a_vgs rises and a_drv stays low; the triode MRA, gated
   by a_drv, then cannot carry the branch current, and once the kick ends MNA1 empties a_drv. The push
   into a_drv is DC-safe, but the matching push into b_drv broke the operating point (item 3), and a
   temperature-independent kick cannot suit core B, whose current is 250 nA at ss_cold and 35 nA at
   ff_hot. Taken: the kick pulls the pfet gates only, 1:1 copies of the clamp current (MSA, MSB, MSR),
   released by MDA-MDB; MNSD empties su_kick once su_run is high (without it the kick's subthreshold
   tail held IMON 2 % off for tens of us).

6. Start-up, attempt 3: a false IMON tail. Symptom: with a 1/20 IMON mirror (for its mismatch), IMON was
   0.973 of its final value at 40 us while IA, IB, I and the DAC diode were settled (tt). Cause: the
   trapezoidal integration error of notes/02 item 7 on a large IMON mirror. Fix: MNMD and MNMO back to
   1/5. After: 21.4 us (tt), 22.9 us (ss_cold), 26.4 us (ff_hot) on the cell with the 1 us ramp; the 1 ms
   ramp is settled when it ends; every final value equals the operating point (within 0.3 %).

7. Start-up, attempt 4: core B kicked by a copy of IA. Runs: cell alone, 1 us ramp. A switched copy of
   IA (IA/2 through an nfet mirror, on while su_kick is) in place of MSB gave 27.1 / 28.8 / 24.0 us
   (tt / ss_cold / ff_hot); with twice the mirror 20.6 / 22.4 / 29.1 us; with a half-size MSB added
   23.7 / 24.9 / 26.4 us. Cause: IA's TC (0.9 %/K) is still far from IB's (1.3 %/K), so the kick is still
   too large at ff_hot or too small at ss_cold. Not taken.

8. Start-up, attempt 5: a kick that follows core B's TC. Runs: cell alone as above, 1 us ramp, code 8,
   60 us after the ramp; figures from the end of the ramp to IMON within 5 % of its value at 60 us. The
   same deck on the present cell gives 21.4 / 22.9 / 26.4 us (tt / ss_cold / ff_hot). At the end of the
   kick core B peaks at 456 / 411 / 442 nA (final 105 / 221 / 42 nA): at tt and ss_cold b_drv is 0.34 /
   0.83 V under its final value at the release and IB falls to 71 / 41 nA before it recovers, at ff_hot b_drv is
   0.13 V over it and IB relaxes from 5x with about 7 us. Two ideal kicks took MSB's place on b_pg, each
   shaped by MSA's kick current (on and off with it): (i) a kick kx times core B's final current at that
   corner, a kick that tracks IB exactly; (ii) a copy of core B's own current, n times MPB1's current plus
   a seed s times MSA's kick. Figures t (us), tt / ss_cold / ff_hot:
   (i)  kx 1: - / 36.3 / 55.1; 2: - / 24.3 / 48.1; 3: 28.7 / 19.6 / -; 4: 24.5 / 18.4 / 35.5;
        5: 22.7 / 24.1 / 30.2; 6: 19.8 / 24.4 / 24.8; 8: 15.8 / 27.1 / 9.2; 10: 20.2 / - / 19.4;
        12: - / - / 23.9 (the present MSB is kx 5.4 / 2.2 / 15.7).
   (ii) s 0.25, n 0.5: 33.3 / 37.5 / 23.9; s 0.25, n 0.8: 28.3 / 30.2 / 9.1; s 0.5, n 0.8: 20.8 / 21.2 /
        26.9; s 1, n 0.5: 15.0 / 18.0 / 27.9; at ff_hot s 0.5, n 0.65: 25.7 and s 0.75, n 0.5: 27.0.
   Cause: ss_cold is fastest at kx 3-4 and tt and ff_hot at kx 8, so no kick that tracks IB meets all three
   corners (best worst-case 24.8 us at kx 6), and ff_hot swings from 9.2 to 24.8 us between kx 6 and 8:
   the figure is set by where the release (MDA-MDB on the drive nodes) finds core B's b_drv, which no kick
   size fixes over the corners. The kick that settles fastest in absolute terms is about 0.8-0.9 uA at tt
   and ss_cold and 0.34 uA at ff_hot, not a multiple of IB. Not taken: no device was drawn, since the ideal
   kicks already miss; the schematic is unchanged.

9. Start-up, attempt 6: more current in core B. Runs: the deck of item 8; a scratch copy of the netlist
   with every core B device doubled (MPB1a-d, MPB2a-d, MNB2, MRBa-i at m 2, MNB1 four units), MPKB kept at
   one column, so k IB and the operating point are unchanged (IMON at 27 C the same to 0.01 %) and each
   device keeps its current density and TC; the supply current from operating points of the cell at code
   15, 5.5 / 5.0 / 4.5 V, -40, 27, 85 C. With MSB 1:1: 28.8 / 33.6 / 19.6 us (tt / ss_cold / ff_hot); with
   MSB m 2 (the kick scaled with the core): 20.9 / 22.7 / 23.1 us. The cell's VDDA current at -40 C rises
   from 4.53 / 4.09 / 3.63 uA (ff / tt / ss) to 5.06 / 4.57 / 4.07 uA (+2 IB, core B's two branches; IB is
   about 265 nA at ff, -40 C, half the rise), and the channel's ref_idd, 4.54 uA at ff_hot, is set by the cell: the row
   (at most 5 uA) would be lost at ff_hot. Cause: doubling a core in parallel doubles its gate
   capacitance with its transconductance, so its time constants stay; what moved was the kick's ratio to
   IB (item 8). The smallest step that keeps every ratio a count of units is 2x; more current at 85 C alone
   means a new core B TC and a re-chosen pair (items 1, 2). Channel check of the second variant, drawn in
   the schematic for the run and then restored (`signoff sim signoff/channel.toml startup --corner C -j 1`,
   `... trim --corner ff_hot --samples 0 -j 1`): startup 20.6 / 22.5 / 22.8 us (tt / ss_cold / ff_hot, 1 us
   ramp; the 1 ms ramp settled at its end; iref_ua 0.999-1.000 / 0.885-0.886 / 1.060-1.062, ref_startup_level
   met); trim at ff_hot code 6, iref_ua 1.010-1.034 (iref_trimmed met), ref_idd_ua up to 5.074 uA at -40 C:
   ref_idd missed. Not taken; the schematic is unchanged.

Open: ref_startup is still missed (six attempts above; the present cell 21.5 / 23.3 / 26.3 us at tt /
ss_cold / ff_hot, against 20 us). A kick that tracks core B (item 8) and a core B with twice the current
(item 9) do not meet it at all three corners, and the second breaks the 5 uA budget. What the runs point
to: the figure is set by core B's state at the release (b_drv under its final value at tt and ss_cold,
over it at ff_hot), so a release that waits for core B's b_drv itself to reach its operating point, or a
core B whose b_drv needs less charge (MNB2, 160/4, is most of its gate area), is what remains.
A first look, same deck, MDB's gate from an ideal comparator on b_drv (high once b_drv passes 0.9 or
0.97 of its final value), the present kick: 17.3 / 12.8 / 28.1 and 18.9 / 14.9 / 28.7 us (tt / ss_cold /
ff_hot): tt and ss_cold meet, ff_hot's over-kick stays. With the smaller kicks of item 8 ((i) kx 4 and 8,
(ii) s 0.25 or 0.5) the same comparator never released within 60 us or left the cell at 0 (behavioural
runs, not read further): a release on b_drv wants a kick that brings b_drv to its level at every corner.

Channel figures (`signoff sim signoff/channel.toml BENCH --corner C -j 2`, schematic, at this commit):
- trim, tt, 8 samples: trimmed 0.971-1.045 uA, 48 of 48 inside (trim_reach met; before 0.81-1.18,
  6 out); untrimmed 0.922-1.118 uA (sigma 6.4 % on these 8 seeds), codes 4-12.
- trim: code 9 / 12 / 6 (tt / ss_cold / ff_hot); iref_ua 1.004-1.026 / 0.976-1.004 / 1.007-1.030;
  untrimmed 0.999 / 0.916 / 1.076 uA; ref_idd_ua at most 4.15 / 3.75 / 4.54 uA (limit 5), each at -40 C.
- startup, 1 us ramp: 21.5 / 23.3 / 26.3 us (limit 20, missed; before 23.5 / 20.4 / 19.4); 1 ms ramp
  settled at its end; iref_ua 0.995 / 0.881 / 1.059 uA (ref_startup_level met).
- wake: 0.96-1.64 / 1.02-1.78 / 0.91-1.53 us; pd_ua 3.01 / 3.42 / 2.84 uA.
