# Power-down presets on VDDH and a release before cmbias had settled

In power-down pdh, pd shifted to VDDH, held VDDH on the gates of the QFG refresh NMOS XRN
(3.6 V gate to source at fast), the summing-node presets (3.3 V) and the CMFB presets for
all of power-down. hv_oxide read running cycles only, so the bench did not see it. At wake-up
cmbias settled last, about 18 us after pd at slow, while the timer released the presets
15.5 us after pd. Until then the OTA first stages were off and the output presets held the
outputs against live output devices.

## Fix

- XRN's gate moved to a VDD-level line, first pd and then pre. In power-down the driver
  outputs rest off, so a gate at its off rail needs no more drive. The qfg_switch port is
  now pre.
- The summing-node presets (pdswitch) are lv NMOS of 0.3/0.5 um on pre, a VDD-level line
  from clockgen that falls at the release edge with pdh (see "Summing-node presets on pd"
  below). Both ends sit at vcmi, so 1.08 V at slow gives 0.78 V of gate drive.
- The CMFB presets keep pdh, because a VDD-level gate cannot pass vcm or cmbias at slow.
  They see 3.6 - 0.55 = 3.05 V gate to channel at fast.
- The drawn core lost its pdh port and gained pre in its place. In layout/integrator1.py only
  the preset device type and size and the gate nets of RN and the presets changed.
- The cmbias mirror has four units (80 nA) and four replica PMOS, so cmbias keeps its voltage.
- hv_oxide reads from 4 us (both supplies settled) through power-down, wake-up and the
  running cycles, gate to drain and source while the channel is formed and to the bulk as
  well otherwise.

## Failures on the way

### Release kick from the CMFB presets

With four cmbias units and the CMFB presets at 0.5 um, every preset node was within 1 mV of
its target before the release (except the summing nodes, below), but the falling pdh
injected charge into the floating CMFB nodes. cmctl stepped by -20.9 mV at slow and
-27.3 mV at fast, and the output common mode followed by about three times that step.
Read in the middle of the first phase 1, OTA1's common mode was 0.5975 V at slow and
0.6148 V at fast. The wake-up took 33.4 us at slow and 34.8 us at fast (`signoff sim
signoff/segdom.toml wakeup`, /tmp/powerdown/wakeup_slow_1 and wakeup_fast_1, extracted core).

XP3 to XP7 went to the minimum width of 0.3 um. The cmctl step fell to -11.7 and -15.3 mV,
the first common mode to 0.5773 and 0.5892 V, and the wake-up to 28.2 and 29.9 us
(wakeup_slow_2, wakeup_fast_2).

### Power-down current of the added cmbias units

With four units pd_current read 52.2 nA at fast against the 50 nA limit
(/tmp/powerdown/pd_current_fast_1, extracted core). An operating point of the bias block
alone in power-down at fast drew 8.93 nA from VDD with one cmbias unit and 14.47 nA with
four. The lv NMOS of each unit has a threshold of 0.14 V there (0.17 V for the cascode), so
1.84 nA flows through each unit with its gates at vss and cmbias pulled to vdd. Pulling the
cascode gates to vss as well only brought it to 1.37 nA.

XMCSW, an lv PMOS on pd, now joins the four units to cmbias. In power-down it is off and the
units' drains fall to about 0.5 mV. It drops 3.8 mV at slow in operation and leaves cmbias
where it was. pd_current reads 44.9 nA at fast (pd_current_fast_2).

### Preset errors read during the release edge

The first reading of the preset errors took the nodes at the sample before pdh crossed 90 %
of VDDH, where pdh had already started to fall and tp read -11.8 mV from vcm. pdh moves
about 2 ns before that crossing. The errors are now read 100 ns before it.

## Figures with the summing-node presets on pd

`signoff sim signoff/segdom.toml wakeup --corner C --at start_vdd=0`, extracted core, other
blocks schematic. Times are after pd falls, and errors are read 100 ns before pdh falls.

| figure | slow | fast |
|---|---|---|
| ib1 within 3 mV | 4.32 us | 2.68 us |
| ib2 within 3 mV | 1.82 us | 1.13 us |
| cmbias within 3 mV | 5.66 us | 2.93 us |
| release (pdh at half VDDH) | 15.50 us | 15.49 us |
| out1p, out1n against vcm | +0.76 mV | +0.72 mV |
| out2p, out2n against vcm | +0.32 mV | +0.32 mV |
| cmctl, tp, tn, bp, bn of both CMFBs | below 0.01 mV | below 0.01 mV |
| summing nodes of OTA1 against vcmi | +30.2 mV | +27.9 mV |
| summing nodes of OTA2 against vcmi | +19.3 mV | +17.6 mV |
| wake-up | 28.2 us | 29.9 us |
| run | /tmp/powerdown/wakeup_slow_3 | /tmp/powerdown/wakeup_fast_3 |

## Summing-node presets on pd

With the summing-node presets and XRN on pd, the presets of the summing nodes let go when pd
fell, some 15 us before the others, while the OTA bias lines were still coming up. The
summing nodes then floated and their common mode rose by the errors in the table above,
and after the release kick OTA1's reached 0.378 V at slow against the 0.38 V input range
there, returning to vcmi over about five cycles.

clockgen now buffers its VDD-level release line (waiting) into pre, which is high from pd
until the release edge and falls with pdh. The summing-node presets and XRN are on pre; pd
keeps only the bias, the OTAs and pdb. The drawn core has a pre port where it had pdh, and
`signoff run signoff/integrator1.toml --only drc,lvs` passes on it. At release the summing
nodes are then within 0.001 mV of vcmi at slow, every other preset node within 0.61 mV of its
target, and the wake-up is 31.09 us at slow at each of the three inputs (signoff sim
signoff/segdom.toml wakeup --corner slow, /tmp/me/wk_slow_d, extracted core, conversion deck
options). pd_current at fast is 46.2 nA with the two added inverters (/tmp/me/pdc_fast), and
hv_oxide at fast reads 3.076 V (a CMFB preset in the wake-up window, 3.050 V in power-down)
and 1.30 V on the lv presets (/tmp/me/hv_fast).

## Not fixed

- The release still kicks the output common mode through the charge of the CMFB presets,
  to a peak of 0.632 V at fast about 0.3 us after the release.
