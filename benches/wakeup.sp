wakeup: whole modulator from power-up, VDDH before VDD, then pd release
* Every node starts at 0 V (uic), so the floating plates and the CMFB capacitors start
* from the wrong charge and the presets must restore it. With start_vdd = 1 the supplies
* and pd are up from the first time point and the floating plates, summing nodes, outputs,
* CMFB capacitors and QFG gates start at VDD, again with uic. An operating point is not
* asked for, because the presets and refresh devices hold those nodes elsewhere.
.param vin_dc=0.05 pd_release=6u clk_level={vdd} span=120u tmax=100n
* At -0.6 V the first integrator takes its largest step (-0.375 V, d = +1 after a run of
* -1) every few periods, and its record runs long_span, so that several of those steps
* fall after the wake-up; the start at VDD and the power-up record keep span. one_record = 1
* runs one record alone, at vin_dc.
.param long_span=200u one_record=0
.include benches/modulator.inc

* SOLVER
* The conversion deck's options (doc/failures/solver-stalls.md, seventh round).
.option reltol=1e-3 chgtol=1e-15 klu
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

* SUPPLIES UP AT THE START
* Under uic the inner node of each cap_cmim starts at 0 V unless named, so the plates that
* start at VDD need theirs too. make extraction lists those of the drawn core.
.if (start_vdd > 0.5)
.ic v(vdd)={vdd} v(vddh)={vddh} v(pd)={vdd}
.ic v(xdut.xint2.xcs21p.1)={start_level} v(xdut.xint2.xcs22p.1)={start_level}
+ v(xdut.xint2.xcs21n.1)={start_level} v(xdut.xint2.xcs22n.1)={start_level}
+ v(xdut.xint2.xcip0.1)={start_level} v(xdut.xint2.xcip1.1)={start_level}
+ v(xdut.xint2.xcip2.1)={start_level} v(xdut.xint2.xcip3.1)={start_level}
+ v(xdut.xint2.xcin0.1)={start_level} v(xdut.xint2.xcin1.1)={start_level}
+ v(xdut.xint2.xcin2.1)={start_level} v(xdut.xint2.xcin3.1)={start_level}
+ v(xdut.xint2.xota.xccp.1)={start_level} v(xdut.xint2.xota.xccn.1)={start_level}
+ v(xdut.xint1.xcmfb.xcsp.1)={start_level} v(xdut.xint1.xcmfb.xcsn.1)={start_level}
+ v(xdut.xint1.xcmfb.xcwp.1)={start_level} v(xdut.xint1.xcmfb.xcwn.1)={start_level}
+ v(xdut.xint2.xcmfb.xcsp.1)={start_level} v(xdut.xint2.xcmfb.xcsn.1)={start_level}
+ v(xdut.xint2.xcmfb.xcwp.1)={start_level} v(xdut.xint2.xcmfb.xcwn.1)={start_level}
+ v(xdut.xint2.xs21p.xcn.1)={start_level} v(xdut.xint2.xs21p.xcp.1)={start_level}
+ v(xdut.xint2.xs22p.xcn.1)={start_level} v(xdut.xint2.xs22p.xcp.1)={start_level}
+ v(xdut.xint2.xs21n.xcn.1)={start_level} v(xdut.xint2.xs21n.xcp.1)={start_level}
+ v(xdut.xint2.xs22n.xcn.1)={start_level} v(xdut.xint2.xs22n.xcp.1)={start_level}
+ v(xdut.xint2.xscmp.xcn.1)={start_level} v(xdut.xint2.xscmp.xcp.1)={start_level}
+ v(xdut.xint2.xscmn.xcn.1)={start_level} v(xdut.xint2.xscmn.xcp.1)={start_level}
+ v(xdut.xint2.xsrpp.xcn.1)={start_level} v(xdut.xint2.xsrpp.xcp.1)={start_level}
+ v(xdut.xint2.xsrnn.xcn.1)={start_level} v(xdut.xint2.xsrnn.xcp.1)={start_level}
+ v(xdut.xint2.xsrnp.xcn.1)={start_level} v(xdut.xint2.xsrnp.xcp.1)={start_level}
+ v(xdut.xint2.xsrpn.xcn.1)={start_level} v(xdut.xint2.xsrpn.xcp.1)={start_level}
.include build/extracted/integrator1_core.start.ic
* The trim code is 0, so the complement of each magnitude bit, driven by its inverter in the
* drawn core, is at VDD from the first time point. Started at 0 V beside cmctl, which starts
* at VDD, they leave the first time point at tt without a solution
* (doc/failures/ota1-cm-ringing.md).
.ic v(xdut.xint1.xcore.xtrp_mb0)={vdd} v(xdut.xint1.xcore.xtrp_mb1)={vdd} v(xdut.xint1.xcore.xtrp_mb2)={vdd}
+ v(xdut.xint1.xcore.xtrp_mb3)={vdd} v(xdut.xint1.xcore.xtrn_mb0)={vdd} v(xdut.xint1.xcore.xtrn_mb1)={vdd}
+ v(xdut.xint1.xcore.xtrn_mb2)={vdd} v(xdut.xint1.xcore.xtrn_mb3)={vdd}
.endif

