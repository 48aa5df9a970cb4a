Design review: cases from the second reading of the plan
========================================================

Each case below was found by reading the plan and the specification, without simulation, and held for
the plan as it stood. Each is written here in the project's words, with what the design and its benches
now do about it and the run that shows it. Figures name their runs; none of them is a sign-off.
Unless a case names another, its figures are from ``signoff run signoff/channel.toml`` at commit 3553620
(2026-12-22), on the schematic.

1. Wake-up after a power-down of any length
-------------------------------------------

The plan proved wake-up only after 10 us of power-down, while power-down (reset, blanking, standby) has no
upper bound. Bias nets that only hold charge drift over milliseconds, and a first line after a long
blanking would start with bias nets far from their values.

Now: the ``wake`` bench makes two runs in each mode. Run 1 powers down for 10 us, the longest blanking
of a line period. Run 2 starts from the fully settled DC state with PD high, so every floating net is
at its DC value, as after a blanking of any length. Both are held to the 3 us of the ``wake`` row.
The bias generator no longer relies on held charge: in power-down a trickle of 20-50 nA keeps its
diodes alive, so each bias net rests near its working voltage however long the power-down lasts (notes/06).
Run 2 first gave 3.30 us at ss_cold in economy with the earlier held nets (``signoff sim signoff/channel.toml
wake --corner ss_cold``, schematic, notes/06); with the trickle, ``wake`` gives
0.89-1.69 us over both runs, both modes and the three corners (limit 3.0 us). Status: fixed.

2. Current in power-down
------------------------

With PD high the bias nets keep their voltages (R4), and the plan only parked the output gates at their
rails. The floating class-AB control between those gates, and the tail and folding sources on held
bias nets, would then keep conducting, and no bench read the current in power-down.

Now: in the buffer, PD opens a series switch in every tail, folding, mirror and class-AB bias branch, and
pulls the class-AB bias nets to their off rails, so the control devices are off as well as the output
gates. The ``wake`` bench prints ``pd_ua``, the VDDA current settled in power-down (run 2), and the
project row ``pd_current`` holds it to the budget, the reference's 5 uA and under 0.1 uA for the rest,
at every corner.
``pd_current`` reads 3.36-3.53 uA at the three corners, both modes (limit 5.1 uA). Status: fixed.

3. Trim reach with mismatch in the subtracting reference
--------------------------------------------------------

The untrimmed spread of +-15 % covered process and supply only. A difference of two currents magnifies
their mismatch, so a mismatched part could lie beyond the trim's reach, and the ``trim`` bench ran matched
devices only.

Now: the project row ``trim_reach`` runs the ``trim`` bench with 8 fixed-seed mismatch samples at tt: the
production trim (code chosen at 27 C and VDDA 5.0 V) must bring every sample into 0.94..1.06 uA over
-40..85 C. It missed with the first centred cell: the trimmed current spanned 0.59..1.18 uA (20 of 48 values out),
so the case holds for the design too. Lengthening the k IB copy pair narrowed it to 0.81..1.18 uA (6 of 48
out in the whole-channel run; notes/02, item 8). The reference needs tighter copies of IA and k IB or a lower subtraction gain;
the row stays on the pending list with that figure. Status: still open (listed).
