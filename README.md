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
0874dbd) on the schematic netlists (transistors with junction areas and estimated wire
loads), except the conversion figures, which come from runs outside CI (see below). Nothing
is drawn or extracted yet. Rows that are not met stand in signoff/pending.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| conversion_tt, conversion, vin_dc -0.6 V | at most 2 mV | 0.064 | | | schematic, conversion (see below) |
| conversion_tt, conversion, vin_dc 0.05 V | at most 2 mV | 0.008 | 0.012 | 0.029 | schematic, conversion (see below) |
| conversion_tt, conversion, vin_dc 0.6 V | at most 2 mV | 0.078 | | | schematic, conversion (see below) |
| ota1_dm_phase_margin | at least 60 deg | 120.7 | 122.4 | 97.9 | schematic, ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 96.4 | not read | 80.3 | schematic, ota1_loop |
| ota2_dm_phase_margin | at least 60 deg | 89.4 | 107.2 | 71.1 | schematic, ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | 102.1 | 107.5 | 84.8 | schematic, ota2_loop |
| sampling_linearity | at most 100 uV | | 340.9 | | schematic, qfg_line |
| wakeup | at most 100 us | 42.1 | 36.5 | 43.4 | schematic, wakeup |
| wakeup_stretch | at most 40 us (stretch) | 42.1 | 36.5 | 43.4 | schematic, wakeup |
| offset_trimmed, 10 mismatch samples | within ±1 mV | 0.637 (worst) | | | schematic, trim |
| offset_untrimmed (stretch, sigma) | reported only | 2.553 | | | schematic, trim |
| trim_injection (project) | at most 5 % | 0.041 | | | schematic, trim without mismatch |
| trim_repeat (project), 10 samples | at most 10 uV | 0 | | | schematic, trim |
| gate_rest (project) | at most 50 mV | 92.9 | 82.9 | 82.3 | schematic, wakeup |
| phase_after_pdh (project) | at least 0.1 us | 7.81 | 7.81 | 7.81 | schematic, wakeup |
| first_phase_whole (project) | at least 3.5 us | 3.91 | 3.91 | 3.91 | schematic, wakeup |
| wakeup_bias (project) | at most 100 us | 1.81 | 8.72 | 1.81 | schematic, wakeup |
| power | at most 5 uW | 2.92 | | | schematic, power (VDD 2.45, VDDH 0.47) |
| pd_current | at most 50 nA | | | 101.1 | schematic, pd_current |

The trim search on the ten mismatch samples at tt picks codes from -3 to +2 and leaves
residuals from -0.551 to +0.637 mV, from offsets of -3.051 to +4.432 mV before trim. Each
search took 6 or 7 runs of the first integrator, and the code-0 run repeated after it read
exactly the first value in every sample.

