.subckt integrator1 vinp vinn vrefp vrefn vcm vcmi trimlo trimhi tsign tmag0 tmag1 tmag2 tmag3
+ outp outn cmbias ibias p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pd vdd vddh vss

* AMPLIFIER
* sump sits on the inverting input and carries the vinp charge, so outp rises with vinp
XOTA sumn sump outp outn cmctl ibias pd vdd vss ota1
XCMFB outp outn vcm cmbias cmctl p1 p1b p2 p2b pdh vdd vss cmfb

* SAMPLING CAPACITORS
* Cs1 = 4 x 50 fF each side
XCSp0 topp botp cap_cmim w=5.72u l=5.72u
XCSp1 topp botp cap_cmim w=5.72u l=5.72u
XCSp2 topp botp cap_cmim w=5.72u l=5.72u
XCSp3 topp botp cap_cmim w=5.72u l=5.72u
XCSn0 topn botn cap_cmim w=5.72u l=5.72u
XCSn1 topn botn cap_cmim w=5.72u l=5.72u
XCSn2 topn botn cap_cmim w=5.72u l=5.72u
XCSn3 topn botn cap_cmim w=5.72u l=5.72u

* INTEGRATING CAPACITORS
* Ci1 = 16 x 50 fF each side
XCIp0 sump outp cap_cmim w=5.72u l=5.72u
XCIp1 sump outp cap_cmim w=5.72u l=5.72u
XCIp2 sump outp cap_cmim w=5.72u l=5.72u
XCIp3 sump outp cap_cmim w=5.72u l=5.72u
XCIp4 sump outp cap_cmim w=5.72u l=5.72u
XCIp5 sump outp cap_cmim w=5.72u l=5.72u
XCIp6 sump outp cap_cmim w=5.72u l=5.72u
XCIp7 sump outp cap_cmim w=5.72u l=5.72u
XCIp8 sump outp cap_cmim w=5.72u l=5.72u
XCIp9 sump outp cap_cmim w=5.72u l=5.72u
XCIp10 sump outp cap_cmim w=5.72u l=5.72u
XCIp11 sump outp cap_cmim w=5.72u l=5.72u
XCIp12 sump outp cap_cmim w=5.72u l=5.72u
XCIp13 sump outp cap_cmim w=5.72u l=5.72u
XCIp14 sump outp cap_cmim w=5.72u l=5.72u
XCIp15 sump outp cap_cmim w=5.72u l=5.72u
XCIn0 sumn outn cap_cmim w=5.72u l=5.72u
XCIn1 sumn outn cap_cmim w=5.72u l=5.72u
XCIn2 sumn outn cap_cmim w=5.72u l=5.72u
XCIn3 sumn outn cap_cmim w=5.72u l=5.72u
XCIn4 sumn outn cap_cmim w=5.72u l=5.72u
XCIn5 sumn outn cap_cmim w=5.72u l=5.72u
XCIn6 sumn outn cap_cmim w=5.72u l=5.72u
XCIn7 sumn outn cap_cmim w=5.72u l=5.72u
XCIn8 sumn outn cap_cmim w=5.72u l=5.72u
XCIn9 sumn outn cap_cmim w=5.72u l=5.72u
XCIn10 sumn outn cap_cmim w=5.72u l=5.72u
XCIn11 sumn outn cap_cmim w=5.72u l=5.72u
XCIn12 sumn outn cap_cmim w=5.72u l=5.72u
XCIn13 sumn outn cap_cmim w=5.72u l=5.72u
XCIn14 sumn outn cap_cmim w=5.72u l=5.72u
XCIn15 sumn outn cap_cmim w=5.72u l=5.72u

* SUMMING-NODE CAPACITORS
* The bottom-plate step at each phase-2 start reaches the summing nodes before OTA1 can
* answer. 300 fF on each node keep it above vss for a 0.8 V step at every corner, where the
* off NMOS on it would leak signal charge. The two sides step a nanosecond apart, so
* capacitors between the nodes would not serve. They raise the OTA1 noise gain from about
* 5.4 to 6.9.
XCGP0 sump vss cap_cmim w=5.72u l=5.72u
XCGP1 sump vss cap_cmim w=5.72u l=5.72u
XCGP2 sump vss cap_cmim w=5.72u l=5.72u
XCGP3 sump vss cap_cmim w=5.72u l=5.72u
XCGP4 sump vss cap_cmim w=5.72u l=5.72u
XCGP5 sump vss cap_cmim w=5.72u l=5.72u
XCGN0 sumn vss cap_cmim w=5.72u l=5.72u
XCGN1 sumn vss cap_cmim w=5.72u l=5.72u
XCGN2 sumn vss cap_cmim w=5.72u l=5.72u
XCGN3 sumn vss cap_cmim w=5.72u l=5.72u
XCGN4 sumn vss cap_cmim w=5.72u l=5.72u
XCGN5 sumn vss cap_cmim w=5.72u l=5.72u

* TOP-PLATE SWITCHES
XTOPP topp sump vcmi p1 p2 vss topswitch
XTOPN topn sumn vcmi p1 p2 vss topswitch

* BOTTOM-PLATE SWITCHES
* VDD-level complement of pd for the PMOS gate refresh
XPDB pd pdb vdd vss inverter
* input on phase 1d; q = 1 puts vrefp on the p side and vrefn on the n side in phase 2d
XDRIN p1d hnin hpin vdd vddh vss qfg_driver
XSINP vinp botp hnin hpin pdh pdb vdd vss qfg_switch
XSINN vinn botn hnin hpin pdh pdb vdd vss qfg_switch
XGATE p2d q qb dacq dacqb vdd vss dacgate
XDRQ dacq hnq hpq vdd vddh vss qfg_driver
XDRQB dacqb hnqb hpqb vdd vddh vss qfg_driver
XSRPP vrefp botp hnq hpq pdh pdb vdd vss qfg_switch
XSRNN vrefn botn hnq hpq pdh pdb vdd vss qfg_switch
XSRNP vrefn botp hnqb hpqb pdh pdb vdd vss qfg_switch
XSRPN vrefp botn hnqb hpqb pdh pdb vdd vss qfg_switch

* TRIM
* Sign and magnitude: both arrays switch the selected units, and only the array that the
* sign enables moves its bottom plates. tsign high injects a negative input-referred offset.
XSIGN tsign tsignb vdd vss inverter
XTRP sump vcmi tsign tmag0 tmag1 tmag2 tmag3 trimlo trimhi p1 p1d p2 p2d vdd vss trim_array
XTRN sumn vcmi tsignb tmag0 tmag1 tmag2 tmag3 trimlo trimhi p1 p1d p2 p2d vdd vss trim_array

* POWER-DOWN PRESETS
* summing nodes to vcmi here; outputs and CMFB capacitors inside cmfb
XPSP sump vcmi pdh vss pdswitch
XPSN sumn vcmi pdh vss pdswitch

* WIRE LOADS
XWsump sump vss cparasitic c=8f
XWsumn sumn vss cparasitic c=8f
XWbotp botp vss cparasitic c=6f
XWbotn botn vss cparasitic c=6f
XWoutp outp vss cparasitic c=10f
XWoutn outn vss cparasitic c=10f
XWtopp topp vss cparasitic c=4f
XWtopn topn vss cparasitic c=4f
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
