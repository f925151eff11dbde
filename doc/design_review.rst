Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it.
R1 to R10 come from that review, R11 to R16 from a second reading of the plan and from
the first transistor runs. N1 to N10 come from the review of the first netlists and V1 to
V5 from the review of the revised plan; S1, S2, D2 to D4 from the review of the third
landing and W1 to W3 from the review of the third revision; C1 from a wake-up run of
the drawn core at fast devices with both supplies low; L1 from a check of the drawn core
against the kit's rules. Where a row says open, its fix is not built yet. Each row names
the bench or run that covers it. A bench that is built but not yet met is on the pending
list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Trim units whose top plates never leave the summing node hand their charge back in
       phase 1, so no code trims anything.
     - serious
     - Selected units are switched like Cs1, sign and magnitude, unselected units still.
     - trim bench without mismatch, codes -15, 0 and +15, row trim_injection
   * - R2
     - Outputs and summing nodes wake far from their common modes when power-down only
       opens switches; an SC CMFB with Cs = Cc/4 then needs 13 to 20 cycles.
     - serious
     - pd presets summing nodes to vcmi, outputs to vcm and CMFB capacitors to vcm against
       cmbias. The CMFB switched capacitor is three times the sense capacitor.
     - wakeup bench from 0 V on every node (uic) and from VDD (wakeup_from_vdd, D4)
   * - R3
     - With VDDH up before VDD, level-shifter outputs kick the PMOS QFG gates above the
       unpowered rail and open switches conduct for seconds.
     - serious
     - hv refresh devices hold every QFG gate at its off rail while pdh is high; pd must
       be high while either supply ramps.
     - every modulator bench ramps VDDH before VDD with pd high; row gate_rest; the
       reverse order (make supply-order) woke the timer netlist of 64aac47 in 27.7 and 35.9 us
       at slow and fast with the open gates 81.5 and 84.7 mV beyond their rails in the off
       direction, as in normal order (the first netlists: 36.5 and 43.4 us)
   * - R4
     - A search that resets between codes could draw new mismatch at every step.
     - serious if it happens
     - Code bits are DC sources changed with alter in one ngspice session.
     - trim bench runs code 0 again at the end, row trim_repeat
   * - R5
     - A plain successive-approximation search leaves up to one LSB (1.5 mV).
     - serious
     - The search compares the chosen code with both neighbours and keeps the smallest
       residual.
     - trim bench prints residual_below_mv and residual_above_mv
   * - R6
     - Switched trim units multiply OTA1 offset and flicker noise by (Cs1 + Csel)/Cs1.
     - minor
     - At most 150 fF is switched (factor 1.75); OTA1 input devices are 25 um² each.
     - model_sndr prints the SNDR at code 15, the end of the range, held by the project
       row sndr_full_trim at every corner
   * - R7
     - CI time was estimated too low and a transient without TMAX steps at tstep.
     - minor
     - Every long transient sets TMAX of 50 ns.
     - measured times in the README; the real cost is far higher, see R16
   * - R8
     - The ones count over 128 cycles barely sees a2, b2 or OTA gain.
     - minor
     - The agreement bench also prints the largest integrator difference over 16 cycles.
     - the conversion run prints integrator_difference_mv beside ones_error, over the
       cycles of the first 16 before the first differing decision; tests/test_model.py
       shows that a copy of the model with a2 halved moves it
   * - R9
     - The plan overstated the QFG overdrive at the slow corner (0.37 V, not 0.7 V).
     - minor
     - Switches are sized from 0.37 V (1 um hv devices).
     - qfg_line prints ron_0p10_kohm, ron_0p55_kohm and ron_1p00_kohm at slow
   * - R10
     - A 20 nA diode charges only about 0.8 pF by 0.5 V in 20 us.
     - minor
     - The presets are released only after the bias lines have had about 15 us (R15).
     - wakeup bench prints ota1_bias_settle_us and ota2_bias_settle_us, row wakeup_bias
   * - R11
     - An NMOS refresh device from vdd on the PMOS QFG gate turns on once that gate swings
       below vss in operation (-0.84 V at the fast corner).
     - serious
     - The PMOS gate is refreshed by an hv PMOS on pdhb, a second level-shifted line.
     - row gate_rest
   * - R12
     - At pd release a phase could start while pdh still held the QFG gates at their rails,
       so the coupling capacitors took the wrong charge and the switches stayed weak.
     - serious
     - clockgen holds every phase low until pdh is sensed low at its far end (pdhsense) and
       then starts with a whole phase 1 at the next rising clock edge.
     - rows phase_after_pdh and first_phase_whole
   * - R13
     - A trim array on one side only shifts the summing-node common mode, so full code
       injects 16.4 mV instead of 22.5 mV and input common-mode error turns into offset.
     - serious
     - Both arrays switch the same selected units. The side without the sign keeps its
       bottom plates on trimlo in both phases, so both summing nodes see the same load.
     - row trim_injection
   * - R14
     - A wake-up figure taken from the output common modes alone reads an OTA that is still
       off as awake, because the presets already put its outputs at vcm.
     - serious
     - wakeup_us is the later of both common modes within 10 mV and both tail currents
       within 10% of their final values, and the bench fails if either is not reached.
     - wakeup bench, rows wakeup and wakeup_bias
   * - R15
     - With cmbias at its off rail in power-down, the CMFB presets took the charge of vdd
       instead of cmbias, and the outputs woke about 0.33 V below vcm.
     - serious
     - A 0.6 pF timer in clockgen, discharged by a 20 nA bias unit that starts only with the
       bias, releases pdh 14.4 to 16.1 us after pd (slow, tt, fast), when cmbias has settled.
     - wakeup bench
   * - R16
     - The whole modulator takes about 40 s of CPU a cycle in ngspice, not the 1.4 s the
       CI table assumed, so a 200-cycle conversion run takes over two hours.
     - serious for CI time
     - See N1.
     - measured times in the README, doc/failures/solver-stalls.md
   * - N1
     - A running cycle of the whole modulator costs about 40 s of CPU, so the conversion rows never finish in CI.
     - serious
     - clockgen releases the presets from a flip-flop that reads the timer capacitor at a falling clock edge, so no self-timed edge falls between clock edges; that ended the fast-corner stops and latch flips (doc/failures/solver-stalls.md, fourth round). The drawn core is simulated from an exact reduction of its extraction (shorted dummies dropped, fingers joined), which saves about a sixth of the cost. 12.3, 13.7 and 11.9 s a running cycle at tt, slow and fast on that netlist, so the 10 s aim is still missed (listed as simulation_cost).
     - 17-cycle runs against the reference options at tt, slow and fast (same bits, states within 0.12 mV); conversion rows in CI; README
   * - N2
     - qfg_line reads the sample after the bottom-plate switch has injected into the floating plate.
     - serious
     - qfg_line reads between the phase 1 and phase 1d falling edges: 0.060 uV at slow on the schematic, 7.5 uV at slow on the extracted core (doc/failures/sampling-linearity.md). It also prints the linearity of the charge delivered into Ci1 each cycle, with both DAC pairs driven by the bits of a first-order loop, fitted on input, DAC bit and two linear parasitic paths (doc/failures/drawn-delivered-linearity.md): 19.1, 6.6 and 117.7 uV at tt, slow and fast on the extracted core, so delivered_linearity is pending at fast.
     - sampling_linearity at slow (signoff/integrator1.toml, extracted); delivered_linearity at tt, slow and fast
   * - N3
     - The PMOS refresh device of the QFG switch sees 4.4 V across its oxide at tt.
     - serious
     - Its gate is on pdb, a VDD-level complement of pd made in each integrator. Coupling ratio near 0.6 with a 2.5 um PMOS; 2.333 V at fast on the worst hv device of the first integrator (doc/failures/refresh-oxide.md).
     - hv_oxide at tt, slow and fast
   * - N4
     - The OTA1 summing nodes go below vss at the start of phase 2 with a 0.6 V input.
     - serious
     - The drawn core's extraction puts about 280 fF of wiring on each summing node, which keeps it at 0.098 V or above at tt, slow and fast; the 300 fF of capacitors that the schematic needed were not drawn (doc/failures/summing-node-dip.md).
     - summing_min and delivered_linearity at tt, slow and fast
   * - N5
     - OTA1 output devices leave saturation at full swing at slow.
     - serious at slow
     - Output stages without cascodes kept OTA1 saturated but lost the output common mode and the wake-up on the drawn core, so they were taken back (doc/failures/ota-output-swing.md). With the first output stage on exact bias currents the saturation margin over the swing of a 0.6 V conversion is -9.9 mV at slow (the cascode M7 at the swing end), so ota1_saturation is pending; the DC gain over that swing is printed at every corner (78.1 dB or more at slow).
     - ota1_loop prints dc_gain_db, dc_gain_min_db and sat_margin_mv at every corner; row ota1_saturation at slow
   * - N6
     - Uncascoded bias mirrors deliver 1.47 times their design current.
     - minor
     - Cascoded mirrors on a stacked input diode, so every mirror drain sits at the diode
       voltage. OTA1 tail 286, 281 and 295 nA at tt, slow and fast against 280 nA
       (doc/failures/bias-mirror-current.md).
     - power at tt; tail currents printed by ota1_loop and ota2_loop
   * - N7
     - The OTA1 common-mode loop at slow is conditionally stable.
     - serious
     - With the bias mirrors cascoded the first amplifiers read common-mode margins of 71.0, 79.3 and 55.5 degrees (OTA1) and 97.0, 113.3 and 80.5 (OTA2) at tt, slow and fast, with no dip past -180 degrees; the loop benches refuse any loop that reaches -180 degrees with gain above 1. The variant with cmctl through the first stage only and a capacitor at cmctl was taken back for the wake-up (doc/failures/ota1-cm-loop.md, eight attempts).
     - ota1_loop and ota2_loop at every corner
   * - N8
     - Power-down current at fast is 101 nA, mostly gate tunnelling in clockgen.
     - serious
     - Cascoded bias mirrors (their drains no longer hold vdd in power-down), OTA output cascodes and their pd pull-downs gone, clockgen stacks on its wide outputs kept: 46.5 nA at fast (doc/failures/pd-current.md). What is left is channel leakage of minimum lv devices, about 1 nA for each off device at that corner, not gate tunnelling.
     - pd_current at fast
   * - N9
     - gate_rest takes the magnitude, so it fails harmless off-direction rests.
     - minor
     - gate_rest is signed: how far the worst open gate rests toward on (NMOS above vss, PMOS below vdd). Gates resting beyond their rails read negative, and a project bound of -600 mV catches a gate far past its rail.
     - gate_rest from wakeup at tt, slow and fast; tests/test_wakeup.py
   * - N10
     - The ota1_loop operating point came through ngspice's transient fallback.
     - minor
     - The summing nodes' DC paths follow the output difference, so both loops are closed at
       DC, with node sets on the amplifier's inner nodes (doc/failures/ota2-loop-operating-point.md).
     - ota1_loop and ota2_loop at every corner, no transient fallback in their logs
   * - V1
     - Nine conversion records at 10 s a cycle put CI near an hour, and above 13.3 s a record passes the default 30-minute run limit.
     - serious
     - The conversion bench sets its own limit of 90 minutes, and the record is the 128 cycles of the weighted count, not 190 for sinc3. The trim bench uses the conversion deck's options, which read the same offsets to the microvolt in two thirds of the time.
     - CI time in the README
   * - V2
     - Decoded from zero state, the first decision weighs most, and a decision on exactly zero input can leave the latch unresolved.
     - serious
     - Phases start only after the timer has let pdh go, with the presets holding zero charge, and clockgen holds the comparator in reset through the first strobe, so the first decision is -1 (doc/failures/first-decision.md). No phase 2 can come before the first phase 1 (doc/failures/first-phase-race.md).
     - conversion prints first_decision at every corner and input
   * - V3
     - The decoder bound came from a coarse grid; a normalised CoI2 is wrong for this loop.
     - moderate
     - The conversion bench decodes with the exact weights N + 1 - k of the loop from zero state.
     - tests/test_decode.py: worst ideal-loop error 0.592 mV over ±0.75 of full scale on a 1e-4 grid
   * - V4
     - Sampling linearity read between the switch openings no longer sees signal-dependent charge loss.
     - serious
     - Project rows on the delivered charge (at most 100 uV) and the summing-node minimum (at least 0.02 V) at every corner.
     - delivered_linearity and summing_min from qfg_line
   * - V5
     - The oxide rule allowed VDDH on every hv device, above the 3.3 V rating.
     - moderate
     - Every hv device of the first integrator stays within 3.3 V in a running cycle; the qfg_driver devices and clockgen's pdh level shifter and drivers, the exception, use rated lengths (0.6 um NMOS, 0.5 um PMOS). clockgen's wake-up sense, whose XN19 held VDDH on its gate, is gone. In power-down pdh still held VDDH on the preset gates; D3 has the fix.
     - hv_oxide and hv_oxide_clockgen at tt, slow and fast
   * - S1
     - Three of nine conversion records and trim sample 7 stopped with "Timestep too small"
       at the same time points in two CI runs. A long step across a regenerative event (the
       QFG driver level shifters flipping together during the VDD ramp, the comparator latch
       inside a 2 ns step) failed Newton, the iterate diverged, the compiled models returned
       NaN, and ngspice retried every shorter step from that iterate.
     - serious
     - Every VDDH level shifter has a power-up state that is its pd state (W2). Two pulse
       sources that drive only their own nodes (benches/breakpoints.inc) force time points
       0.5, 1, 2, 4, 6 and 8 ns after every clock edge in the conversion, trim, wakeup,
       power, qfg_line and hv_oxide decks. Each record prints its longest step in the first
       5 ns after an edge (doc/failures/solver-stalls.md, seventh round).
     - conversion at tt, slow and fast and trim on ten samples in CI, no stop; rows
       conversion_edge_step, trim_edge_step, power_edge_step, qfg_line_edge_step and
       wakeup_edge_step
   * - S2
     - offset_trimmed and trim_repeat went back into the pending list when sample 7 stopped.
     - serious
     - Sample 7 runs to the end (S1) and both rows leave the list; a miss fails CI.
     - trim at tt on ten samples in CI
   * - D2
     - cmbias settled last and was not in wakeup_bias, the presets let go before it, and the
       wake-up was read mid-phase at one input.
     - serious
     - cmbias has a mirror of four units, switched off its line in power-down by XMCSW, and
       is within 3 mV 5.7 us after pd at slow; pre and pdh let go 15.5 us after pd. The
       CMFB presets are of minimum width, which cut their release step on cmctl from -20.9 to -11.7 mV at slow. The common modes
       are read 20 ns before the end of every phase, at 0.05, -0.6 and 0.6 V
       (doc/failures/powerdown-presets.md).
     - wakeup at tt, slow and fast: rows wakeup, wakeup_n600mv, wakeup_p50mv,
       wakeup_p600mv and wakeup_bias with cmbias; each preset node's error at release is
       printed
   * - D3
     - In power-down pdh held VDDH on the QFG refresh NMOS (3.6 V at fast), the
       summing-node presets and the vcm presets.
     - serious
     - The refresh NMOS and the summing-node presets, now lv NMOS, are on pre, a VDD-level
       line from clockgen that falls at the release edge with pdh. The CMFB presets keep
       pdh (W1), so the pdh level shifter stays.
     - hv_oxide at fast over power-down, wake-up and running cycles; pd_current at fast
   * - D4
     - wakeup_from_vdd at slow asked for an operating point that the presets and refresh
       devices forbid.
     - moderate
     - The record starts with uic and the supplies up, naming the inner plate node of every
       capacitor that starts at VDD (doc/failures/wakeup-from-vdd.md).
     - wakeup_from_vdd at tt, slow and fast
   * - W1
     - Presets gated from VDD cannot pass vcm or cmbias at slow.
     - serious
     - vcmi presets are lv NMOS on the VDD-level pre; the vcm and cmbias presets keep the
       VDDH-level pdh, 3.05 V gate to channel at fast. measure/oxide.py reads gate to drain
       and source while the channel is formed and to the bulk as well otherwise.
     - wakeup prints each preset node's error at release at every corner; hv_oxide at fast;
       tests/test_oxide.py
   * - W2
     - With VDDH up before VDD the symmetric driver level shifters resolved by mismatch, and
       those that landed high flipped together as VDD rose.
     - serious
     - Each qfg_driver holds its pd state with a helper NMOS from y to vss gated by x and a
       2.4 fF capacitor on y, and its hn inverter trips low (doc/failures/driver-power-up.md);
       clockgen's pdh shifter has its tipping capacitors.
     - rows vddh_output_changes and vddh_output_changes_vdd_first at slow and fast
   * - W3
     - The stop remedy as first written could not work or be shown.
     - serious
     - The breakpoint sources of S1, with corners at 6 and 8 ns for the milder attempts about
       6 ns after an edge; evidence is every CI record running to the end, and the edge-step
       rows.
     - conversion and trim in CI; the edge-step rows
   * - C1
     - On the drawn core OTA1's common mode rang after large steps (x pole near crossover),
       11.6 mV at fast, 1.08 V, 3.0 V.
     - serious
     - Three-unit replica MR, MX (doc/failures/ota1-cm-ringing.md).
     - wakeup_ff_low; wakeup_n600mv over 200 us
   * - L1
     - The Metal5 bottom plates of CCP and CCN (16.42 um square) stood 0.5 um apart, under
       the 0.6 um of Mn.f beside a line wider than 10 um over a run of more than 10 um.
     - moderate
     - spacing() in layout/integrator1.py sets 1.8 um between the MIMs of two capacitors
       side by side whose plates meet Mn.f's width and run, so the plates stand 0.6 um
       apart.
     - no CI check: the kit's KLayout deck in signoff's drc does not report Mn.f between
       these plates; a region measurement of the GDS, run once outside CI
