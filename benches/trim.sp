trim: first integrator with its clocking, input shorted and DAC feedback off
.include ${header}
.include ${netlist}
.include ${root}/spice/integrator1.spice

* SOLVER
* The conversion deck's options, with TMAX 100 ns in benches/trim.py. Against reltol 3e-4 and
* TMAX 50 ns they read the codes and residuals of doc/failures/solver-stalls.md (eighth round).
.option reltol=1e-3 chgtol=1e-15 klu

* SUPPLIES
* VDDH first, pd high until both have settled; ideal, as in the modulator benches
VDD vdd 0 pwl(0 0 2u 0 4u {vdd})
VDDH vddh 0 pwl(0 0 2u {vddh})

* REFERENCES
* vrefp and vrefn both come from vcm, so the DAC switches put no charge on Cs1
VCM vcm_source 0 0.55
RCM vcm_source vcm 1k
CCM vcm 0 10p
RREFP vcm_source vrefp 100
CREFP vrefp 0 10p
RREFN vcm_source vrefn 100
CREFN vrefn 0 10p
VCMI vcmi_source 0 0.30
RCMI vcmi_source vcmi 1k
CCMI vcmi 0 10p
VTRIMLO trimlo_source 0 0.30
RTRIMLO trimlo_source trimlo 1k
CTRIMLO trimlo 0 10p
VTRIMHI trimhi_source 0 0.33
RTRIMHI trimhi_source trimhi 1k
CTRIMHI trimhi 0 10p
VBENCH bench_supply 0 1.2
IBIAS bench_supply ibias dc 20n
RIBIAS ibias 0 1g

* SHORTED INPUT
RINP vcm_source vinp 1k
CINP vinp 0 2p
RINN vcm_source vinn 1k
CINN vinn 0 2p

* CLOCK AND POWER-DOWN
.param period=7.8125u
VCLK clk_source 0 pulse(0 {vdd} {period/4} 5n 5n {period/2 - 5n} {period})
RCLK clk_source clk 1k
.include ${root}/benches/breakpoints.inc
VPD pd_source 0 pwl(0 0 2u 0 4u {vdd} 6u {vdd} 6.01u 0)
RPD pd_source pd 1k

* TRIM CODE
* DC sources that the search changes with alter
VT0 t0_source 0 0
VT1 t1_source 0 0
VT2 t2_source 0 0
VT3 t3_source 0 0
VT4 t4_source 0 0
RT0 t0_source t0 1k
RT1 t1_source t1 1k
RT2 t2_source t2 1k
RT3 t3_source t3 1k
RT4 t4_source t4 1k

* FIRST INTEGRATOR
* q held high; with both references at vcm the DAC adds nothing
VQ q 0 {vdd}
VQB qb 0 0
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db pdh pdhb pre timer latch_reset vdd vddh 0 clockgen
XBIAS ibias pd ib1 ib2 cmbias timer vdd 0 bias
XINT vinp vinn vrefp vrefn vcm vcmi trimlo trimhi t4 t0 t1 t2 t3
+ outp outn cmbias ib1 p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh 0 integrator1
CIB2 ib2 0 1p

* SECOND-INTEGRATOR LOAD
* Cs21 + Cs22 on each output, as in phase 1
XLP1 outp 0 cap_cmim w=5.72u l=5.72u
XLP2 outp 0 cap_cmim w=5.72u l=5.72u
XLN1 outn 0 cap_cmim w=5.72u l=5.72u
XLN2 outn 0 cap_cmim w=5.72u l=5.72u
.end
