wakeup: whole modulator from power-up, VDDH before VDD, then pd release
* Every node starts at 0 V (uic), so the floating plates and the CMFB capacitors start
* from the wrong charge and the presets must restore it.
.param vin_dc=0.05 pd_release=6u clk_level={vdd} span=120u
.include benches/modulator.inc
.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam period={period}
.csparam pd_release={pd_release}
.csparam stop={pd_release + span}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ @n.xdut.xint1.xcore.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids]
+ v(xdut.pdh) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)
tran 50n $&stop 0 50n uic
echo "vdd $&vdd vddh $&vddh period $&period pd_release $&pd_release" > wakeup_info.txt
let tail1 = @n.xdut.xint1.xcore.xota.xmt.nsg13_lv_pmos[ids]
let tail2 = @n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids]
wrdata wakeup_waves.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) tail1 tail2
+ v(xdut.pdh) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)
.endc
.end
