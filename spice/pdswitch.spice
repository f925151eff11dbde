.subckt pdswitch a b pre vss

* POWER-DOWN PRESET
* pre is VDD-level and lets go at the release edge, once every bias line has settled. Both
* ends sit at vcmi, so 1.08 V at slow drives 0.78 V past the source. The long channel keeps
* the leakage of the off device small where the summing node dips in phase 2.
XM1 a pre b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pdswitch
