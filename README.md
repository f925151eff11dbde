# Segdom

Segdom is a fully differential, second-order, single-bit switched-capacitor delta-sigma
modulator on IHP SG13G2. It converts a 250 Hz band at a 128 kHz clock (OSR 256) from VDD of
1.08 to 1.32 V and VDDH of 3.0 to 3.6 V, over 0 to 70 C, with a 0.9 V differential full
scale. Every switch that passes a mid-rail or full-range signal is a quasi-floating-gate
(QFG) transmission gate of sg13_hv devices. Its gates rest at their off rails through
diode-connected rest devices and are kicked through cap_cmim coupling capacitors by hv
inverters on VDDH, so the switch conducts from 0 V to VDD without a clock doubler.

```
 vinp/vinn -> [QFG] -> Cs1 -> OTA1 (Ci1, trim arrays, SC CMFB) -> [QFG] -> Cs21, Cs22 -> OTA2 (Ci2, SC CMFB)
                ^                                                      ^                 |
                | vrefp/vrefn through QFG DAC switches on phase 2d      |                 v
                +------------------------------------------- q <- SR latch <- dynamic latch <- SC level shifter
 clk, pd -> clockgen (p1, p1d, p2, p2d, pre, pdh, pdhb) -> qfg_driver (VDD to VDDH level shift, hv inverters)
 ibias, pd -> bias (ib1, ib2, cmbias)
```

## Results

The first-integrator core is drawn (doc/integrator1_layout.md), and every bench of
signoff/segdom.toml simulates it from the exact reduction of its extraction, capacitance
only; the other blocks are schematics with junction areas and estimated wire loads. Rows that
are not met stand in signoff/pending.

