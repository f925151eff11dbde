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
