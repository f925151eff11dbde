.subckt bias ibias pd ib1 ib2 cmbias timer vdd vss

* POWER-DOWN COMPLEMENT
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT DIODES
* Long NMOS keeps the 20 nA diode in weak inversion with little mismatch between lines.
* The stacked diode biases the cascodes, so every mirror drain sits at the diode voltage.
XMDC ibias ibias nd vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF nd pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MIRRORS
* One unit each; every OTA diode and the cmbias diode take 20 nA.
XM1 m1 nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 m2 nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 m3 nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 ib1 ibias m1 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 ib2 ibias m2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 cmbias ibias m3 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TIMER SINK
* Left uncascoded, so the clockgen preset timer keeps the current that its delay was set with.
XM4 timer nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB REFERENCE
* Replica of the OTA load unit, so cmctl rests at cmbias when the outputs sit at vcm.
XMC cmbias cmbias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCOFF cmbias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XW1 ibias vss cparasitic c=3f
XW2 ib1 vss cparasitic c=10f
XW3 ib2 vss cparasitic c=10f
XW4 cmbias vss cparasitic c=5f
XW5 pdb vss cparasitic c=0.5f
XW6 nd vss cparasitic c=2f
XWL0 m1 vss cparasitic c=0.3f
XWL1 m2 vss cparasitic c=0.3f
XWL2 m3 vss cparasitic c=0.3f
.ends bias
