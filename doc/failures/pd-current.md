# Power-down current is twice the limit

pd_current at the fast corner (ff, 1.32 V, 3.6 V, 70 C) is 101 nA from both supplies,
100.5 nA of it from VDD, against the specification's 50 nA (signoff sim pd_current
--corner fast, schematic).

Attempt 1: the design as first built. The VDDH side (0.6 nA) is fine, so the leakage is in
the lv circuits on VDD.

A DC operating point of each leaf in power-down at the fast corner, each on its own VDD
source, breaks it down as follows (one instance each unless noted):

| block | VDD current (nA) |
|---|---|
| clockgen | 74.7 |
| bias | 9.9 |
| trim_array, two | 6.0 |
| ota1 | 2.6 |
| qfg_driver, seven | 2.5 (0.5 more from VDDH) |
| dacgate, two | 1.9 |
| ota2 | 1.3 |
| comparator | 1.1 |
| cmfb, two | 0.06 |

Inside clockgen about 70 nA flows through the long lv devices of the two delays and two
gap timers (w = 0.15 um, l = 10 um, gates tied to a rail). Their channels sit at the other
rail in power-down, so this is gate tunnelling through 1.5 um² of thin oxide each, not
channel leakage. In bias, the three 1 um by 4 um mirror devices hold vdd on their drains.

Attempt 2, tried on a copy of clockgen and not yet in the netlist: each delay tail became
one hv NMOS of 0.3 um by 6.7 um and each gap tail one hv PMOS of 0.3 um by 17 um. The
clockgen bench then reads a p1d lag of 30.6, 57.5 and 20.0 ns and a gap of 228, 439 and
151 ns at tt, slow and fast (the netlist reads 31, 38 and 30 ns and 224, 289 and 205 ns),
and clockgen's power-down current at fast falls from 74.7 to 28.3 nA. With the other
blocks unchanged that is about 55 nA in all, still above 50 nA. What is left is spread
over many minimum devices at 1 to 2 nA each, mostly gate tunnelling of NMOS gates held
high (about 4 nA per um² of lv gate at this corner).

It did not go into the netlist; attempt 3 replaced it.

Attempt 3, in the netlist: the clockgen with the preset timer and without long delay tails
(doc/failures/solver-stalls.md, third round). The timer precharge device is hv, and the
delays and gaps use short weak PMOS devices. pd_current reads 50.61 nA at fast (49.98 nA
from VDD, 0.63 nA from VDDH) and 2.11 nA at tt (signoff sim pd_current at each corner,
schematic), and 51.31 nA at fast in the CI run of commit fcd2dcd. The row is still missed. No breakdown by block has been run on this
netlist yet. The next step is that breakdown, then lv gates held high in power-down moved
to hv devices or to gates held low.

Attempt 4, in the netlist with the cascoded bias mirrors and the OTA output stages without
cascodes (doc/failures/bias-mirror-current.md, doc/failures/ota-output-swing.md):
pd_current reads 47.05 nA at fast (46.42 nA from VDD, 0.63 nA from VDDH; signoff sim
pd_current --corner fast, schematic). The bias mirrors no longer hold vdd on their drains
in power-down, since the cascodes take it with their gates near 0.3 V, and the OTA cascode
bias with its pd pull-down is gone; we expect most of the drop from these, but no breakdown
by block was run. The row is met on signoff sim, with 2.95 nA to spare;
the CI run read 0.7 nA more than signoff sim on the previous netlist.
