# 16: column charge at release, and the buffer's sizes frozen for layout

Symptom: the ladder's mean at release (the stretch project row line_mean_err, `line.mean_err_mv <= 10`)
misses on full-scale steps: 12.6-14.1 mV at tt (`signoff sim signoff/channel.toml settle --corner tt`,
schematic) and 16.8-17.6 mV at ss_cold (`signoff sim signoff/channel.toml line --corner ss_cold`,
schematic, columns 1-4, 7, 8, 11, 12), while every column is within 0.33 mV at the demultiplexer output as
its select falls (line_typical, line_corners met). After release the column settles to that mean.

Cause: the column is a 5 x (3 kOhm, 4 pF) ladder; its mean lags the driven end by the charge still to
flow. By the review's numerical solution of the ladder, even an ideal 15 V/us ramp leaves 5.9-9.8 mV at
release; the buffer's boosted internal slew is 24 uA into 1.8 pF, about 13 V/us, and 8 uA / 1.8 pF after
the boost window, so at ss_cold the slew still runs when boost ends.

What a fix costs (from the measured split at tt: at rest 61 uA, with boost 163 uA; boost on for about 28 %
of a fast line): ending the ss_cold slew inside the boost window needs about 1.4 times the boosted slew,
which in the single boost ratio (tails, folding sources and class-AB bias together, R3) is about 95 uA
average against the 90 uA row. Miller caps cannot shrink (1.25 pF gave 42 deg, note 05). The rest current
that could pay for it is the bias generator's: its cascode and vb_n branches could drop about 4 uA, which
buys about 12 uA of boost current, some 8 % more boosted slew, far from the 40 % needed.

Decision: not taken. The row stays a stretch row, printed at every corner and gating nothing, as planned.
The buffer's sizes are frozen for the layout as they stand.

Phase margin before the freeze (`signoff sim signoff/channel.toml loop --corner ff_hot`, schematic): 60.1
deg worst (fast, boost off, mid-supply, column on), 61.1 deg boosted (10.5-10.8 MHz unity gain, above the
3-8 MHz budget at mid-supply where both pairs conduct). A scratch run of the same bench with 40 fF added
to each inner node of the buffer (gp, gn, a1, a2, b1, b2, gpl, gnl and OUT; the netlist edited in build/,
not kept) gave 57.8 deg unboosted and 58.2 deg boosted at that point: 2.3-2.9 deg for 40 fF a node. So the
drawn core keeps inner wiring short, and the binding 55 deg holds with that much wiring; the 60 deg budget
of the plan is then missed by about 2 deg at ff_hot mid-supply, which the extracted run will tell.

## The held column (D17)

Symptom: the row read the ladder's mean as the SELk pin crossed VDDD/2, before the gate was off, so the
gate's charge injection was in no figure, though the pixel settles to what the column holds.

Fix (commit 2c2aedc): line_mean_err reads the held column, the ladder's mean 0.3 us after gate k is off
(its 5 V select pair, inside the channel, past 10 % and 90 % of VDDA: 1.4 ns after the pin at tt). The
line bench runs to 18.3 us, 0.3 us and some margin past column 12's gate. No circuit changed.

Figures after (`signoff sim signoff/channel.toml line --corner C -j 1`, extracted buffer among schematic
cells; worst column, the mean as the pin fell, then held):

| corner | near end, worst | mean as SELk falls | held column | gate's share |
|---|---|---|---|---|
| tt | 0.33 mV | +16.27 mV (column 12) | +16.75 mV | +0.48 mV |
| ss_cold | 0.55 mV | -28.75 mV (column 1) | -27.48 mV | +1.28 mV |
| ff_hot | 0.21 mV | +13.23 mV (column 12) | +13.86 mV | +0.63 mV |

The gate adds +0.3 to +1.3 mV on every column, both directions (more on columns that end high), and the
mean is within 0.01 mV of its held level 5 ns after the gate is off (tt), so the 0.3 us wait costs the
figure nothing. The held column still misses 10 mV at every corner; what meets it (the near end about
0.9 us before the gate opens, paid from rest current) is unchanged from above and not attempted here.
