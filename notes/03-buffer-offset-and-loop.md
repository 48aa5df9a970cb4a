# 03: buffer offset at the low common mode, then phase margin

Symptom 1 (`signoff sim signoff/channel.toml offset --corner tt`, 50 samples a point): 3-sigma offset
-27.0 mV at cmpos 0 (sigma 8.5 mV), 3.5 and 4.9 mV sigma at cmpos 0.5 and 1; the row asks 10 mV.
Cause: the floating class-AB devices were small (MABP 6/1, MABN 2/1), and at cmpos 0 only the PMOS pair
works, at W/L 24/4 in moderate inversion (gm about 50 uS), so the bottom mirror and the folding sources,
whose gm is larger than the pair's, refer their mismatch to the input at 1.7-2.3x. Found by a scratch
run that put a 1 mV source in series with each buffer gate in turn (DC, whole channel, tt) and weighed
each shift by the kit's Vt mismatch (8.2 mV um nfet, 12 mV um pfet, over sqrt(W L m)).
Fix, in two steps: floating devices and replicas at twice W and L, bottom mirror 12/4 (sigma 5.5 mV);
then pairs 48/4 (NMOS) and 96/4 (PMOS), near weak inversion, and the folding sources as 8/8 units
(the unit's W/L at four times its area): sigma 2.55 mV, 3-sigma 8.2 mV at cmpos 0, tt.

Symptom 2 (`... loop --corner tt --at column=1 --at eco=0`): with the wider pairs the unity-gain
frequency doubled to 10-15 MHz and the phase margin fell to 51.9 deg (row: 55).
Cause: the pairs' gm rose about 2x with the same Miller caps. Fix: MIM caps 35 x 35 um (about 2.5 pF
each): 63.6 to 84.0 deg over the 24 states at tt, unity-gain frequency 4.3-8 MHz; settling at tt then
0.54/0.56 us fast and 1.12/1.21 us economy (`... settle --corner tt`).
These runs had the reference's first cut, whose IOUT was 1.71 uA (every bias current 1.7x its design).
