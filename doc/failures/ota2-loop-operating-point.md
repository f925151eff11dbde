# ota2_loop finds no operating point at tt

In the CI run of commit fcd2dcd the ota2_loop bench at tt stopped with both OTA2 outputs at
0.973 V and the summing nodes at 0.852 V, so neither margin was read. signoff noted that
the operating point converged only through ngspice's transient fallback. Slow and fast
read 109.9 and 71.1 deg (differential) and 107.5 and 84.8 deg (common mode).

What was run, each once with signoff sim ota2_loop at tt:

- The bench as committed, with the timer port of bias left floating: the same wrong point.
- The timer port tied to vdd through 1 kohm: outputs at 0.949 V, still wrong.
- A working copy with the timer mirror (XM4) of bias commented out: a true point and
  89.4 deg, the figure of the first netlists.

## Cause

The fallback point is not a solution. The transient that ngspice runs in its place ends long
before the 1 Gohm paths of the summing nodes and cmctl settle (time constants near 1 ms),
so the summing nodes and outputs are read mid-way. The same happened in ota1_loop in every
phase-2 operating point, also when phase 2 was set by alter without a reset: at the slow
corner every attempt (dynamic gmin, true gmin and source stepping) failed after a singular
matrix at the compensation node zn, and the fallback left the outputs at 1.03 V and the
summing nodes at 0.99 V (working copy of ota1_loop, one ngspice run at slow).

## Fix

- The summing nodes take their 1 Gohm path from sources that follow the output difference
  (vcmi plus or minus half of it, against a target vod), so the differential loop is closed
  at DC as the common-mode loop already was.
- Node sets on the outputs, the summing nodes, both sides of the amplifier's first stage,
  the compensation nodes and x.
- In ota1_loop, 1 Gohm paths on the second-integrator load plates, which float while their
  switches are open in phase 2.

With all three, every operating point of both benches converges without the fallback at
tt, slow and fast (signoff sim ota1_loop and ota2_loop at each corner; no "Transient op"
line in any run log). They were added together and not tried one at a time. ota2_loop has
no second-integrator load, so the node sets and the closed DC loop are enough there.

| bench | CPU before (s) | CPU after (s), tt / slow / fast |
|---|---|---|
| ota1_loop | 10.9 at slow | 2.9 / 2.3 / 2.3 |
| ota2_loop | 10.8 at tt | 5.0 / 16.1 / 2.7 |

CPU is user time of signoff sim for one corner (/usr/bin/time), and the runs after the fix
also sweep the open-loop gain over nine output levels. ota2_loop at slow needs dynamic gmin
stepping in every operating point, which is slower but is a true operating point.
