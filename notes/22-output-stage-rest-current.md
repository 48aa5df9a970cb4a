# 22: the drawn output stage's rest current followed the output level (idd_fast at quarter scale)

Runs: scratch DC decks built from signoff's own run folders (`signoff sim signoff/channel.toml offset --corner tt
--samples 0`, with and without `--schematic`): the whole channel at code 8, SEL1 on, the tap swept 0.3 to
4.7 V, BOOST low and high, the buffer's block swapped between its schematic, its extracted layout and variants
of the extracted netlist with the output devices and their replicas redrawn; the output devices' current read
through 0 V sources in series (the sum of the fingers' `[id]` is wrong for fingers drawn drain-to-source
reversed). Then the idd bench (`benches/idd.py`) at tt: `make idd-sweep` (17 codes) and the loop bench at
ff_hot on the redrawn netlist.

## Symptom
idd_fast holds at any constant code; its bench held mid-scale only (88.7 uA at tt). At code 64 (1.40 V) the
channel drew 92.5 uA over a line after a line and 93.6 uA over the first line after a settled power-down,
against 90 uA. DC, BOOST low: the extracted buffer's channel drew 68.7 uA at 1.1 V and 64.1 uA at 2.5 V, the
schematic's 60.1 and 61.2 uA; BOOST high: 179.1 uA at 1.3 V against 156.7 uA. MON carried 23.5 uA at 1.1 V and
19.1 uA at 2.5 V extracted, 15.0 and 16.2 uA on the schematic.

## Cause
The class-AB loops set each output device's gate from a replica diode: Vsg(MOP) = Vsg(MDP2) + Vsg(MDP1) -
Vsg(MABP), and so for MON with MDN2, MDN1 and MABN. The replicas sit at Vds = Vgs (about 0.9 V), the output
devices at the output level. At L 0.5 um the 5 V devices have a strong drain-induced barrier lowering in weak
inversion, where the output stage rests: a 4/0.5 finger carries 3.3 to 4.4 times more current at Vds 4 V than
at 0.5 V for the same Vgs. The schematic simulated MOP and MON as single devices (48/0.5 and 16/0.5), the layout
draws them as 4 um fingers (12 and 4), which the kit's models bin differently: the fingers' DIBL no longer
balanced between the two sides, and the rest current rose where the output is low (most near 1.1 to 1.4 V,
where the NMOS input pair turns on and the class-AB split moves). Swapping only the output devices for single
devices in the extracted netlist made the current flat again (58.7 to 59.3 uA, BOOST low); swapping MOP's
fingers for 6 um ones (8 of them, replica 1 x 6 um) did too, 4 and 3 um ones did not.

## Fix
MOP, MOPA, MON, MONA and their replicas MDP2, MDN2 at L 0.6 um, same fingers and counts (MOP and MOPA 12 x 4 um,
MON and MONA 4 x 4 um, MDP2 2 x 3 um, MDN2 1 x 2 um), and the schematic draws them as the layout does (W per
finger, `mult` for the count). At 0.6 um the DIBL is small enough that the two sides balance: the drawn core now
rests as its schematic was designed (MON 16.3 to 16.4 uA from 1.5 to 2.7 V, 15.3 uA at 1.1 V). The P6 row grew
2.4 um (to x 91.3) and N2 0.9 um; DRC and LVS pass. The drive stays far above the column's 1.1 mA (R1): 3.1 mA
source and sink at |Vgs| 2.5 V, |Vds| 2.25 V, ss_cold (4.0 and 3.5 mA before).

## Figures after
DC at tt, BOOST low / high, extracted: 60.5 / 151.6 uA at 1.1 V, 61.5 / 161.7 uA at 1.9 V (the peak),
61.4 / 161.1 uA at 2.3 V; the schematic within 0.1 / 1.5 uA of it.
The idd bench at tt over the whole range (`make idd-sweep`, every 16th code and 255, WORKERS=7): 64.0 uA at
code 0, 82.3 at 48, 84.0 at 64 (92.5 before), 84.27 at 80, 84.30 at 96 (the worst), 84.23 at 112, 84.07 at
128, 83.6 at 160, 82.0 at 192, 76.4 at 208, 71.7 uA at 255. benches/idd.py runs codes 64 and 96.
Phase margin at ff_hot, all 24 states (`signoff sim signoff/channel.toml loop --corner ff_hot`): 57.6 deg worst
(mid-supply, boost, column, fast), 58.4 before. boost_release (`signoff sim ... release --corner tt,ff_hot`):
tt 10.13 / 8.63 mV fast / economy (9.98 / 8.54 before), ff_hot 13.08 / 10.80 mV (13.2 before), still missed.
Wake at the crossing ss 85 C, VDDA 4.5 V, passives high, economy (`signoff sim crossings/crossings.toml wake
--corner ss_hot_4v5 --at eco=1`): 2.838 us after 10 us of power-down and 3.113 us from the settled DC state,
against 2.846 and 3.130 us on the circuit before this change; the second misses the row's 3 us at that crossing
either way (listed in signoff/pending).
