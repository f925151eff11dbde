.subckt qfg_switch a b hn hp pre pdb vdd vss

* SIGNAL DEVICES
* The PMOS alone carries the 1.00 V end, where its gate swing is smallest, so it is 2.5 um
* wide to stay under 3.6 kohm at the slow corner; the NMOS carries the low end at 1 um.
XMN a gn b vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP a gp b vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* GATE COUPLING
* 4.3 and 6.3 fF put each gate at about 0.6 of the VDDH step at mid-scale. The share moves
* by about 0.03 either way over full scale, as each channel forms or not, and by about 0.03
* with the capacitor corner (0.55 to 0.68 from fast to slow).
XCN gn hn cap_cmim w=1.64u l=1.64u
XCP gp hp cap_cmim w=1.99u l=1.99u

* REST DEVICES
* conduct only once a gate passes its off rail; minimum width keeps their load small
XDN vss vss gn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP vdd vdd gp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN REFRESH
* Both refresh gates are VDD-level, because in power-down the driver outputs rest off and
* a gate at its off rail needs no more drive. XRN is on pre, which lets go with the presets
* at the release edge, so the NMOS gate is held until its driver first moves. The PMOS side
* is refreshed by a PMOS because an NMOS from vdd would turn on once the gate swings below
* vss. With VDD unpowered pdb sits at 0 V and XRP holds gp at the unpowered rail while VDDH
* ramps.
XRN gn pre vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP gp pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XWN gn vss cparasitic c=0.8f
XWP gp vss cparasitic c=0.8f
XWA a vss cparasitic c=1f
XWB b vss cparasitic c=1f
.ends qfg_switch
