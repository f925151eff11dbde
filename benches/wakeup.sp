wakeup: whole modulator from power-up, VDDH before VDD, then pd release
* Every node starts at 0 V (uic), so the floating plates and the CMFB capacitors start
* from the wrong charge and the presets must restore it. With start_vdd = 1 the supplies
* and pd are up from the start, and the run starts from an operating point in which the
* floating plates, summing nodes, outputs, CMFB capacitors and QFG gates are held at VDD.
* A start at VDD with the supplies still at 0 V would forward-bias every PMOS junction.
.param vin_dc=0.05 pd_release=6u clk_level={vdd} span=120u
.include benches/modulator.inc
.param start_level={start_vdd*vdd}

* START CHARGE
.ic v(xdut.out1p)={start_level} v(xdut.out1n)={start_level} v(xdut.out2p)={start_level}
+ v(xdut.out2n)={start_level} v(xdut.xint1.xcore.topp)={start_level} v(xdut.xint1.xcore.topn)={start_level}
+ v(xdut.xint1.xcore.botp)={start_level} v(xdut.xint1.xcore.botn)={start_level}
+ v(xdut.xint1.xcore.sump)={start_level} v(xdut.xint1.xcore.sumn)={start_level}
+ v(xdut.xint1.cmctl)={start_level} v(xdut.xint2.topp)={start_level}
+ v(xdut.xint2.topn)={start_level} v(xdut.xint2.b21p)={start_level}
+ v(xdut.xint2.b22p)={start_level} v(xdut.xint2.b21n)={start_level}
+ v(xdut.xint2.b22n)={start_level} v(xdut.xint2.sump)={start_level}
+ v(xdut.xint2.sumn)={start_level} v(xdut.xint2.cmctl)={start_level}
+ v(xdut.xint1.xcmfb.tp)={start_level} v(xdut.xint1.xcmfb.tn)={start_level}
+ v(xdut.xint1.xcmfb.bp)={start_level} v(xdut.xint1.xcmfb.bn)={start_level}
+ v(xdut.xint2.xcmfb.tp)={start_level} v(xdut.xint2.xcmfb.tn)={start_level}
+ v(xdut.xint2.xcmfb.bp)={start_level} v(xdut.xint2.xcmfb.bn)={start_level}
+ v(xdut.xint1.xcore.xsinp_gn)={start_level} v(xdut.xint1.xcore.xsinp_gp)={start_level}
+ v(xdut.xint1.xcore.xsinn_gn)={start_level} v(xdut.xint1.xcore.xsinn_gp)={start_level}
+ v(xdut.xint1.xcore.xsrpp_gn)={start_level} v(xdut.xint1.xcore.xsrpp_gp)={start_level}
+ v(xdut.xint1.xcore.xsrnn_gn)={start_level} v(xdut.xint1.xcore.xsrnn_gp)={start_level}
+ v(xdut.xint1.xcore.xsrnp_gn)={start_level} v(xdut.xint1.xcore.xsrnp_gp)={start_level}
+ v(xdut.xint1.xcore.xsrpn_gn)={start_level} v(xdut.xint1.xcore.xsrpn_gp)={start_level}
+ v(xdut.xint2.xs21p.gn)={start_level} v(xdut.xint2.xs21p.gp)={start_level}
+ v(xdut.xint2.xs22p.gn)={start_level} v(xdut.xint2.xs22p.gp)={start_level}
+ v(xdut.xint2.xs21n.gn)={start_level} v(xdut.xint2.xs21n.gp)={start_level}
+ v(xdut.xint2.xs22n.gn)={start_level} v(xdut.xint2.xs22n.gp)={start_level}
+ v(xdut.xint2.xscmp.gn)={start_level} v(xdut.xint2.xscmp.gp)={start_level}
+ v(xdut.xint2.xscmn.gn)={start_level} v(xdut.xint2.xscmn.gp)={start_level}
+ v(xdut.xint2.xsrpp.gn)={start_level} v(xdut.xint2.xsrpp.gp)={start_level}
+ v(xdut.xint2.xsrnn.gn)={start_level} v(xdut.xint2.xsrnn.gp)={start_level}
+ v(xdut.xint2.xsrnp.gn)={start_level} v(xdut.xint2.xsrnp.gp)={start_level}
+ v(xdut.xint2.xsrpn.gn)={start_level} v(xdut.xint2.xsrpn.gp)={start_level}
.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam period={period}
.csparam pd_release={pd_release}
.csparam stop={pd_release + span}
.csparam start_vdd={start_vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ v(xdut.ib1) v(xdut.ib2)
+ v(xdut.pdh) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)
if $&start_vdd > 0.5
  tran 50n $&stop 0 50n
else
  tran 50n $&stop 0 50n uic
end
echo "vdd $&vdd vddh $&vddh period $&period pd_release $&pd_release" > wakeup_info.txt
wrdata wakeup_waves.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.ib1) v(xdut.ib2)
+ v(xdut.pdh) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)
.endc
.end
