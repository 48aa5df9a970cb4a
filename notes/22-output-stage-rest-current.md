# 22: the drawn output stage's rest current follows the output level (idd_fast missed below mid-scale)

Runs: scratch DC decks built from signoff's own run folders (`signoff sim signoff/channel.toml offset --corner tt
--samples 0`, with and without `--schematic`): the whole channel at code 8, SEL1 on, the tap swept 0.3 to
4.7 V, BOOST low and high, the buffer's block swapped between its schematic, its extracted layout and variants
of the extracted netlist with the output devices and their replicas redrawn; the output devices' current read
through 0 V sources in series (the sum of the fingers' `[id]` is wrong for fingers drawn drain-to-source
reversed). Then, for each attempt, the buffer redrawn (xschem/buffer.sch, layout/buffer.tcl; DRC and LVS by
`signoff run signoff/buffer.toml --only drc,lvs`) and the benches of the rows it could move: idd at tt
(benches/idd.py), model at tt, ss_cold and ff_hot, and for the first attempt the whole CI (`bash .ci/run` on a
clean clone of 7d8e874, empty HOME: green, 2558 s), `make idd-sweep`, loop at ff_hot, release at tt and
ff_hot and wake at the crossing ss 85 C 4.5 V.

## Symptom
idd_fast holds at any constant code; its bench held mid-scale only (88.7 uA at tt). On the landed circuit
the idd bench at tt gives 92.49 uA at code 64 over a line after a line (the first line after a settled
power-down: 93.6 uA), against 90 uA, and `make idd-sweep` finds the worst at code 52 (1.19 V), 93.59 uA; the
row is missed from about code 44 to 94 (doc/line_current.rst). DC, BOOST low: the
channel with the extracted buffer drew 68.7 uA at 1.1 V and 64.1 uA at 2.5 V, with the schematic's 60.1 and
61.2 uA; BOOST high: 179.1 uA at 1.3 V against 156.7 uA. MON carried 23.5 uA at 1.1 V and 19.1 uA at 2.5 V
extracted, 15.0 and 16.2 uA on the schematic.

## Cause
The class-AB loops set each output device's gate from a replica diode: Vsg(MOP) = Vsg(MDP2) + Vsg(MDP1) -
Vsg(MABP), and so for MON with MDN2, MDN1 and MABN. The replicas sit at Vds = Vgs (about 0.9 V), the output
devices at the output level. At L 0.5 um the 5 V devices have a strong drain-induced barrier lowering in weak
inversion, where the output stage rests: a 16/0.5 device carries 3.3 times more current at Vds 4 V than at
0.5 V for the same Vgs. The schematic simulates MOP and MON as single devices (48/0.5 and 16/0.5), the layout
draws them as 4 um fingers (12 and 4), which the kit's models bin differently; with MOP's fingers the two
sides' DIBL no longer balance, and the rest current rises where the output is low, most near 1.1 to 1.4 V,
where the NMOS input pair turns on and the class-AB split moves. In the extracted netlist: the output devices
swapped for single devices made the current flat (58.7 to 59.3 uA, BOOST low); MOP in 8 fingers of 6 um with
a 1 x 6 um replica made it flat (MOP's row is 4 um high in the layout); MOP in 3 um and MON in 2 um fingers
matched to their replicas, or MON alone at L 0.6, left the rise at 1.1 V.

## Attempts (none kept)
The rule kept for this mend: a change that worsens a listed miss (ref_startup, model_agreement,
model_steps, trim_reach, boost_release) by over a tenth is left out. Before: model_agreement 20.29 % (tt
rising), model_steps 106.07 % worst (ff_hot, A8 0->64: model 0.6138 us, transistors 0.2979 us).

1. MOP, MOPA, MON, MONA, MDP2, MDN2 at L 0.6 um, same fingers, the schematic drawn as the layout (W per finger,
   mult); commit 7d8e874. DC: flat, 60.5 to 61.5 uA BOOST low from 1.1 to 3.5 V, the schematic within 0.1 uA.
   idd at tt (`make idd-sweep`, every 16th code): 84.30 uA worst (code 96), 83.99 uA at 64, 92.49 before.
   CI at 7d8e874: phase margin 57.6 deg worst (58.4), settle_fast 0.976 us, wake 2.42 us, boost_release
   6.47-13.08 mV (6.2-13.2), but model_agreement 22.47 % (tt rising) and model_steps 221.6 % (ff_hot, A4
   0->15: model 0.6213 us, transistors 0.1932 us). Left out.
2. MOP, MOPA and MDP2 alone at L 0.6 um (MOP's side causes the rise). idd at tt: 84.94 uA at code 96, 86.38 uA
   at 176 (the rest current now rises with the output level). model_agreement 20.95 %, model_steps 286.1 %
   (ff_hot, A5 15->0: model 0.6209 us, transistors 0.1608 us). Left out.
3. All six at L 0.55 um. DC: 60.5 to 61.8 uA, BOOST low, 1.1 to 3.5 V. model_agreement 26.05 % (ff_hot, A3
   255->0: model 0.5360 us, transistors 0.7249 us), model_steps 212.5 % (ff_hot, A4). Left out.

What moves model_steps is the model, not the transistors: in every attempt the model's small steps near the
low rail at ff_hot land at 0.62 us, thrown out of the 10 mV band by its boost-release term as BOOST falls,
while the transistors settle near 0.2 us; before, the same happened to A8 alone. Its release kick at a settled
column sits near the band's edge (notes/18 item 7, notes/19), so a change of a few percent in the release
block run moves whole steps by 0.4 us. Every change to the output stage's rest current moves that block run.

## State
The circuit stays as landed; idd_fast stands in signoff/pending with 93.59 uA at code 52 (92.49 uA at 64) and
the three attempts; benches/idd.py runs codes 52 and 64. Next: the model's release term (notes/18) made robust at the band's edge, so that
the output stage can be mended without moving model_steps; or an output stage mend that keeps the release
block run's figures (MOP in 6 um fingers needs its row redrawn 2 um higher).
