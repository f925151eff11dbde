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
vertical centre line, with the p half on the left. The block is 137 um by 280 um.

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
- The first trim row holds the top-plate switches and every trim device whose drain and
  source are on quiet or static nets (MX1, MX2, NB, UT, ST). The second holds the gating
  (NH, NL) and the bottom-plate side (MY, SB, UB), and the third the PMOS. The drains and
  sources of the first row leave downwards into a channel that holds no switching net.

## Wiring

Pins leave each row upwards on Metal2 or downwards on Metal4, and each net takes one Metal3
track in the channel between two rows. A net that reaches more than one channel has Metal2
trunks beside the block, on one or both sides. A net and its mirror partner share a track
where their spans do not overlap, otherwise they take neighbouring tracks, and their trunks
sit at mirrored places, so the two halves are wired alike. In the array channels the track
order is fixed, with a vss track between the bottom-plate and top-plate nets and Ci1's two
plates at opposite ends. Top plates reach Metal4 through a TopMetal1 strip and a Metal5
island beside the unit.

The quiet nets are topp, topn, sump, sumn and the x and t nets of both trim arrays. In
phase 2 they all sit on a summing node, so any net that moves beside them puts charge into
the integrator. The trim gating nets (hi, hib, lo) swing 1.2 V on the enabled side only,
and 0.05 fF from one of them to a quiet net moves a full-code injection by about 1 %. The
wiring keeps them apart as follows.

- Outside the array, quiet nets take their own tracks, behind a full-width vss shield
  track. They go to the side of the channel that fewer stubs of other nets cross.
- Partners that need two tracks (the bridges of a net with trunks on both sides) nest, each
  pair inside the one before, between two shields. Every coupling across the halves then
  has its mirror image. The same holds for the other nets' pairs, and in the array channels
  a pair gets a shield on the side away from the vss track.
- Trunks are ordered outwards as follows: the trim gating and its clocks (p1d, p2d, p1dn, hi,
  hib, lo), the array nets of the near half, the array nets of the far half, then the static
  and OTA1 nets. The gating trunks only reach the trim rows, so their tracks cross no quiet
  trunk. The far group has a vss screen at the place of the near group's vss trunk, between
  its bottom-plate and top-plate trunks.
- Every other side trunk has a fixed place, mirrored even where only one side needs it.

## Ports

| port | use |
|---|---|
| vinp, vinn, vrefp, vrefn | QFG switch inputs |
| hnin, hpin, hnq, hpq, hnqb, hpqb | QFG coupling capacitor drives |
| pre | QFG NMOS gate refresh and the summing-node presets, VDD-level, high until the release edge |
| pdb | QFG PMOS gate refresh, the VDD-level complement of pd |
| vcmi, trimlo, trimhi | bench references |
| tsign, tsignb, tmag0 to tmag3 | trim code, one sign input a side |
| p1, p1d, p2, p2d | phases |
| outp, outn, cmctl, ibias | OTA1 |
| pd | OTA1 |
| vdd, vss | supplies |

## Checks

`signoff run signoff/integrator1.toml` checks the block alone. The layout and the checked
schematic are built by `make layout` first, since signoff builds neither. The checked
schematic (build/lvs/integrator1_core.spice) is the core with its children less their
estimated wire loads, because LVS refuses the ideal capacitors of the schematic and the
extraction supplies the real loads. signoff/integrator1.toml simulates Magic's extraction
itself. In signoff/segdom.toml the whole-modulator benches simulate its exact reduction
(`make extraction`, layout/reduce_extraction.py): the dummies with both plates on vss are
dropped and the fingers of each transistor are joined into one device with the summed width,
junction areas and perimeters, while every wiring capacitance stays. That costs about a
sixth less CPU for each Newton iteration (2.99 against 3.56 ms at slow in runs of the
conversion deck started together, commit b84ebe9) with the same bits and integrator outputs
within 0.12 mV of the reference options.

| item | figure | source |
|---|---|---|
| DRC, kit KLayout deck, one thread | 0 errors | layout |
| LVS | 413 devices and 32 ports match | layout |
| wiring capacitance | 4068 fF | extracted layout (capacitance only) |
| area | 38837 um2 | layout |
| sampling_linearity at slow | 6.76 uV (limit 100 uV) | extracted layout, qfg_line |
| fault cs1_plates_crossed | caught by LVS | layout |

