# QFG driver level shifters came up in the wrong state

With VDDH ramping before VDD, pd, pdb and every phase sit at 0 V, so neither pull-down of a
qfg_driver level shifter can act. Both sides rise through their PMOS loads, and with VDDH
first y rose ahead of x in every case we simulated, so each of the seven drivers came up with
x low and y high, the complement of its pd state. In the power-up record at slow with VDDH
first, every hp sat at 0 V and every hn at 0.26 to 0.54 V when VDDH had settled at 2 us, which
kicks the PMOS gates of all QFG switches on and lets both DAC switches of one side short vrefp
to vrefn. When VDD reached 0.73 V, inb turned XML2 on, and all seven hp rose within 7 ns of
each other (3.355 to 3.362 us). At fast they flipped in two groups, at VDD of 0.42 and 0.58 V.
Such a simultaneous flip on a long step is where the tt conversion record with 0.05 V stopped
at 3.08 us (failure note "Timestep too small" at clock edges, section Sixth round).

The direction is systematic and not a mismatch draw. Alone with two QFG switch loads, the
old driver came up wrong in 12 of 12 mismatch draws at slow and at fast with VDDH first, and
came up right in all of them with VDD first.

## Fix

The level shifter now has a power-up state that needs no VDD and is its pd state:

- XMH, an hv NMOS of 0.3/0.6 um from y to vss gated by x, makes the y side a full inverter of
  x, as the clockgen pdh shifter already does for shift_a. It is on only while x is high and
  y low, where it has no voltage across it, so it draws no static current.
- XCY, a cap_cmim of 1.2 x 1.2 um (about 2.4 fF) from y to vss, holds y down while VDDH
  ramps, before the helper has the gate drive to do it.
- The hn inverter is skewed to trip low (XMN3 1.0 um, XMP3 0.9 um, from 0.7 and 1.25 um), so
  hn falls earlier in the slow rise of x. This wins back the phase gap that the first two
  cost.

No capacitor is placed on x, because x rises through the weak load XMP1 after in falls, and
that edge sets the time the input switch takes to open.

The clockgen pdh shifter keeps its pd state in both supply orders (pdh at VDDH, pdhb at 0 V,
no change of either between VDDH settling and pd release in the eight power-up records
below), so it is unchanged.

## What was tried

Every variant was first run on the driver alone, with two schematic QFG switches on hn and hp
and a 2 us VDDH ramp, at slow. The edge delays are from in crossing VDD/2 on the nominal
models. They depend on how fast in moves, so each is given against the old driver in the same
deck (two decks, each with its own old driver). The highest y is from six mismatch draws
with VDDH first, except for the last row (nominal models).

| variant | highest y in the ramp | in falling to hn at VDDH/2, against the old driver |
|---|---|---|
| old driver | 3.00 V (comes up wrong) | |
| capacitor pair alone, 10 fF (x to VDDH, y to vss) | not run | +1.80 ns |
| helper alone | 1.55 V, pulled back at VDDH near 1.7 V | +0.13 ns |
| helper and a 2.4 fF pair (x to VDDH, y to vss) | 0.34 V | +0.56 ns |
| helper and 2.4 fF on y (commit e4d03e8) | 0.38 V | +0.23 ns |
| the same with the skewed hn inverter (this fix) | 0.41 V | +0.04 ns |

The 10 fF pair slowed that edge by 1.1 ns at fast. The helper alone lands in the pd state by
the time VDDH settles, in every mismatch draw at slow and fast, but y first rises to 1.55 V at
slow and the latches then flip back during the ramp, which leaves a regenerative event on a
supply ramp. It also lost against an adverse pair of 5 fF (x to vss, y to VDDH) at slow, and
held against 2.4 fF. With y held by 2.4 fF, y stayed at or below 0.38 V at slow and 0.31 V at
fast over six mismatch draws in each supply order, but the phase gap lost its margin (below).
In the deck of the last two rows the switch opening by the qfg_line criterion (hn within 10%
of vss and hp within 10% of VDDH) was 3.249 ns for the old driver, 3.490 ns for e4d03e8 and
3.275 ns for the fix, close to what qfg_line later read on the modulator.

