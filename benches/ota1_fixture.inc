* BENCH SOURCES
VDD vdd 0 {vdd}
VCM vcm 0 0.55
VCMI vcmi 0 0.30
* Each side's bottom plates have their own reference, so that a deck can step them apart.
* step is the differential size of a 5 ns step at 0.5 us.
.param step=0
VREFP vrefp 0 dc 0.55 pwl(0 0.55 0.5u 0.55 0.505u {0.55 + step/2})
VREFN vrefn 0 dc 0.55 pwl(0 0.55 0.5u 0.55 0.505u {0.55 - step/2})
VTRIMLO trimlo 0 0.30
VTRIMHI trimhi 0 0.33
VLOW low 0 0
VHIGH high 0 {vdd}
* phases as DC levels, which a deck changes with alterparam and reset
.param phase2=0
VP1 p1 0 {vdd*(1 - phase2)}
VP1B p1b 0 {vdd*phase2}
VP2 p2 0 {vdd*phase2}
VP2B p2b 0 {vdd*(1 - phase2)}
VBENCH bench 0 1.2
IBIAS bench ibias 20n

* AMPLIFIER, CMFB AND BIAS
XBIAS ibias low ib1 ib2 cmbias timer vdd 0 bias
RIB2 ib2 vdd 1
XOTA sumn_g sump_g outp outn cmctl_o ib1 low vdd 0 ota1
XCMFB outp outn vcm cmbias cmctl_f p1 p1b p2 p2b low vdd 0 cmfb
* The test sources sit in series with a gate, so the loop stays loaded as in operation.
VDP sump_g sump dc 0 ac 0
VDN sumn_g sumn dc 0 ac 0 180
VCI cmctl_o cmctl_f dc 0 ac 0
* cmctl's wiring in the drawn core less its coupling to ibias, which ota1 carries; on the
* CMFB side of the break, where it divides the output common mode on its way to cmctl
XWCT cmctl_f 0 cparasitic c=32f

