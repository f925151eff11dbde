# OTA1 output common mode rings after large steps on the drawn core

With a -0.6 V input the first integrator takes its largest step (-0.375 V, d = +1 after a run
of -1) every few periods. On the drawn core, at fast devices with VDD 1.08 V, VDDH 3.0 V and
70 C, OTA1's output common mode stood 11.6, 10.7 and 10.7 mV above vcm at the ends of the
phases 2 that took such a step (48.8, 126.9 and 158.2 us after the start), against 4.4 mV at
the other phase ends, so it never stayed within 10 mV: the wake-up read 156.1 us
(`signoff sim signoff/segdom.toml wakeup --corner fast --at vdd=1.08 --at vddh=3.0 --at
one_record=1 --at vin_dc=-0.6`, commit 6940452 with the long record of the deck, extracted
core). After each such step the common mode fell by about 65 mV while the OTA slewed, came
back at about 0.5 MHz and lost only part of its swing in each half period.

## Why the benches passed

- wakeup recorded 120 us after pd, which ended before the next large step after the
  wake-up, and none of its corners had fast devices with both supplies low.
- ota1_loop read the common-mode margin with the schematic's wire estimates of 0.3 to 2 fF
  on OTA1's nodes, where the extraction has 69 fF on x (the gates of M3 and the replica
  diode MX), 69 and 60 fF on o1p and o1n, 87 fF on ibias, 82 fF on vbcn and 45 fF on cmctl.

## Cause

The first-stage loads follow cmctl through the replica MR into the diode MX. With one unit
each, x is a 20 nA diode node, and its pole fell from about 1.8 MHz on the schematic to about
0.6 MHz with the drawn wiring, near the common-mode crossover. With the extracted estimates
put into spice/ota1.spice and the drawn cmctl wiring into the fixture, ota1_loop reads a
common-mode margin of 41.0 degrees at fast and 40.5 at fast with VDD 1.08 V (55.5 and 55.0
with the old estimates), against the 45 of the row (`signoff sim signoff/segdom.toml
ota1_loop --corner fast`, one-unit replica).

## Fix

MR and MX have three units each, so x carries 60 nA at the same 20 nA a unit as the loads
and its pole sits three times higher; the replica gain, the operating point of cmctl and the
13 units of the second stage stay. It costs 40 nA from VDD and no time points (per period of
the 206 us record at the crossing: 1958 against 1959 Newton iterations, 434 accepted and 122
against 121 rejected points). The three units are drawn in the existing OTA1 rows
(layout/integrator1.py); DRC and LVS pass (413 devices).

| figure | one unit | three units | run |
|---|---|---|---|
| wakeup_n600mv at fast, VDD 1.08 V, VDDH 3.0 V, 70 C | 156.1 us | 31.1 us | wakeup at the crossing, extracted core |
| OTA1 common mode at the phase end after a large step, same | +10.7 mV | +4.4 mV | same |
| ota1_cm_phase_margin at tt, slow, fast | - / - / 41.0 deg | 76.8 / 82.5 / 64.4 deg | ota1_loop, extracted estimates |
| same at fast with VDD 1.08 V | 40.5 deg | 64.0 deg | ota1_loop --at vdd=1.08 |

From 45 us after the start to the end of the -0.6 V record, OTA1's common mode at the phase
ends stays 1.7 to 3.8 mV above vcm at tt, 1.3 to 3.9 mV at slow, 3.8 to 5.3 mV at fast and
4.3 to 5.4 mV at the crossing (`signoff sim signoff/segdom.toml wakeup --corner
tt,slow,fast`, three-unit replica, extracted core). The steady level, about 4 mV at fast,
is that of both OTAs.

In the `.ci/run` of commit 78b747a, the first with the three units, delivered_linearity read
14.3, 4.9 and 97.5 uV at tt, slow and fast (15.8, 4.3 and 137.1 uV in the run of ef76936),
so that row left the pending list; qfg_line's record holds the largest steps at both ends of
the input range, and the reason for the change at fast was not traced.

## A first time point that failed

With the new extraction, the start at VDD (wakeup_from_vdd) at tt stopped at its first time
point ("Timestep too small; initial timepoint", naming xdut.xint1.pdb, and xsrnp_gp with
reltol 1e-4). The router now runs cmctl, which that record starts at VDD, beside the trim
bit-3 gating net xtrn_mb3 (9.3 fF), which started at 0 V while its inverter drives it to VDD
at code 0. Started at VDD, the eight magnitude complements of both trim arrays are at the
level that drives them from the first time point, and the record starts at both tolerances.
Leaving the cmctl start out also let it start, but cmctl is one of the floating nodes that
the record starts at VDD, so it stays.

## Not mended here

With the drawn output wiring (113 fF a side to vss and 26 fF between the outputs) also put
into the loop fixture, ota1_loop read a differential margin of 55.7 degrees at fast (68.7 at
tt, 79.7 at slow) against the 60 of the row, and a common-mode margin of 59.3 degrees. The
fixture carries the summing-node wiring of the drawing but not that output wiring, so
ota1_dm_phase_margin is judged without it.
