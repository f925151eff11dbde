.subckt clockgen clk pd p1 p1b p1d p1db p2 p2b p2d p2db pdh pdhb pre timer latch_reset
+ vdd vddh vss

* POWER-DOWN COMPLEMENT
XN1 pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CLOCK GATE
* The pd_b device sits next to the output so that clk toggling in power-down
* moves only the node below it.
XN2 clk_int_b pd_b clk_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 clk_stack clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 clk_int_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3 clk_int_b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4 clk_int clk_int_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 clk_int clk_int_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PRESET TIMER
* pd holds the timer capacitor at VDD. Once pd falls, the bias unit on the timer port
* discharges it, and only after the bias lines have come up. The release flip-flop reads
* the capacitor itself at each falling clock edge, so the presets let go at a clock edge and
* no slow ramp reaches a chain of gates. The precharge device is hv because its gate sits
* low under a high channel for the whole of power-down.
XP5 timer pd_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 timer vss cap_cmim w=17.2u l=17.2u ; 0.44 pF against the 20 nA unit, so the timer crosses about 11 us after pd, midway between two falling clock edges in the benches

* RELEASE FLIP-FLOP
* waiting follows the timer capacitor at falling clock edges only, half a period before the
* enable flip-flop can start phase 1. The master latch holds through power-down, where the
* clock is gated low, so pd sets it directly; the slave is open then and follows.
XN84 timer clk_int release_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP82 timer clk_int_b release_master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN85 release_master_q release_master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP92 release_master pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP84 release_master_q release_master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN87 release_master_fb release_master_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP85 release_master_fb release_master_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN88 release_master_fb clk_int_b release_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP86 release_master_fb clk_int release_master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN89 release_master_q clk_int_b release_slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP87 release_master_q clk_int release_slave vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN90 waiting release_slave vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP89 waiting release_slave vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN92 waiting_b waiting vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP90 waiting_b waiting vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN93 waiting_b clk_int release_slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP91 waiting_b clk_int_b release_slave vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* VDD-LEVEL PRESET
* pre is waiting buffered: it holds the summing-node presets and the QFG NMOS refresh, which
* need only VDD on their gates, and falls at the release edge with pdh.
XPRE1 waiting pre_b vdd vss inverter
XPRE2 pre_b pre vdd vss inverter

* LEVEL SHIFTER
* Every hv device from here to the pdh drivers sees VDDH across its oxide, which only the
* VDDH level shifters and drivers may, so each has the rated length (0.6 um NMOS, 0.5 um
* PMOS or longer).
* Pull-downs see only VDD on their gates, so the cross-coupled loads are long and narrow.
* With VDD off neither pull-down can act, so the shift_a side is a full inverter of
* shift_b and the two capacitors tip the latch into the power-down state as VDDH ramps.
XN10 shift_a waiting vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN11 shift_b waiting_b vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN12 shift_a shift_b vss vss sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP11 shift_a shift_b vddh vddh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP12 shift_b shift_a vddh vddh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2 shift_b vddh cap_cmim w=2.53u l=2.53u
XC3 shift_a vss cap_cmim w=2.53u l=2.53u

