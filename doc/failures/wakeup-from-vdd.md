# The wake-up from VDD stopped at its first time point

The wake-up from VDD (wakeup with start_vdd = 1) starts the floating plates, summing nodes,
outputs, CMFB capacitors and QFG gates at VDD with both supplies and pd up.

Attempt 1: an operating point with those nodes held by .ic. At the slow corner ngspice
found none (gmin and source stepping failed, signoff sim wakeup --corner slow on commit
9533151), because the presets and refresh devices hold those nodes elsewhere while pd is
high.

Attempt 2: uic with the supplies up from the first time point. The record stopped with
"Timestep too small" at 2.4e-18 s on node xdut.xint2.xcmfb.xcsp.1 (signoff sim wakeup
--corner slow --at vdd_first=1, extracted core).

Cause: the kit's cap_cmim puts 55 mohm in series with its plus plate, so every capacitor
has an inner node. Under uic a node that .ic does not name starts at 0 V, so each
capacitor whose plus plate was started at VDD began with -VDD across its dielectric and
had to charge through 55 mohm in femtoseconds. The supply nodes and pd also started at
0 V under their sources.

Fix: with start_vdd = 1 the deck names the supplies, pd and the inner node of every
capacitor whose plus plate it starts at VDD. The 42 of the schematic blocks are in the
deck, and `make extraction` lists the 214 of the drawn core in
build/extracted/integrator1_core.start.ic from the reduced extraction. The record at tt
then ran with a 60 us span after pd release and read a wake-up of 38.906 us at -0.6 V
(signoff sim wakeup --corner tt --at span=60u, extracted core), the same as the start
from 0 V in the same run.
