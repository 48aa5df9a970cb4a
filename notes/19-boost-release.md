# 19: BOOST's fall throws a settled column (the boost release, D13)

Runs: scratch decks of the whole channel with static pins (a 16-code step at mid-scale 10 ns after BOOST rises,
BOOST falling 480 ns later; schematic cells; `ngspice -b` with signoff's corner headers; none committed), then the
release bench (`signoff sim signoff/channel.toml release --corner tt,ss_cold,ff_hot`, extracted core).

## Symptom
A column within 1 mV of its level moved 85-97 mV (tt, fast, mid-scale) as BOOST fell: a spike of up to +92 mV in the
first 2 ns, then about -30 to -40 mV for some 80 ns and +12 mV after; 72 mV near the low rail, 160 mV near the high
rail (release bench on the landed design, tt). So every step, however small, settled no sooner than 0.55-0.63 us.

## Cause, node by node (schematic, tt)
1. The auxiliary pair's switches SOPA (48/0.5) and SONA (16/0.5) open on 1 ns level-shifter edges: their channel
   charge lands on OUT, whose capacitance over a few ns is a few hundred fF (the Miller caps see the cascodes' sources,
   not ground): the +90 mV spike. With the pair's switches alone released (the others held), +102 / -28 mV.
2. The boost units are switched at their sources (STPB, STNB, SF1B, SF2B, SSP1B, SSN1B). As a switch opens its unit's
   source moves by 0.2-0.3 V and, through the unit's gate capacitance (up to 0.4 pF a group), kicks the shared bias nets:
   vb_p -64 mV, vb_n +71 mV, vb_pc -334 mV, vb_nc +123 mV, recovering over 100-200 ns through their weak diodes; every
   rest current of the buffer moves with them: the slow -30 mV / +12 mV part.
3. The units' current step itself (tails 24 -> 8 uA, folding sources 36 -> 12 uA a side, class-AB stacks 6 -> 2 uA):
   the summing mirror passes the left side's step to the right a few ns late, and the two class-AB stacks let go at
   different speeds (vb_abp's stack is slow). With ideal linear ramps on every switch gate (50 V/us), +11 mV remained;
   the P tail alone gave -10 mV, the N tail alone +7 mV.

## Attempts (each with its figures: tt unless named; "move" = largest |V(COL) - V(COL as BOOST falls)|)
1. Decoupling alone (2 pF on vb_p, vb_n, 1 pF on vb_pc, vb_nc): the slow part within 3 mV after 30 ns; the spikes
   stay (+84 / -30 mV).
2. Switch gates behind RC (every boost switch, 30-220 ns): +18 mV at 30 ns; +2.7 / -3.4 mV at 220 ns, but ss_cold and
   ff_hot 4.4 and 6.8 mV, and the units then stay on some 1.4 time constants longer: 150-300 ns more boost current a
   slot, 8-15 uA on the line average (idd_fast 90 uA).
3. Units without series switches, their gates on local diodes that decay when BOOST falls: 3.7 mV at tt, 8.9 mV at
   ff_hot; but the diodes' nets recharge slowly as BOOST rises (1-1.3 pF of unit gates on 2-4 uA): full-scale settling
   0.84 us at tt (was 0.60) and 1.07 us at ss_cold. Dropped.
4. No boost share on the class-AB stacks: worse; with the stacks' share gone the boosted output stage loses its rest
   current and the column sits 7 mV off its level at ff_hot while BOOST is high.
5. Folding boost reduced to half the tail boost (the cascode current the same in both states), no class-AB share:
   +6.3 mV with ramped gates, +14 / -26 mV with plain edges; it also breaks R3's ratio (I_fold >= 1.2 I_tail). Dropped.
6. Cascodes four and eight times wider: no change (6.3-6.7 mV). Dropped.
7. Kept: the boost drivers in the bias generator (xschem/bias.sch, at the right of the sheet). The unit switches' gates
   GSN, GSP rest at a clamp (VCLN = Vth + about 0.5 V from a diode at 0.5 uA with 1.8 pF; VCLP likewise from VDDA), so
   the switches conduct with a small overdrive and BOOST's rise still turns them on at once; when BOOST falls a 1 uA
   limiter ramps each gate off (about 10 V/us), so the units let go over some 50-100 ns. The auxiliary pair's gates
   (BSTH, BSTBH into the buffer, GAN and GAP out of the bias generator) still swing rail to rail, on at once, off
   through 1 uA limiters (30-60 V/us). Each limiter sits between its switch and the gate net: in the other order the
   switch's inner node, parked at a rail, dumps its charge onto the gate at the edge (+143 mV on GAP, +7 mV on the
   column). The bias nets get MIM decoupling (2 pF on vb_p and vb_n, 1 pF on vb_pc and vb_nc). The buffer's core
   changes only in its wiring: two more pins, GSN and GSP (layout/buffer.tcl; DRC and LVS pass).
   The ramp's speed trades the kick against current: at 0.25 uA limiters 4.4 mV (tt), 4.1 (ss_cold), 7.2 (ff_hot), but
   14.5 pC more charge a slot (+8 uA on the line average); at 1 uA, 2 pC a slot (about +1.3 uA).

## Figure after (release bench, extracted core, 16-code steps at mid-scale, both directions)
| corner | fast | economy |
|---|---|---|
| tt | 9.98 mV (was 96.8) | 8.54 mV (was 87.4) |
| ss_cold | 7.16 mV | 6.41 mV |
| ff_hot | 13.21 mV | 10.82 mV |

Against the 5 mV of the project row boost_release: missed, best 6.2 mV (ss_cold, economy), worst 13.2 mV (ff_hot,
fast). The column is within 1.3 mV of its level as BOOST falls in every one of these runs. Down onto the low rail
(slot 5, a design note of the bench): 8.2 mV at tt, 6.2 at ss_cold; at ff_hot the column is still 2.5-4.3 mV out
as BOOST falls. What is left is the units' own current step (item 3 of the cause), on the schematic 4-8 mV; the
extracted core adds 2-3 mV (its output stage and wiring capacitance). Next: drop the units' step itself rather than
spread it: the auxiliary pair at a lower rest current (it carries the main pair's, 19 uA, in boost) and the boost
units switched at their drains, where the source does not move; both change the drawn core.
