power: whole modulator converting, average supply power
* 0.05 V differential, a typical small reading
.param vin_dc=0.05 pd_release=6u clk_level={vdd} start=8 cycles=16
.include benches/modulator.inc

* SOLVER
* The conversion deck's options (doc/failures/solver-stalls.md, seventh round).
.option reltol=1e-3 chgtol=1e-15 klu
.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam period={period}
.csparam start={start}
.csparam cycles={cycles}
.csparam pd_release={pd_release}

.control
set wr_singlescale
* time points within a femtosecond of each other after a breakpoint stay apart
set numdgt=15
set wr_vecnames
save i(vdd) i(vddh)
let stop = (start + cycles)*period + 1u
tran 50n $&stop 0 100n uic
echo "vdd $&vdd vddh $&vddh period $&period start $&start cycles $&cycles pd_release $&pd_release" > power_info.txt
wrdata power_currents.txt i(vdd) i(vddh)
.endc
.end
