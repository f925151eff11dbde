.subckt pdswitch a b pd vss

* POWER-DOWN PRESET
* Both ends sit at vcmi, so a VDD-level gate drives 0.78 V at 1.08 V. The long channel keeps
* the leakage of the off device small where the summing node dips in phase 2.
XM1 a pd b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pdswitch
