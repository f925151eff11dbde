# First-integrator core layout

The drawn block is integrator1_core (spice/integrator1_core.spice): OTA1, the six QFG
switches of the input and the DAC, Cs1, Ci1, both trim arrays, the two top-plate switches and
the two summing-node presets. The parent integrator1 keeps the CMFB, the QFG drivers, the DAC
gate and the trim sign inverter, and places the core once as XCORE, so an inner net of the
core is probed as v(xint.xcore.botp). layout/integrator1.py draws it with klayout.db and the
kit's PCells, and `make layout` writes build/gds/integrator1_core.gds.

![integrator1_core](integrator1_layout.png)

## Floorplan

From the bottom up the block holds the OTA1 compensation (RZP, CCP, CCN, RZN), two NMOS and
three PMOS rows of OTA1, the trim and top-plate switch rows, the summing-node presets, the
capacitor array, and four rows of QFG switches. Every row is a mirror image about the
vertical centre line, with the p half on the left. The block is 138 um by 268 um.

- Cs1, Ci1 and the trim units are one 16 by 16 array of 10 fF cap_cmim units (2.53 um
  square) inside a ring of dummies. Cs1 : Ci1 : trim LSB is 20 : 80 : 1 units, so the
  ratios hold at every cap corner.
- Every group is common-centroid. A unit in row r and column c of one quadrant has its p copy
  there and at (15 - r, 15 - c) and its n copy at (r, 15 - c) and (15 - r, c). The trim LSB
  pair sits next to the centre line instead, mirrored, because one unit a side cannot be split.
  26 inner sites are dummies tied to vss.
- The OTA1 input pair is four 5 um units in an ABBA row in its own well, tied to the tail.
  The first-stage loads are fourteen 0.5 um units, interdigitated. The schematic splits
  both into the same units, as repeated instances.
- OTA1 devices are one table at the top of the script (OTA1), placed by OTA1_ROWS, so a
  changed size or an added device is an edit of those two tables.
- The QFG coupling capacitors sit in their own rows outside the hv device rows, so the
  channel of each gate node holds only gate nets and a supply.

## Wiring

Pins leave each row upwards on Metal2 or downwards on Metal4, and each net takes one Metal3
track in the channel between two rows. A net that reaches more than one channel has Metal2
trunks beside the block, on one or both sides. A net and its mirror partner share a track
where their spans do not overlap, otherwise they take neighbouring tracks, and their trunks
sit at mirrored places, so the two halves are wired alike. In the array channels the track
order is fixed, with a vss track between the bottom-plate and top-plate nets and Ci1's two
plates at opposite ends. Top plates reach Metal4 through a TopMetal1 strip and a Metal5
island beside the unit.

## Ports

| port | use |
|---|---|
| vinp, vinn, vrefp, vrefn | QFG switch inputs |
| hnin, hpin, hnq, hpq, hnqb, hpqb | QFG coupling capacitor drives |
| pdh, pdb | QFG refresh and summing-node presets (pdb takes pdhb in integrator1 for now) |
| vcmi, trimlo, trimhi | bench references |
| tsign, tsignb, tmag0 to tmag3 | trim code, one sign input a side |
| p1, p1d, p2, p2d | phases |
| outp, outn, cmctl, ibias, pd | OTA1 |
| vdd, vss | supplies |

## Checks

`signoff run signoff/integrator1.toml` checks the block alone. The layout and the checked
schematic are built by `make layout` first, since signoff builds neither. The checked
schematic (build/lvs/integrator1_core.spice) is the core with its children less their
estimated wire loads, because LVS refuses the ideal capacitors of the schematic and the
extraction supplies the real loads. In signoff/segdom.toml the core is simulated from the
same extraction.

| item | figure | source |
|---|---|---|
| DRC, kit KLayout deck, one thread | 0 errors | layout |
| LVS | 409 devices and 32 ports match | layout |
| wiring capacitance | 3773 fF | extracted layout (capacitance only) |
| area | 37020 um2 | layout |
| sampling_linearity at slow | 21.3 uV (limit 100 uV) | extracted layout, qfg_line |
| fault cs1_plates_crossed | caught by LVS | layout |

The first wiring, before the two halves were wired alike, read 225.1 uV on the same bench
(doc/failures/sampling-linearity.md).

## Known limits

- Each QFG gate node carries about 3.3 fF of wiring (gn) and 2.9 fF (gp), against the
  0.8 fF of the schematic estimate, most of it to the substrate and the supplies. This lowers
  the coupling ratio of the 4.6 fF coupling capacitors.
- The summing nodes carry about 280 fF of wiring each, of which about 51 fF is to their own
  output (in parallel with Ci1) and 22 fF to each other. outp and outn carry about 290 fF.
- OTA1 and the trim rows are wired in channels with side trunks, which is not compact. The
  capacitor array is about a third of the area.
- In the extracted core MOS devices are renumbered, so a bench can no longer probe an OTA1
  device current by name (benches/wakeup.sp reads the OTA1 tail current that way).
