# Crossings

Each block's shortest bench was run once, outside CI, at three crossings of process,
supplies, temperature and passives beyond the three corners of the specification. The
corners are appended to a copy of the configuration by `make crossings`
(benches/crossing-corners.toml). The slow corner (ss, 1.08 V, 3.0 V, 0 C) is already one
of CI's corners, so it is not repeated here.

| corner | MOS | VDD | VDDH | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| ff_low | ff | 1.08 V | 3.0 V | 70 C | bcs |
| ss_bcs | ss | 1.08 V | 3.0 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 3.6 V | 70 C | wcs |

The figures come from `signoff sim` of ota1_loop, ota2_loop, qfg_line, hv_oxide, wakeup and
pd_current at those corners on commit 285ef08, with the drawn core simulated from its
reduced extraction. Since that run the quiet nets of the core were rewired (doc/failures/
drawn-trim-injection.md), the capacitor at cmctl in cmfb was taken out (doc/failures/
ota1-cm-loop.md) and qfg_line fits two linear terms more for delivered charge. The
delivered-charge column was refitted from the same waveforms with the present fit. After the
run the amplifiers and cmfb went back to their first netlists on the cascoded bias mirrors
(doc/failures/ota-output-swing.md), so the amplifier, wake-up and delivered-charge rows
below are of the variant that was taken back, and they were not run again.

| row | limit | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ota1_dm_phase_margin | at least 60 deg | 69.3 | 79.7 | 85.8 |
| ota1_cm_phase_margin | at least 45 deg | **44.6** | 55.5 | 61.8 |
| ota2_dm_phase_margin | at least 60 deg | 65.7 | 78.6 | 82.7 |
| ota2_cm_phase_margin | at least 45 deg | 57.0 | 61.0 | 72.5 |
| ota1_saturation | at least 0 mV | 40.2 | 95.1 | 41.3 |
| sampling_linearity | at most 100 uV | 10.1 | 16.0 | 4.7 |
| delivered_linearity (refitted) | at most 100 uV | 84.3 | 77.8 | 75.5 |
| summing_min | at least 0.02 V | 0.124 | 0.120 | 0.103 |
| phase_gap | at least 2 (held at slow) | 1.36 | 1.77 | 1.54 |
| hv_oxide | at most 3.3 V | 1.76 | 1.78 | 2.25 |
| hv_oxide_clockgen | at most 3.3 V | 1.09 | 1.09 | 1.33 |
| wakeup | at most 100 us | 98.5 | 30.8 | 98.8 |
| wakeup_from_vdd | at most 100 us | 98.5 | **no operating point** | 98.8 |
| gate_rest | -600 to 50 mV | 29.5 | 27.2 | 32.4 |
| wakeup_bias | at most 100 us | 5.5 | 20.8 | 5.5 |
| pd_current | at most 50 nA | 40.1 | 0.18 | 46.5 |

Two cases miss. OTA1's common-mode margin reads 44.6 degrees at ff_low, with the cmctl
capacitor of that variant. The wake-up from VDD at ss_bcs found no operating point with its floating
nodes held at VDD (gmin and source stepping failed), as at the slow corner. The wake-up
times near 98 us at ff_low and ff_wcs came from the cmctl capacitor, which held OTA1's
common mode about 50 mV low in phase 2; they are the reason it was taken out. phase_gap is
held at the slow corner only, where the switches open slowest; the fast crossings have a
shorter gap and faster switches, and both ratios are printed for reference.
