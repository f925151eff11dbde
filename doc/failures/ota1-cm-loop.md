# OTA1 common-mode loop dips past -180 degrees at the slow corner

ota1_loop at the slow corner read the phase-2 common-mode loop at 16 dB and +175 degrees
(that is -185) at 10 kHz, -176 degrees at 60 kHz, then -135 at 300 kHz and -77 at 2 MHz,
with crossover near 5 MHz (signoff sim ota1_loop --corner slow, schematic). The loop
post-processing refused a phase beyond -160 degrees at its first frequency, so the row had
no figure.

## Cause

cmctl drove both the second-stage PMOS loads (M9) and, through a one-unit replica (MR into
the diode MX), the first-stage NMOS loads. The path through the first stage has two poles
and dominates below about 100 kHz, the direct path has one and takes over above, so the
phase first fell past -180 degrees and then climbed back before crossover. A drop in gain
around 10 to 60 kHz, as in slewing or at wake-up, would have put the crossover where the
phase is -180.

## Attempts

All runs below are schematic, with the cascoded bias of doc/failures/bias-mirror-current.md.

| attempt | change | CM margin tt / slow / fast (deg) | run |
|---|---|---|---|
| 1 | design as first built | 96.4 / not read / 80.3 | signoff sim ota1_loop at each corner |
| 2 | M9 merged into M8 on ibias (13 units), so cmctl reaches the outputs only through the first stage | 64.2 / 76.5 / 46.8 | signoff sim ota1_loop at each corner |
| 3 | as 2, replica of two units (MR and MX 1 um wide), x pole at twice the frequency | 78.2 / 90.8 / 55.4 | signoff sim ota1_loop at each corner |
| 4 | as 3, M6 narrowed to 1 um for first-stage headroom at fast (doc/failures/ota-output-swing.md) | - / - / 50.4 | signoff sim ota1_loop --corner fast |
| 5 | as 4, replica back to one unit plus a fixed unit from ibias into the two-unit diode, to halve the loop gain | not read at fast | signoff sim ota1_loop --corner fast |
| 6 | as 4, with a 59 fF capacitor from cmctl to vss in cmfb | 73.9 / 90.6 / 54.9 | signoff sim ota1_loop at each corner |

With a single path the phase falls monotonically from about -100 degrees at 10 kHz to the
crossover, so the loop is unconditionally stable at every corner from attempt 2 on. The
margin at fast is set by the pole at x (the gates of M3P and M3N) and the output pole.

Attempt 5 failed on the operating point. At fast MX sits at only 92 mV, so the loads carry
about 4.8 times the diode current rather than 3.5. The fixed unit then supplied almost all
that the loads needed, MR was left at about 5 nA, and cmctl and with it the output common
mode rose by 67 mV (outputs at 0.617 V). A fixed share of the replica current makes the
output common mode depend on the ratio of M3 to MX, so it was dropped.

Before attempt 3, a working copy at fast with M6 still at 2u/2u (one ngspice run) gave
46.8, 55.5 and 62.1 degrees for one, two and three replica units. Three units would cost
24 nW more in a block estimated at about 1.05 uW of its 1.1 uW budget.

## Fix

Attempt 6. The capacitor divides the output common mode on its way to cmctl (to about 0.4
in phase 2 and 0.73 in phase 1), which moves the crossover below the x pole. The steady
state of the switched-capacitor CMFB is set by the charge of its sense and switched
capacitors while the continuous loop holds cmctl, so the capacitor does not move it. The
loop benches now also refuse any loop whose phase reaches -180 degrees where its gain is
above 1, anywhere in the sweep.

## The capacitor taken out again

Attempt 7. With the capacitor of attempt 6 the continuous common-mode loop lost its grip in
phase 2: on the whole modulator OTA1's output common mode sat near 0.50 V in phase 2 and
0.55 V in phase 1. wakeup read 97.0 us at tt and at slow never came within 10 mV of vcm
(signoff sim wakeup on commit 285ef08, drawn core extracted). Without it the same bench read
28.2 us at tt (start at VDD), and with 25 fF instead of 59 fF ota1_loop read 41.6 degrees at
fast. The capacitor is out. ota1_loop then reads a common-mode margin of 38.6 degrees at fast
(signoff sim ota1_loop --corner fast, schematic OTA in its hand-made integrator with 300 fF on
each summing node); the phase still falls monotonically to the crossover, so the loop is
stable, but the row misses 45 degrees there and stands in signoff/pending.

## Back to the first amplifier

Attempt 8. The amplifiers went back to their first netlists (doc/failures/ota-output-swing.md),
now on the cascoded bias mirrors, which give the design currents instead of 1.47 times them.
ota1_loop reads a common-mode margin of 71.0, 79.3 and 55.5 degrees at tt, slow and fast with
no dip past -180 degrees (signoff sim ota1_loop at each corner, commit 9533151 with that
change), so the row is met. The dip of attempt 1 is gone with the exact bias currents; why was
not traced, and the two paths from cmctl are still there, so the margin rests on the bench's
refusal of any loop that reaches -180 degrees with gain above 1.
