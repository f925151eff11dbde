.subckt integrator1_core vinp vinn vrefp vrefn hnin hpin hnq hpq hnqb hpqb pre pdb vcmi
+ trimlo trimhi tsign tsignb tmag0 tmag1 tmag2 tmag3 p1 p1d p2 p2d outp outn cmctl ibias pd vdd vss

* AMPLIFIER
* sump sits on the inverting input and carries the vinp charge, so outp rises with vinp
XOTA sumn sump outp outn cmctl ibias pd vdd vss ota1

* SAMPLING CAPACITORS
* Cs1 : Ci1 : trim LSB is 20 : 80 : 1 units of the 10 fF trim unit, all in one common-centroid array
XCSp0 topp botp cap_cmim w=2.53u l=2.53u
XCSp1 topp botp cap_cmim w=2.53u l=2.53u
XCSp2 topp botp cap_cmim w=2.53u l=2.53u
XCSp3 topp botp cap_cmim w=2.53u l=2.53u
XCSp4 topp botp cap_cmim w=2.53u l=2.53u
XCSp5 topp botp cap_cmim w=2.53u l=2.53u
XCSp6 topp botp cap_cmim w=2.53u l=2.53u
XCSp7 topp botp cap_cmim w=2.53u l=2.53u
XCSp8 topp botp cap_cmim w=2.53u l=2.53u
XCSp9 topp botp cap_cmim w=2.53u l=2.53u
XCSp10 topp botp cap_cmim w=2.53u l=2.53u
XCSp11 topp botp cap_cmim w=2.53u l=2.53u
XCSp12 topp botp cap_cmim w=2.53u l=2.53u
XCSp13 topp botp cap_cmim w=2.53u l=2.53u
XCSp14 topp botp cap_cmim w=2.53u l=2.53u
XCSp15 topp botp cap_cmim w=2.53u l=2.53u
XCSp16 topp botp cap_cmim w=2.53u l=2.53u
XCSp17 topp botp cap_cmim w=2.53u l=2.53u
XCSp18 topp botp cap_cmim w=2.53u l=2.53u
XCSp19 topp botp cap_cmim w=2.53u l=2.53u
XCSn0 topn botn cap_cmim w=2.53u l=2.53u
XCSn1 topn botn cap_cmim w=2.53u l=2.53u
XCSn2 topn botn cap_cmim w=2.53u l=2.53u
XCSn3 topn botn cap_cmim w=2.53u l=2.53u
XCSn4 topn botn cap_cmim w=2.53u l=2.53u
XCSn5 topn botn cap_cmim w=2.53u l=2.53u
XCSn6 topn botn cap_cmim w=2.53u l=2.53u
XCSn7 topn botn cap_cmim w=2.53u l=2.53u
XCSn8 topn botn cap_cmim w=2.53u l=2.53u
XCSn9 topn botn cap_cmim w=2.53u l=2.53u
XCSn10 topn botn cap_cmim w=2.53u l=2.53u
XCSn11 topn botn cap_cmim w=2.53u l=2.53u
XCSn12 topn botn cap_cmim w=2.53u l=2.53u
XCSn13 topn botn cap_cmim w=2.53u l=2.53u
XCSn14 topn botn cap_cmim w=2.53u l=2.53u
XCSn15 topn botn cap_cmim w=2.53u l=2.53u
XCSn16 topn botn cap_cmim w=2.53u l=2.53u
XCSn17 topn botn cap_cmim w=2.53u l=2.53u
XCSn18 topn botn cap_cmim w=2.53u l=2.53u
XCSn19 topn botn cap_cmim w=2.53u l=2.53u

