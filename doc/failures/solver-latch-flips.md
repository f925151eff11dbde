# Latches flipped inside one time step

With ngspice's default charge tolerance (chgtol = 1e-14 C) the release latches, and later
other latches, changed state in a single large time step at a clock edge, with no input
that could flip them. A run with a 1 ns maximum step showed the correct behaviour.

Cause: the local truncation error of a node is judged against the larger of reltol times
its charge and chgtol. At fF nodes 1e-14 C is more than the whole charge swing, so the step
control ignored them and Newton settled in the other state of the latch.

Fix: chgtol = 1e-16 in [spice] options, and 0.2 to 0.5 fF wire loads on every latch and
stack node that had none. This raises the number of time points at each edge several
times over (see solver-stalls.md for the cost).

The same happened with chgtol 1e-15 and 2 fF on the first-decision latches of the new
clockgen (see first-decision.md). The latches that switch only at wake-up now carry about
10 fF each, which chgtol 1e-15 resolves to about 0.1 V.