## Results

The power-up records are copies of the wakeup deck cut at 7 us (supplies ramp in 0 to 4 us,
pd falls at 6 us) with hn and hp of all seven drivers saved, simulated on the extracted core
with the other blocks as schematics. They were run on the driver of commit e4d03e8 (helper
and 2.4 fF on y, hn inverter not yet skewed). Output changes are crossings of VDDH/2 between
VDDH settling and pd release.

| corner, order | output changes, old driver | output changes, e4d03e8 | highest y in the ramp, e4d03e8 | VDDH above which every x stays over VDDH/2 |
|---|---|---|---|---|
| slow, VDDH first | 7 | 0 | 377 mV | 1.12 V |
| slow, VDD first | 0 | 0 | 89 mV | 0.78 V |
| fast, VDDH first | 7 | 0 | 311 mV | 0.85 V |
| fast, VDD first | 0 | 0 | 49 mV | 0.58 V |

With e4d03e8 every hn and hp stayed within 0.3 mV of its pd level from VDDH settling to pd
release in all four records. Before x has risen, hn follows the still low VDDH, up to 0.20 V
at slow and 0.53 V at fast.

phase_gap on `signoff sim signoff/segdom.toml qfg_line --corner slow` (extracted core):

| driver | switch_open_ns | phase_gap_ns | gap_ratio |
|---|---|---|---|
| old driver (results table of the project, commit 04fd68a) | | | 2.15 |
| e4d03e8 | 3.495 | 6.98 | 1.997, missed |
| this fix | 3.27 | 6.979 | 2.135 |

The same run of the fix read sampling_linearity 7.555 uV, delivered_linearity 6.629 uV and
summing_min 0.0872 V.

Solver cost was read on copies of the conversion deck with 0.6 V cut at 101.56 us, with ngspice
rusage before and after the 8 running cycles from 39.06 to 101.56 us, extracted core, old
driver against e4d03e8. The longest step is the longest accepted step that overlaps 5 to 10 ns
after a clock-ramp start, over the 16 edges of the span. The longest step in the first 5 ns
after an edge was 0.512 ns in all six runs, and none stopped.

| corner | Newton iterations a cycle | accepted points a cycle | rejected points a cycle | longest step 5 to 10 ns after a rising, falling edge |
|---|---|---|---|---|
| tt, old | 3500.6 | 794.6 | 257.2 | 0.129, 0.166 ns |
| tt, e4d03e8 | 3461.0 | 789.4 | 248.9 | 0.131, 0.151 ns |
| slow, old | 3616.2 | 813.9 | 262.2 | 0.120, 0.197 ns |
| slow, e4d03e8 | 3633.4 | 818.0 | 268.5 | 0.133, 0.212 ns |
| fast, old | 3295.8 | 754.5 | 234.8 | 0.241, 0.141 ns |
| fast, e4d03e8 | 3260.1 | 747.0 | 232.8 | 0.207, 0.159 ns |

The same runs give the delays of the input switch driver of integrator1 (p1d at VDD/2 to hnin
and hpin at VDDH/2, worst over 8 edges of each kind):

| corner, driver | p1d rising to hn rising | p1d rising to hp falling | p1d falling to hn falling | p1d falling to hp rising |
|---|---|---|---|---|
| slow, old | 1.671 ns | 3.597 ns | 3.060 ns | 1.215 ns |
| slow, e4d03e8 | 1.685 ns | 3.714 ns | 3.294 ns | 1.313 ns |
| fast, old | 0.584 ns | 2.221 ns | 2.042 ns | 0.463 ns |
| fast, e4d03e8 | 0.602 ns | 2.330 ns | 2.191 ns | 0.492 ns |

## Not yet run

The skewed hn inverter was checked on the driver alone at slow (both supply orders, no output
change, y at most 0.41 V) and by qfg_line at slow. The power-up records, the conversion copies
and the driver delays have not been rerun with it, and the power bench has not been rerun
with any of these changes.