* INTEGRATING CAPACITORS
XCIp0 sump outp cap_cmim w=2.53u l=2.53u
XCIp1 sump outp cap_cmim w=2.53u l=2.53u
XCIp2 sump outp cap_cmim w=2.53u l=2.53u
XCIp3 sump outp cap_cmim w=2.53u l=2.53u
XCIp4 sump outp cap_cmim w=2.53u l=2.53u
XCIp5 sump outp cap_cmim w=2.53u l=2.53u
XCIp6 sump outp cap_cmim w=2.53u l=2.53u
XCIp7 sump outp cap_cmim w=2.53u l=2.53u
XCIp8 sump outp cap_cmim w=2.53u l=2.53u
XCIp9 sump outp cap_cmim w=2.53u l=2.53u
XCIp10 sump outp cap_cmim w=2.53u l=2.53u
XCIp11 sump outp cap_cmim w=2.53u l=2.53u
XCIp12 sump outp cap_cmim w=2.53u l=2.53u
XCIp13 sump outp cap_cmim w=2.53u l=2.53u
XCIp14 sump outp cap_cmim w=2.53u l=2.53u
XCIp15 sump outp cap_cmim w=2.53u l=2.53u
XCIp16 sump outp cap_cmim w=2.53u l=2.53u
XCIp17 sump outp cap_cmim w=2.53u l=2.53u
XCIp18 sump outp cap_cmim w=2.53u l=2.53u
XCIp19 sump outp cap_cmim w=2.53u l=2.53u
XCIp20 sump outp cap_cmim w=2.53u l=2.53u
XCIp21 sump outp cap_cmim w=2.53u l=2.53u
XCIp22 sump outp cap_cmim w=2.53u l=2.53u
XCIp23 sump outp cap_cmim w=2.53u l=2.53u
XCIp24 sump outp cap_cmim w=2.53u l=2.53u
XCIp25 sump outp cap_cmim w=2.53u l=2.53u
XCIp26 sump outp cap_cmim w=2.53u l=2.53u
XCIp27 sump outp cap_cmim w=2.53u l=2.53u
XCIp28 sump outp cap_cmim w=2.53u l=2.53u
XCIp29 sump outp cap_cmim w=2.53u l=2.53u
XCIp30 sump outp cap_cmim w=2.53u l=2.53u
XCIp31 sump outp cap_cmim w=2.53u l=2.53u
XCIp32 sump outp cap_cmim w=2.53u l=2.53u
XCIp33 sump outp cap_cmim w=2.53u l=2.53u
XCIp34 sump outp cap_cmim w=2.53u l=2.53u
XCIp35 sump outp cap_cmim w=2.53u l=2.53u
XCIp36 sump outp cap_cmim w=2.53u l=2.53u
XCIp37 sump outp cap_cmim w=2.53u l=2.53u
XCIp38 sump outp cap_cmim w=2.53u l=2.53u
XCIp39 sump outp cap_cmim w=2.53u l=2.53u
XCIp40 sump outp cap_cmim w=2.53u l=2.53u
XCIp41 sump outp cap_cmim w=2.53u l=2.53u
XCIp42 sump outp cap_cmim w=2.53u l=2.53u
XCIp43 sump outp cap_cmim w=2.53u l=2.53u
XCIp44 sump outp cap_cmim w=2.53u l=2.53u
XCIp45 sump outp cap_cmim w=2.53u l=2.53u
XCIp46 sump outp cap_cmim w=2.53u l=2.53u
XCIp47 sump outp cap_cmim w=2.53u l=2.53u
XCIp48 sump outp cap_cmim w=2.53u l=2.53u
XCIp49 sump outp cap_cmim w=2.53u l=2.53u
XCIp50 sump outp cap_cmim w=2.53u l=2.53u
XCIp51 sump outp cap_cmim w=2.53u l=2.53u
XCIp52 sump outp cap_cmim w=2.53u l=2.53u
XCIp53 sump outp cap_cmim w=2.53u l=2.53u
XCIp54 sump outp cap_cmim w=2.53u l=2.53u
XCIp55 sump outp cap_cmim w=2.53u l=2.53u
XCIp56 sump outp cap_cmim w=2.53u l=2.53u
XCIp57 sump outp cap_cmim w=2.53u l=2.53u
XCIp58 sump outp cap_cmim w=2.53u l=2.53u
XCIp59 sump outp cap_cmim w=2.53u l=2.53u
XCIp60 sump outp cap_cmim w=2.53u l=2.53u
XCIp61 sump outp cap_cmim w=2.53u l=2.53u
XCIp62 sump outp cap_cmim w=2.53u l=2.53u
XCIp63 sump outp cap_cmim w=2.53u l=2.53u
XCIp64 sump outp cap_cmim w=2.53u l=2.53u
XCIp65 sump outp cap_cmim w=2.53u l=2.53u
XCIp66 sump outp cap_cmim w=2.53u l=2.53u
XCIp67 sump outp cap_cmim w=2.53u l=2.53u
XCIp68 sump outp cap_cmim w=2.53u l=2.53u
XCIp69 sump outp cap_cmim w=2.53u l=2.53u
XCIp70 sump outp cap_cmim w=2.53u l=2.53u
XCIp71 sump outp cap_cmim w=2.53u l=2.53u
XCIp72 sump outp cap_cmim w=2.53u l=2.53u
XCIp73 sump outp cap_cmim w=2.53u l=2.53u
XCIp74 sump outp cap_cmim w=2.53u l=2.53u
XCIp75 sump outp cap_cmim w=2.53u l=2.53u
XCIp76 sump outp cap_cmim w=2.53u l=2.53u
XCIp77 sump outp cap_cmim w=2.53u l=2.53u
XCIp78 sump outp cap_cmim w=2.53u l=2.53u
XCIp79 sump outp cap_cmim w=2.53u l=2.53u
XCIn0 sumn outn cap_cmim w=2.53u l=2.53u
XCIn1 sumn outn cap_cmim w=2.53u l=2.53u
XCIn2 sumn outn cap_cmim w=2.53u l=2.53u
XCIn3 sumn outn cap_cmim w=2.53u l=2.53u
XCIn4 sumn outn cap_cmim w=2.53u l=2.53u
XCIn5 sumn outn cap_cmim w=2.53u l=2.53u
XCIn6 sumn outn cap_cmim w=2.53u l=2.53u
XCIn7 sumn outn cap_cmim w=2.53u l=2.53u
XCIn8 sumn outn cap_cmim w=2.53u l=2.53u
XCIn9 sumn outn cap_cmim w=2.53u l=2.53u
XCIn10 sumn outn cap_cmim w=2.53u l=2.53u
XCIn11 sumn outn cap_cmim w=2.53u l=2.53u
XCIn12 sumn outn cap_cmim w=2.53u l=2.53u
XCIn13 sumn outn cap_cmim w=2.53u l=2.53u
XCIn14 sumn outn cap_cmim w=2.53u l=2.53u
XCIn15 sumn outn cap_cmim w=2.53u l=2.53u
XCIn16 sumn outn cap_cmim w=2.53u l=2.53u
XCIn17 sumn outn cap_cmim w=2.53u l=2.53u
XCIn18 sumn outn cap_cmim w=2.53u l=2.53u
XCIn19 sumn outn cap_cmim w=2.53u l=2.53u
XCIn20 sumn outn cap_cmim w=2.53u l=2.53u
XCIn21 sumn outn cap_cmim w=2.53u l=2.53u
XCIn22 sumn outn cap_cmim w=2.53u l=2.53u
XCIn23 sumn outn cap_cmim w=2.53u l=2.53u
XCIn24 sumn outn cap_cmim w=2.53u l=2.53u
XCIn25 sumn outn cap_cmim w=2.53u l=2.53u
XCIn26 sumn outn cap_cmim w=2.53u l=2.53u
XCIn27 sumn outn cap_cmim w=2.53u l=2.53u
XCIn28 sumn outn cap_cmim w=2.53u l=2.53u
XCIn29 sumn outn cap_cmim w=2.53u l=2.53u
XCIn30 sumn outn cap_cmim w=2.53u l=2.53u
XCIn31 sumn outn cap_cmim w=2.53u l=2.53u
XCIn32 sumn outn cap_cmim w=2.53u l=2.53u
XCIn33 sumn outn cap_cmim w=2.53u l=2.53u
XCIn34 sumn outn cap_cmim w=2.53u l=2.53u
XCIn35 sumn outn cap_cmim w=2.53u l=2.53u
XCIn36 sumn outn cap_cmim w=2.53u l=2.53u
XCIn37 sumn outn cap_cmim w=2.53u l=2.53u
XCIn38 sumn outn cap_cmim w=2.53u l=2.53u
XCIn39 sumn outn cap_cmim w=2.53u l=2.53u
XCIn40 sumn outn cap_cmim w=2.53u l=2.53u
XCIn41 sumn outn cap_cmim w=2.53u l=2.53u
XCIn42 sumn outn cap_cmim w=2.53u l=2.53u
XCIn43 sumn outn cap_cmim w=2.53u l=2.53u
XCIn44 sumn outn cap_cmim w=2.53u l=2.53u
XCIn45 sumn outn cap_cmim w=2.53u l=2.53u
XCIn46 sumn outn cap_cmim w=2.53u l=2.53u
XCIn47 sumn outn cap_cmim w=2.53u l=2.53u
XCIn48 sumn outn cap_cmim w=2.53u l=2.53u
XCIn49 sumn outn cap_cmim w=2.53u l=2.53u
XCIn50 sumn outn cap_cmim w=2.53u l=2.53u
XCIn51 sumn outn cap_cmim w=2.53u l=2.53u
XCIn52 sumn outn cap_cmim w=2.53u l=2.53u
XCIn53 sumn outn cap_cmim w=2.53u l=2.53u
XCIn54 sumn outn cap_cmim w=2.53u l=2.53u
XCIn55 sumn outn cap_cmim w=2.53u l=2.53u
XCIn56 sumn outn cap_cmim w=2.53u l=2.53u
XCIn57 sumn outn cap_cmim w=2.53u l=2.53u
XCIn58 sumn outn cap_cmim w=2.53u l=2.53u
XCIn59 sumn outn cap_cmim w=2.53u l=2.53u
XCIn60 sumn outn cap_cmim w=2.53u l=2.53u
XCIn61 sumn outn cap_cmim w=2.53u l=2.53u
XCIn62 sumn outn cap_cmim w=2.53u l=2.53u
XCIn63 sumn outn cap_cmim w=2.53u l=2.53u
XCIn64 sumn outn cap_cmim w=2.53u l=2.53u
XCIn65 sumn outn cap_cmim w=2.53u l=2.53u
XCIn66 sumn outn cap_cmim w=2.53u l=2.53u
XCIn67 sumn outn cap_cmim w=2.53u l=2.53u
XCIn68 sumn outn cap_cmim w=2.53u l=2.53u
XCIn69 sumn outn cap_cmim w=2.53u l=2.53u
XCIn70 sumn outn cap_cmim w=2.53u l=2.53u
XCIn71 sumn outn cap_cmim w=2.53u l=2.53u
XCIn72 sumn outn cap_cmim w=2.53u l=2.53u
XCIn73 sumn outn cap_cmim w=2.53u l=2.53u
XCIn74 sumn outn cap_cmim w=2.53u l=2.53u
XCIn75 sumn outn cap_cmim w=2.53u l=2.53u
XCIn76 sumn outn cap_cmim w=2.53u l=2.53u
XCIn77 sumn outn cap_cmim w=2.53u l=2.53u
XCIn78 sumn outn cap_cmim w=2.53u l=2.53u
XCIn79 sumn outn cap_cmim w=2.53u l=2.53u