Every figure below is from the `.ci/run` of commit ad41ddd on a clean clone (8 cores), which
ended SIGNOFF OPEN for signoff/segdom.toml (45 of 46 items passed, the failing row on the
pending list, the three planted faults caught) and SIGNOFF PASS for signoff/integrator1.toml.
Every whole-modulator record ran to its end. The source is the drawn core's
reduced extraction with the other blocks as schematics, except where the last column says
schematic, model (the real-number model with block parameters simulated at the same corner)
or logic. doc/datasheet.md is generated from the same run (`make datasheet`).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| conversion_tt, conversion, vin_dc -0.6 V | at most 2 mV | 0.738 | 0.738 | 0.960 | conversion |
| conversion_tt, conversion, vin_dc 0.05 V | at most 2 mV | 0.172 | 0.172 | 0.049 | conversion |
| conversion_tt, conversion, vin_dc 0.6 V | at most 2 mV | 0.738 | 0.960 | 0.738 | conversion |
| conversion_edge_step (project) | at most 1 ns | 0.512 | 0.512 | 0.512 | conversion |
| sampling_linearity | at most 100 uV | | 6.76 | | qfg_line |
| delivered_linearity (project) | at most 100 uV | 14.2 | 4.7 | 96.8 | qfg_line |
| summing_min (project) | at least 0.02 V | 0.0975 | 0.085 | 0.111 | qfg_line |
| phase_gap (project) | at least 2 at slow | | 2.135 | | qfg_line |
| ota1_dm_phase_margin | at least 60 deg | 76.3 | 88.0 | 61.8 | ota1_loop, schematic |
| ota1_cm_phase_margin | at least 45 deg | 76.8 | 82.5 | 64.4 | ota1_loop, schematic |
| ota2_dm_phase_margin | at least 60 deg | 81.3 | 100.7 | 63.7 | ota2_loop, schematic |
| ota2_cm_phase_margin | at least 45 deg | 97.1 | 113.4 | 80.5 | ota2_loop, schematic |
| ota1_saturation (project) | at least 0 mV at slow | | -10.0 (pending) | | ota1_loop, schematic |
| wakeup (slowest of 0.05, -0.6 and 0.6 V) | at most 100 us | 31.1 | 31.1 | 38.9 | wakeup |
| wakeup_p50mv, wakeup_n600mv, wakeup_p600mv (project) | at most 100 us | 31.1, 31.1, 31.1 | 31.1, 31.1, 31.1 | 35.0, 38.9, 35.0 | wakeup |
| wakeup_ff_low (project, -0.6 V, ff, 1.08 V, 3.0 V, 70 C) | at most 100 us | | | 31.1 | wakeup |
| wakeup_stretch (printed) | 40 us | 31.1 | 31.1 | 38.9 | wakeup |
| wakeup_from_vdd (project, -0.6 V) | at most 100 us | 31.1 | 31.1 | 38.9 | wakeup |
| wakeup_bias (project, ib1, ib2, cmbias) | at most 100 us | 5.65 | 5.68 | 5.37 | wakeup |
| vddh_output_changes, both supply orders (project) | 0 | | 0, 0 | 0, 0 | wakeup |
| gate_rest (project) | -600 to 50 mV | 34.5 | 32.6 | 41.7 | wakeup |
| hv_oxide, hv_oxide_clockgen (project) | at most 3.3 V | 2.78, 1.21 | 2.48, 1.09 | 3.08, 1.33 | hv_oxide |
| pd_current | at most 50 nA | | | 46.3 | pd_current |
| trim_injection (project) | at most 5 % | 1.883 | | | trim without mismatch |
| offset_trimmed, 10 mismatch samples | within ±1 mV | -0.370 to 0.579 | | | trim |
| trim_repeat (project) | at most 10 uV | 0 on every sample | | | trim |
| power | at most 5 uW | 2.48 | | | power (1.84 uW from VDD, 0.64 uW from VDDH) |
| sndr | at least 68 dB | 81.99 | 82.27 | 81.65 | model_sndr, model |
| sndr_stretch (printed) | 74 dB | 81.99 | 82.27 | 81.65 | model_sndr, model |
| sndr_full_trim (project, code 15) | at least 68 dB | 78.32 | 78.62 | 77.70 | model_sndr, model |
| agreement, three inputs | at most 4 counts | 0, 0, 0 | 0, 0, 0 | 0, 1, 0 | conversion, model against the record |
| trim_model_residual (project), 10 samples | within ±1 mV | -0.448 to 0.554 | | | trim, model |
| trim_model_code (project), 10 samples | at most 1 code | 0 on every sample | | | trim, model against transistors |
| trim_model_match (printed) | 1 | 1.0 | | | trim, model against transistors |
| decimator_bench, decimator_coverage | 0 failures, at least 1000 words | 0, 1028 | | | decimator_bench, logic |
| decimator_reset | 0 unknown bits | 0 | | | decimator_reset, logic |
| decimator_route, setup and hold slack with 5% derate | 0, at least 0 ns | 0, 3796.8 (slow), 0.132 (fast) | | | decimator_flow, logic |

Every record's longest step within 5 ns after a clock edge was 0.51 ns or less (the rows
conversion_edge_step, trim_edge_step, power_edge_step, qfg_line_edge_step and
wakeup_edge_step). The untrimmed offset of the ten samples has a sigma of 4.13 mV. A sample's
mismatch is drawn with its fixed seed over the devices in the order of the netlist, which for
the drawn core is the order in which Magic's extraction lists them, so a change of the
layout can draw other offsets for the same samples.

Each conversion record starts from the reset state: pd falls at 6 us, the presets hold
both integrators at zero charge until they let go at a falling clock edge, and the first
decision is -1. The DC input is decoded from the first 128 decisions with the exact weights
of the loop from that state, whose worst error on the ideal loop over ±0.75 of full scale is
0.592 mV (tests/test_decode.py).

The wake-up is read 20 ns before the end of every phase, so it moves in steps of half a
period (3.9 us). The -0.6 V record runs 200 us after pd, about 24 periods after the preset
release, because at -0.6 V the first integrator takes its largest step (-0.375 V) every few
periods and each step kicks OTA1's output common mode while the amplifier slews; the row
wakeup_ff_low runs that record at fast devices with VDD 1.08 V and VDDH 3.0 V, where the
common-mode loop was slowest (doc/failures/ota1-cm-ringing.md). Each preset node is within 0.8 mV of its target 100 ns before the release
at every corner (wakeup prints them). hv_oxide reads from both supplies settled through
power-down, wake-up and running cycles; at fast its worst is a CMFB preset on pdh, 3.05 V in
power-down and 3.08 V in the wake-up window, and 2.11 V in running cycles.

