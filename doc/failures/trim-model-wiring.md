# The model's trim search parted from the transistors' by two codes

The `.ci/run` of commit 78b747a (OTA1's three-unit replica) read trim_model_code at 2 codes on
samples 4 and 10 (at most 1): the transistor searches picked +6 for untrimmed offsets of
-5.84 and -5.88 mV, the production search on the model +4. The four devices added to OTA1
changed the order of the kit's mismatch draws, so every sample was a new draw (the untrimmed
sigma read 4.55 mV against 4.88 mV before); the two searches had parted by one code on six of
ten samples of the old draws, always with the model's code smaller in magnitude.

## Cause

On the transistors the step of a trim code shrinks in proportion to the sample's offset.
Sample 4 (-5.84 mV) read 4.02 mV for code 4 against 6.0 mV nominal; sample 6 (-9.50 mV)
read 9.51 mV for code 8 against 12.0 mV and 5.75 mV for code 7 against 10.5 mV, which made a
3.76 mV step between codes 7 and 8 and a 0.54 mV step between 8 and 9. The model had the
offset sampled by Cs1 plus half the selected units, as if only the enabled side moved its
top plates. In spice/trim_array.spice both sides move the top plates of the selected units
and only the enabled side moves the bottom plates, and in the drawn core each trim top-plate
net carries 46 to 147 fF of wiring, much of it to nets that stay still (49.9 fF between t1
and t2, 41.7 fF between t2 and t3, 20 to 26 fF to the summing node). Every such capacitance
samples half the offset each cycle.

## Fix

measure/trimwiring.py reads the drawn core's capacitors from the bench's netlist and sums,
for each side and magnitude, Cs1, the selected units and every capacitance from a moving
top-plate net (topp or topn, the array's x node, the selected t nets) to a net that does not
move with it, counting a net of the other side twice. The model multiplies its offset, read
at code 0, by that sum over both sides at the code over the sum at code 0 (model/segdom.sv,
trim_offset_ratio); the selected units' kT/C is that of both sides. Run through the same
arithmetic (offset times ratio plus 1.5 mV a code), the ratios put 15 transistor readings of
that CI run (codes 1 to 9, both signs, eight samples) within 0.2 mV, against up to 3.1 mV
with the old term.
The production search on the new model, run on each sample's transistor offset and block
benches from that CI run (benches.trim production_trim, outside signoff), picked the
transistor search's code on all ten samples, with residuals of -0.225 to +0.741 mV.

model_sndr has no drawn core in its netlist (with it, the planted fault on OTA1's input pair
stopped that bench, because the patched schematic no longer matched the extraction), so it
keeps the ratios of the units alone, 1.75 at code 15 against 1.52 with the wiring, and reads
sndr_full_trim with the larger offset and 1/f noise (78.32 dB at tt, signoff sim model_sndr).
