# "Timestep too small" at clock edges

Whole-modulator transients stopped with "Timestep too small" at clock edges, at different
times with different options, and named vcm, vdd or ibias as the trouble node even when
that node was almost ideal. A clockgen-only bench reproduced it in seconds.

What was found, each from short runs at tt:

- Series stacks with no wire load (only junction capacitance) left nodes that the
  solver could not resolve. Adding 0.2 fF loads to them moved the first failure later.
- A 1 ohm series resistance with 1 nF on the supplies, shared by every device, stalled
  Newton at edges. Ideal supply sources cured the clockgen-only bench. The benches now
  use ideal, ramped supplies.
- Trapezoidal integration, reltol = 1e-3, trtol = 30, chgtol above 1e-16, KLU, rshunt,
  pivtol, pivrel, gmin and abstol changes each still failed somewhere in six cycles.
- Gear integration with reltol = 1e-4 and chgtol = 1e-16 has run without a stop so far, at
  about 40 s of CPU a cycle (matrix load, that is PSP evaluation, takes 80% of it).

Twelve cycles of the conversion bench at tt with ideal supplies and gear, each run once:

| reltol | chgtol | result | CPU (s) | Newton iterations |
|---|---|---|---|---|
| 1e-4 | 1e-16 | ran | 382 | 89681 |
| 1e-4 | 1e-15 | ran | 271 | 61503 |
| 2e-4 | 1e-16 | ran | 333 | 75252 |
| 1e-3 | 1e-16 | stopped at 25.6 us | | |

Status: the root cause of the stalls is not known. Gear, reltol = 1e-4 and chgtol = 1e-16
are the project's options. A run that stops still fails its bench, as it must.

Lead for the next step: with the body terminal of the OTA compensation resistors (rhigh)
on vss, the resistor model warns that V(i,c) exceeds vmax whenever o1 swings up. In one
pair of six-cycle runs at tt with gear and reltol = 1e-3, the netlist as built stopped at
49 us with those warnings, and the same netlist with the body on the resistor's own end
ran to the end without a warning. Longer runs with that change still stopped at other
edges with reltol = 1e-3, so it is not the whole story, and the netlist is unchanged until
it is understood.

## Second round: where the time goes

A 46 to 62.5 us run of the conversion deck (pd released at 6 us, phases from 33 us) at tt
showed that the time points sit in six clusters a cycle, at the clock edges, phase edges and
comparator strobe, with steps of 2 to 10 ps for a few nanoseconds each. A running cycle takes
about 2200 points with the project's options. Runs of this deck, each run once:

| options (all gear) | points in a running cycle | result |
|---|---|---|
| reltol 1e-4, chgtol 1e-16, TMAX 50 ns | 2200 to 2300 | ran to the end |
| reltol 1e-4, chgtol 1e-15 | about 1300 | stopped at 45 us |
| reltol 1e-4, chgtol 1e-14 | 550 to 800 | stopped at 49 us |
| reltol 1e-4, chgtol 1e-13 | about 250 | stopped at 52 us |
| reltol 1e-3, chgtol 1e-14 | about 250 | stopped at 41 us |
| reltol 1e-4, chgtol 1e-14, itl4 100 | as chgtol 1e-14 | stopped at the same time point |
| reltol 1e-4, chgtol 1e-14, maxord 1 | about 2700 | ran to the end, slower than the project's options |

The stops came at the start of phase edges. At each, the node moving fastest was the output
of a slow-input receiver in clockgen (p1_gap_wait or p2_gap_wait, behind the long-device
delay tails). One long device in place of each series tail moved the stop later but did not
remove it. A lone receiver with the same devices and a slow ramp ran without a stop, so the
cause lies in the interaction with the rest of the circuit and is not yet known.

Two changes were tried on a copy of the netlist and are not in it:

- The five-latch release chain replaced by a 0.4 pF timer capacitor discharged by a 20 nA
  mirror from bias (60 fewer devices, pdh fell 12.7 us after pd at tt). The cost of a
  running cycle did not change, because the chain toggles only its own small nodes.
- Capacitors on the qfg_driver latch (x to VDDH, y to vss). With VDDH up before VDD both
  latch nodes otherwise rise together to about 2.8 V, a balanced state that resolves only
  as VDD ramps; one stop at 3.0 us was there.

Status: CI stops each conversion run at 10 minutes, and conversion_tt and conversion stand
in signoff/pending. The trim searches finish in CI (13 to 16 minutes a sample).

## Third round: a smaller clock generator

