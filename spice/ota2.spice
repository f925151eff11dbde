.subckt ota2 inp inn outp outn cmctl ibias pd vdd vss

* POWER-DOWN COMPLEMENT
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS INPUT
* Every PMOS source below is built from the 0.5u/1u unit of the ibias diode, 20 nA a unit.
XMB ibias ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBOFF ibias pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CASCODE BIAS
* Two stacked 10 um devices make one 20 um diode; at one unit it sits about 0.13 V above the
* cascode gate-source voltage, which keeps the second-stage driver out of triode.
XMCB vbcn ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCD1 vbcn vbcn vbcm vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCD2 vbcm vbcn vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCOFF vbcn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
* The loads follow cmctl through a one-unit replica of the cmctl-driven second-stage loads,
* so the stage-1 balance fixes cmctl at the ibias diode voltage and the second stage at 6 units.
XMRS xr pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR x cmctl xr vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX x x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXOFF x pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT STAGE
XM6P cp o1p vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6N cn o1n vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7P outp vbcn cp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7N outn vbcn cn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8P outp ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XM8N outn ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XM9P outp cmctl vdd vdd sg13_lv_pmos w=1u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XM9N outn cmctl vdd vdd sg13_lv_pmos w=1u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u

* COMPENSATION
* Cc and Rz scaled with gm1 and gm2 from OTA1, about 180 fF and 400 kohm; 10% more Cc than
* first drawn keeps the differential margin above 60 degrees at fast with exact bias currents.
XRZP o1p zp vss rhigh w=0.5u l=150u
XRZN o1n zn vss rhigh w=0.5u l=150u
XCCP outp zp cap_cmim w=11u l=11u
XCCN outn zn cap_cmim w=11u l=11u

* WIRE LOADS
XW1 o1p vss cparasitic c=2f
XW2 o1n vss cparasitic c=2f
XW3 x vss cparasitic c=1f
XW4 tail vss cparasitic c=1f
XW5 ibias vss cparasitic c=1f
XW6 vbcn vss cparasitic c=0.5f
XW7 cp vss cparasitic c=0.5f
XW8 cn vss cparasitic c=0.5f
XWL0 pdb vss cparasitic c=0.3f
XWL1 vbcm vss cparasitic c=0.3f
XWL2 xr vss cparasitic c=0.3f
.ends ota2
