qfg_line: QFG sampling onto Cs1 over full scale
.include benches/references.inc
.csparam vdd={vdd}

* SUPPLIES
* VDDH first, pd high until both have settled; ideal, as in the modulator benches
VDD vdd 0 pwl(0 0 2u 0 4u {vdd})
VDDH vddh 0 pwl(0 0 2u {vddh})

* INPUT STAIRCASE
* -0.9 V to +0.9 V differential in 0.1 V steps, one step a cycle, changed in the middle of
* phase 2; the first level is held until the phases start, four cycles after power-up
VINP vinp_source 0 pwl(
+ 0 0.100
+ 39.0625u 0.100 39.0825u 0.150
+ 46.8750u 0.150 46.8950u 0.200
+ 54.6875u 0.200 54.7075u 0.250
+ 62.5000u 0.250 62.5200u 0.300
+ 70.3125u 0.300 70.3325u 0.350
+ 78.1250u 0.350 78.1450u 0.400
+ 85.9375u 0.400 85.9575u 0.450
+ 93.7500u 0.450 93.7700u 0.500
+ 101.5625u 0.500 101.5825u 0.550
+ 109.3750u 0.550 109.3950u 0.600
+ 117.1875u 0.600 117.2075u 0.650
+ 125.0000u 0.650 125.0200u 0.700
+ 132.8125u 0.700 132.8325u 0.750
+ 140.6250u 0.750 140.6450u 0.800
+ 148.4375u 0.800 148.4575u 0.850
+ 156.2500u 0.850 156.2700u 0.900
+ 164.0625u 0.900 164.0825u 0.950
+ 171.8750u 0.950 171.8950u 1.000)
RINP vinp_source vinp 1k
CINP vinp 0 2p
VINN vinn_source 0 pwl(
+ 0 1.000
+ 39.0625u 1.000 39.0825u 0.950
+ 46.8750u 0.950 46.8950u 0.900
+ 54.6875u 0.900 54.7075u 0.850
+ 62.5000u 0.850 62.5200u 0.800
+ 70.3125u 0.800 70.3325u 0.750
+ 78.1250u 0.750 78.1450u 0.700
+ 85.9375u 0.700 85.9575u 0.650
+ 93.7500u 0.650 93.7700u 0.600
+ 101.5625u 0.600 101.5825u 0.550
+ 109.3750u 0.550 109.3950u 0.500
+ 117.1875u 0.500 117.2075u 0.450
+ 125.0000u 0.450 125.0200u 0.400
+ 132.8125u 0.400 132.8325u 0.350
+ 140.6250u 0.350 140.6450u 0.300
+ 148.4375u 0.300 148.4575u 0.250
+ 156.2500u 0.250 156.2700u 0.200
+ 164.0625u 0.200 164.0825u 0.150
+ 171.8750u 0.150 171.8950u 0.100)
RINN vinn_source vinn 1k
CINN vinn 0 2p

* CLOCK AND POWER-DOWN
.param period=7.8125u
VCLK clk_source 0 pulse(0 {vdd} {period/4} 5n 5n {period/2 - 5n} {period})
RCLK clk_source clk 1k
.include benches/breakpoints.inc
VPD pd_source 0 pwl(0 0 2u 0 4u {vdd} 6u {vdd} 6.01u 0)
RPD pd_source pd 1k

