# Segdom datasheet

Segdom is a fully differential, second-order, single-bit switched-capacitor delta-sigma
modulator on IHP SG13G2. It converts a 250 Hz band at a 128 kHz clock (OSR 256) with a full
scale of ±0.9 V differential, and runs from a 1.2 V core supply (VDD) and a 3.3 V supply
(VDDH) that drives only its switch gates. A sinc3 decimator by 64 turns the bit stream into
19-bit words at 2 kHz.

## Design

The loop has two switched-capacitor integrators, a comparator and a one-bit DAC. The first
integrator samples the input on Cs1 (200 fF a side) and integrates onto Ci1 (800 fF). The
second samples the first integrator's output on Cs21 and the DAC level on Cs22 (50 fF each)
and integrates onto Ci2 (200 fF). Both DACs switch vrefp or vrefn onto their sampling
capacitors in the delayed phase 2, so the full scale is vrefp - vrefn. Sampling is
bottom-plate, on non-overlapping phases made from clk: phase 1 while clk is high, phase 2
while it is low.

Every switch that passes a mid-rail or full-range signal is a quasi-floating-gate (QFG)
transmission gate of sg13_hv devices. Its gates rest at their off rails through
diode-connected rest devices and are kicked on through cap_cmim coupling capacitors by hv
inverters on VDDH. The switch then conducts from 0 V to VDD without a clock doubler.

Both amplifiers are two-stage Miller OTAs in weak inversion with a PMOS input pair. Their
summing nodes sit at vcmi and their outputs at vcm, held by a switched-capacitor CMFB. The
comparator takes the second integrator's output through a switched-capacitor level
shifter and decides with a dynamic latch at the end of phase 1. An SR latch holds the
decision for the DAC and dout.

The first integrator carries a trim array on each side, sign and magnitude, which adds an
input-referred offset to cancel that of OTA1 (see Trim code).

pd powers the modulator down. It stops the phases, holds the comparator in reset and turns
off the bias and both OTAs. In power-down the integrators are preset to zero charge and the
QFG gates rest at their off rails, which needs no VDDH. After pd falls, a timer in clockgen
lets the bias lines settle and then releases the presets at a falling clock edge. The first
phase 1 after release is a whole one, and the first decision is always -1. pd must be high
while either supply ramps, and the supplies may come up in either order.

The first-integrator core (OTA1, its QFG switches, Cs1, Ci1 and the trim arrays) is drawn.
The other blocks are schematics with estimated wire loads.

![First-integrator core, integrator1_core, 137 um by 280 um](integrator1_layout.png)

## Pins

The top cell is segdom.

| pin | direction | level | use |
|---|---|---|---|
| vdd | supply | 1.2 V | core supply |
| vddh | supply | 3.3 V | QFG gate drivers and the pdh level shifter |
| vss | supply | 0 V | ground |
| clk | input | VDD logic | 128 kHz clock, 50 % duty; phase 1 while high |
| pd | input | VDD logic | power-down, active high |
| vinp, vinn | input | analog, about vcm | differential input, ±0.9 V full scale |
| vrefp | input | 1.00 V | DAC reference, high |
| vrefn | input | 0.10 V | DAC reference, low |
| vcm | input | 0.55 V | OTA output common mode |
| vcmi | input | 0.30 V | OTA input common mode and summing-node preset |
| ibias | input | 20 nA into the pin | bias current for every block |
| trimlo, trimhi | input | 0.30 V, 0.33 V | trim references |
| trim0 to trim3 | input | VDD logic | trim magnitude, trim0 is the LSB |
| trim4 | input | VDD logic | trim sign, high for a negative offset |
| dout | output | VDD logic | bit stream, high for +1 |

dout settles in phase 2 and holds until the next phase 1 ends. The benches read it in the
middle of phase 2. Each input pin charges 200 fF every period, so the source must settle
within half a period. The benches drive each input through 1 kohm with 2 pF to ground.

The wake-up figures hold for ibias driven as in the benches: an ideal 20 nA source with no
capacitance of its own at the pin, only the modulator's wiring. In power-down the lower of
the two stacked input diodes is held at vss, so after pd falls the 20 nA must lift the pin
by one more gate-source voltage, and the preset timer, mirrored from that diode, waits for
it. Capacitance at ibias therefore delays the preset release. With 5 pF from ibias to
ground, the slow corner released the presets 124.9 us after pd and woke up at 154.4 us,
past the 100 us limit (one signoff sim run of the wakeup bench at slow, -0.6 V, with that
capacitor added to a copy of commit ee08881, transistors with the first integrator
extracted; it is not among the signoff runs). No smaller capacitance was run, so no bound
is given.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| temperature | 0 | 27 | 70 | C |
| clock | | 128 | | kHz |
| oversampling ratio | | 256 | | |
| signal band | | 250 | | Hz |
| reference, vrefp - vrefn | | 0.9 | | V |
| ibias | | 20 | | nA |

