hv_oxide: voltage across the oxide of the hv devices of the first integrator, power-down to running
.include benches/references.inc
.param settled=4u pd_release=6u period=7.8125u
.csparam supply={vdd}
.csparam high_supply={vddh}
.csparam settled={settled}
.csparam pd_release={pd_release}

* SUPPLIES
VDD vdd 0 pwl(0 0 2u 0 4u {vdd})
VDDH vddh 0 pwl(0 0 2u {vddh})

* INPUT
* 0.6 V differential, where the QFG switches pass their widest levels in every cycle
VINP vinp_source 0 0.85
RINP vinp_source vinp 1k
CINP vinp 0 2p
VINN vinn_source 0 0.25
RINN vinn_source vinn 1k
CINN vinn 0 2p

* CLOCK AND POWER-DOWN
VCLK clk_source 0 pulse(0 {vdd} {period/4} 5n 5n {period/2 - 5n} {period})
RCLK clk_source clk 1k
.include benches/breakpoints.inc
VPD pd_source 0 pwl(0 0 2u 0 {settled} {vdd} {pd_release} {vdd} {pd_release + 10n} 0)
RPD pd_source pd 1k

* DAC BITS
* -1 in the first cycle and +1 after, as a first-order loop decides at 0.6 V, so both
* pairs of DAC switches run and the integrator stays in range
VQ q_source 0 pwl(0 0 35.15625u 0 35.16125u {vdd})
RQ q_source q 1k
VQB qb_source 0 pwl(0 0 2u 0 4u {vdd} 35.15625u {vdd} 35.16125u 0)
RQB qb_source qb 1k

* FIRST INTEGRATOR
VTRIM trim 0 0
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db pdh pdhb pre timer latch_reset vdd vddh 0 clockgen
XBIAS ibias pd ib1 ib2 cmbias timer vdd 0 bias
XINT vinp vinn vrefp vrefn vcm vcmi trimlo trimhi trim trim trim trim trim
+ out1p out1n cmbias ib1 p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh 0 integrator1
CIB2 ib2 0 1p

* SECOND-INTEGRATOR LOAD
XLP1 out1p 0 cap_cmim w=5.72u l=5.72u
XLP2 out1p 0 cap_cmim w=5.72u l=5.72u
XLN1 out1n 0 cap_cmim w=5.72u l=5.72u
XLN2 out1n 0 cap_cmim w=5.72u l=5.72u

.include spice/integrator1.spice

.control
set wr_singlescale
* time points within a femtosecond of each other after a breakpoint stay apart
set numdgt=15
set wr_vecnames
save v(p1) v(vdd) v(pd) v(pre) v(pdh) v(pdhb) v(xint.pdb) v(vinp) v(vinn) v(vrefp) v(vrefn) v(xint.xcore.botp) v(xint.xcore.botn)
+ v(xint.xcore.xsinp_gn) v(xint.xcore.xsinp_gp) v(xint.xcore.xsinn_gn) v(xint.xcore.xsinn_gp) v(xint.xcore.xsrpp_gn) v(xint.xcore.xsrpp_gp)
+ v(xint.xcore.xsrnn_gn) v(xint.xcore.xsrnn_gp) v(xint.xcore.xsrnp_gn) v(xint.xcore.xsrnp_gp) v(xint.xcore.xsrpn_gn) v(xint.xcore.xsrpn_gp)
+ v(xint.xcore.sump) v(xint.xcore.sumn) v(vcmi) v(out1p) v(out1n) v(vcm) v(cmbias) v(xint.cmctl)
+ v(xint.xcmfb.tp) v(xint.xcmfb.tn) v(xint.xcmfb.bp) v(xint.xcmfb.bn)
+ v(timer) v(xclk.pd_b) v(xint.hnin) v(xint.hpin)
tran 10n 57.5u 0 50n uic
echo "vdd $&supply vddh $&high_supply settled $&settled pd_release $&pd_release" > hv_oxide_info.txt
wrdata hv_oxide_waves.txt v(p1) v(vdd) v(pd) v(pre) v(pdh) v(pdhb) v(xint.pdb) v(vinp) v(vinn) v(vrefp) v(vrefn) v(xint.xcore.botp) v(xint.xcore.botn)
+ v(xint.xcore.xsinp_gn) v(xint.xcore.xsinp_gp) v(xint.xcore.xsinn_gn) v(xint.xcore.xsinn_gp) v(xint.xcore.xsrpp_gn) v(xint.xcore.xsrpp_gp)
+ v(xint.xcore.xsrnn_gn) v(xint.xcore.xsrnn_gp) v(xint.xcore.xsrnp_gn) v(xint.xcore.xsrnp_gp) v(xint.xcore.xsrpn_gn) v(xint.xcore.xsrpn_gp)
+ v(xint.xcore.sump) v(xint.xcore.sumn) v(vcmi) v(out1p) v(out1n) v(vcm) v(cmbias) v(xint.cmctl)
+ v(xint.xcmfb.tp) v(xint.xcmfb.tn) v(xint.xcmfb.bp) v(xint.xcmfb.bn)
+ v(timer) v(xclk.pd_b) v(xint.hnin) v(xint.hpin)
.endc
.end
