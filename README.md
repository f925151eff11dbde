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
 clk, pd -> clockgen (p1, p1d, p2, p2d, pdh, pdhb) -> qfg_driver (VDD to VDDH level shift, hv inverters)
 ibias, pd -> bias (ib1, ib2, cmbias)
```

## Results

Figures from `signoff run signoff/segdom.toml` in CI (`.ci/run` on a clean clone, commit
64aac47; the run of fcd2dcd gave the same figures) on the schematic netlists (transistors
with junction areas and estimated wire loads), except where the source says extracted: the
first-integrator core is drawn (doc/integrator1_layout.md). Rows that are not met stand in
signoff/pending.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| conversion_tt, conversion, vin_dc -0.6 V | at most 2 mV | 0.295 | 0.295 | stopped | schematic, conversion |
| conversion_tt, conversion, vin_dc 0.05 V | at most 2 mV | 0.172 | 0.172 | stopped | schematic, conversion |
| conversion_tt, conversion, vin_dc 0.6 V | at most 2 mV | 0.295 | 0.295 | 0.517 | schematic, conversion |
| ota1_dm_phase_margin | at least 60 deg | 120.7 | 122.5 | 97.8 | schematic, ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 96.3 | not read | 80.3 | schematic, ota1_loop |
| ota2_dm_phase_margin | at least 60 deg | not read | 109.9 | 71.1 | schematic, ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | not read | 107.5 | 84.8 | schematic, ota2_loop |
| sampling_linearity | at most 100 uV | | 21.3 | | extracted core, qfg_line (signoff/integrator1.toml); 310.2 on the schematic |
| wakeup | at most 100 us | 34.5 | 27.7 | 35.9 | schematic, wakeup |
| wakeup_stretch | at most 40 us (stretch) | 34.5 | 27.7 | 35.9 | schematic, wakeup |
| offset_trimmed, 10 mismatch samples | within ±1 mV | 0.389 (worst) | | | schematic, trim |
| offset_untrimmed (stretch, sigma of 10 samples) | reported only | 3.657 | | | schematic, trim |
| trim_injection (project) | at most 5 % | 0.034 | | | schematic, trim without mismatch |
| trim_repeat (project), 10 samples | at most 10 uV | 0 | | | schematic, trim |
| gate_rest (project) | at most 50 mV | 92.7 | 82.7 | 84.9 | schematic, wakeup |
| phase_after_pdh (project) | at least 0.1 us | 3.81 | 4.99 | 3.34 | schematic, wakeup |
| first_phase_whole (project) | at least 3.5 us | 3.91 | 3.91 | 3.91 | schematic, wakeup |
| wakeup_bias (project) | at most 100 us | 1.81 | 8.86 | 1.81 | schematic, wakeup |
| power | at most 5 uW | 2.86 | | | schematic, power (VDD 2.40, VDDH 0.47) |
| pd_current | at most 50 nA | | | 51.3 | schematic, pd_current |

"Stopped" marks a record in which ngspice stopped with "Timestep too small"
(see Simulation time). The two ota2 margins at tt were not read, because the loop bench's
operating point settled with both outputs at 0.97 V; they stand in signoff/pending.

Each conversion record starts from the reset state: pd falls at 6 us, the presets hold
both integrators at zero charge until the timer lets pdh go, and the first decision is -1.
The DC input is decoded from the first 128 decisions with the exact weights of the loop
from that state (129 for the first decision, 2 for the last), whose worst error on the
ideal loop over ±0.75 of full scale is 0.592 mV (tests/test_decode.py). The records that
ran give 22, 67 and 106 ones, the counts of the ideal loop.

The open QFG gates rest up to 93 mV beyond their rails, in the direction that
keeps the switch off, because the switch terminals move while the gate floats.

The power-down current is 2.11 nA at tt (signoff sim pd_current at tt); the specification
holds it at fast only. At the slow corner the OTA1 common-mode loop in phase 2 dips to about
-185 degrees near 10 kHz with 16 dB of gain, and the loop bench refuses to read a margin
from it.

With VDD ramped before VDDH (`make supply-order`, signoff sim wakeup with vdd_first=1 on
commit 64aac47, schematic) the modulator woke in 27.7 us at slow and 35.9 us at fast, the
same as in the normal order, with the open gates 81.5 and 84.7 mV beyond their rails in the
off direction (gate_rest stays missed, as in the normal order). The first netlists woke in
36.5 and 43.4 us.

### QFG switch revision

The QFG switch now refreshes its PMOS gate from pdb, a VDD-level complement of pd, and each
OTA1 summing node carries 300 fF to vss. The figures below come from `signoff sim
signoff/segdom.toml BENCH --corner CORNER` on the schematic netlists of this revision, not
yet from CI. delivered_linearity, summing_min, phase_gap, hv_oxide, hv_oxide_clockgen,
gate_rest and trim_injection are the project's own rows.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| sampling_linearity | at most 100 uV (slow only) | 0.079 | 0.060 | 0.122 | qfg_line |
| delivered_linearity | at most 100 uV | 19.131 | 17.482 | 58.079 | qfg_line |
| summing_min | at least 0.02 V | 0.0546 | 0.0456 | 0.0648 | qfg_line |
| phase_gap | at least 2 (slow only) | 1.770 | 2.390 | 1.417 | qfg_line |
| hv_oxide | at most 3.3 V | 2.213 | 2.070 | 2.333 | hv_oxide |
| hv_oxide_clockgen | at most 3.3 V | 3.300 | 3.000 | 3.600 | hv_oxide |
| power | at most 5 uW (tt only) | 2.978 | | | power (VDD 2.403, VDDH 0.574) |
| ota1_dm_phase_margin | at least 60 deg | 98.67 | 107.98 | 81.87 | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 78.03 | 75.40 | 65.88 | ota1_loop |
| wakeup | at most 100 us | 34.603 | | | wakeup |
| gate_rest | at most 50 mV | 98.527 | | | wakeup |
| trim_injection | at most 5 % | 0.029 | | | trim without mismatch |

sampling_linearity is read between the top-plate and bottom-plate switch openings
(doc/failures/sampling-linearity.md). hv_oxide_clockgen is missed at fast by clockgen's
XN19, whose gate is on pdhb (doc/failures/clockgen-oxide.md). gate_rest stays missed in
the off direction: the input switch's NMOS gate rests 98.5 mV below vss.

| qfg_line figure | tt | slow | fast |
|---|---|---|---|
| on-resistance at 0.10, 0.55 and 1.00 V (kohm) | 2.492, 2.567, 2.781 | 2.685, 2.998, 3.569 | 2.476, 2.438, 2.440 |
| phase 1d falling to input switch open (ns) | 2.390 | 2.983 | 2.176 |
| phase 1d falling to phase 2 rising (ns) | 4.230 | 7.129 | 3.084 |

## Blocks

| block | file | role |
|---|---|---|
| qfg_switch | spice/qfg_switch.spice | hv transmission gate with coupling capacitors, rest devices, refresh on pdh (NMOS gate) and pdb (PMOS gate, VDD-level) |
| qfg_driver | spice/qfg_driver.spice | VDD to VDDH level shifter and hv output inverters |
| clockgen | spice/clockgen.spice | non-overlapping phases with delayed phases, pd gating, preset timer read by a flip-flop at falling clock edges for pdh, first-decision reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | two-stage Miller OTAs in weak inversion, PMOS input at vcmi |
| cmfb | spice/cmfb.spice | switched-capacitor CMFB with power-down presets |
| trim_array | spice/trim_array.spice | 4-bit 10 fF binary array, one per side, sign and magnitude |
| comparator | spice/comparator.spice | SC level shifter, dynamic latch, SR latch |
| bias | spice/bias.spice | pd-gated cascoded mirrors from the bench current, cmbias replica, timer current |
| topswitch, pdswitch, dacgate, inverter | spice/ | small switches and gates |
| integrator1_core | spice/integrator1_core.spice, layout/integrator1.py | drawn core of the first integrator: OTA1, its QFG switches, Cs1, Ci1, trim arrays, top-plate switches and presets |
| integrator1, integrator2, segdom | spice/ | parents, included by the benches |

The top cell segdom has the ports vdd, vddh, vss, clk, pd, vinp, vinn, vrefp, vrefn, vcm,
vcmi, ibias, trimlo, trimhi, trim0 to trim4 and dout. trim4 is the sign: a positive code
adds 1.5 mV of input-referred offset per LSB.

## Power-down and wake-up

pd holds every phase low and the comparator reset. pdh, pd shifted to VDDH, presets the
summing nodes to vcmi, the OTA outputs to vcm and the CMFB capacitors to vcm against cmbias,
and holds every QFG NMOS gate at its off rail; pdb, the VDD-level complement of pd, holds
every QFG PMOS gate at its off rail and is 0 V while VDD is down. pd also holds a 0.44 pF
timer capacitor in clockgen at VDD. After pd falls, a 20 nA unit of the bias discharges it,
and a flip-flop reads the capacitor at each falling clock edge, so pdh lets go at the first
falling edge after about 11 us, once the bias lines have settled. Phase 1 starts whole at
the next rising edge. The comparator stays in reset through the first strobe, so the first
decision of a conversion is always -1, and the integrators start from the zero charge of the
presets. pd must be high while either supply ramps.

## Running

signoff is a tool that the project needs; it is installed on the build machine and is not
part of the project. Only a run whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make conversion` | the main job: the typical conversion bench at its three DC inputs, about 28 min of CPU a run, the three in parallel |
| `make test` | the unit tests of the measurements, `make extraction`, then `signoff run` on signoff/segdom.toml and, beside it, signoff/integrator1.toml |
| `make layout` | draws build/gds/integrator1_core.gds and writes the schematic that LVS reads; signoff builds neither |
| `make extraction` | extracts the drawn core with signoff and writes its exact reduction (layout/reduce_extraction.py), which the whole-modulator benches simulate |
| `make layout-picture` | redraws doc/integrator1_layout.png from the GDS |
| `make conversion-corners`, `make trim-samples`, `make supply-order`, `make crossings` | longer runs outside CI (doc/crossings.md has the crossings) |

