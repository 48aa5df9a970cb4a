# 04: loop gain of the wrong sign at ss_cold (body current of the class-AB control)

Symptom (`signoff sim signoff/channel.toml loop --corner ss_cold`): all 24 runs failed their measurement,
"loop gain phase -167 deg at the lowest frequency". The voltage-injection run gave BUFOUT/Vinj = -1.0004
at DC, a loop gain of about -2760: positive feedback at DC, with its unstable pole slow enough (about
0.1-1 kHz) that the 10 us transients of `settle` and `line_short` at ss_cold still met their rows.

Cause: the class-AB control MABP (pfet_g5v0d10v5, W/L 12/2) stands between the output gates, about 2.5 V
from source to drain. At ss, -40 C its body current (the kit model's impact-ionisation term) was 0.29 uA,
7 % of its 4 uA, and rose steeply with the gates' common mode. A scratch run that injected 1 uA into gp
and gn at DC (loop cut by a 1e12 H choke) found both gates falling by 0.5 V, with 2.0 uA leaving through
MABP's body terminal: a negative conductance at the node that sets the first stage's gain, so the stage's
sign flipped. At tt and ff_hot the term is far weaker and the gain had the right sign.

First fix (attempt 1): MABP, its copy MFP and its replica MDP1 at W/L 24/4 (twice the length). The same
scratch run then gave a loop gain of +7.4e5 at DC at ss_cold, and the loop bench met 69.6 deg there; but
at ff_hot, cmpos 0 (5.5 V, the class-AB pair standing about 3.7 V) four runs still failed the same way
(-141 deg at 1 kHz).
Second fix (attempt 2): each class-AB control device's body on its own source: MABP, MFP and MDP1 in their
own n-wells; MABN, MFN and MDN1 in p-wells isolated by a deep n-well. A scratch run at ff_hot, cmpos 0
had found 5 uA of MABN's body current for 2 uA injected into gp and gn. With the bodies on the sources,
the body current flows between the two gates, inside the node, and every loop run at the three corners
has a loop gain of the right sign (`... loop --corner ff_hot`: 24 of 24 measured).
Kit trap: a g5v0d10v5 device standing 2.5-4 V in a high-impedance node draws a body current whose
slope can exceed the node's own conductance (nS); tie its body to its source there.