.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam period={period}
.csparam pd_release={pd_release}
.csparam stop={span + pd_release}
.csparam long_stop={long_span + pd_release}
.csparam one_record={one_record}
.csparam powerup_stop={pd_release + 1u}
.csparam vin_dc={vin_dc}
.csparam vdd_first={vdd_first}
.csparam start_vdd={start_vdd}
.csparam tmax={tmax}

.control
set wr_singlescale
* time points within a femtosecond of each other after a breakpoint stay apart
set numdgt=15
set wr_vecnames
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.cmbias) v(vcm) v(vcmi) v(vddh)
+ v(xdut.pdh) v(xdut.pdhb) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.cmctl) v(xdut.xint1.xcmfb.tp) v(xdut.xint1.xcmfb.tn) v(xdut.xint1.xcmfb.bp) v(xdut.xint1.xcmfb.bn)
+ v(xdut.xint2.cmctl) v(xdut.xint2.xcmfb.tp) v(xdut.xint2.xcmfb.tn) v(xdut.xint2.xcmfb.bp) v(xdut.xint2.xcmfb.bn)
+ v(xdut.xint1.hnin) v(xdut.xint1.hpin) v(xdut.xint1.hnq) v(xdut.xint1.hpq) v(xdut.xint1.hnqb) v(xdut.xint1.hpqb)
+ v(xdut.xint2.hnin) v(xdut.xint2.hpin) v(xdut.xint2.hncm) v(xdut.xint2.hpcm)
+ v(xdut.xint2.hnq) v(xdut.xint2.hpq) v(xdut.xint2.hnqb) v(xdut.xint2.hpqb)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)

* INPUTS
* The reverse supply order is judged on its power-up alone, so that record stops 1 us
* after pd release with the default input and prints no wake-up figure.
let length = stop
let records = 3
set inputs = ( 0.05 -0.6 0.6 )
if $&vdd_first > 0.5
  let length = powerup_stop
  let records = 1
  set inputs = ( $&vin_dc )
end
* The start at VDD is judged at -0.6 V, the slowest input of the start from 0 V at fast.
if $&start_vdd > 0.5
  let records = 1
  set inputs = ( -0.6 )
end
if $&one_record > 0.5
  let records = 1
  set inputs = ( $&vin_dc )
end
echo "vdd $&vdd vddh $&vddh period $&period pd_release $&pd_release records $&records powerup_only $&vdd_first start_vdd $&start_vdd" > wakeup_info.txt

* RECORDS
let record = 0
foreach vin $inputs
  let record = record + 1
  alter @vinp[dc] = 0.55 + $vin/2
  alter @vinn[dc] = 0.55 - $vin/2
  let record_length = length
  let level = $vin
  if level < 0
    if $&start_vdd < 0.5
      if $&vdd_first < 0.5
        let record_length = long_stop
      end
    end
  end
  tran 50n $&record_length 0 $&tmax uic
  rusage time totiter accept rejected
  echo "vin_dc $vin" > wakeup_input_{$&record}.txt
  wrdata wakeup_waves_{$&record}.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
+ v(xdut.xint1.xcore.sump) v(xdut.xint1.xcore.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.cmbias) v(vcm) v(vcmi) v(vddh)
+ v(xdut.pdh) v(xdut.pdhb) v(xdut.p1) v(xdut.p2)
+ v(xdut.xint1.cmctl) v(xdut.xint1.xcmfb.tp) v(xdut.xint1.xcmfb.tn) v(xdut.xint1.xcmfb.bp) v(xdut.xint1.xcmfb.bn)
+ v(xdut.xint2.cmctl) v(xdut.xint2.xcmfb.tp) v(xdut.xint2.xcmfb.tn) v(xdut.xint2.xcmfb.bp) v(xdut.xint2.xcmfb.bn)
+ v(xdut.xint1.hnin) v(xdut.xint1.hpin) v(xdut.xint1.hnq) v(xdut.xint1.hpq) v(xdut.xint1.hnqb) v(xdut.xint1.hpqb)
+ v(xdut.xint2.hnin) v(xdut.xint2.hpin) v(xdut.xint2.hncm) v(xdut.xint2.hpcm)
+ v(xdut.xint2.hnq) v(xdut.xint2.hpq) v(xdut.xint2.hnqb) v(xdut.xint2.hpqb)
+ v(xdut.xint1.xcore.xsinp_gn) v(xdut.xint1.xcore.xsinp_gp) v(xdut.xint1.xcore.xsrpp_gn) v(xdut.xint1.xcore.xsrpp_gp)
end
.endc
.end