`.ci/run` installs what these need and runs `make test`. `make trim-samples` uses
build/segdom-long.toml, a copy of the configuration with every time-out twenty times longer.

## Simulation time

The whole-modulator records set the CI time. CPU and time points for each running cycle,
from ngspice rusage over twelve running cycles (33.3 to 127 us) of the conversion deck with
a 0.6 V input, run outside signoff with its corner libraries (doc/failures/solver-stalls.md
has every run):

| netlist and options | corner | CPU a cycle | accepted, rejected points a cycle |
|---|---|---|---|
| first netlists, gear, reltol 1e-4, chgtol 1e-16, TMAX 50 ns | tt | about 40 s | 2177, 843 |
| timer clockgen, same options | tt, slow, fast | 24.0, 24.0, 21.2 s | 1661 to 1704, 578 to 617 |
| timer clockgen, reltol 3e-4, chgtol 1e-15, KLU, TMAX 50 ns (the conversion deck) | tt, slow, fast | 12.3, 13.4, 11.6 s | 711 to 767, 246 to 278 |

With the conversion deck's options the bits and both integrator outputs equal those of the
reference options at each corner over those cycles. A whole conversion record (wake-up and
128 cycles, 1054 us) took 1638 to 1707 s of CPU at tt with five runs sharing the machine
(signoff sim conversion at tt). Looser options (reltol 5e-4, TMAX 100 or 200 ns) reached 7.6
to 9.3 s a cycle at tt but stopped at slow or let an integrator jump, so the 10 s aim is not
met yet. The solver still stops in some records ("Timestep too small", doc/failures/solver-stalls.md):
in CI two of the three fast records stopped, and the conversion row stands in signoff/pending.

The whole `.ci/run` on a clean clone of commit 64aac47 (8 cores) took 46 min 20 s of wall
time and 344 min of CPU, of which `signoff run` spent 2779 s in its spec check, and ended in
SIGNOFF OPEN: every item that failed is on the pending list, and conversion_tt is met. The
run before it, of commit fcd2dcd, took 49 min 41 s and 369 min of CPU. Analysis time of each
conversion record in the run of 64aac47 (ngspice "Total analysis time"), all eight cores busy:

| record | tt | slow | fast |
|---|---|---|---|
| -0.6 V | 1413 s | 1528 s | stopped at 771.5 us after 1026 s |
| 0.05 V | 1478 s | 1609 s | stopped at 22.0 us after 18 s |
| 0.6 V | 1443 s | 1526 s | 1390 s |

The trim searches, wakeup, power, qfg_line, pd_current and the loop benches ran after the
conversion records and set the rest of the wall time.
