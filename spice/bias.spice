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
* One unit for each OTA diode, 20 nA each.
XM1 m1 nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 m2 nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 ib1 ibias m1 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 ib2 ibias m2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMBIAS MIRROR
* Four units, 80 nA. In power-down the CMFB presets hang both CMFBs' cmctl and switched
* capacitors on cmbias, about 0.4 pF, and pull it to vdd. One unit took about 18 us at slow
* to bring it down, later than the preset release.
* Each unit leaks 1.8 nA at the fast corner with its gates at vss, so XMCSW takes cmbias off
* the units in power-down. It drops about 4 mV in operation at slow.
XMCSW cmsink pd cmbias vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM3A m3a nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3B m3b nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3C m3c nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3D m3d nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3A cmsink ibias m3a vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3B cmsink ibias m3b vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3C cmsink ibias m3c vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3D cmsink ibias m3d vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TIMER SINK
* Left uncascoded, so the clockgen preset timer keeps the current that its delay was set with.
XM4 timer nd vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB REFERENCE
* Replica of the OTA load unit, one for each mirror unit, so cmctl rests at cmbias when the
* outputs sit at vcm.
XMCA cmbias cmbias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB cmbias cmbias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCC cmbias cmbias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCD cmbias cmbias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCOFF cmbias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XW1 ibias vss cparasitic c=3f
XW2 ib1 vss cparasitic c=10f
XW3 ib2 vss cparasitic c=10f
XW4 cmbias vss cparasitic c=5f
XW7 cmsink vss cparasitic c=1f
XW5 pdb vss cparasitic c=0.5f
XW6 nd vss cparasitic c=2f
XWL0 m1 vss cparasitic c=0.3f
XWL1 m2 vss cparasitic c=0.3f
XWL2 m3a vss cparasitic c=0.3f
XWL3 m3b vss cparasitic c=0.3f
XWL4 m3c vss cparasitic c=0.3f
XWL5 m3d vss cparasitic c=0.3f
.ends bias
