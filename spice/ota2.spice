.subckt ota2 inp inn outp outn cmctl ibias pd vdd vss

* POWER-DOWN COMPLEMENT
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS INPUT
* Every PMOS source below is built from the 0.5u/1u unit of the ibias diode, 20 nA a unit.
XMB ibias ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBOFF ibias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT STAGE
* 6 units of tail for the 200 fF Ci2 and the comparator load; the second integrator's noise
* is shaped, so the input pair is a quarter of OTA1's area.
XMT tail ibias vdd vdd sg13_lv_pmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u
XM1P o1p inp tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1N o1n inn tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3P o1p x vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.51p ad=0.51p ps=5.04u pd=5.04u
XM3N o1n x vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.51p ad=0.51p ps=5.04u pd=5.04u
XMO1P o1p pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1N o1n pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FIRST-STAGE COMMON MODE
* cmctl sets the first-stage loads through a one-unit replica, so the stage-1 balance fixes
* cmctl at the cmbias diode voltage.
XMRS xr pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR x cmctl xr vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX x x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXOFF x pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT STAGE
* As in ota1: no cascode, and a load of 6 units from ibias alone.
XM6P outp o1p vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6N outn o1n vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8P outp ibias vdd vdd sg13_lv_pmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u
XM8N outn ibias vdd vdd sg13_lv_pmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u

* COMPENSATION
* Cc and Rz scaled with gm1 and gm2 from OTA1, about 150 fF and 400 kohm.
XRZP o1p zp vss rhigh w=0.5u l=150u
XRZN o1n zn vss rhigh w=0.5u l=150u
XCCP outp zp cap_cmim w=10u l=10u
XCCN outn zn cap_cmim w=10u l=10u

* WIRE LOADS
XW1 o1p vss cparasitic c=2f
XW2 o1n vss cparasitic c=2f
XW3 x vss cparasitic c=1f
XW4 tail vss cparasitic c=1f
XW5 ibias vss cparasitic c=1f
XWL0 pdb vss cparasitic c=0.3f
XWL2 xr vss cparasitic c=0.3f
.ends ota2
