.subckt bias ibias pd ib1 ib2 cmbias timer vdd vss

* POWER-DOWN COMPLEMENT
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT DIODE
* Long NMOS keeps the 20 nA diode in weak inversion with little mismatch between lines.
XMD ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF ibias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MIRRORS
* One unit each; every OTA diode, the cmbias diode and the clockgen preset timer take 20 nA.
XM1 ib1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 ib2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 cmbias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 timer ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
.ends bias