* INTEGRATOR
XCIP0 sump outp cap_cmim w=5.72u l=5.72u
XCIP1 sump outp cap_cmim w=5.72u l=5.72u
XCIP2 sump outp cap_cmim w=5.72u l=5.72u
XCIP3 sump outp cap_cmim w=5.72u l=5.72u
XCIP4 sump outp cap_cmim w=5.72u l=5.72u
XCIP5 sump outp cap_cmim w=5.72u l=5.72u
XCIP6 sump outp cap_cmim w=5.72u l=5.72u
XCIP7 sump outp cap_cmim w=5.72u l=5.72u
XCIP8 sump outp cap_cmim w=5.72u l=5.72u
XCIP9 sump outp cap_cmim w=5.72u l=5.72u
XCIP10 sump outp cap_cmim w=5.72u l=5.72u
XCIP11 sump outp cap_cmim w=5.72u l=5.72u
XCIP12 sump outp cap_cmim w=5.72u l=5.72u
XCIP13 sump outp cap_cmim w=5.72u l=5.72u
XCIP14 sump outp cap_cmim w=5.72u l=5.72u
XCIP15 sump outp cap_cmim w=5.72u l=5.72u
XCIN0 sumn outn cap_cmim w=5.72u l=5.72u
XCIN1 sumn outn cap_cmim w=5.72u l=5.72u
XCIN2 sumn outn cap_cmim w=5.72u l=5.72u
XCIN3 sumn outn cap_cmim w=5.72u l=5.72u
XCIN4 sumn outn cap_cmim w=5.72u l=5.72u
XCIN5 sumn outn cap_cmim w=5.72u l=5.72u
XCIN6 sumn outn cap_cmim w=5.72u l=5.72u
XCIN7 sumn outn cap_cmim w=5.72u l=5.72u
XCIN8 sumn outn cap_cmim w=5.72u l=5.72u
XCIN9 sumn outn cap_cmim w=5.72u l=5.72u
XCIN10 sumn outn cap_cmim w=5.72u l=5.72u
XCIN11 sumn outn cap_cmim w=5.72u l=5.72u
XCIN12 sumn outn cap_cmim w=5.72u l=5.72u
XCIN13 sumn outn cap_cmim w=5.72u l=5.72u
XCIN14 sumn outn cap_cmim w=5.72u l=5.72u
XCIN15 sumn outn cap_cmim w=5.72u l=5.72u
XTOPP topp sump vcmi p1 p2 0 topswitch
XTOPN topn sumn vcmi p1 p2 0 topswitch
XCSP0 topp botp cap_cmim w=5.72u l=5.72u
XCSP1 topp botp cap_cmim w=5.72u l=5.72u
XCSP2 topp botp cap_cmim w=5.72u l=5.72u
XCSP3 topp botp cap_cmim w=5.72u l=5.72u
XCSN0 topn botn cap_cmim w=5.72u l=5.72u
XCSN1 topn botn cap_cmim w=5.72u l=5.72u
XCSN2 topn botn cap_cmim w=5.72u l=5.72u
XCSN3 topn botn cap_cmim w=5.72u l=5.72u
* A closed QFG switch stands as an rppd resistor of about 3.5 kohm, its on-resistance at
* mid-scale at the slow corner.
XRSP botp vrefp 0 rppd w=1u l=13u
XRSN botn vrefn 0 rppd w=1u l=13u
* trim arrays at code 0
XTRP sump vcmi low low low low low trimlo trimhi p1 p1 p2 p2 vdd 0 trim_array
XTRN sumn vcmi high low low low low trimlo trimhi p1 p1 p2 p2 vdd 0 trim_array
* summing-node wiring: the extraction of the drawn core puts about 280 fF on each summing node
XCGP0 sump 0 cap_cmim w=5.72u l=5.72u
XCGP1 sump 0 cap_cmim w=5.72u l=5.72u
XCGP2 sump 0 cap_cmim w=5.72u l=5.72u
XCGP3 sump 0 cap_cmim w=5.72u l=5.72u
XCGP4 sump 0 cap_cmim w=5.72u l=5.72u
XCGP5 sump 0 cap_cmim w=5.72u l=5.72u
XCGN0 sumn 0 cap_cmim w=5.72u l=5.72u
XCGN1 sumn 0 cap_cmim w=5.72u l=5.72u
XCGN2 sumn 0 cap_cmim w=5.72u l=5.72u
XCGN3 sumn 0 cap_cmim w=5.72u l=5.72u
XCGN4 sumn 0 cap_cmim w=5.72u l=5.72u
XCGN5 sumn 0 cap_cmim w=5.72u l=5.72u
* SECOND-INTEGRATOR LOAD
* Cs21 and Cs22 hang on each output in phase 1, their tops on vcmi; an lv transmission
* gate on the phase stands for their sampling switch
XG2P outp p1 l2p 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2PP outp p1b l2p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2N outn p1 l2n 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2NP outn p1b l2n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2P0 l2p vcmi cap_cmim w=5.72u l=5.72u
XL2P1 l2p vcmi cap_cmim w=5.72u l=5.72u
XL2N0 l2n vcmi cap_cmim w=5.72u l=5.72u
XL2N1 l2n vcmi cap_cmim w=5.72u l=5.72u
* keep the load plates defined at DC while their switches are open in phase 2; noiseless
* as the DC paths below
RL2P l2p vcmi 1e9 noisy=0
RL2N l2n vcmi 1e9 noisy=0

* OPERATING POINT
* The summing nodes and cmctl have no path at DC, so they get one through 1 Gohm, from
* sources that close both loops at DC: the summing nodes follow the output difference
* (against its target vod) and cmctl follows the output common mode. Without them the
* amplifier is open at DC and the operating point falls back to a transient one. Below
* about 1 kHz these paths shape the loops, so the sweeps start at 10 kHz. They are noiseless,
* because in .noise their current noise on the summing nodes would swamp the amplifier's
* below a few kHz.
VOD vod 0 0
BDMP dmp 0 v = v(vcmi) + (v(outp) - v(outn) - v(vod))/2
BDMN dmn 0 v = v(vcmi) - (v(outp) - v(outn) - v(vod))/2
RDCP sump dmp 1e9 noisy=0
RDCN sumn dmn 1e9 noisy=0
BCMDC cmdc 0 v = v(cmbias) + (v(outp) + v(outn))/2 - v(vcm)
RCMDC cmdc cmctl_f 1e9 noisy=0
.nodeset v(outp)=0.55 v(outn)=0.55 v(sump)=0.3 v(sumn)=0.3 v(sump_g)=0.3 v(sumn_g)=0.3
+ v(xota.o1p)=0.27 v(xota.o1n)=0.27 v(xota.zp)=0.27 v(xota.zn)=0.27 v(xota.x)=0.25
