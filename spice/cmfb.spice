.subckt cmfb outp outn vcm cmbias cmctl p1 p1b p2 p2b pdh vdd vss

* SENSE CAPACITORS
XCSP outp cmctl cap_cmim w=3.6u l=3.6u
XCSN outn cmctl cap_cmim w=3.6u l=3.6u

* SWITCHED CAPACITORS
* Three times the sense capacitor, so each cycle removes three quarters of a common-mode error.
XCWP tp bp cap_cmim w=6.27u l=6.27u
XCWN tn bn cap_cmim w=6.27u l=6.27u

* SHARE ON P1
XS1P outp p1 tp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1PP outp p1b tp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2P cmctl p1 bp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2PP cmctl p1b bp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1N outn p1 tn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1NP outn p1b tn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2N cmctl p1 bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2NP cmctl p1b bn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CHARGE ON P2
XS3P vcm p2 tp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3PP vcm p2b tp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4P cmbias p2 bp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4PP cmbias p2b bp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3N vcm p2 tn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3NP vcm p2b tn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4N cmbias p2 bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4NP cmbias p2b bn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN PRESETS
* A VDD-level gate cannot pass vcm or cmbias at the slow corner, so these keep the VDDH-level
* pdh and are hv. Conducting, they see pdh less the level they pass (3.05 V at 3.6 V).
XP1 outp pdh vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 outn pdh vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The presets on the floating CMFB nodes are of minimum width, because the charge that they
* inject as pdh falls lands on cmctl and moves the output common mode by about three times
* the cmctl step.
XP3 cmctl pdh cmbias vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 tp pdh vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5 tn pdh vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6 bp pdh cmbias vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP7 bn pdh cmbias vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XW1 cmctl vss cparasitic c=1f
XW2 tp vss cparasitic c=0.5f
XW3 tn vss cparasitic c=0.5f
XW4 bp vss cparasitic c=0.5f
XW5 bn vss cparasitic c=0.5f
.ends cmfb
