.subckt qfg_driver in hn hp vdd vddh vss

* INPUT COMPLEMENT
XMI1 inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2 inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* LEVEL SHIFTER
* Every hv device here sees VDDH across its oxide, which the specification allows for the
* VDDH level shifters and drivers alone, so each keeps the lengths that the SG13G2 process
* specification rates (sections 2.4 and 2.5): 0.6 um or longer for NMOS, 0.5 um for PMOS.
* Pull-downs see only VDD on their gates (1.08 V against an hv threshold near 0.85 V at ss, 0 C),
* so the cross-coupled loads are long and narrow to lose the fight at every corner.
XML1 x in vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 y inb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 x y vddh vddh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 y x vddh vddh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-UP STATE
* With VDDH up before VDD neither pull-down can act, and y rises ahead of x. The capacitor
* holds y near 0 while VDDH ramps, and the helper makes the y side a full inverter of x, so
* the latch settles with x at VDDH and y at 0, its pd state. No capacitor goes on x, because
* its rise opens the QFG switches after in falls and sets the phase gap.
XMH y x vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; several times MP2 at equal drive
XCY y vss cap_cmim w=1.2u l=1.2u ; about 2.4 fF, y peaks near 0.4 V in a 2 us ramp at slow

* OUTPUT INVERTERS
* x is low while in is high, so hn = not x rises to vddh; hp = not y falls to vss.
* The hn inverter is skewed to trip low, so hn falls early in the slow rise of x after in
* falls. That wins back what the helper and capacitor cost on the phase gap.
XMN3 hn x vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 hn x vddh vddh sg13_hv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMN4 hp y vss vss sg13_hv_nmos w=0.7u l=0.6u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMP4 hp y vddh vddh sg13_hv_pmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* WIRE LOADS
XWX x vss cparasitic c=0.5f
XWY y vss cparasitic c=0.5f
XWN hn vss cparasitic c=2f
XWP hp vss cparasitic c=2f
XWL0 inb vss cparasitic c=0.3f
.ends qfg_driver