A positive gate_rest is how far an open QFG gate rests toward on. The switch on-resistance
at the slow corner is 2.62, 2.90 and 3.46 kohm at 0.10, 0.55 and 1.00 V (qfg_line), and the
coupling ratio of the input switch on the extracted core is 0.50 (NMOS) and 0.54 (PMOS) at
fast (hv_oxide), below the 0.6 of the schematic because the drawn gate nodes carry about
3 fF of wiring. The crossings of process, supplies, temperature and passives are in
doc/crossings.md, read on an earlier netlist.

## Blocks

| block | file | role |
|---|---|---|
| qfg_switch | spice/qfg_switch.spice | hv transmission gate with coupling capacitors, rest devices, refresh on pre (NMOS gate) and pdb (PMOS gate), both VDD-level |
| qfg_driver | spice/qfg_driver.spice | VDD to VDDH level shifter with a power-up state, and hv output inverters |
| clockgen | spice/clockgen.spice | non-overlapping phases with delayed phases, pd gating, preset timer read by a flip-flop at falling clock edges for pre and pdh, first-decision reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | two-stage Miller OTAs in weak inversion, PMOS input at vcmi, first-stage loads set from cmctl through a replica (three units in ota1, one in ota2) |
| cmfb | spice/cmfb.spice | switched-capacitor CMFB with power-down presets |
| trim_array | spice/trim_array.spice | 4-bit 10 fF binary array, one per side, sign and magnitude |
| comparator | spice/comparator.spice | SC level shifter, dynamic latch, SR latch |
| bias | spice/bias.spice | pd-gated cascoded mirrors from the bench current, four-unit cmbias mirror and replica, timer current |
| topswitch, pdswitch, dacgate, inverter | spice/ | small switches and gates |
| integrator1_core | spice/integrator1_core.spice, layout/integrator1.py | drawn core of the first integrator: OTA1, its QFG switches, Cs1, Ci1, trim arrays, top-plate switches and presets |
| integrator1, integrator2, segdom | spice/ | parents, included by the benches |
| model | model/segdom.sv, model/params.py | real-number model of the loop, and the block benches that give its parameters |
| sinc3_decimator | rtl/sinc3_decimator.sv, flow/ | sinc3 decimator by 64 and its OpenROAD flow |

The top cell segdom has the ports vdd, vddh, vss, clk, pd, vinp, vinn, vrefp, vrefn, vcm,
vcmi, ibias, trimlo, trimhi, trim0 to trim4 and dout. trim4 is the sign: a positive code
adds 1.5 mV of input-referred offset per LSB.

## Power-down and wake-up

pd holds every phase low and the comparator reset, and switches off the bias and both OTAs.
In power-down every QFG gate rests at its off rail, so its refresh needs no VDDH: the NMOS
gate refresh runs on pre and the PMOS refresh on pdb, the VDD-level complement of pd, which
is 0 V while VDD is down. pre is a VDD-level line from clockgen that is high from pd until
the release edge. The summing-node presets to vcmi are lv NMOS on pre. The presets of the
OTA outputs to vcm and of the CMFB capacitors to vcm against cmbias need more gate drive
than VDD gives at slow, so they run on pdh, the same release line shifted to VDDH, and see
3.05 V gate to channel at fast. Each VDDH level shifter (the seven QFG drivers and clockgen's
pdh shifter) has a power-up state that needs no VDD and is its pd state, so nothing on VDDH
moves while VDD ramps after VDDH or before it.

