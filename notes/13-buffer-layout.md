# 13: the buffer's drawn core, from first placement to DRC, LVS and its phase margin

Runs: `make layout` (Magic 8.3 in batch, layout/buffer.tcl); Magic's drc(full) on a flattened copy in a scratch
script while drawing; `signoff extract signoff/buffer.toml buffer` for the match; `signoff run
signoff/buffer.toml -j 2` for KLayout's deck, Magic's rules, LVS and buffer_pm at tt, ss_cold, ff_hot. First,
two scratch cells of a few devices (two 4/4 nfets in parallel against one W 4 m 2 device; one isolated-p-well
nfet in a deep n-well, one pfet in its own n-well, one MIM) passed both DRC decks and LVS; they taught the
rules the core keeps: a gate's metal-1 stub must not cross a guard ring's metal 1 (it shorts the gate to the
ring), so a row's gate tracks stay in the channel under the next tap strip; via2 landing pads need 0.6 um
between tracks; generated devices drawn with the gate contact on top only are not centred on their gate.

1. Placement off by 0.16 um. Symptom: Magic drc(full) on the placed rows, no wires yet: 38 errors, among them
   "MV Diffusion to MV tap spacing" (292 areas), "MV P-Diffusion to MV N-tap spacing" (682), "nFET cannot abut
   P-diffusion" (48), all along the NMOS rows' tap strips and the deep n-well's islands.
   Cause: the device procedure finds the gate's centre in a generated cell by selecting its gate layer;
   `select area mvnfet` followed by `select area mvpfet` left only the second selection, empty for an NMOS,
   so every NMOS read an offset of 0.0025 um instead of -0.155 um and sat 0.16 um low, its diffusion on the
   strip under it. Fix: select only the device's own gate type (mv${type}fet). After: 0 errors.

2. Wires too close. Symptom: drc(full) after the first wiring: 7 errors in metal 1 and metal 2 spacing.
   Causes and fixes: the dn1 via on MDN1's p-well ring left a 0.04 um notch against the ring's side (via
   and its metal-3 run moved to x 81); row N2's first track at +1.4 um put its via pads on the cascodes'
   3 um fingers 0.10 um from their gate bars (N2's first track at +1.3 um); gp's via2 pad on MABP's ring top
   came 0.105 um from the own-wells' gate track (contact moved to the ring's bottom bar). After: 0.

3. Miller caps. Symptom: drc(full): capm.11, "MiM cap spacing to unrelated metal3 < 1.34 um", at the top
   plates' via stacks (0.8 um from capm), and met3.6, minimum area, on those stacks' metal-3 pads.
   Fix: the stack 1.55 um left of the plate's metal 3, its metal-3 pad 0.7 um long. After: 0.

4. Wiring slips. Symptom: `signoff extract signoff/buffer.toml buffer`: "nfet_g5v0d10v5: 23 in the layout,
   25 in the schematic (parallel ones as one); pfet_g5v0d10v5: 30 in the layout, 29 ...; 42 nets in the
   layout, 41 in the schematic; ... port vb_n lacks 2 nfet_g5v0d10v5 gate". A scratch comparison of the
   extracted devices (merged in parallel) against build/netlist/buffer.spice named the nets: ssn1 shorted to
   ssn1b, stn to stnb, ssp1 to ssp1b, a1 to gpl; PK3, PK4 and PK6's sources open; MDP1's three drain
   stripes apart. Cause: the track procedure took one terminal for a whole list of devices, so a series
   switch put both its stripes on one track and MPC1's source went onto the gpl track; tracks ended short
   of the pulls' stripes; MDP1 had no drain track. Fix: a track takes (device, terminal) pairs and reaches
   every via it places; MDP1's drains got their track. After: "56 devices and 13 ports match"; both DRC
   decks pass.

5. Output stage rest current moved (a figure, still met; no change kept). Symptom: the whole channel run on the
   extracted core (`signoff run signoff/channel.toml -j 2`) gave idd_fast 84.4 uA at tt against 80.5 uA on the
   schematic (limit 90); a scratch .op of the buffer bench (tt, fast, boost off, mid-supply) read MON and MOP at
   19.2 uA against 16.3 uA on the schematic, their replicas MDN2 and MDP2 unchanged at 2.0 uA.
   Cause: the loop MON-MDN2-MDN1-MABN sets Vgs(MON) = Vgs(MDN2) + Vgs(MDN1) - Vgs(MABN); drawn in fingers (MON
   4 x 4 um, MOP 12 x 4 um, MABP and MDP1 4 x 6 um, where the schematic simulates single devices), the class-AB
   control's split moved (MABN 2.81 against 3.05 uA) and gn rose by 8 mV.
   Attempt, not taken: MON and MONA in 2 um fingers (MDN2's width), MOP and MOPA in 3 um fingers (MDP2's):
   20.5 uA, further from the schematic. The 4 um fingers stay.

Figures after (`signoff run signoff/buffer.toml -j 2`, extracted core): buffer_pm worst 58.7 deg at ff_hot,
mid-supply, boost off, no column, fast (tt 65.1, ss_cold 66.7); the schematic with its wire estimates had
60.1 deg worst, at ff_hot mid-supply (the README's run at 3553620). The channel on the extracted core
(`signoff sim signoff/channel.toml settle -j 2 --corner ...`, then `loop --corner ff_hot`): settle_fast 0.661,
0.830, 0.585 us and settle_eco 1.238, 1.340, 1.281 us at tt, ss_cold, ff_hot; phase_margin 58.7 deg worst at
ff_hot. Wiring capacitance of the inner nodes from the extraction: a1 78 fF, a2 163 fF and b2 122 fF (each
with 79 fF to OUT: the top plate's metal 4 over the bottom plate's metal 3, which Magic extracts beside the MIM
device), b1 41, gp 62, gn 29, gpl 49, gnl 38 fF; OUT 223 fF.
