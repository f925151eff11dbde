* CLOCK-EDGE BREAKPOINTS
* Sources that drive only their own nodes, on the clock's delay and period. Their corners
* force time points 0.5, 1, 2, 4, 6 and 8 ns after every clock edge, where the phases, the
* comparator latch and the QFG level shifters switch, so no step there is long enough to
* carry Newton across a regenerative event (doc/failures/solver-stalls.md).
VEDGE1 edge1 0 pulse(0 1 {period/4 + 0.5n} 0.5n 0.5n {period/2 - 0.5n} {period})
VEDGE2 edge2 0 pulse(0 1 {period/4 + 2n} 2n 2n {period/2 - 2n} {period})
VEDGE3 edge3 0 pulse(0 1 {period/4 + 6n} 2n 2n {period/2 - 2n} {period})