The references are bench voltages, each through 1 kohm with 10 pF to ground (vrefp and vrefn
through 100 ohm). The figures below are read at three corners.

| corner | MOS | VDD | VDDH | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 27 C | typical |
| slow | ss | 1.08 V | 3.0 V | 0 C | wcs |
| fast | ff | 1.32 V | 3.6 V | 70 C | bcs |

## Trim code

The trim code is sign and magnitude. trim0 to trim3 select binary-weighted 10 fF units (10
to 80 fF), which are switched like Cs1 between trimlo and trimhi. One step adds 1.5 mV of
input-referred offset, so the range is about ±22.5 mV at codes -15 and +15. trim4 low adds a
positive offset and trim4 high a negative one. Both sides select the same units and only
the side named by the sign moves their bottom plates, so both summing nodes see the same
load at every code.

The trim bench reads the offset with the input shorted and the DAC feedback off, where the
first integrator drifts by the offset every period. A binary search on sign and magnitude,
followed by a check of both neighbours of the chosen code, keeps the code with the smallest
residual.

In production the offset is read from the decimated words instead: the input is shorted, the
mean of 64 words gives the offset, and the same search picks the code. This procedure is run
on the real-number model of each mismatch sample in the trim bench (rows trim_model_residual
and trim_model_code).

## Decimator

The decimator is a sinc3 filter with a decimation of 64, which gives one word every 64
clock periods (2 kHz). A word runs from 0 (every bit -1) to 262144 (every bit +1), so it
takes 19 bits, and the input is 0.9 V × (word / 131072 - 1). The filter spans three words
of input, so the first two words after reset are dropped and valid first rises at the third
word boundary.

| port | direction | width | use |
|---|---|---|---|
| clk | input | 1 | the modulator clock |
| rst | input | 1 | reset, synchronous, active high |
| din | input | 1 | dout of the modulator, taken at the rising clock edge |
| word | output | 19 | filtered word, unsigned |
| valid | output | 1 | high for one clock period with each new word |

## Results

The table gives the worst figure at each corner from the signoff run in {{run}} of commit
{{commit}}. Where a row is read at several inputs or mismatch samples, the worst one is
given and named in parentheses. Worst means nearest to the limit, or furthest past it. A
blank cell is a corner at which the specification does not ask for the row, and a row that
is not measured yet is blank throughout.

The source column says what was simulated:

- model: the real-number model of the loop, with block parameters simulated at the same
  corner.
- transistors, first integrator extracted: ngspice on the modulator, or on the first
  integrator with its clock and bias blocks, with the drawn core from its extracted layout
  (capacitance only) and the other blocks as schematics.
- schematic: the amplifier's loop bench on the schematic.
- logic: the decimator in logic simulation and its place-and-route flow.

{{spec_table}}

The rows measure the following.

{{spec_rows}}

## Plots

![Output spectrum at -6 dBFS](datasheet_spectrum.png)

Output spectrum of a -6 dBFS sine at tt, from the model (model_sndr in the run of commit
{{commit}}). The bit stream is windowed, and the power of each bin is given against full
scale. The dashed line is the band edge.

![DC transfer](datasheet_dc_transfer.png)

Decoded against applied DC input at tt, slow and fast, and the decoding error, from the first
128 decisions after release (conversion in the run of commit {{commit}}, transistors with the
first integrator extracted).

![Wake-up](datasheet_wakeup.png)

Common modes of both OTA outputs after pd falls at tt, at each DC input (wakeup in the run of
commit {{commit}}, transistors with the first integrator extracted). The dots are the reads 20
ns before the end of each phase, which the bench judges against the band of vcm ±10 mV. The
dashed lines are the wake-up times that the bench read, and inputs that wake together share
one line.

![QFG sampling](datasheet_sampling.png)

Differential voltage held on Cs1 after the top-plate switch opens, against the applied input,
and its deviation from the best-fit line, at slow (qfg_line in the run of commit {{commit}},
transistors with the first integrator extracted).
