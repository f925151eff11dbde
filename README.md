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

The `.ci/run` of commit 04fd68a on a clean clone ended SIGNOFF FAIL for signoff/segdom.toml,
because four records stopped in the solver (see Simulation time); what it read is marked CI
below. The other figures are from `signoff sim signoff/segdom.toml
BENCH --corner C` on the netlist of 04fd68a (qfg_line, ota2_loop) or on 9533151 with the
amplifiers and cmfb that 04fd68a restored (wakeup, ota1_loop, pd_current), as the failure
notes record.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| conversion_tt, conversion, vin_dc -0.6 V | at most 2 mV | stopped at 662.1 us | 0.738 | stopped at 130.9 us | CI, conversion |
| conversion_tt, conversion, vin_dc 0.05 V | at most 2 mV | stopped at 3.08 us | 0.172 | 0.172 | CI, conversion |
| conversion_tt, conversion, vin_dc 0.6 V | at most 2 mV | 0.738 | 0.738 | 0.960 | CI, conversion |
| sampling_linearity | at most 100 uV | 3.0 | 7.5 (Magic's extraction: 7.54) | 4.7 | CI, extracted core, qfg_line (both configurations) |
| delivered_linearity (project) | at most 100 uV | 19.1 | 6.6 | 117.7 | CI, extracted core, qfg_line |
| summing_min (project) | at least 0.02 V | 0.097 | 0.087 | 0.110 | CI, extracted core, qfg_line |
| phase_gap (project) | at least 2 at slow | | 2.15 | | extracted core, qfg_line |
| ota1_dm_phase_margin | at least 60 deg | 86.2 | 102.3 | 69.6 | schematic, ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 71.0 | 79.3 | 55.5 | schematic, ota1_loop |
| ota2_dm_phase_margin | at least 60 deg | 81.3 | 100.7 | 63.6 | schematic, ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | 97.0 | 113.3 | 80.5 | schematic, ota2_loop |
| ota1_saturation (project) | at least 0 mV at slow | | -9.9 | | schematic, ota1_loop |
| wakeup | at most 100 us | 28.7 | 26.1 | 35.2 | CI, extracted core, wakeup |
| wakeup_from_vdd (project) | at most 100 us | 28.7 | no operating point | 35.2 | extracted core, wakeup |
| gate_rest (project) | -600 to 50 mV | 28.5 | 27.1 | 34.8 | extracted core, wakeup |
| hv_oxide, hv_oxide_clockgen (project) | at most 3.3 V | 2.02, 1.21 | 1.90, 1.09 | 2.12, 1.33 | CI, extracted core, hv_oxide |
| pd_current | at most 50 nA | | | 46.6 | CI, pd_current |
| trim_injection (project) | at most 5 % | 1.744 | | | CI, extracted core, trim without mismatch |
| offset_trimmed, 10 mismatch samples | within ±1 mV | -0.704 to 0.652 (9 samples; sample 7 stopped) | | | CI, extracted core, trim |
| trim_repeat (project) | at most 10 uV | 0 (9 samples) | | | CI, trim |
| power | at most 5 uW | 2.32 | | | CI (VDD 1.72, VDDH 0.60) |

Each conversion record starts from the reset state: pd falls at 6 us, the presets hold
both integrators at zero charge until they let go at a falling clock edge, and the first
decision is -1. The DC input is decoded from the first 128 decisions with the exact weights
of the loop from that state, whose worst error on the ideal loop over ±0.75 of full scale is
0.592 mV (tests/test_decode.py).

A positive gate_rest is how far an open QFG gate rests toward on. The switch on-resistance
at the slow corner is 2.65, 2.94 and 3.51 kohm at 0.10, 0.55 and 1.00 V (qfg_line), and the
coupling ratio of the input switch on the extracted core is 0.50 (NMOS) and 0.54 (PMOS) at
fast (hv_oxide), below the 0.6 of the schematic because the drawn gate nodes carry about
3 fF of wiring. The crossings of process, supplies, temperature and passives are in
doc/crossings.md.

## Blocks

| block | file | role |
|---|---|---|
| qfg_switch | spice/qfg_switch.spice | hv transmission gate with coupling capacitors, rest devices, refresh on pre (NMOS gate) and pdb (PMOS gate), both VDD-level |
| qfg_driver | spice/qfg_driver.spice | VDD to VDDH level shifter with a power-up state, and hv output inverters |
| clockgen | spice/clockgen.spice | non-overlapping phases with delayed phases, pd gating, preset timer read by a flip-flop at falling clock edges for pre and pdh, first-decision reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | two-stage Miller OTAs in weak inversion, PMOS input at vcmi |
| cmfb | spice/cmfb.spice | switched-capacitor CMFB with power-down presets |
| trim_array | spice/trim_array.spice | 4-bit 10 fF binary array, one per side, sign and magnitude |
| comparator | spice/comparator.spice | SC level shifter, dynamic latch, SR latch |
| bias | spice/bias.spice | pd-gated cascoded mirrors from the bench current, four-unit cmbias mirror and replica, timer current |
| topswitch, pdswitch, dacgate, inverter | spice/ | small switches and gates |
| integrator1_core | spice/integrator1_core.spice, layout/integrator1.py | drawn core of the first integrator: OTA1, its QFG switches, Cs1, Ci1, trim arrays, top-plate switches and presets |
| integrator1, integrator2, segdom | spice/ | parents, included by the benches |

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

The whole-modulator records set the CI time. Points and Newton iterations for each running
cycle come from ngspice rusage over 17 running cycles (46 to 179 us) of the conversion deck
with a 0.6 V input, run outside signoff with its corner libraries; CPU a cycle moves by a
third with the load of the machine, so the points and iterations are the figures to compare
(doc/failures/solver-stalls.md has every run):

| netlist and options | corner | CPU a cycle | accepted, rejected points a cycle |
|---|---|---|---|
| first netlists, gear, reltol 1e-4, chgtol 1e-16, TMAX 50 ns | tt | about 40 s | 2177, 843 |
| timer clockgen, same options | tt, slow, fast | 24.0, 24.0, 21.2 s | 1661 to 1704, 578 to 617 |
| timer clockgen, reltol 3e-4, chgtol 1e-15, KLU, TMAX 50 ns (the conversion deck) | tt, slow, fast | 12.3, 13.4, 11.6 s | 711 to 767, 246 to 278 |
| clock-edge release of the presets, schematic core, conversion deck | tt, slow, fast | 9.95, 10.31, 9.42 s | 710 to 766, 244 to 282 |
| drawn core, Magic's extraction, conversion deck | tt, slow, fast | 12.66, 13.15, 11.91 s | 726 to 788, 257 to 287 |
| drawn core, reduced extraction, conversion deck | slow | 11.02 s (same round as the line above) | 789, 287 |

With the conversion deck's options the bits and both integrator outputs equal those of the
reference options at each corner over those cycles, within 0.12 mV. The drawn core costs
about a quarter more CPU a Newton iteration than the schematic (every cap_cmim unit has its
own inner node, and Magic gives one device a finger); the exact reduction that the benches
simulate takes a sixth of that back. The 10 s aim is not met on the drawn core
(simulation_cost in signoff/pending). Looser options (reltol 5e-4, TMAX 100 or 200 ns) let
an integrator jump or a latch flip and are not used.

In the `.ci/run` of commit 04fd68a on a clean clone (8 cores) all nine conversion records
started together with the first trim sample. The records that ran to the end took 2151 to
2230 s of CPU at slow, 2075 s at tt and 2007 s at fast (ngspice "Total analysis time", about
16 s a cycle with ten jobs on eight cores), with 770 accepted and 280 rejected points a
cycle at slow. Three records stopped with "Timestep too small", and so did mismatch sample 7 of the trim
search at the pdh edge (signoff/pending). The spec check of signoff/segdom.toml took 3105 s
and read 18 of its 32 items as passed, with errors on those four runs, so the run does not
end green: signoff/segdom.toml ended SIGNOFF FAIL (its fault check passed, the circuit fault
caught), and signoff/integrator1.toml ended SIGNOFF PASS beside it. The whole run took 59 min
8 s of wall time and 390 min of CPU.