* PDH DRIVERS
XN13 pdh_pre shift_b vss vss sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP13 pdh_pre shift_b vddh vddh sg13_hv_pmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XN14 pdh pdh_pre vss vss sg13_hv_nmos w=1.33u l=0.6u ng=1 as=0.4522p ad=0.4522p ps=3.34u pd=3.34u
XP14 pdh pdh_pre vddh vddh sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XN15 pdhb_pre shift_a vss vss sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP15 pdhb_pre shift_a vddh vddh sg13_hv_pmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XN16 pdhb pdhb_pre vss vss sg13_hv_nmos w=1.33u l=0.6u ng=1 as=0.4522p ad=0.4522p ps=3.34u pd=3.34u
XP16 pdhb pdhb_pre vddh vddh sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ENABLE FLIP-FLOP
* waiting_b is taken on the rising clock edge, so the first phase 1 is always whole.
* pd clears both latches asynchronously.
XN23 waiting_b clk_int_b master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP21 waiting_b clk_int master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN24 master_q master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN25 master_q pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP22 master_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP23 master_q master master_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN26 master_fb master_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP24 master_fb master_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN27 master_fb clk_int master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP25 master_fb clk_int_b master vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN28 master_q clk_int slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP26 master_q clk_int_b slave vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN29 enable slave vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN30 enable pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP27 enable_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP28 enable slave enable_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN31 slave_fb enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP29 slave_fb enable vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN32 slave_fb clk_int_b slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP30 slave_fb clk_int slave vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PHASE 1 REQUEST
* low while clk is high, the flip-flop is set and phase 2 has been idle for a gap
XN33 p1_request_b clk_int p1_stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN34 p1_stack1 enable p1_stack2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN35 p1_stack2 p2_idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP31 p1_request_b clk_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP32 p1_request_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP33 p1_request_b p2_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN36 p1_request p1_request_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP34 p1_request p1_request_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHASE 1 OUTPUTS
* pd clears the flip-flop, which holds every request idle and so every phase low in
* power-down. The series devices on pd only stack the off devices there; without them these
* wide outputs leaked 4.3 nA more in power-down at the fast corner.
* p1 is one gate from p1_request_b and p1b two, so p1 is sized slower to make
* the pair cross near mid-supply. The delayed pair is built the same way.
XN37 p1 p1_request_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP36 p1 p1_request_b p1_stack3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP35 p1_stack3 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN39 p1b p1_request p1_stack4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN40 p1_stack4 pd_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP37 p1b p1_request vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHASE 1 DELAY
* p1_lag falls at once when the phase starts and climbs through the weak PMOS
* when it ends, so the delayed phase outlasts the main one by about a nanosecond.
XN41 p1_lag p1_request vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP39 p1_lag p1_request vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sets the delay with the capacitor
XC4 p1_lag vss cap_cmim w=1.8u l=1.8u ; about 5 fF
XN42 p1_delay p1_lag vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP40 p1_delay p1_lag vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN43 p1_delay_b p1_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP41 p1_delay_b p1_delay vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHASE 1D OUTPUTS
XN44 p1d p1_delay_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP43 p1d p1_delay_b p1_stack6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP42 p1_stack6 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN46 p1db p1_delay p1_stack7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN47 p1_stack7 pd_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP44 p1db p1_delay vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* PHASE 1 GAP
* p1_gap climbs through the weak PMOS once the delayed phase has ended, and
* phase 2 may start only when it has crossed, a few nanoseconds later.
XN48 p1_gap p1_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP46 p1_gap p1_delay vdd vdd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sets the gap with the capacitor
XC5 p1_gap vss cap_cmim w=5.1u l=5.1u ; about 40 fF
XN49 p1_busy p1_gap vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP47 p1_busy p1_gap vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN50 p1_idle p1_busy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP48 p1_idle p1_busy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PHASE 2 REQUEST
* low while clk is low, the flip-flop is set, phase 1 has been idle for a gap and has run
* once since pd
XN51 p2_request_b clk_int_b p2_stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN52 p2_stack1 enable p2_stack2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN53 p2_stack2 p1_idle p2_stack5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN54 p2_stack5 started vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP49 p2_request_b clk_int_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP50 p2_request_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP51 p2_request_b p1_idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP52 p2_request_b started vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN55 p2_request p2_request_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP53 p2_request p2_request_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHASE 2 OUTPUTS
XN56 p2 p2_request_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP55 p2 p2_request_b p2_stack3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP54 p2_stack3 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN58 p2b p2_request p2_stack4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN59 p2_stack4 pd_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP56 p2b p2_request vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHASE 2 DELAY
XN60 p2_lag p2_request vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP58 p2_lag p2_request vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6 p2_lag vss cap_cmim w=1.8u l=1.8u
XN61 p2_delay p2_lag vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP59 p2_delay p2_lag vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN62 p2_delay_b p2_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP60 p2_delay_b p2_delay vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PHASE 2D OUTPUTS
XN63 p2d p2_delay_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP62 p2d p2_delay_b p2_stack6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP61 p2_stack6 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN65 p2db p2_delay p2_stack7 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XN66 p2_stack7 pd_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP63 p2db p2_delay vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* PHASE 2 GAP
XN67 p2_gap p2_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP65 p2_gap p2_delay vdd vdd sg13_lv_pmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7 p2_gap vss cap_cmim w=5.1u l=5.1u
XN68 p2_busy p2_gap vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP66 p2_busy p2_gap vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN69 p2_idle p2_busy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP67 p2_idle p2_busy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FIRST PHASE
* started is set by the first phase 1 and cleared by pd. waiting falls just after a
* falling clock edge, where it can pass both halves of the enable flip-flop while clk_int
* lags clk_int_b, so without this latch a wake-up could begin with a phase 2.
XN70 started_b p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN71 started_b started vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP68 started_b_stack p1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP69 started_b started started_b_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN72 started pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN73 started started_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP70 started_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP71 started started_b started_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FIRST DECISION
* fresh is set by pd and cleared by the first phase 2, and latch_reset, which holds
* the comparator in reset, is cleared only during the second phase 1. The first strobe
* after wake-up therefore reads q low whatever the integrators hold.
XN74 fresh_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN75 fresh_b fresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP72 fresh_b_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP73 fresh_b fresh fresh_b_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN76 fresh p2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN77 fresh fresh_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP74 fresh_stack p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP75 fresh fresh_b fresh_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN78 arm p1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN79 arm fresh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP76 arm_stack p1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP77 arm fresh arm_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN80 latch_reset_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN81 latch_reset_b latch_reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP78 latch_reset_b_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP79 latch_reset_b latch_reset latch_reset_b_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN82 latch_reset arm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN83 latch_reset latch_reset_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP80 latch_reset_stack arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP81 latch_reset latch_reset_b latch_reset_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STATE HOLD
* The latches that switch only at wake-up carry about 10 fF each. With the charge tolerance
* of the project's options, a node of a few fF is not checked for integration error, and
* the solver could settle such a latch in its other state at a large edge elsewhere.
XH1 fresh vss cap_cmim w=2.6u l=2.6u
XH2 fresh_b vss cap_cmim w=2.6u l=2.6u
XH3 latch_reset vss cap_cmim w=2.6u l=2.6u
XH4 latch_reset_b vss cap_cmim w=2.6u l=2.6u
XH5 master vss cap_cmim w=2.6u l=2.6u
XH6 master_q vss cap_cmim w=2.6u l=2.6u
XH7 slave vss cap_cmim w=2.6u l=2.6u
XH8 enable vss cap_cmim w=2.6u l=2.6u
XH10 started vss cap_cmim w=2.6u l=2.6u
XH11 started_b vss cap_cmim w=2.6u l=2.6u
XH12 release_master vss cap_cmim w=2.6u l=2.6u
XH13 release_master_q vss cap_cmim w=2.6u l=2.6u
XH14 release_slave vss cap_cmim w=2.6u l=2.6u
XH15 waiting vss cap_cmim w=2.6u l=2.6u

