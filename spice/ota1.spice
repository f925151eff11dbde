.subckt ota1 inp inn outp outn cmctl ibias pd vdd vss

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
* The loads follow cmctl through a replica of the cmctl-driven second-stage loads, so the
* stage-1 balance fixes cmctl at the ibias diode voltage and the second stage at 13 units.
* Three units in MR and in MX, at the 20 nA a unit of the loads, put the pole at x (the
* gates of M3 and MX, about 70 fF of wiring as drawn) three times higher than one unit
* would, well above the common-mode crossover (doc/failures/ota1-cm-ringing.md).
XMRS xr pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR0 x cmctl xr vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1 x cmctl xr vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 x cmctl xr vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX0 x x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX1 x x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX2 x x vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXOFF x pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT STAGE
XM6P cp o1p vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6N cn o1n vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7P outp vbcn cp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XM7N outn vbcn cn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XM8P outp ibias vdd vdd sg13_lv_pmos w=4.5u l=1u ng=9 as=1.53p ad=1.53p ps=15.12u pd=15.12u
XM8N outn ibias vdd vdd sg13_lv_pmos w=4.5u l=1u ng=9 as=1.53p ad=1.53p ps=15.12u pd=15.12u
XM9P outp cmctl vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XM9N outn cmctl vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u

* COMPENSATION
XRZP o1p zp vss rhigh w=0.5u l=100u
XRZN o1n zn vss rhigh w=0.5u l=100u
XCCP outp zp cap_cmim w=15.22u l=15.22u
XCCN outn zn cap_cmim w=15.22u l=15.22u

* WIRE LOADS
* From the extraction of the drawn core (make extraction), which replaces them there; the
* coupling to quiet nets (pd, pdb, vdd, trim gating) is taken to vss. cmctl's own wiring,
* about 32 fF besides its coupling to ibias, belongs to the parent and is in the loop
* fixture.
XW1 o1p vss cparasitic c=69f
XW2 o1n vss cparasitic c=60f
XW1C o1p o1n cparasitic c=7.7f
XW3 x vss cparasitic c=69f
XW4 tail vss cparasitic c=19f
XW5 ibias vss cparasitic c=75f
XW5C ibias cmctl cparasitic c=12.3f
XW6 vbcn vss cparasitic c=82f
XW7 cp vss cparasitic c=5f
XW8 cn vss cparasitic c=5f
XW9 zp vss cparasitic c=12f
XW10 zn vss cparasitic c=12f
XWL0 pdb vss cparasitic c=78f
XWL1 vbcm vss cparasitic c=9f
XWL2 xr vss cparasitic c=5f
.ends ota1
