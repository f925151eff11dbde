# Bias mirrors deliver 1.47 times their design current

The uncascoded NMOS mirrors of bias held their drains at about 0.87 V, under the OTA input
diodes, while their 20 nA diode sat at 0.3 V. In weak inversion that drain difference gave
1.47 times the design current on every line (OTA1 tail 415 nA, not 280 nA), and OTA1 drew
about 1.5 uW against its 1.1 uW budget.

## Fix

The input diode is a stack of two: a cascode diode (1u/2u) above the mirror diode (1u/4u).
Each line to an OTA and to cmbias has a cascode of the same size, gated by the top of the
stack, so every mirror drain sits at the diode voltage (237 mV against 232 mV at slow). No
current is added, and the bench source sees about 0.5 V instead of 0.3 V. The timer line
stays uncascoded on the mirror diode, so the clockgen preset timer keeps its current and
its delay.

In power-down the mirror gate is pulled low as before, and the bench current flows through
the cascode diode into that pull-down.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| OTA1 tail (design 280 nA) | 286.1 | 281.4 | 295.2 | ota1_loop, tail_na |
| OTA2 tail (design 120 nA) | 122.7 | 120.7 | 126.6 | ota2_loop, tail_na |

In the whole modulator at tt (signoff sim wakeup --corner tt, schematic) the tails settle
at 281.4 and 120.6 nA, within 10% by 4.9 us after pd release (1.8 us on the previous netlist), and the modulator
wakes in 27.8 us (34.5 us before).

| power at tt | figure | budget | run |
|---|---|---|---|
| OTA1 with CMFB | 1.050 uW (875 nA) | 1.1 uW | ota1_loop, supply_na |
| OTA2 with CMFB | 0.490 uW (408.6 nA) | 0.5 uW | ota2_loop, supply_na |
| whole modulator | 2.106 uW (VDD 1.639, VDDH 0.467) | 5 uW | power |

The OTA figures add the currents of the devices that feed each OTA from VDD (its diode,
tail, replica and output loads) in the loop bench's operating point; the CMFB draws none.

The few percent left over come from the OTAs' own PMOS mirrors (the tail device at 0.40 V
against its 0.39 V diode at slow) and from temperature at fast.
