# First decision taken on zero input

The first netlists took the first decision of a conversion from integrators at exactly
zero. The latch then resolves on its own offset and noise, and a latch still unresolved
when phase 2d closes delivers a DAC charge that matches neither bit. That decision carries
the largest weight of a 128-cycle count (129 of 8128), so an undefined first bit is worth
up to 14 mV of error.

Fix: clockgen holds the comparator in reset through the first strobe after wake-up. Two
NOR latches do it: fresh, set by pd and cleared by the first phase 2, and latch_reset,
set by pd and cleared only when phase 1 runs with fresh low, which is the second phase 1.
The comparator takes latch_reset where it took pd, so q is low and the first decision is
-1 at every corner. The conversion bench prints it as first_decision.

With loose solver options (reltol 1e-3, or chgtol 1e-15 with 2 fF on the latch nodes) the
fresh latch settled in its other state at the large edge of pdh falling, and latch_reset
then let go in the first phase 1. doc/failures/solver-stalls.md lists those runs; the
latches that switch only at wake-up now carry about 10 fF each.