The release chain and the long-tail delay receivers are gone from clockgen. A 0.6 pF
timer capacitor discharged by a 20 nA bias unit releases pdh, the delayed phases and the
gaps come from weak PMOS devices charging 5 and 40 fF, and every latch and stack node
carries at least 1 fF of wire load. clockgen went from 219 to 154 MOSFETs (164 with the
latch of doc/failures/first-phase-race.md).

Each run below is the whole modulator with a 0.6 V input, 12 running cycles from 33.3 to
127 us (ngspice rusage before and after them), in /work/exp outside the repository with
signoff's corner libraries. The reference is the project's options (gear, reltol 1e-4,
chgtol 1e-16, TMAX 50 ns). "Same" means the same 13 bits and both integrator outputs
within 0.05 mV at the end of every phase 2.

| run | corner | reltol, chgtol, solver, TMAX | CPU a cycle | points a cycle (accepted, rejected) | result |
|---|---|---|---|---|---|
| ref | tt | 1e-4, 1e-16, sparse, 50 ns | 24.0 s | 1661, 617 | reference |
| refS | slow | 1e-4, 1e-16, sparse, 50 ns | 24.0 s | 1704, 617 | reference |
| refF | fast | 1e-4, 1e-16, sparse, 50 ns | 21.2 s | 1582, 578 | reference |
| a | tt | 1e-4, 1e-16, KLU, 50 ns | 21.8 s | 1661, 618 | same |
| b | tt | 1e-4, 1e-15, KLU, 50 ns | 14.7 s | 1035, 377 | same |
| c | tt | 1e-3, 1e-16, KLU, 50 ns | | | a phase 2 before the first phase 1, first decision lost |
| d | tt | 1e-3, 1e-15, KLU, 50 ns | | | latch_reset let go when pdh fell |
| e2 | tt | 3e-4, 1e-15, KLU, 50 ns | 12.3 s | 733, 253 | same |
| eS | slow | 3e-4, 1e-15, KLU, 50 ns | 13.4 s | 767, 278 | same |
| eF | fast | 3e-4, 1e-15, KLU, 50 ns | 11.6 s | 711, 246 | same |
| g | tt | 3e-4, 1e-15, KLU, 200 ns | | | stopped at 103.5 us |
| gF | fast | 3e-4, 1e-15, KLU, 200 ns | | | latch_reset let go in the first phase 1, an integrator jumped |
| j | tt | 5e-4, 1e-15, KLU, 200 ns | 7.6 s | | same |
| k | tt | 5e-4, 1e-15, KLU, 200 ns | 9.3 s | | same |
| kF | fast | 5e-4, 1e-15, KLU, 200 ns | 8.5 s | | same |
| kS | slow | 5e-4, 1e-15, KLU, 200 ns | | | stopped at 20.6 us, where pdh falls |
| m | tt | 5e-4, 1e-15, KLU, 100 ns | | | an integrator jumped by 0.63 V in cycle 10 |
| mS | slow | 5e-4, 1e-15, KLU, 100 ns | | | stopped at 33.2 us, a rising clock edge |
| mF | fast | 5e-4, 1e-15, KLU, 100 ns | | | same |

ref, refS, refF, a to g and j were run before the state-hold capacitors and the squared-up
timer receiver went in; the others are on the netlist as committed. The timer change moved
pdh by 0.16 us and nothing else in these records.

The clock edges are now two clusters a cycle of about 270 accepted points each, within
12 ns of the clock edge (the phase that ends and its delayed phase, then the next phase and
its delayed phase), and a TMAX of 50 ns puts another 156 points in between.

The conversion deck uses reltol 3e-4, chgtol 1e-15 and KLU with TMAX 50 ns. That is 12.3,
13.4 and 11.6 s a running cycle at tt, slow and fast, half of the reference cost and a
third of the first netlists (about 40 s), but above the 10 s aimed at. Three attempts
toward 10 s failed at the slow corner:

1. reltol 5e-4 with TMAX 200 ns (runs j, k, kF at 7.6 to 9.3 s): at slow the solver stopped
   where pdh falls, behind the slow timer ramp.
2. The timer receiver squared up by three more inverters and about 10 fF on the latches
   that switch only at wake-up (run kS): the pdh edge passed, and the run stopped at the
   rising clock edge at 80.1 us.
3. TMAX 100 ns with reltol 5e-4 (runs m, mS, mF): stopped at a clock edge at slow, and at
   tt an integrator output jumped by 0.63 V in one cycle, which the reference does not do.

The stops name vcm, as before, and their cause inside the circuit is still not known.

### A stall in the full record