The conversion figures do not come from CI, which stops every conversion run at 10 minutes
(see Simulation time). They come from the conversion deck run outside signoff, with signoff's tt
header and the project's solver options, on the netlist as committed; the only difference
is that its VDDH ramp started at 0 s instead of 1 ps. Each run took 2 h 15 min, three in
parallel, and decoded -599.936, 50.008 and 599.922 mV from 37, 107 and 167 ones in 200
cycles. At slow and fast the 0.05 V input decodes to 49.988 and 50.029 mV (the same deck with
signoff's slow and fast headers).
`signoff run` has not yet judged them, and the other corner runs are not finished.

Without mismatch the trim array injects -22.509 and +22.509 mV at codes -15 and +15, against
22.5 mV. The open QFG gates rest up to 93 mV beyond their rails, in the direction that
keeps the switch off, because the switch terminals move while the gate floats.

With VDD ramped before VDDH (`make supply-order`, outside CI) the modulator wakes in 36.5 us
at slow and 43.4 us at fast, and the open gates rest 81.7 and 82.0 mV beyond their rails, in
the off direction, as they do in the normal order.

The power-down current is 8.8 nA at tt and 1.1 nA at slow (the pd_current deck run outside
signoff with the same corner headers); the specification holds it at fast only.

At the slow corner the OTA1 common-mode loop in phase 2 dips to about -185 degrees near
10 kHz with 16 dB of gain, and the loop bench refuses to read a margin from it. The QFG
switch on-resistance at the slow corner is 2.57, 3.50 and 6.66 kohm at 0.10, 0.55 and
1.00 V (qfg_line).

## Blocks

| block | file | role |
|---|---|---|
| qfg_switch | spice/qfg_switch.spice | hv transmission gate with coupling capacitors, rest devices, pdh and pdhb refresh |
| qfg_driver | spice/qfg_driver.spice | VDD to VDDH level shifter and hv output inverters |
| clockgen | spice/clockgen.spice | non-overlapping phases with delayed phases, pd gating, preset timer for pdh, pdhsense, first-decision reset |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | two-stage Miller OTAs in weak inversion, PMOS input at vcmi |
| cmfb | spice/cmfb.spice | switched-capacitor CMFB with power-down presets |
| trim_array | spice/trim_array.spice | 4-bit 10 fF binary array, one per side, sign and magnitude |
| comparator | spice/comparator.spice | SC level shifter, dynamic latch, SR latch |
| bias | spice/bias.spice | pd-gated mirrors from the bench current, cmbias replica, timer current |
| topswitch, pdswitch, dacgate, inverter | spice/ | small switches and gates |
| integrator1, integrator2, segdom | spice/ | parents, included by the benches |

The top cell segdom has the ports vdd, vddh, vss, clk, pd, vinp, vinn, vrefp, vrefn, vcm,
vcmi, ibias, trimlo, trimhi, trim0 to trim4 and dout. trim4 is the sign: a positive code
adds 1.5 mV of input-referred offset per LSB.

## Power-down and wake-up

pd holds every phase low and the comparator reset. pdh, pd shifted to VDDH, presets the
summing nodes to vcmi, the OTA outputs to vcm and the CMFB capacitors to vcm against cmbias,
and holds every QFG gate at its off rail. pd also holds a 0.6 pF timer capacitor in clockgen
at VDD. After pd falls, a 20 nA unit of the bias discharges it, so pdh is released about
15 us later (14.4, 15.6 and 16.0 us at slow, tt and fast), once the bias lines have settled.
Phase 1 starts whole at the next rising clock edge after pdh is sensed low at its far end.
The comparator stays in reset through the first strobe, so the first decision of a
conversion is always -1, and the integrators start from the zero charge of the presets.
pd must be high while either supply ramps.

## Running

signoff is a tool that the project needs; it is installed on the build machine and is not
part of the project. Only a run whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make conversion` | the main job: the typical conversion bench at its three DC inputs, about 28 min of CPU a run, the three in parallel |
| `make test` | the unit tests of the measurements, then `signoff run signoff/segdom.toml` |
| `make conversion-corners`, `make trim-samples`, `make supply-order` | longer runs outside CI |

`.ci/run` installs what these need and runs `make test`. `make trim-samples` uses
build/segdom-long.toml, a copy of the configuration with every time-out twenty times longer.

## Simulation time

ngspice needs about 40 s of CPU for each clock cycle of the whole modulator with the
project's solver options (gear, reltol 1e-4, chgtol 1e-16), measured on a 12-cycle run at
tt. Most of it is spent in about 300 time points at each of the six clusters of edges in a
cycle. Looser options stop with "Timestep too small" or let latches change state inside one
step (doc/failures/solver-stalls.md). A 200-cycle conversion run therefore takes over two
hours, far above the 30 minutes that CI aims at.

CI therefore stops each conversion run at 10 minutes (the minutes of the conversion bench
in signoff/segdom.toml). Those runs fail in CI, and conversion_tt and conversion stand in
signoff/pending until the modulator simulates fast enough. Every other bench runs to its end.

The whole `.ci/run` on a clean clone (commit 0874dbd, 8 cores) took 40 min 52 s of wall time
and 281 min of CPU, of which `signoff run` took 2451 s. Wall times of each run in that CI
run, with all eight cores busy:

| bench | runs | wall time each in CI |
|---|---|---|
| ota1_loop, ota2_loop | 3 each | under 15 s |
| pd_current | 1 | 26 s |
| qfg_line | 1 | 5 min 22 s at slow |
| wakeup | 3 | 6 min 13 s to 6 min 35 s |
| power | 1 | 10 min 39 s |
| trim, no mismatch | 1 | 6 min 32 s (three codes) |
| trim, one mismatch sample | 10 | 13 min 8 s to 15 min 57 s (six or seven codes) |
| conversion | 9 | stopped at 10 min; about 2 h 15 min of CPU a run at tt outside CI |
