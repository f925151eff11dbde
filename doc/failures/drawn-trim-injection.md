# Trim injection on the drawn core was 30 % off

On the first extracted core the trim bench without mismatch read 30.5 % for trim_injection
(limit 5 %), with injected offsets of -29.366 mV at code -15 and +18.661 mV at +15 and a
nominal offset of 4.679 mV at code 0. The schematic reads 0.034 % and about 0 mV.

All figures here are from the extracted layout, `make extraction` followed by
`signoff sim signoff/segdom.toml trim --corner tt --samples 0 -j 1`, unless marked.

## Cause

Wiring capacitance between moving nets and the quiet nets, that is the nets that sit on a
summing node in phase 2 (topp, topn, sump, sumn and the x and t nets of both trim arrays).

- The y bus of each trim array ran beside its x bus for the whole trim channel and side by
  side on adjacent trunks, 25 fF a side. The enabled array's y swings 30 mV, so 25 fF acts
  as an extra trim unit of 2.5 LSB that is there at every code, also at code 0. That alone
  gave most of the nominal offset.
- A net with trunks on both sides and no channel with pins on both sides is joined by a
  full-width bridge track in its lowest channel. The bridges of topp, topn, the t nets and
  the b nets all landed in the first trim channel as neighbours, so topn lay beside
  xtrp.t1 (15.1 fF) and topp beside xtrn.b1 (14.4 fF) with no mirror image on the other half.
  Couplings from one array's b nets into the other side's quiet nets trim with the wrong
  sign.
- p1dn ran beside x (8.4 and 8.7 fF) and the b trunks ran next to the top-plate trunks
  of the far half (3.7 fF from xtrp.b1 to topp).
- With these gone, the trim gating nets (hi, hib, lo), which swing 1.2 V on the enabled side
  only, still coupled 0.03 to 0.06 fF into each top-plate and t net where their tracks
  crossed the quiet trunks. Over the four t nets that is about 2 % of a full-code injection.

A charge model of phase 2 (the charge that the moving nets put into the quiet nets of each
side, divided by Ci1 with its wiring to the outputs) reproduces runs 1, 2 and 6 below within
0.3 % of the 22.5 mV full scale, and run 0 within 3 %. Runs on the extracted netlist with
parts of its wiring removed confirm that only the couplings that touch the quiet nets
matter.

## Attempts

| run | layout or netlist | injection_error | at -15 | at +15 | at 0 |
|---|---|---|---|---|---|
| 0 | first drawn core | 30.5 % | -29.366 mV | 18.661 mV | 4.679 mV |
| 1 | quiet nets on own tracks behind vss shields, quiet trim row apart, far-half vss screen, fixed trunk places | 5.175 % | -21.335 mV | 21.753 mV | -0.168 mV |
| 2 | run 1 with every partner pair outside the array nested between shields | 5.124 % | -21.347 mV | 21.762 mV | -0.169 mV |
| 3 | run 1 netlist with all wiring capacitance removed (diagnostic) | 0.047 % | -22.490 mV | 22.490 mV | 0.000 mV |
| 4 | run 2 netlist with only the couplings that touch quiet nets (diagnostic) | 5.190 % | -21.332 mV | 21.764 mV | -0.160 mV |
| 5 | run 2 netlist without the couplings that touch quiet nets (diagnostic) | 0.033 % | -22.493 mV | 22.493 mV | 0.000 mV |
| 6 | run 2 with the gating and clock trunks inside the array nets' | 1.726 % | -22.112 mV | 22.164 mV | 0.006 mV |
| 7 | run 6 netlist with only the couplings of the charge model (diagnostic) | 1.760 % | -22.177 mV | 22.104 mV | 0.016 mV |

Runs 3, 4, 5 and 7 ran `python3 -m benches.trim` by hand on a copy of the netlist that
signoff had written, with the wiring capacitors commented out.

## Fix

Run 6 is the layout as it stands (doc/integrator1_layout.md, Wiring). The remaining 1.7 %
is a common gain error. Ci1 grows by 7.1 % with its wiring (51 fF from each summing node
to its own output besides the units, and 12 fF from the top plates and the selected t nets),
and the trim capacitance by only 5.7 % (8.6 fF of its own plate-to-plate wiring). Each unit
sees the same fringe to its own plates, but most neighbours of a Ci1 unit are Ci1 units, so
their fringe adds to Ci1, while the fringe of a trim unit to its Ci1 neighbours also adds
to Ci1.