* TOP-PLATE SWITCHES
XTOPP topp sump vcmi p1 p2 vss topswitch
XTOPN topn sumn vcmi p1 p2 vss topswitch

* BOTTOM-PLATE SWITCHES
* input on phase 1d; q = 1 puts vrefp on the p side and vrefn on the n side in phase 2d
XSINP vinp botp hnin hpin pre pdb vdd vss qfg_switch
XSINN vinn botn hnin hpin pre pdb vdd vss qfg_switch
XSRPP vrefp botp hnq hpq pre pdb vdd vss qfg_switch
XSRNN vrefn botn hnq hpq pre pdb vdd vss qfg_switch
XSRNP vrefn botp hnqb hpqb pre pdb vdd vss qfg_switch
XSRPN vrefp botn hnqb hpqb pre pdb vdd vss qfg_switch

* TRIM
* only the array that its sign input enables moves its bottom plates
XTRP sump vcmi tsign tmag0 tmag1 tmag2 tmag3 trimlo trimhi p1 p1d p2 p2d vdd vss trim_array
XTRN sumn vcmi tsignb tmag0 tmag1 tmag2 tmag3 trimlo trimhi p1 p1d p2 p2d vdd vss trim_array

* POWER-DOWN PRESETS
* summing nodes to vcmi here; outputs and CMFB capacitors inside cmfb
XPSP sump vcmi pre vss pdswitch
XPSN sumn vcmi pre vss pdswitch

* WIRE LOADS
* estimates for the schematic; the extracted layout replaces them
XWsump sump vss cparasitic c=8f
XWsumn sumn vss cparasitic c=8f
XWbotp botp vss cparasitic c=6f
XWbotn botn vss cparasitic c=6f
XWoutp outp vss cparasitic c=10f
XWoutn outn vss cparasitic c=10f
XWtopp topp vss cparasitic c=4f
XWtopn topn vss cparasitic c=4f
.ends integrator1_core