The first full conversion run at tt with these options (signoff sim conversion) decoded
-0.6 and 0.05 V with 0.295 and 0.172 mV of error, and stopped at 162.111 us with a 0.6 V
input, 1.5 ns into a falling clock edge, with "Timestep too small" on vcm. The same deck
stopped at the same time point every time it was run. The last accepted step was 1 ns long
on the clock ramp, and at the next point Newton failed at every step size down to 6e-20 s.
Nothing else in the circuit was moving. The p2 request stack nodes, between two off
devices, sat at -24.5 mV.

The same deck run to 170 us with one change each:

| change | result |
|---|---|
| none | stopped at 162.111 us |
| itl4 = 50 | stopped at 162.111 us |
| trapezoidal integration | stopped at 115.2 us |
| clock edges of 1 ns or 2 ns instead of 5 ns | ran |
| trtol = 3 | ran, 30% more points |
| rshunt = 1e12 | ran |

These runs cannot be read as fixes. The full record with rshunt = 1e12 passed 162 us but
decoded 576.0 mV for 0.6 V: its wake-up began with a phase 2 (doc/failures/first-phase-race.md),
so its first decision was taken on zero input, and the other changes may have moved the
wake-up in the same way. The clockgen fix for that race went in before the next runs.

### Records after the fix

With the started latch in clockgen, signoff sim conversion at tt decoded -0.6, 0.05 and
0.6 V with 0.295, 0.172 and 0.295 mV of error, and the same 0.6 V deck with the slow and
fast libraries, run outside signoff, with 0.295 and 0.517 mV. In the first CI run of this
netlist two fast records stopped with "Timestep too small" on vcm: 0.05 V at 22.0 us, where
pdh falls, and -0.6 V at 771.5 us. The conversion row stays pending for them. The stops are
not yet understood; a stop at the pdh edge at slow went away when the timer receiver was
squared up (run kS), so the pdh edge at fast is the first place to look.

## Fourth round: the wake-up edge

The two fast records of the CI run of 64aac47 that stopped did so at the pdh edge
(0.05 V, 22.0 us) and late in the record (-0.6 V, 771.5 us). The first stop came back at
once with signoff sim conversion --corner fast --at vin_dc=0.05 --at cycles=1, in 20 s.
Its last accepted step was 25 ns long, taken while the timer receiver chain was crossing
(timer_high from 1.15 to 1.03 V in one step), and the next step failed at every size.

Runs of the conversion deck outside signoff, 17 running cycles from 46 us with a 0.6 V
input, each once, netlist as committed at b2b6c1d unless named. "Same" means the same bits
and both integrator outputs within 0.12 mV of the reference at every phase 2.

| run | change | tt | slow | fast |
|---|---|---|---|---|
| ref | project options, TMAX 50 ns | reference | reference | reference |
| cur | conversion options (reltol 3e-4, chgtol 1e-15, KLU) | same | same | same |
| cg | pd-forced phase outputs removed from clockgen | same | same | stopped at 22.04 us, the timer edge |
| rs | cg with rshunt = 1e12 | a phase 2 at the timer edge, before the first phase 1 | | same |
| rs100 | rs with TMAX 100 ns | same | | a decision flipped in cycle 14 |
| sy | presets released by a flip-flop on the falling clock edge, fed by the receiver chain | same | same | same |
| sy100 | sy with TMAX 100 ns | same | same | a phase 2 at 22.02 us, where the receiver chain crossed |
| sy2 | the flip-flop reads the timer capacitor itself, no receiver chain | same | same | same |
| sy2t100 | sy2 with TMAX 100 ns | x1 jumped by 0.63 V in cycle 6 | same | same |

In rs and sy100 the enable and started latches flipped together in one step where a
self-timed edge (the receiver chain or pdh) fell inside a long step; nothing in the
circuit drives them there. The fix is in the circuit: no self-timed edge may fall between
clock edges. The release flip-flop now samples the timer capacitor at each falling clock
edge, so pdh lets go at a clock edge, where the PULSE breakpoint of the clock makes the
solver take short steps, and the chain of gates that squared up the slow ramp is gone.
TMAX stays at 50 ns.

## Fifth round: the drawn core

With the core simulated from its extraction a running cycle got dearer: 3.5 to 3.7 ms a
Newton iteration against 2.7 to 2.9 ms on the schematic, for the same 3400 to 3700
iterations a cycle, because every cap_cmim unit brings its own series resistor and inner
node, the array's 94 dummies among them, and the multi-finger devices come out of Magic one
device a finger. The exact reduction of the extraction (doc/integrator1_layout.md) takes a
sixth of that back. Measured on the conversion deck, 17 running cycles from 46 us, each run
once, with the load of the machine changing between rounds:

| netlist (commit) | tt | slow | fast |
|---|---|---|---|
| schematic, sy2 clockgen (before b84ebe9) | 9.95 s, 736 + 253 points | 10.31 s, 766 + 282 | 9.42 s, 710 + 244 |
| Magic's extraction of the core (b84ebe9 before the reduction) | 12.66 s, 754 + 263 | 13.15 s, 788 + 287 | 11.91 s, 726 + 257 |
| reduced extraction, slow only (same round) | | 11.02 s, 789 + 287 | |
| reduced extraction with the amplifiers of 9216328 (cost3) | 12.29 s, 754 + 252 | 13.72 s, 797 + 289 | 11.88 s, 724 + 258 |

The same reduced slow deck read 11.02 s a cycle in one round and 14.80 s in a later one,
run beside the present netlist at 15.39 s, so CPU a cycle moves by a third with the state of
the machine, and the points and iterations a cycle are the figures to compare. With a
drawn core the 10 s aim is not reached; it stays listed as simulation_cost.

In the wake-up record at the slow corner the solver stopped at a rising clock edge (80.08 us,
"Timestep too small" on vcm) with the amplifiers of 9216328, and ran to the end with 2 ns
clock edges or with the first amplifiers. The conversion deck's options stopped it at
103.5 us instead. The benches keep 5 ns edges with the first amplifiers.

## Sixth round: the CI run of 04fd68a

Three of the nine conversion records stopped with "Timestep too small" on vcm: tt with 0.05 V
at 3.08 us, while VDD ramps, tt with -0.6 V at 662.1 us and fast with -0.6 V at 130.9 us. The tt stop comes back in
seconds (signoff sim conversion --corner tt --at vin_dc=0.05 --at cycles=0). Saved from
2.95 us with a 10 ns TMAX, the same deck ran through, and at 3.08 us the level shifters of
all seven QFG drivers were flipping together as VDD came up (their y nodes falling from 2.8
to 2.7 V in 10 ns), slowly, because the pull-downs see a VDD that is still low; the drivers'
pull-downs were lengthened to the rated 0.6 um in this revision. Not yet fixed: the next
steps are a level shifter held in a defined state by pdb while VDD ramps, so that it does not
flip during the ramp, and a look at the edges where the tt and fast records with -0.6 V stopped.

The same run's trim search stopped on mismatch sample 7 at 21.49 us, at the falling clock
edge where pdh lets go (its 3.3 V swing is the largest edge in the circuit), with the
conversion deck's options that the trim bench now uses. The other nine samples ran.

## Seventh round: the cause, and breakpoints at the clock edges

