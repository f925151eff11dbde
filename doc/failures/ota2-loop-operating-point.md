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

Cause not yet found. One more mirror on ibias should not move the loop's operating point,
so the lead is the fallback itself (N10): the bench reaches its point by a path that small
changes can redirect. Next: node sets on the OTA2 first-stage and CMFB nodes, or the point
taken from a settled transient, as N10 asks.
