.subckt integrator1 vinp vinn vrefp vrefn vcm vcmi trimlo trimhi tsign tmag0 tmag1 tmag2 tmag3
+ outp outn cmbias ibias p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh vss

* DRAWN CORE
* OTA1, its QFG switches, Cs1, Ci1, the trim arrays and the summing-node presets
XCORE vinp vinn vrefp vrefn hnin hpin hnq hpq hnqb hpqb pre pdb vcmi trimlo trimhi
+ tsign tsignb tmag0 tmag1 tmag2 tmag3 p1 p1d p2 p2d outp outn cmctl ibias pd vdd vss integrator1_core

* COMMON-MODE FEEDBACK
XCMFB outp outn vcm cmbias cmctl p1 p1b p2 p2b pdh vdd vss cmfb

* SWITCH DRIVERS
* pdb, the VDD-level complement of pd, holds the PMOS gate refresh
XPDB pd pdb vdd vss inverter
XDRIN p1d hnin hpin vdd vddh vss qfg_driver
XGATE p2d q qb dacq dacqb vdd vss dacgate
XDRQ dacq hnq hpq vdd vddh vss qfg_driver
XDRQB dacqb hnqb hpqb vdd vddh vss qfg_driver

* TRIM SIGN
* tsign high injects a negative input-referred offset
XSIGN tsign tsignb vdd vss inverter

* WIRE LOADS
XWhnin hnin vss cparasitic c=4f
XWhpin hpin vss cparasitic c=4f
XWhnq hnq vss cparasitic c=4f
XWhpq hpq vss cparasitic c=4f
XWhnqb hnqb vss cparasitic c=4f
XWhpqb hpqb vss cparasitic c=4f
XWL0 dacq vss cparasitic c=0.3f
XWL1 dacqb vss cparasitic c=0.3f
XWL2 tsignb vss cparasitic c=0.3f
XWpdb pdb vss cparasitic c=2f
.ends integrator1
