# 05: settling and phase margin once the reference ran at its design current

Symptom (`signoff run signoff/channel.toml`, first whole run with the reference at about 1.0 uA instead
of the first cut's 1.71 uA): settle t_us 1.04 us at tt and out of band at the window's end at ss_cold
(-39 mV); line_corners 46 mV at ss_cold; wake from the DC state 3.13 us at tt, economy.
Cause: with 2.5 pF Miller caps the internal slew was 24 uA / 2.5 pF in boost and 8 uA / 2.5 pF after
it; the settle waveform at tt rose at about 7 V/us during boost and under 2 V/us after.
Attempt 1: MIM caps back to 25 x 25 um (1.25 pF): ss_cold settled in 0.53 us, but the phase margin at
ff_hot, mid-supply, fast, no column fell to 42.4 deg (unity-gain frequency 8.2 MHz).
Attempt 2: 30 x 30 um (1.8 pF): 51.8 deg there, settling 0.80 us at ss_cold.
Attempt 3: 30 x 30 um, and the class-AB replicas MDN2 and MDP2 at an eighth of the output devices'
widths instead of a quarter, so the output stage rests near 16 uA and its gm moves the output pole up:
59.5 deg at ff_hot mid-supply (`... loop --corner ff_hot --at cmpos=0.5`), average supply current at
tt 79.2 uA (`... idd --corner tt`, limit 90).
