# PMOS refresh device of the QFG switch saw 4.4 V across its oxide

The PMOS refresh device XRP of every QFG switch had its gate on pdhb, which sits at VDDH in
operation, while its drain is the PMOS gate gp, kicked to about -1.09 V at tt. That put
4.4 V across its oxide at tt and about 4.8 V at fast in every cycle, against the 3.3 V that
the SG13G2 process specification rates for hv devices (sections 2.4 and 2.5).

## Fix

- XRP's gate moved to a new port pdb, a VDD-level complement of pd that each integrator
  makes from pd with the inverter leaf. In operation pdb is at vdd, so XRP sees vdd less the
  lowest gate swing. With VDD unpowered pdb is 0 V, so XRP conducts and holds gp at the
  unpowered rail while VDDH ramps first.
- The coupling ratio came back near 0.6. The PMOS is 2.5 um wide so that it still carries
  the 1.00 V end below 5 kohm at slow, and the coupling capacitors are 4.3 fF (NMOS) and
  6.3 fF (PMOS).
- The hv devices of qfg_driver see VDDH, the specification's own exception, and now use the
  rated lengths (0.6 um NMOS, 0.5 um PMOS) with their widths scaled to keep their strength.

## Figures

hv_oxide runs the first integrator with a 0.6 V input for four cycles and reads the largest
gate-to-drain, gate-to-source or gate-to-bulk voltage of each hv device from the first phase
1 on (`signoff sim signoff/segdom.toml hv_oxide`, schematic).

| corner | first integrator | worst device | clockgen | coupling, input switch NMOS and PMOS |
|---|---|---|---|---|
| slow | 2.070 V | XMP and XDP of xsrnp and xsrnn | 3.000 V | 0.647, 0.607 |
| tt | 2.213 V | XMP and XDP of xsrnp and xsrnn | 3.300 V | 0.623, 0.586 |
| fast | 2.333 V | XMP, XDP and XRP of xsrnp | 3.600 V | 0.594, 0.562 |

The worst devices are those whose gate gp swings lowest against vdd, in the switches that
pass vrefn. XRP follows within 1 mV of them.

The clockgen figure is clockgen-oxide.md.

The switch on-resistance from qfg_line at slow is 2.685, 2.998 and 3.569 kohm at 0.10, 0.55
and 1.00 V (6.64 kohm at 1.00 V before the change).

## Power-down

hv_oxide then read running cycles only. In power-down pdh sat at VDDH, so the NMOS refresh
device XRN of each QFG switch, the summing-node presets and the CMFB presets held VDDH on
their gates against nodes at 0 to 0.55 V, up to 3.6 V gate to source on XRN at fast. The
note "Power-down presets on VDDH and a release before cmbias had settled" has the fix.
