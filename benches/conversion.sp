conversion: whole modulator converting a DC input from its reset state
* The record must hold the first 128 phases 2 after wake-up: pdh lets go about 15 us after
* pd falls and phase 1 starts at the next rising clock edge, so 40 us covers the wake-up.
.param cycles=128 pd_release=6u clk_level={vdd} wake=40u tmax=100n
.include benches/modulator.inc

* SOLVER
* Looser than the project's options. With the clock-edge breakpoints in place they give the
* same bits as the project's options over 14 phases 2 at -0.6 V at tt, slow and fast, with
* both integrator outputs within 0.16 mV and no drift between them
* (doc/failures/solver-stalls.md, seventh round). TMAX 200 ns let OTA1 drift by 15 uV a cycle
* at fast.
.option reltol=1e-3 chgtol=1e-15 klu

.csparam vin_dc={vin_dc}
.csparam vdd={vdd}
.csparam period={period}
.csparam cycles={cycles}
.csparam stop={pd_release + wake + (cycles + 1)*period}
.csparam tmax={tmax}
.csparam clock_delay={period/4}
.csparam pd_release={pd_release}

.control
set wr_singlescale
* time points within a femtosecond of each other after a breakpoint stay apart
set numdgt=15
set wr_vecnames
save v(dout) v(xdut.p2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran $&period $&stop 0 $&tmax uic
rusage time totiter accept rejected
echo "vin_dc $&vin_dc vdd $&vdd period $&period cycles $&cycles clock_delay $&clock_delay pd_release $&pd_release" > conversion_info.txt
wrdata conversion_waves.txt v(dout) v(xdut.p2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
.end