* DAC BITS
* The bits of an ideal first-order loop on this staircase, decided on the integrator state
* before each phase 2. They keep OTA1 within about 0.2 V of vcm and put both DAC levels
* against inputs across the range, down to steps of 0.8 V on a bottom plate. q changes in
* the middle of phase 1, where phase 2d is low.
VQ q_source 0 pwl(
+ 0 0
+ 50.78125u 0 50.78625u {vdd}
+ 58.59375u {vdd} 58.59875u 0
+ 89.84375u 0 89.84875u {vdd}
+ 97.65625u {vdd} 97.66125u 0
+ 105.46875u 0 105.47375u {vdd}
+ 113.28125u {vdd} 113.28625u 0
+ 121.09375u 0 121.09875u {vdd}
+ 128.90625u {vdd} 128.91125u 0
+ 136.71875u 0 136.72375u {vdd}
+ 152.34375u {vdd} 152.34875u 0
+ 160.15625u 0 160.16125u {vdd})
RQ q_source q 1k
VQB qb_source 0 pwl(
+ 0 0 2u 0 4u {vdd}
+ 50.78125u {vdd} 50.78625u 0
+ 58.59375u 0 58.59875u {vdd}
+ 89.84375u {vdd} 89.84875u 0
+ 97.65625u 0 97.66125u {vdd}
+ 105.46875u {vdd} 105.47375u 0
+ 113.28125u 0 113.28625u {vdd}
+ 121.09375u {vdd} 121.09875u 0
+ 128.90625u 0 128.91125u {vdd}
+ 136.71875u {vdd} 136.72375u 0
+ 152.34375u 0 152.34875u {vdd}
+ 160.15625u {vdd} 160.16125u 0)
RQB qb_source qb 1k

* FIRST INTEGRATOR
VTRIM trim 0 0
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db pdh pdhb pre timer latch_reset vdd vddh 0 clockgen
XBIAS ibias pd ib1 ib2 cmbias timer vdd 0 bias
XINT vinp vinn vrefp vrefn vcm vcmi trimlo trimhi trim trim trim trim trim
+ out1p out1n cmbias ib1 p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh 0 integrator1
CIB2 ib2 0 1p

* ON-RESISTANCE
* three more switches on phase 1d, each passing about 1 uA into 100 kohm at 0.10, 0.55 and 1.00 V
XDRR p1d hnr hpr vdd vddh 0 qfg_driver
XPDB pd pdb vdd 0 inverter
XSR1 ra1 rb1 hnr hpr pre pdb vdd 0 qfg_switch
XSR2 ra2 rb2 hnr hpr pre pdb vdd 0 qfg_switch
XSR3 ra3 rb3 hnr hpr pre pdb vdd 0 qfg_switch
VRA1 ra1 0 0.10
VRA2 ra2 0 0.55
VRA3 ra3 0 1.00
VRC1 rc1 0 0.00
VRC2 rc2 0 0.45
VRC3 rc3 0 0.90
RRL1 rb1 rc1 100k
RRL2 rb2 rc2 100k
RRL3 rb3 rc3 100k

.include spice/integrator1.spice

* BLOCKS AROUND THE CORE
* A configuration that lists these as cells supplies its own copies in their place.
.include spice/clockgen.spice
.include spice/bias.spice
.include spice/cmfb.spice
.include spice/qfg_driver.spice
.include spice/qfg_switch.spice
.include spice/dacgate.spice
.include spice/inverter.spice

.control
set wr_singlescale
* time points within a femtosecond of each other after a breakpoint stay apart
set numdgt=15
set wr_vecnames
save v(p1) v(p1d) v(p2) v(p2d) v(q) v(vinp) v(vinn) v(xint.xcore.botp) v(xint.xcore.topp) v(xint.xcore.botn) v(xint.xcore.topn) v(out1p) v(out1n) v(xint.xcore.sump) v(xint.xcore.sumn) v(xint.hnin) v(xint.hpin) v(ra1) v(rb1) v(rc1) v(ra2) v(rb2) v(rc2) v(ra3) v(rb3) v(rc3)
tran 10n 186u 0 50n uic
echo "vdd $&vdd" > qfg_line_info.txt
wrdata qfg_line_waves.txt v(p1) v(p1d) v(p2) v(p2d) v(q) v(vinp) v(vinn) v(xint.xcore.botp) v(xint.xcore.topp) v(xint.xcore.botn) v(xint.xcore.topn) v(out1p) v(out1n) v(xint.xcore.sump) v(xint.xcore.sumn) v(xint.hnin) v(xint.hpin) v(ra1) v(rb1) v(rc1) v(ra2) v(rb2) v(rc2) v(ra3) v(rb3) v(rc3)
.endc
.end