pd also holds a 0.44 pF timer capacitor in clockgen at VDD. After pd falls, a 20 nA unit of
the bias discharges it, and a flip-flop reads the capacitor at each falling clock edge, so
pre and pdh let go together at the first falling edge after about 11 us (15.5 us after pd in
the benches). Every bias line has settled by then: cmbias, which carries both CMFBs' preset
nodes and has a mirror of four units, is within 3 mV of its final value 5.7 us after pd at
slow, and ib1 the last at 5.7 us. Phase 1 starts whole at the next rising edge. The
comparator stays in reset through the first strobe, so the first decision of a conversion is
always -1, and the integrators start from the zero charge of the presets. pd must be high
while either supply ramps.

These times hold for ibias driven as in the benches: an ideal 20 nA source with no
capacitance of its own at the pin, only the modulator's wiring. In power-down XMOFF in
spice/bias.spice holds the lower stacked input diode at vss, so after pd falls the 20 nA
must lift the pin by one more gate-source voltage before the timer sink, mirrored from that
diode, draws its current. Capacitance at ibias therefore delays the preset release. With
5 pF from ibias to ground the slow corner released the presets 124.9 us after pd and woke up
at 154.4 us, past the 100 us limit (one signoff sim run of the wakeup bench at slow, -0.6 V,
with that capacitor added to a copy of commit ee08881, first integrator extracted; it is
not among the signoff runs). No smaller capacitance was run, so no bound is given.

## Real-number model

model/segdom.sv is a real-number SystemVerilog model of the loop that advances one clock
cycle at each rising edge, run in Icarus (model/run.py). Each integrator conserves charge
on its summing node with the OTA's open-loop gain A taken from a table over the output,

    out' (Ci + (Ci + Cp + Cs)/A) = out (Ci + (Ci + Cp)/A) + charge

and then settles toward that value for the 3.8 us of the phase, slewing at the OTA's rate
until the error is below slew times tau and then with the single pole of the loop's
crossover. The first integrator's charge holds the input and DAC charge on Cs1, the trim
charge (code x 10 fF x 30 mV), the OTA offset and 1/f noise as Cs1 samples them times the
trim offset ratio of the code, the thermal noise of the summing node sampled through the
loop's pole, and the kT/C charge of every switched capacitor (Cs1, the selected trim units,
Cs21, Cs22). The selected units move their top plates on both sides (only the enabled side
moves its bottom plates), so the offset is sampled by Cs1, those units and every capacitance
of their top-plate nets to a net that does not move with them; measure/trimwiring.py takes
that capacitance from the drawn core's extraction in the bench's netlist, and the ratio is
its sum over both sides at the code over that at code 0 (1.33 at magnitude 4, 1.25 at 8 and
1.52 at 15 on the present extraction, against 1.2, 1.4 and 1.75 for the units alone). The
trim and conversion benches use the drawn core's ratios; model_sndr, whose netlist holds
no drawn core, uses those of the units alone, which sample more at code 15. The
CMFB capacitors move common-mode charge only, which the differential model leaves out.
Phase 1 settles OTA1 after Cs21 and Cs22 come onto its output. The summing-node wiring Cp
follows from the closed-loop noise gain 1 + (Cs + Cp)/Ci. Noise comes from fixed seeds,
and the first decision after reset is -1, as on the circuit.

Every amplifier figure comes from model/params.py, which simulates each OTA in the
fixture of its loop bench (benches/ota1_fixture.inc, benches/ota2_fixture.inc) at the corner
being judged, through signoff's header and netlist: the open-loop gain over the output
swing (a DC sweep), the loop crossover in both phases (.ac), the differential slew rate
after a 0.9 V bottom-plate step (.tran), the offset at zero output, and the input noise
(.noise) fitted as white plus 1/f below a quarter of the crossover. ngspice has no periodic
noise analysis, so the noise figures are an estimate. Nothing is typed in by hand. The
block benches take 13 to 31 s of CPU a corner, and the model 10 s for the 66,560 cycles of
model_sndr.

