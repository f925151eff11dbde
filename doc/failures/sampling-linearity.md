# Sampled voltage on Cs1 is 341 uV from its best-fit line

qfg_line at the slow corner (ss, 1.08 V, 3.0 V, 0 C, schematic) reads a worst deviation of
340.9 uV from the best-fit line over the 19-level staircase, against the specification's
100 uV (signoff sim qfg_line --corner slow). The switch on-resistance is 2.57, 3.50 and
6.66 kohm at 0.10, 0.55 and 1.00 V, close to the first QFG switch runs.

Attempt 1: the design as first built (1 um hv NMOS and PMOS, 4.6 fF coupling
capacitors, top-plate switch opening about 30 ns before the QFG switch).

The likely cause is the charge that the QFG devices inject into the bottom plate when
phase 1d falls. With the top plate already floating, the bottom node sees only Cs1 in
series with the top-plate parasitics and its own wiring, about 15 to 20 fF, so a
signal-dependent share of the channel charge moves the voltage across Cs1. Not yet
confirmed by a run that separates the NMOS and PMOS shares.

Next: a short bench of one switch and Cs1 that prints the injected charge of each device
against the input, then a PMOS to NMOS width ratio that makes the two shares cancel over
full scale.

## On the drawn core

Attempt 2: the first extracted core (capacitance only), whose p and n halves were wired
differently (topn to botn 58 fF against topp to botp 10 fF), read 225.1 uV
(signoff sim signoff/integrator1.toml qfg_line --corner slow).

Attempt 3: the same circuit with the two halves wired alike, the QFG coupling capacitors in
their own rows and the summing-node presets moved out of the QFG rows, read 21.2 uV
(signoff run signoff/integrator1.toml, spec at slow), which meets the row. With the top
row of ring dummies tied to vss as well, the final layout reads 21.3 uV in the same run. The gain of the
held voltage is 1.0013. Which of the changes moved the figure was not separated by a run.
With the halves wired alike, both bottom plates carry about 160 fF of wiring, against the
6 fF of the schematic estimate, so the QFG injection divides alike on both sides and
cancels in the differential voltage. That is the likely reason, not confirmed.
