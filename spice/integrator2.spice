.subckt integrator2 in1p in1n vrefp vrefn vcm vcmi outp outn cmbias ibias
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh vss

* AMPLIFIER
XOTA sumn sump outp outn cmctl ibias pd vdd vss ota2
XCMFB outp outn vcm cmbias cmctl p1 p1b p2 p2b pdh vdd vss cmfb

* SAMPLING CAPACITORS
* Cs21 takes vcm and Cs22 the DAC level in phase 2; one 50 fF unit each; tops shared
XCS21p topp b21p cap_cmim w=5.72u l=5.72u
XCS22p topp b22p cap_cmim w=5.72u l=5.72u
XCS21n topn b21n cap_cmim w=5.72u l=5.72u
XCS22n topn b22n cap_cmim w=5.72u l=5.72u

* INTEGRATING CAPACITORS
* Ci2 = 4 x 50 fF each side
XCIp0 sump outp cap_cmim w=5.72u l=5.72u
XCIp1 sump outp cap_cmim w=5.72u l=5.72u
XCIp2 sump outp cap_cmim w=5.72u l=5.72u
XCIp3 sump outp cap_cmim w=5.72u l=5.72u
XCIn0 sumn outn cap_cmim w=5.72u l=5.72u
XCIn1 sumn outn cap_cmim w=5.72u l=5.72u
XCIn2 sumn outn cap_cmim w=5.72u l=5.72u
XCIn3 sumn outn cap_cmim w=5.72u l=5.72u

* TOP-PLATE SWITCHES
XTOPP topp sump vcmi p1 p2 vss topswitch
XTOPN topn sumn vcmi p1 p2 vss topswitch

* BOTTOM-PLATE SWITCHES
* VDD-level complement of pd for the PMOS gate refresh
XPDB pd pdb vdd vss inverter
XDRIN p1d hnin hpin vdd vddh vss qfg_driver
XS21P in1p b21p hnin hpin pre pdb vdd vss qfg_switch
XS22P in1p b22p hnin hpin pre pdb vdd vss qfg_switch
XS21N in1n b21n hnin hpin pre pdb vdd vss qfg_switch
XS22N in1n b22n hnin hpin pre pdb vdd vss qfg_switch
XDRCM p2d hncm hpcm vdd vddh vss qfg_driver
XSCMP vcm b21p hncm hpcm pre pdb vdd vss qfg_switch
XSCMN vcm b21n hncm hpcm pre pdb vdd vss qfg_switch
XGATE p2d q qb dacq dacqb vdd vss dacgate
XDRQ dacq hnq hpq vdd vddh vss qfg_driver
XDRQB dacqb hnqb hpqb vdd vddh vss qfg_driver
XSRPP vrefp b22p hnq hpq pre pdb vdd vss qfg_switch
XSRNN vrefn b22n hnq hpq pre pdb vdd vss qfg_switch
XSRNP vrefn b22p hnqb hpqb pre pdb vdd vss qfg_switch
XSRPN vrefp b22n hnqb hpqb pre pdb vdd vss qfg_switch

* POWER-DOWN PRESETS
XPSP sump vcmi pre vss pdswitch
XPSN sumn vcmi pre vss pdswitch

* WIRE LOADS
XWsump sump vss cparasitic c=5f
XWsumn sumn vss cparasitic c=5f
XWb21p b21p vss cparasitic c=3f
XWb21n b21n vss cparasitic c=3f
XWb22p b22p vss cparasitic c=3f
XWb22n b22n vss cparasitic c=3f
XWoutp outp vss cparasitic c=8f
XWoutn outn vss cparasitic c=8f
XWtopp topp vss cparasitic c=3f
XWtopn topn vss cparasitic c=3f
XWhnin hnin vss cparasitic c=5f
XWhpin hpin vss cparasitic c=5f
XWhncm hncm vss cparasitic c=3f
XWhpcm hpcm vss cparasitic c=3f
XWhnq hnq vss cparasitic c=3f
XWhpq hpq vss cparasitic c=3f
XWhnqb hnqb vss cparasitic c=3f
XWhpqb hpqb vss cparasitic c=3f
XWL0 dacq vss cparasitic c=0.3f
XWL1 dacqb vss cparasitic c=0.3f
XWpdb pdb vss cparasitic c=2f
.ends integrator2
