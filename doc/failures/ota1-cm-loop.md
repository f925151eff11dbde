# OTA1 common-mode loop dips past -180 degrees at the slow corner

ota1_loop at the slow corner reads the phase-2 common-mode loop at 16 dB and +175 degrees
(that is -185) at 10 kHz, -176 degrees at 60 kHz, then -135 at 300 kHz and -77 at 2 MHz,
with crossover near 5 MHz (signoff sim ota1_loop --corner slow, schematic). The loop
post-processing refuses a phase beyond -160 degrees at its first frequency, so the row has
no figure. The differential loop there is met at 122.4 degrees, and at tt and fast the
common-mode loop is met at 96.4 and 80.3 degrees.

Attempt 1: the design as first built. cmctl drives both the second-stage PMOS loads and,
through a one-unit replica, the first-stage loads. The path through the first stage has
two poles and dominates below about 100 kHz, the direct path has one and takes over
above, so the phase first falls past -180 and then climbs back before crossover. The loop
is conditionally stable: a drop in gain around 10 to 60 kHz, as in slewing or at wake-up,
would put the crossover where the phase is -180.

Next: give the replica path less weight (a smaller replica unit or a split of cmctl), so
that the direct path dominates down to the lowest loop frequency, then run the three loop
corners again.

## With the summing-node capacitors

With 300 fF from each OTA1 summing node to vss (summing-node-dip.md), nothing in ota1 or
cmfb changed, the bench reads the phase-2 common-mode loop at slow at 45.5 dB and -124.8
degrees at 10 kHz, -91.9 degrees at 100 kHz and crossover near 3 MHz. The common-mode
margins are 75.4, 78.0 and 65.9 degrees at slow, tt and fast, and the differential margins
108.0, 98.7 and 81.9 degrees (signoff sim ota1_loop at each corner, schematic). The row is
met at every corner on these netlists. Why the summing-node capacitance moves the
low-frequency common-mode loop this much was not traced.
