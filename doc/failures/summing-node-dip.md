# OTA1 summing nodes fell below vss at each phase-2 start

When phase 2d closes a DAC switch, the bottom plate of Cs1 steps from the sampled input to
the reference within one or two nanoseconds. OTA1 runs in weak inversion and answers in
hundreds of nanoseconds, so the step first divides between Cs1 and the capacitance on the
summing node. The first netlists took the summing node to -0.111 V at tt and -0.132 V at
slow with a 0.6 V input. Below vss, the off lv NMOS on the node (the top-plate switch to
vcmi and the trim array's plate and select switches) conduct and leak signal charge.

qfg_line now drives both DAC pairs with the bits of an ideal first-order loop on its
staircase, so bottom-plate steps of up to 0.8 V occur. It prints the lowest summing-node
voltage (summing_min, at least 0.02 V) and the linearity of the charge delivered into Ci1
each cycle against the input and the DAC bit (delivered_linearity, at most 100 uV
input-referred).

## Attempts

All runs are `signoff sim signoff/segdom.toml qfg_line` on the schematic.

| attempt | summing-node capacitance | corner | summing_min | delivered_linearity |
|---|---|---|---|---|
| 1 | none (first netlists, new QFG switch) | tt | -0.1539 V | 82.6 uV |
| 2 | 150 fF between sump and sumn | fast | 0.0466 V | 79.8 uV |
| 2 | 150 fF between sump and sumn | slow | -0.0395 V | 17.4 uV |
| 3 | 250 fF between sump and sumn | slow | -0.0046 V | 17.2 uV |
| 4 | 300 fF from each summing node to vss | slow | 0.0456 V | 17.5 uV |
| 4 | 300 fF from each summing node to vss | tt | 0.0546 V | 19.1 uV |
| 4 | 300 fF from each summing node to vss | fast | 0.0648 V | 58.1 uV |

Attempt 1 first read the output step from the gap before phase 2 to the gap after phase 2d
and gave 336.6 uV at tt. In those gaps the output still rings from the p2 and p1 edges, by
up to 120 uV. The bench now reads the output 100 ns before each phase 1 falls, where it has
settled and where the second integrator samples it.

The capacitors between the summing nodes (attempts 2 and 3) count twice for a differential
step, but the two sides do not step together. The falling side is pulled down through the
NMOS of its DAC switch and moves about a nanosecond before the rising side, so the shared
capacitors first drag the other summing node down with it (sump fell to 0.13 V while sumn
fell). Capacitors to vss (attempt 4) hold each node on its own.

## Fix

Six 50 fF units from each summing node to vss (integrator1, XCGP and XCGN). The OTA1 noise
gain rises from about 5.4 to 6.9 with them.

## Remaining effects

- The top plates are joined to the summing nodes through the lv top-plate switch, whose
  resistance lets them fall further for one or two nanoseconds at the start of phase 2:
  -0.107 V at slow, -0.056 V at tt and -0.030 V at fast. summing_min reads sump and sumn
  only.
- At fast the delivered charge still deviates by 58.1 uV, as an odd function of the
  bottom-plate step (a fit with a step-times-magnitude term leaves 17.5 uV). That is the
  off-state leakage of the switches on the summing node while it is away from vcmi, largest
  at 70 C. It is 17.5 uV at slow and 19.1 uV at tt.

## On the drawn core

The six units a side were not drawn. The extraction of the drawn core already puts about
280 fF on each summing node (68 fF of it to vss, 51 fF to its own output, the rest to the
top plates and trim units), so the capacitors were left out of integrator1 and the rows
are judged on the extracted core. There qfg_line reads a lowest summing node of 0.111 V at
tt, 0.096 V at slow and 0.128 V at fast (signoff sim qfg_line at each corner on commit
05bd355, reduced extraction). ota1_loop keeps 300 fF a side in its hand-made copy of the
integrator to stand for that wiring.
