# Loop benches read a loop gain around a wrong operating point

The first OTA loop benches gave DC gains of 20 dB and phase margins above 300 degrees.

Cause: the summing nodes and cmctl float at DC in an AC bench. With 1 Tohm paths, leakage
of a few pA moved the summing nodes to 0.68 V and the outputs to the rail, and a second
operating point after alter did not converge at all. With a 1 Gohm cmctl path the
common-mode loop below 1 kHz runs through that path, which turns the phase.

Fix: one circuit copy, phases changed with alterparam and reset so that each phase gets a
fresh operating point, 1 Gohm paths, a sweep from 10 kHz, and a post-processing check that
refuses a loop gain unless the outputs sit within 50 mV of vcm and the summing nodes within
20 mV of vcmi.

Later the summing nodes' 1 Gohm paths were moved from vcmi to sources that follow the
output difference, so the differential loop is closed at DC too, and node sets were added
on the amplifier's inner nodes. That removed the transient fallback of the phase-2
operating points (doc/failures/ota2-loop-operating-point.md).