model_sndr runs a -6 dBFS sine at 56.6 Hz (bin 29 of 65,536 after 1,024 cycles of
start-up), and measure/spectrum.py reads the SNDR in the 250 Hz band from a
Blackman-Harris window. The same bench prints the SNDR with the trim at code 15, where the
switched trim units raise OTA1's offset and 1/f noise the most (row sndr_full_trim). The
in-band noise is mostly OTA1's 1/f noise and the kT/C of Cs1.

Each conversion record also runs the model from the same reset state with the block
benches of its own corner, and prints model_ones, ones_error (the agreement row) and,
unlocked, integrator_difference_mv. The last compares both integrator outputs, read in the
middle of the phase 1 after each phase 2, over the cycles of the first 16 before the first
differing decision. At ±0.6 V the ideal loop puts the second integrator exactly at zero in
cycle 3, so noise decides that cycle's bit either way. The drawn first integrator
integrates about 2.7% less than Cs1/Ci1 in the first cycle (0.3649 V against 0.3750 V at
0.6 V and tt, in the CI runs of f728bb0 and ad41ddd), which the model, built from the
schematic, does not know. In both runs ones_error was 0 on eight records and 1 on the fast
record at 0.05 V, and integrator_difference_mv was 5.8 to 17.7 mV at 0.05 and 0.6 V and
62.3 to 76.0 mV at -0.6 V, where the second integrator of the circuit stood 62 to 76 mV from
the model's in cycle 15 (69.7 mV against 1.6 mV at tt) while the first stayed within 14 mV.
A copy of the model with a2 halved moves the figure (tests/test_model.py).

## Decimator

rtl/sinc3_decimator.sv turns the bit stream into a 19-bit unsigned word every 64 clocks,
with a sinc3 response (three integrators at the bit rate, three differentiators at the word
rate). A stream of all ones gives 262144, so the input is 0.9 V x (word / 131072 - 1). din is
taken at the rising clock edge, half a period after the comparator decides. After reset,
valid first rises at the third word boundary and is high for one cycle with each word.

| port | direction | description |
|---|---|---|
| clk | in | modulator clock, 128 kHz |
| rst | in | synchronous, active high |
| din | in | modulator bit, 1 is +full scale |
| word[18:0] | out | sinc3 word, decimation 64 |
| valid | out | one cycle with each word |

decimator_bench runs the model (ideal amplifiers and its kT/C noise, because no corner bears
on the logic) for a -6 dBFS sine on a slow ramp that together reach ±0.8 of full scale,
and a self-checking testbench compares every word with measure/sinc3.py, a direct
convolution written independently of the RTL. decimator_reset holds rst with din unknown
and counts unknown output bits over 400 cycles after it. flow/decimator.py takes the RTL
through the stock OpenROAD flow of the kit (flow/decimator/config.mk) with the slow and fast
Liberty, then times the routed database once at each corner with a 5% derate and prints
the worst setup and hold slack and the router's violation count.

## Production trim

The production procedure shorts the input, reads the offset as the mean of 64 sinc3 words
of the model's bit stream, and searches the sign-magnitude code with the binary search and
neighbour check of the transistor bench (benches/trim.py). It runs on each of the ten
mismatch samples inside the trim bench, after the transistor search of that sample: the
model takes its block parameters from the block benches at the sample's seed and its
OTA1 offset from the transistor bench at code 0. The bench prints the model's code and
residual, the distance to the transistor search's code (row trim_model_code, at most one
code) and whether they match (trim_model_match, printed). The drawn array's steps between
neighbouring codes depend on the sample's offset, because the wiring of the selected units'
top plates samples it (-9.5 mV of offset gives 3.76 mV between codes 7 and 8 and 0.54 mV
between 8 and 9), and the model carries that through its trim offset ratio
(doc/failures/trim-model-wiring.md). In the CI run of ad41ddd the model picked the
transistor search's code on all ten samples, with residuals of -0.448 to 0.554 mV.

## Running

