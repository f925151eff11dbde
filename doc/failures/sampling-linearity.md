# Sampled voltage on Cs1 was 341 uV from its best-fit line

qfg_line at the slow corner (ss, 1.08 V, 3.0 V, 0 C, schematic) first read a worst deviation
of 340.9 uV from the best-fit line over the 19-level staircase, against the specification's
100 uV (signoff sim qfg_line --corner slow). CI read 310.2 uV on the same netlists.

## Cause

The bench read the held sample in the gap after phase 1d, after the bottom-plate switch had
opened and injected its channel charge into a bottom plate whose top was already floating.
With bottom-plate sampling the charge that phase 2 transfers is fixed when the top-plate
switch opens, because the bottom plate stays on the input until phase 1d falls and phase 2
overwrites it with the DAC level. The injected charge is never transferred, so the reading
measured a step that the circuit does not use.

## Attempts

| attempt | change | figure at slow | run |
|---|---|---|---|
| 1 | design as first built, read in the gap after phase 1d | 340.9 uV (310.2 uV in CI) | signoff sim qfg_line --corner slow |
| 2 | read between the phase 1 and phase 1d falling edges, QFG switch and benches of this revision | 0.06 uV | signoff sim qfg_line --corner slow |

## Fix

qfg_line now reads the voltage across Cs1 in the middle of the window between phase 1
falling and phase 1d falling (1.5 ns at slow, 0.7 ns at fast). Read there, the figure sees
the tracking of the QFG switch alone, so it is well under 1 uV and the bench lists it in
as_printed.

Because that window hides signal-dependent charge loss, the same run also prints the
linearity of the charge delivered into Ci1 each cycle (delivered_linearity, 100 uV at every
corner) and the lowest summing-node voltage (summing_min). Both are described in
summing-node-dip.md.

## On the drawn core

These runs still read the sample in the gap after phase 1d, as before the fix above.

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

Attempt 4: with the trim wiring of drawn-trim-injection.md the same run reads 7.5 uV.
