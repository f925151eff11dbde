* WHOLE MODULATOR ON ITS BENCH
* The deck sets vin_dc (volts differential), pd_release (the time pd falls) and clk_level
* (vdd for a running clock, 0 to hold it low). vdd_first = 1 reverses the supply order, and
* start_vdd = 1 has both supplies and pd up from the start, for a deck that sets its own
* start charge.
.include benches/references.inc
.param period=7.8125u vdd_first=0 start_vdd=0
.param vdd_start={2u*(1 - vdd_first)} vddh_start={2u*vdd_first}

* SUPPLIES
* VDDH comes up first, with pd high until both supplies have settled. The supplies are
* ideal: a series resistance on a node that every device shares stalls the solver.
VDD vdd 0 pwl(0 {start_vdd*vdd} {max(vdd_start, 1p)} {start_vdd*vdd} {vdd_start + 2u} {vdd})
VDDH vddh 0 pwl(0 {start_vdd*vddh} {max(vddh_start, 1p)} {start_vdd*vddh} {vddh_start + 2u} {vddh})

* INPUT
* vin_dc is differential about vcm; the bench driver has 1 kohm and 2 pF at each pin
VINP vinp_source 0 {0.55 + vin_dc/2}
RINP vinp_source vinp 1k
CINP vinp 0 2p
VINN vinn_source 0 {0.55 - vin_dc/2}
RINN vinn_source vinn 1k
CINN vinn 0 2p

* CLOCK AND POWER-DOWN
* clk is high from a quarter period, so each period boundary falls in the middle of phase 2
VCLK clk_source 0 pulse(0 {clk_level} {period/4} 5n 5n {period/2 - 5n} {period})
RCLK clk_source clk 1k
.include benches/breakpoints.inc
VPD pd_source 0 pwl(0 {start_vdd*vdd} {max(vdd_start, 1p)} {start_vdd*vdd} {vdd_start + 2u} {vdd} {pd_release} {vdd} {pd_release + 10n} 0)
RPD pd_source pd 1k

* TRIM CODE 0
VTRIM trim_source 0 0
RTRIM0 trim_source trim0 1k
RTRIM1 trim_source trim1 1k
RTRIM2 trim_source trim2 1k
RTRIM3 trim_source trim3 1k
RTRIM4 trim_source trim4 1k

XDUT vdd vddh 0 clk pd vinp vinn vrefp vrefn vcm vcmi ibias trimlo trimhi
+ trim0 trim1 trim2 trim3 trim4 dout segdom
CDOUT dout 0 10f

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/segdom.spice
