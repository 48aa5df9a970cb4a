# 18: the channel model against the extracted transistors (model_agreement)

Runs: `signoff sim signoff/channel.toml model --corner C -j 1 --out build/signoff/...`; the row is
`model.settle_err_pct <= 10 %`, rising then falling, fast mode, every corner.

## 1. Boosted slew tables taken with BOOST held high from the operating point

Symptom: the first model (slew tables over the output level, boost held high or low through the whole
run, no latency, BOOST's fall changing the rate at once) met the row by compensating errors: tt 5.0 %
rising (model 0.669 us, transistors 0.637 us) and 3.0 % falling (0.690 / 0.711 us); ss_cold 7.6 % and
7.9 %, the model early (0.775 / 0.838 us, 0.812 / 0.882 us). Compared point by point, the model's column
ran 400-500 mV ahead of the transistors' from 50 ns into the slot, then fell behind after BOOST fell.

Cause: with BOOST high from the operating point, the boost units' nets are fully settled and the first
volt of a step moves at 15 V/us (ss_cold); in a line, BOOST rises 10 ns before the tap with the previous
slot's window 0.72 us behind it, and the same first volt moves at 12 V/us after a latency of 25-30 ns.
After BOOST falls, the rate does not drop to the normal table's at once: it decays over some 50 ns.

Fix: the boost runs give BOOST a line's timing (the previous slot's window, then high from 10 ns before
each step); M3 holds a step for a latency measured in the same runs, and after BOOST falls the boosted
share of the rate decays with a time constant from its own block run (BOOST falling 100 ns into a
full-scale step, every select open). No parameter comes from a column's settling waveform.

Figures after (the same transistor waveforms, ss_cold): with the line's boost timing alone 14.8 % rising
(model late, 0.962 us), 5.6 % falling; with latency and decay 7.7 % rising (0.903 us) and 2.3 % falling
(0.902 us). The figures of the whole bench at each corner are in doc/model_line.rst.

## 2. Wake delay read at BUFOUT's first 0.1 V

Symptom: the economy wake delay came out 0.31 us while BUFOUT only started to slew some 0.65 us after
PD fell (ss_cold): in economy BUFOUT bumps up by 60 mV and back as the output stage wakes, and the first
0.1 V move counted from that bump.

Fix: the delay is read at BUFOUT's halfway crossing to mid-scale, less the slew table's time over that
half (and M3's latency, which the model adds when it restarts).

## 3. What still differs

After the boost window the transistors' column approaches its level faster than the model's single pole
at VDDA-0.3 V (3.08 MHz at ss_cold; the loop bench with the column gives the same 2.96 MHz), so the model's
last 50 mV take 20-30 ns longer. A hard slew clamp in place of M3's tanh gave 6.1 % and 0.3 % at ss_cold
with the same tables (read for the tanh), and was not kept: the tables and the equation must agree.