The stops of the first three landings have one cause. When a Newton attempt fails,
ngspice 45 retries the shorter step from the failed attempt's last iterate, not from the
last accepted point. A long step across a regenerative event (a latch deciding, a level
shifter flipping) fails Newton, the iterate diverges past about 1e7 V, the compiled PSP
models return NaN there, and every retry starts from NaN until the step is too small. The
node that ngspice names is only the first NaN unknown (vcm is the second unknown of the
matrix because the bench's references come first). This is why every solver option of the
six rounds above moved a stop instead of removing it: each moved the rounding of where a
long step fell. A count of every Newton attempt of the PSP models on copies of the decks,
made in the review of the third landing, showed about 3.3 hard attempts a running cycle (15 to 98 iterations, iterates up to 1 kV),
all within 5 ns after a clock edge on 2 to 5 ns steps; the fast stop at 130.9 us was the
one of them that diverged (the comparator deciding about 1.4 ns after the clock fell). The
stop during the VDD ramp is the other kind: the seven driver level shifters came up the
wrong way with VDDH ramping and VDD off, and flipped together as VDD rose on a 25 ns step.

Two remedies are in the product now. Every whole-modulator deck (conversion, trim, wakeup,
power, qfg_line, hv_oxide) includes benches/breakpoints.inc, three pulse sources that drive
only their own nodes and put corners 0.5, 1, 2, 4, 6 and 8 ns after every clock edge, so
no step near the edges is long enough to carry Newton across a decision; every level
shifter on VDDH has a power-up state that needs no VDD (doc/failures/driver-power-up.md).
Each record prints its longest accepted step taken within 5 ns after a clock edge from pd
release on, held at 1 ns by project rows.

With the breakpoints in place, the looser options that once let an integrator jump or a
latch flip were tried again. Each run is the conversion deck with -0.6 V from its reset
state to 140 us (14 phases 2, 12 running cycles from 46 us), on the netlist of 5df0760,
outside signoff with its corner libraries, each run once. The reference
is the project's options with KLU. "Bits" compares the 14 decisions, and the outputs are
the largest difference of each integrator's differential output at the end of every phase 2.
Points and Newton iterations are for each running cycle (rusage at 46 us and at the end);
the machine was loaded by other runs, so CPU is given from the iterations at the 3.7 ms an
iteration measured on an idle run.

| run | reltol, TMAX | corner | accepted, rejected points | iterations | bits | OTA1, OTA2 output difference (mV) |
|---|---|---|---|---|---|---|
| ref | 1e-4, 50 ns (chgtol 1e-16) | tt, slow, fast | 1691, 588 (tt); 1595, 556 (fast) | 6966 (tt), 6570 (fast) | reference | reference |
| e | 3e-4, 50 ns (the deck until now) | tt, slow, fast | 793 to 815, 231 to 264 | 3273 to 3617 | same | 0.004, 0.010 at most |
| b | 5e-4, 200 ns | tt, slow, fast | 549 to 596, 198 to 219 | 2667 to 2935 | same | 0.67, 1.57 at fast |
| c | 1e-3, 200 ns | tt, slow, fast | 417 to 456, 129 to 167 | 2080 to 2317 | same | 0.78, 1.83 at fast |
| d | 1e-3, 100 ns | tt, slow, fast | 454 to 494, 124 to 151 | 2062 to 2309 | same | 0.11, 0.16 at fast |

None of these runs stopped, including e at fast, which had stopped at 130.9 us in CI
without the breakpoints. With TMAX 200 ns (b and c) OTA1's output at fast drifted from the
reference by about 15 uV a cycle, 60 uV input-referred, which a decoded DC input would carry
as an error; with 100 ns (d) the difference stays within 0.11 mV and does not grow. The
conversion deck now uses d: reltol 1e-3, chgtol 1e-15, KLU and TMAX 100 ns, about 37% fewer
Newton iterations a cycle than e. The longest step within 5 ns after an edge was 0.51 to
0.58 ns in every run with the breakpoints (0.27 to 0.44 ns with the reference options).

### Whole records with the breakpoints, and a time column that repeated

Full conversion records on the conversion deck's options ran to the end where CI had seen
stops: -0.6 V at tt (1073.8 s of analysis, 0.738 mV, netlist of 5df0760), -0.6 V at fast
(0.960 mV) and 0.05 V at tt (1407.6 s, 0.172 mV), the last two on the netlist of 2ef9e61
(`signoff sim signoff/segdom.toml conversion --corner C --at vin_dc=V`, extracted core).

The 0.05 V record at tt then failed in its post with "time points out of order": three
accepted points 1 fs apart after the 6 ns corner at 232.427875 us printed as one time,
because wrdata wrote ten digits. Every record that reads its steps now sets numdgt to 15.

The wake-up deck took the same options. At slow its figures equal those of the project's
options (31.094 us at each input, every preset error within 0.001 mV, gate_rest 32.59
against 32.53 mV, bias lines within 0.1 us) for 157 s of analysis a record instead of 443 s
(/tmp/me/wk_slow_d against /tmp/me/wk_slow, netlist of 2ef9e61).

### The trim and power decks on the same options

The clean-clone CI run of b6178ef ended green (SIGNOFF OPEN for signoff/segdom.toml, SIGNOFF
PASS for signoff/integrator1.toml) but took 61 min 7 s of wall time and 407 min of CPU on 8
cores, over the 60 minutes. The spec check used about 398 CPU minutes: 216 in the nine
conversion records, 93 in the trim search (reltol 3e-4, TMAX 50 ns), 44 in the wake-up
records, 24 in qfg_line and 14 in the power record (project options).

The trim search and the power record took the conversion deck's options (reltol 1e-3,
TMAX 100 ns), and the start at VDD runs one record, at -0.6 V. Against the CI run, the trim
search with mismatch found the same code on all ten samples, with every residual within
7.5 uV of the earlier one (-0.832 to 0.229 mV trimmed, trim_repeat 0); without mismatch the
offset read 0.016 against 0.004 mV and the injection error 1.742 against 1.831 %. Each
sample took 320 to 461 s of wall time against 447 to 591 s, the run without mismatch 137
against 282 s (`signoff sim signoff/segdom.toml trim --corner tt --samples 10`,
/tmp/me/trim_d, netlist of b6178ef). The power record read 2.4328 against 2.4333 uW in 306
against 822 s (/tmp/me/power_d). The start at VDD at tt read 38.906 us at -0.6 V, as the
three-input record did (/tmp/me/wk_vdd).