DRC, LVS, wiring and area are of the layout with the three-unit replica in OTA1 and 1.8 um
between the MIMs of CCP and CCN (`make extraction`, then `signoff run
signoff/integrator1.toml --only drc,lvs,pex`); sampling_linearity is from
signoff/integrator1.toml in the `.ci/run` of commit ad41ddd.

The Metal5 bottom plates of CCP and CCN are 16.42 um square, so Mn.f asks 0.6 um between
them: beside a line wider than 10 um, over a run of more than 10 um. The kit's KLayout deck
that signoff runs does not report Mn.f between two such separate plates, so no check in CI
measures this space. layout/integrator1.py keeps it in spacing(): two capacitors side by side
in a row, one plate wider than 10 um and both taller than 10 um, stand 2 x 0.6 um (plate
beyond MIM) + 0.6 um apart. No other Metal1 to Metal5 shape of the core is wider than 10 um
(a KLayout region measurement of this layout's GDS, run once outside CI).

The first wiring, before the two halves were wired alike, read 225.1 uV on the same bench
(doc/failures/sampling-linearity.md).

The trim arrays are judged in the whole integrator, from the same extraction, with
`make extraction` and `signoff sim signoff/segdom.toml trim --corner tt --samples 0 -j 1`.
qfg_line at tt comes from `signoff sim signoff/segdom.toml qfg_line --corner tt -j 1`.

| row | figure | limit |
|---|---|---|
| trim_injection | 1.726 % (-22.112 mV at code -15, +22.164 mV at +15) | at most 5 % |
| offset at code 0, no mismatch | 0.006 mV | |
| delivered_linearity at tt | 2757.1 uV with the first fit, 19.1 uV with the present one | at most 100 uV |
| summing_min at tt | 0.0977 V | at least 0.02 V |
| sampling_linearity at tt | 3.0 uV | |

On the first wiring of the core the trim bench read 30.5 % and 4.679 mV
(doc/failures/drawn-trim-injection.md). delivered_linearity first missed by the first and
last steps of the staircase, the only ones without an input change; qfg_line now fits the
input change and the integrator output as linear terms (doc/failures/drawn-delivered-linearity.md).
These figures were read with the amplifiers of commit 9216328, which were taken back
(doc/failures/ota-output-swing.md); in the `.ci/run` of ad41ddd the present netlist read
delivered_linearity at 14.2, 4.7 and 96.8 uV at tt, slow and fast.

## Known limits

- Each QFG gate node carries about 3.3 fF of wiring (gn) and 2.9 fF (gp), against the
  0.8 fF of the schematic estimate, most of it to the substrate and the supplies. This lowers
  the coupling ratio of the 4.6 fF coupling capacitors.
- The summing nodes carry about 290 fF of wiring each, of which about 51 fF is to their own
  output (in parallel with Ci1) and 23 fF to each other. outp and outn carry about 315 fF.
- Ci1 gains 7.1 % from its wiring and the trim capacitance 5.7 %, because most neighbours
  of a Ci1 unit are Ci1 units and the fringe of a trim unit to its Ci1 neighbours adds to Ci1
  too. This is the 1.7 % left in trim_injection.
- Each Cs1 bottom plate has 6.85 fF of wiring to its own summing node and 0.37 fF to the
  other, mostly where its stubs run beside and across those of the neighbouring Ci1 units.
  A change of the input between two phase 1 ends goes into the integrator through the
  difference directly, at about 3 % of the change.
- x, the gates of OTA1's first-stage loads and of their replica diode, carries about 69 fF
  of wiring, o1p and o1n 69 and 60 fF, ibias 87 fF and cmctl 45 fF; spice/ota1.spice carries
  these as its wire estimates.
- OTA1 and the trim rows are wired in channels with side trunks, which is not compact. The
  capacitor array is about a third of the area.
- In the extracted core MOS devices are renumbered, so a bench can no longer probe an OTA1
  device current by name; benches/wakeup.sp reads the bias lines ib1, ib2 and cmbias by voltage.
