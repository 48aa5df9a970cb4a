# 06: wake-up from a power-down of any length

Symptom (`signoff sim signoff/channel.toml wake --corner ss_cold`, run 2 of the bench: from the settled DC
state with PD high): economy wake 3.30 us against 3.0; after 10 us of power-down (run 1) 0.73-1.1 us.
Cause: the bias generator held its nets in power-down by opening pass switches between each diode and its
net. Held charge is not a state: at DC the junction leakage takes vb_p to VDDA and vb_n to VSS, and on
wake the halved economy current (2 uA) had to pull about 4 pF of mirror gates on vb_p through 1.5 V.
Fix: no pass switches; the master mirror keeps its PD series switches, a trickle device (W/L 0.42/20 on
IIN, 20-50 nA) keeps the vb_p diode alive, and every branch fed from vb_p and vb_n runs at the same
small fraction in power-down, so each net rests at its weak-inversion level, a few hundred mV from its
working voltage, however long the power-down lasts. The buffer's own series switches still cut its
branches. Wake at the three corners then 0.89-1.69 us (worst ss_cold economy), VDDA in settled
power-down 3.36-3.53 uA (`... wake --corner tt|ss_cold|ff_hot`).
