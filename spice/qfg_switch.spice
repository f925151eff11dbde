.subckt qfg_switch a b hn hp pdh pdb vdd vss

* SIGNAL DEVICES
* 1 um wide is under 5 kohm at every corner, which settles 200 fF in a nanosecond; wider only adds gate load on VDDH
XMN a gn b vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP a gp b vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE COUPLING
* 1.7 um square, about 4.6 fF, for a coupling ratio near 0.6 against gate, rest and refresh loads
XCN gn hn cap_cmim w=1.7u l=1.7u
XCP gp hp cap_cmim w=1.7u l=1.7u

* REST DEVICES
* conduct only once a gate passes its off rail; minimum width keeps their load small
XDN vss vss gn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP vdd vdd gp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-DOWN REFRESH
* The PMOS side is refreshed by a PMOS on pdb because an NMOS from vdd would turn on
* once the gate swings below vss (-0.84 V at the fast corner).
XRN gn pdh vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP gp pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XWN gn vss cparasitic c=0.8f
XWP gp vss cparasitic c=0.8f
XWA a vss cparasitic c=1f
XWB b vss cparasitic c=1f
.ends qfg_switch