* WIRE LOADS
XW1 clk vss cparasitic c=2f
XW2 pd vss cparasitic c=2f
XW3 latch_reset vss cparasitic c=2f
XW4 arm vss cparasitic c=2f
XW5 arm_stack vss cparasitic c=1f
XW6 clk_int vss cparasitic c=2f
XW7 clk_int_b vss cparasitic c=2f
XW8 clk_stack vss cparasitic c=1f
XW9 enable vss cparasitic c=2f
XW10 enable_stack vss cparasitic c=1f
XW11 fresh vss cparasitic c=2f
XW12 fresh_b vss cparasitic c=2f
XW13 fresh_b_stack vss cparasitic c=1f
XW14 fresh_stack vss cparasitic c=1f
XW20 latch_reset_b vss cparasitic c=2f
XW21 latch_reset_b_stack vss cparasitic c=1f
XW22 latch_reset_stack vss cparasitic c=1f
XW23 master vss cparasitic c=2f
XW24 master_fb vss cparasitic c=2f
XW25 master_q vss cparasitic c=2f
XW26 master_stack vss cparasitic c=1f
XW27 p1_busy vss cparasitic c=1f
XW28 p1_delay vss cparasitic c=1f
XW29 p1_delay_b vss cparasitic c=1f
XW30 p1_gap vss cparasitic c=1f
XW31 p1_idle vss cparasitic c=1f
XW32 p1_lag vss cparasitic c=1f
XW33 p1_request vss cparasitic c=1f
XW34 p1_request_b vss cparasitic c=1f
XW35 p1_stack1 vss cparasitic c=1f
XW36 p1_stack2 vss cparasitic c=1f
XW37 p1_stack3 vss cparasitic c=1f
XW38 p1_stack4 vss cparasitic c=1f
XW39 p1_stack6 vss cparasitic c=1f
XW40 p1_stack7 vss cparasitic c=1f
XW41 p2_busy vss cparasitic c=1f
XW42 p2_delay vss cparasitic c=1f
XW43 p2_delay_b vss cparasitic c=1f
XW44 p2_gap vss cparasitic c=1f
XW45 p2_idle vss cparasitic c=1f
XW46 p2_lag vss cparasitic c=1f
XW47 p2_request vss cparasitic c=1f
XW48 p2_request_b vss cparasitic c=1f
XW49 p2_stack1 vss cparasitic c=1f
XW50 p2_stack2 vss cparasitic c=1f
XW51 p2_stack3 vss cparasitic c=1f
XW52 p2_stack4 vss cparasitic c=1f
XW53 p2_stack6 vss cparasitic c=1f
XW54 p2_stack7 vss cparasitic c=1f
XW55 pd_b vss cparasitic c=2f
XW56 pdh_pre vss cparasitic c=1f
XW57 pdhb_pre vss cparasitic c=1f
XW63 shift_a vss cparasitic c=1f
XW64 shift_b vss cparasitic c=1f
XW65 slave vss cparasitic c=2f
XW66 slave_fb vss cparasitic c=2f
XW67 p2_stack5 vss cparasitic c=1f
XW68 started_b_stack vss cparasitic c=1f
XW69 started_stack vss cparasitic c=1f
XW70 release_master_fb vss cparasitic c=2f
XW73 waiting_b vss cparasitic c=2f
.ends clockgen
