# OTA1 output stage leaves saturation at full swing

With a 0.6 V input the first netlists took out1n to 0.218 V, where the cascode M7n had
91 mV against a 110 mV saturation voltage and M6n only 9 mV of margin. The slow corner was
not measured at full swing. Each output swings vcm +/- 0.34 V for a 0.6 V conversion, down
to 0.21 V.

## Fix

The NMOS cascode of the output stage (M7 and its bias MCB, MCD1, MCD2, MCOFF) is gone,
so M6 drives the output directly and needs only its own saturation voltage of about
0.1 V. ota2 follows, as the scaled copy. ota1_loop now sweeps the DC output difference over
+/- 0.68 V and prints the open-loop gain at balance and its minimum over that swing, and
the smallest vds - vdsat of the nine signal-path devices (MT, M1, M3, M6, M8 on both sides).

| figure | tt | slow | fast |
|---|---|---|---|
| ota1 dc_gain_db (balance) | 62.41 | 63.14 | 61.31 |
| ota1 dc_gain_min_db (outputs vcm +/- 0.34 V) | 61.54 | 62.02 | 60.48 |
| ota1 sat_margin_mv | 91.8 (M8N) | 95.1 (M8P) | 41.3 (M3P) |
| ota2 dc_gain_db (balance) | 63.07 | 63.94 | 60.51 |
| ota2 dc_gain_min_db (same swing) | 62.19 | 62.81 | 59.83 |
| ota2 sat_margin_mv | 97.8 | 91.2 | 4.3 (M3P) |

signoff sim ota1_loop and ota2_loop at each corner, schematic. A project row holds the
OTA1 saturation margin at zero or more at every corner.

## What it costs and what was tried

Without the cascode the gain is about 62 dB, not the 80 dB of the first netlists. The lv
NMOS of the kit has an early voltage of only 1.2 to 1.6 V at these currents (M3 118 nS and
M6 167 nS of output conductance at the slow corner), so both stages stop near 31 dB each.
A working copy at slow (one ngspice run, several sizes by alterparam) gave:

| M3 (W/L) | M6 (W/L) | gain at balance (dB) |
|---|---|---|
| 3.5u/2u | 2u/2u | 62.9 |
| 3.5u/4u | 2u/2u | 65.1 |
| 3.5u/2u | 2u/4u | 64.2 |
| 3.5u/4u | 2u/4u | 66.3 |
| 7u/4u | 4u/4u | 65.0 |
| 3.5u/2u | 1u/2u | 63.1 |

Doubling a length buys about 2 dB and doubles the area at x, which slows the common-mode
loop, so the lengths stay. With Cs1/Ci1 = 0.25 a gain of 60 dB leaks the first integrator
by about 2.5e-4 a cycle, which moves a 0.6 V conversion by roughly 0.3 mV; the conversion
rows at every corner are the check. The trim bench without mismatch reads 0.235% of
injection error at codes -15 and +15 (0.034% on the first netlists), and with mismatch the
trimmed offset stays within -0.586 to +0.605 mV over the ten samples (signoff sim trim
--corner tt, schematic).

With M6 at 2u/2u the first-stage loads M3 sat at only 7.2 mV past saturation at fast with
outputs at +/- 0.68 V (ota1_loop at fast), because the first-stage output sits at the gate
voltage of M6, which is lowest at fast. M6 narrowed to 1u/2u raises that node (by 35 mV at
slow in the sweep above) and gives 41.3 mV at fast. The same change in ota2 (M6 at 0.5u/2u) dropped its differential margin at
fast to 59.7 degrees against 60 (signoff sim ota2_loop --corner fast), so ota2 keeps 1u/2u
and its M3 margin of 4.3 mV at fast, still positive.

## Taken back

The output stages without cascodes (and with cmctl acting through the first stage only) did
not keep the output common mode; the attempts to keep it, with their figures and runs, are
attempts 2 to 7 of doc/failures/ota1-cm-loop.md, and attempt 8 there is this return. On the whole modulator with the drawn core extracted,
OTA1's common mode sat about 10 mV high in phase 1 at fast with no capacitor at cmctl, and
wakeup read 115.3 us there (signoff sim wakeup --corner fast on commit 9533151 with that
capacitor taken out). The amplifiers and cmfb went back to the netlists of commit 05bd355, on
the cascoded bias mirrors of doc/failures/bias-mirror-current.md; that read 28.7, 26.2 and
35.2 us at tt, slow and fast. With exact bias currents the old OTA1 reads its saturation
margin over the swing as -4.0 mV at tt and -24.1 mV at fast without the cascode M7 in the
list, and -9.9 mV at slow with it (signoff sim ota1_loop), so the row ota1_saturation, held
at slow where the specification asks it, is missed and stands in signoff/pending. OTA2's compensation capacitor grew by 10% for its differential
margin at fast (59.4 to 63.6 degrees).