signoff is a tool that the project needs; it is installed on the build machine and is not
part of the project. Only a run whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make conversion` | the main job: the typical conversion bench at its three DC inputs, about 18 min of CPU a record on an idle core, the three in parallel |
| `make test` | the unit tests of the measurements, `make extraction`, then `signoff run` on signoff/segdom.toml and, beside it, signoff/integrator1.toml |
| `make layout` | draws build/gds/integrator1_core.gds and writes the schematic that LVS reads; signoff builds neither |
| `make extraction` | extracts the drawn core with signoff and writes its exact reduction (layout/reduce_extraction.py), which the whole-modulator benches simulate |
| `make layout-picture` | redraws doc/integrator1_layout.png from the GDS |
| `make conversion-corners`, `make trim-samples`, `make supply-order`, `make crossings` | longer runs outside CI (doc/crossings.md has the crossings) |
| `make datasheet RUN=build/signoff/segdom COMMIT=...` | writes doc/datasheet.md from doc/datasheet.in.md and the run's spec/values.csv, and draws the datasheet plots from the run's bench folders (needs matplotlib) |

`.ci/run` installs what these need and runs `make test`. `make trim-samples` uses
build/segdom-long.toml, a copy of the configuration with every time-out twenty times longer.

## Simulation time

The whole-modulator records set the CI time. Points and Newton iterations for each running
cycle come from ngspice rusage; CPU a cycle moves by a third with the load of the machine,
so the points and iterations are the figures to compare. The first six lines are over 17
running cycles (46 to 179 us) of the conversion deck with a 0.6 V input, and the trial lines
over 12 running cycles (46 to 140 us) with -0.6 V, both run outside signoff with its corner
libraries (doc/failures/solver-stalls.md has every run):

| netlist and options | corner | CPU a cycle | accepted, rejected points a cycle |
|---|---|---|---|
| first netlists, gear, reltol 1e-4, chgtol 1e-16, TMAX 50 ns | tt | about 40 s | 2177, 843 |
| timer clockgen, same options | tt, slow, fast | 24.0, 24.0, 21.2 s | 1661 to 1704, 578 to 617 |
| timer clockgen, reltol 3e-4, chgtol 1e-15, KLU, TMAX 50 ns | tt, slow, fast | 12.3, 13.4, 11.6 s | 711 to 767, 246 to 278 |
| clock-edge release of the presets, schematic core, same | tt, slow, fast | 9.95, 10.31, 9.42 s | 710 to 766, 244 to 282 |
| drawn core, Magic's extraction, same | tt, slow, fast | 12.66, 13.15, 11.91 s | 726 to 788, 257 to 287 |
| drawn core, reduced extraction, same | slow | 11.02 s | 789, 287 |
| with the clock-edge breakpoints (5df0760), same options, trial e | tt, slow, fast | about 12.6 s (3273 to 3617 iterations) | 793 to 815, 231 to 264 |
| with the breakpoints, reltol 1e-3, TMAX 100 ns, trial d (the conversion deck now) | tt, slow, fast | about 8 s (2062 to 2309 iterations) | 454 to 494, 124 to 151 |

The trial CPU is the iteration count at the 3.7 ms an iteration measured on an idle run.
The breakpoints cost about 4% more accepted points and no more iterations; the looser
options then gave the same bits as the reference options with both integrator outputs
within 0.16 mV and no drift, where TMAX 200 ns let OTA1 drift by 15 uV a cycle at fast.

Whole records, over the 134.9 clock periods of a conversion record (power-up and wake-up
included), on the conversion deck's options:

| netlist and run | corner, input | analysis time | iterations, accepted, rejected a period |
|---|---|---|---|
| 5df0760, `signoff sim` alone on an idle machine | tt, -0.6 V | 1073.8 s (7.96 s a period) | 2184, 476, 133 |
| 4e5f619 (driver power-up state, pre, four-unit cmbias), CI with eight records together | tt, -0.6 V | 1364.8 s (10.1 s a period) | 2213, 478, 142 |
| same CI run | tt, slow, fast, three inputs each | 1043 to 1434 s | 2078 to 2358, 457 to 500, 125 to 148 |

The power-up devices of the level shifters, the pre line and the cmbias mirror added about
1.3% iterations a period at tt; the CPU difference between the first two lines is the load.

The three-unit replica of OTA1 (doc/failures/ota1-cm-ringing.md) was compared on the -0.6 V
wakeup record of 206 us (26.4 periods) at fast devices with VDD 1.08 V and VDDH 3.0 V,
`signoff sim` of that record alone before and after: 1958 against 1959 Newton iterations,
434 against 434 accepted and 122 against 121 rejected points a period. The analysis took
159.3 s against 149.3 s, each beside other runs on the machine, so the points and
iterations are the figures to compare.

The `.ci/run` of ad41ddd on a clean clone took 51 min 13 s of wall time on 8 cores; its CPU
total was not recorded. The spec check of signoff/segdom.toml took 2654 s, the three planted
faults 402 s after it, and signoff/integrator1.toml ran beside (its spec check 637 s). The
nine conversion records used 182.1 min of analysis time (1104 to 1298 s each) for the same
work a period as in the run of d8a1aec (2071 to 2350 iterations, 457 to 499 accepted and
125 to 148 rejected points; ranges over the nine records, not compared record by record).
The wakeup runs of tt, slow and fast used 1026, 1134 and 994 s, and the record at fast
devices with both supplies low 250 s for 1955 iterations, 433 accepted and 122 rejected
points a period (26.4 periods).

The `.ci/run` of d8a1aec on a clean clone took 48 min 10 s of wall time on 8 cores; its CPU
total was not recorded. The spec check of signoff/segdom.toml took 2477 s, the three planted
faults 392 s after it, and signoff/integrator1.toml ran beside (its spec check 560 s). The
nine conversion records used 175.7 min of analysis time (1086 to 1234 s each) for the same
work a period as in the run of f728bb0 (2071 to 2351 iterations, 457 to 500 accepted and
125 to 148 rejected points). The wakeup runs of tt, slow and fast used 968, 998 and 962 s,
and the record at fast devices with both supplies low 197 s.

The `.ci/run` of f728bb0 on a clean clone took 64 min 46 s of wall time on 8 cores, over
the hour that the earlier runs kept; its CPU total was not recorded. The spec check of
signoff/segdom.toml took 3402 s, the three planted faults 462 s after it, and
signoff/integrator1.toml ran beside (its spec check 760 s). The nine conversion records used
237.4 min of analysis time (1489 to 1693 s each) for the same work a period as before (2071
to 2351 iterations, 456 to 500 accepted and 125 to 148 rejected points), so each iteration
took about a fifth longer than in the run of ef76936. The wakeup runs of tt, slow and fast,
each three records with the -0.6 V record now 206 us long, used 1327, 1353 and 1205 s, and
the record at fast devices with both supplies low 205 s.

The `.ci/run` of ef76936 on a clean clone took 54 min 54 s of wall time on 8 cores; its CPU
total was not recorded. The spec check of signoff/segdom.toml took 2779 s, the three planted
faults 498 s after it, and signoff/integrator1.toml ran beside (its spec check 628 s). The
nine conversion records, each also running the model and its block benches, used 197.0 min
of analysis time (1229 to 1412 s each; 2078 to 2358 iterations, 457 to 500 accepted and 125
to 148 rejected points a period, as in the run of 4e5f619). The `.ci/run` of 4e5f619 took
47 min 41 s of wall time and 310 min of CPU (user and system) on 8 cores: the spec check
2473 s, eight conversion records together first (about 22 min) and the ninth beside the trim
search, wake-up, qfg_line and the other benches, the planted driver fault 378 s after it.
Its conversion records used 200.5 min of analysis time (1043 to 1434 s each). On 2 cores the
same 310 CPU minutes would take at least 155 min against the 120-minute limit; it would need
about 200 CPU minutes, so a running cycle of about 6 s (simulation_cost in signoff/pending).
The run before, of b6178ef, took 61 min 7 s and 407 CPU minutes with the trim search and the power record on
reltol 3e-4 and 1e-4 and the start at VDD on three inputs.
