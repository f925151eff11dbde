.subckt segdom vdd vddh vss clk pd vinp vinn vrefp vrefn vcm vcmi ibias trimlo trimhi
+ trim0 trim1 trim2 trim3 trim4 dout

* CLOCKS AND BIAS
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db pdh pdhb pre timer latch_reset vdd vddh vss clockgen
XBIAS ibias pd ib1 ib2 cmbias timer vdd vss bias

* LOOP
XINT1 vinp vinn vrefp vrefn vcm vcmi trimlo trimhi trim4 trim0 trim1 trim2 trim3
+ out1p out1n cmbias ib1 p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh vss integrator1
XINT2 out1p out1n vrefp vrefn vcm vcmi out2p out2n cmbias ib2
+ p1 p1b p1d p1db p2 p2b p2d p2db q qb pdh pre pd vdd vddh vss integrator2
XCMP out2p out2n vcm vcmi p1 p1b p2 p2b q qb latch_reset vdd vss comparator
XOUT qb dout vdd vss inverter

* WIRE LOADS
* phases, pdh and pre run the length of both integrators
XWP1 p1 vss cparasitic c=15f
XWP1D p1d vss cparasitic c=15f
XWP2 p2 vss cparasitic c=15f
XWP2D p2d vss cparasitic c=15f
XWP1B p1b vss cparasitic c=8f
XWP2B p2b vss cparasitic c=8f
XWPDH pdh vss cparasitic c=25f
XWPDHB pdhb vss cparasitic c=2f
XWPRE pre vss cparasitic c=25f
XWQ q vss cparasitic c=8f
XWQB qb vss cparasitic c=8f
XWO1P out1p vss cparasitic c=6f
XWO1N out1n vss cparasitic c=6f
XWO2P out2p vss cparasitic c=6f
XWO2N out2n vss cparasitic c=6f
XWCM cmbias vss cparasitic c=10f
XWL0 p1db vss cparasitic c=1f
XWL1 p2db vss cparasitic c=1f
XWT timer vss cparasitic c=2f
.ends segdom
