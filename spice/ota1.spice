.subckt ota1 inp inn outp outn cmctl ibias pd vdd vss

* POWER-DOWN COMPLEMENT
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS INPUT
* Every PMOS source below is built from the 0.5u/1u unit of the ibias diode, 20 nA a unit.
XMB ibias ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBOFF ibias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT STAGE
XMT tail ibias vdd vdd sg13_lv_pmos w=7u l=1u ng=14 as=2.38p ad=2.38p ps=23.52u pd=23.52u
* input pair as two 5 um units a side, drawn common-centroid
XM1P0 o1p inp tail tail sg13_lv_pmos w=5u l=2.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1P1 o1p inp tail tail sg13_lv_pmos w=5u l=2.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1N0 o1n inn tail tail sg13_lv_pmos w=5u l=2.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1N1 o1n inn tail tail sg13_lv_pmos w=5u l=2.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* loads as seven 0.5 um units a side, drawn interdigitated
XM3P0 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P1 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P2 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P3 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P4 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P5 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P6 o1p x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N0 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N1 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N2 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N3 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N4 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N5 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3N6 o1n x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1P o1p pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1N o1n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FIRST-STAGE COMMON MODE
* cmctl sets the first-stage loads through a two-unit replica, so the stage-1 balance fixes
* cmctl at the cmbias diode voltage. Two units rather than one double the frequency of the
* pole at x, which the common-mode loop needs at the fast corner.
XMRS xr pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR x cmctl xr vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX x x vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXOFF x pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT STAGE
* No cascode, so M6 stays saturated with its output down to about 0.11 V at the slow corner.
* cmctl acts only through the first stage, and the load is 13 units from ibias.
XM6P outp o1p vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow, so o1 sits high enough for M3 at fast
XM6N outn o1n vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8P outp ibias vdd vdd sg13_lv_pmos w=6.5u l=1u ng=13 as=2.21p ad=2.21p ps=21.84u pd=21.84u
XM8N outn ibias vdd vdd sg13_lv_pmos w=6.5u l=1u ng=13 as=2.21p ad=2.21p ps=21.84u pd=21.84u

* COMPENSATION
XRZP o1p zp vss rhigh w=0.5u l=100u
XRZN o1n zn vss rhigh w=0.5u l=100u
XCCP outp zp cap_cmim w=15.22u l=15.22u
XCCN outn zn cap_cmim w=15.22u l=15.22u

* WIRE LOADS
XW1 o1p vss cparasitic c=2f
XW2 o1n vss cparasitic c=2f
XW3 x vss cparasitic c=1f
XW4 tail vss cparasitic c=1f
XW5 ibias vss cparasitic c=1f
XWL0 pdb vss cparasitic c=0.3f
XWL2 xr vss cparasitic c=0.3f
.ends ota1
