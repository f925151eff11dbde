// Real-number model of the Segdom second-order switched-capacitor loop, one update a clock cycle.

`timescale 1ns / 1ps

// Reader of the block-parameter file named by +params=: one name and value a line.
package segdom_params;

  function automatic string path();
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "no +params= file");
    return name;
  endfunction

  function automatic real value(input string wanted);
    string line, name;
    real number;
    integer file;
    file = $fopen(path(), "r");
    if (file == 0) $fatal(1, "params: cannot open %s", path());
    while ($fgets(line, file))
      if ($sscanf(line, "%s %f", name, number) == 2 && name == wanted) begin
        $fclose(file);
        return number;
      end
    $fclose(file);
    $fatal(1, "params: no %s in %s", wanted, path());
    return 0.0;
  endfunction

endpackage


module segdom_model (
    input  logic clk,             // each rising edge is one cycle: phase 1, decision, phase 2
    input  logic pd,              // high holds the reset state
    input  real  vin,             // differential input, V
    input  int   trim_code,       // signed trim code, -15 to 15
    output logic dout,            // decision that the DAC used in this cycle's phase 2
    output real  out1,            // differential integrator outputs at the end of phase 2, V
    output real  out2
);

  // CAPACITORS AND LEVELS
  localparam real CS1 = 200e-15;
  localparam real CI1 = 800e-15;
  localparam real CS21 = 50e-15;        // takes vcm in phase 2
  localparam real CS22 = 50e-15;        // takes the DAC level in phase 2
  localparam real CI2 = 200e-15;
  localparam real CTRIM_UNIT = 10e-15;
  localparam real TRIM_STEP = 0.03;     // trimhi - trimlo
  localparam real FULL_SCALE = 0.9;     // vrefp - vrefn
  localparam real BOLTZMANN = 1.380649e-23;

  // BLOCK PARAMETERS
  real temp_c;
  bit  noise_on;
  // offset that each trim magnitude samples, over that of code 0 (measure/trimwiring.py)
  real trim_offset_ratio[0:15];

  initial begin
    noise_on = !$test$plusargs("noiseless");
    temp_c = segdom_params::value("temp_c");
    for (int index = 0; index < 16; index++)
      trim_offset_ratio[index] = segdom_params::value($sformatf("trim_offset_ratio_%0d", index));
  end

  amplifier_model #(.NAME("ota1"), .SEED_OFFSET(1)) ota1 ();
  amplifier_model #(.NAME("ota2"), .SEED_OFFSET(2)) ota2 ();

  // kT/C of a capacitor switched in both phases on both sides, as differential charge
  int seed;
  initial if (!$value$plusargs("seed=%d", seed)) seed = 1;

  function automatic real switched_charge(input real c);
    if (!noise_on || c == 0.0) return 0.0;
    return $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * c) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // LOOP
  real x1, x2, sampled, kick, q1, q2, csel, cp1, cp2;
  int  magnitude;
  int  decision, last_decision;
  bit  first;

  always @(posedge clk) begin
    if (pd) begin
      x1 = 0.0;
      x2 = 0.0;
      decision = -1;
      last_decision = -1;
      first = 1;
      ota1.restart();
      ota2.restart();
    end else begin
      // The latch is held in reset through the first strobe, so the first decision is -1.
      decision = first ? -1 : (x2 > 0.0 ? 1 : -1);
      first = 0;

      // phase 1: Cs21 and Cs22 come onto OTA1's output from vcm and the last DAC level. The
      // kick is estimated with Ci1 as the output node's capacitance.
      kick = (CS21 * x1 + CS22 * (x1 - last_decision * FULL_SCALE)) / (CS21 + CS22 + CI1);
      sampled = ota1.settle(x1 - kick, x1, 1);

      // phase 2, first integrator: input and DAC on Cs1, the trim charge from the enabled
      // side's bottom plates. The selected units move their top plates on both sides, so the
      // amplifier's offset and 1/f noise are sampled by Cs1, those units and the drawn wiring
      // of their top-plate nets, trim_offset_ratio times what code 0 samples.
      magnitude = trim_code < 0 ? -trim_code : trim_code;
      csel = CTRIM_UNIT * magnitude;
      q1 = CS1 * (vin - decision * FULL_SCALE) + trim_code * CTRIM_UNIT * TRIM_STEP
           + CS1 * trim_offset_ratio[magnitude] * ota1.input_offset()
           + (CS1 + csel) * ota1.sampled_noise() + switched_charge(CS1) + switched_charge(csel);
      cp1 = ota1.summing_wiring(CS1, CI1);

      // phase 2, second integrator: Cs21 takes vcm and Cs22 the DAC level
      q2 = CS21 * sampled + CS22 * (sampled - decision * FULL_SCALE)
           + (CS21 + CS22) * (ota2.input_offset() + ota2.sampled_noise()) + switched_charge(CS21) + switched_charge(CS22);
      cp2 = ota2.summing_wiring(CS21 + CS22, CI2);

      x1 = ota1.settle(x1, ota1.transfer(x1, q1, CS1 + csel, cp1, CI1), 2);
      x2 = ota2.settle(x2, ota2.transfer(x2, q2, CS21 + CS22, cp2, CI2), 2);
      last_decision = decision;
    end
    dout <= (decision > 0);
    out1 <= x1;
    out2 <= x2;
  end

endmodule


// One integrator's amplifier: open-loop gain over the output, settling, offset and noise.
module amplifier_model #(
    parameter string NAME = "ota1",
    parameter int SEED_OFFSET = 1
);

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 7.8125e-6;
  // Each phase lasts about 3.8 us; the delayed phases and gaps take the rest of a half period.
  localparam real PHASE = 3.8e-6;
  localparam int  POLES = 7;

  // PARAMETERS
  real offset, slew, tau[1:2], white, flicker, noise_gain;
  real gain_out[0:63], gain[0:63];
  int  points;
  int  seed;
  bit  noise_on;

  initial begin
    offset = segdom_params::value({NAME, "_offset_v"});
    slew = segdom_params::value({NAME, "_slew_v_per_s"});
    tau[1] = 1.0 / (2.0 * PI * segdom_params::value({NAME, "_crossover_phase1_hz"}));
    tau[2] = 1.0 / (2.0 * PI * segdom_params::value({NAME, "_crossover_phase2_hz"}));
    white = segdom_params::value({NAME, "_white_v2_hz"});
    flicker = segdom_params::value({NAME, "_flicker_v2"});
    noise_gain = segdom_params::value({NAME, "_noise_gain_dc"});
    read_gain();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed * 7919 + SEED_OFFSET;
    noise_on = !$test$plusargs("noiseless");
  end

  // GAIN
  // table rows "NAME_gain output gain", in rising order of output
  task automatic read_gain();
    string line, name;
    real out, value;
    integer file;
    points = 0;
    file = $fopen(segdom_params::path(), "r");
    if (file == 0) $fatal(1, "params: cannot open %s", segdom_params::path());
    while ($fgets(line, file))
      if ($sscanf(line, "%s %f %f", name, out, value) == 3 && name == {NAME, "_gain"}) begin
        if (points == 64) $fatal(1, "params: more than 64 gain rows of %s", NAME);
        if (points > 0 && out <= gain_out[points-1]) $fatal(1, "params: gain rows of %s not in rising order", NAME);
        gain_out[points] = out;
        gain[points] = value;
        points++;
      end
    $fclose(file);
    if (points < 2) $fatal(1, "params: %0d gain rows of %s", points, NAME);
  endtask

  // Open-loop gain at an output, interpolated in the table and held at its end points.
  function automatic real gain_at(input real out);
    if (out <= gain_out[0]) return gain[0];
    for (int i = 1; i < points; i++)
      if (out <= gain_out[i])
        return gain[i-1] + (gain[i] - gain[i-1]) * (out - gain_out[i-1]) / (gain_out[i] - gain_out[i-1]);
    return gain[points-1];
  endfunction

  // Summing-node wiring, from the closed-loop noise gain 1 + (cs + cp)/ci in phase 2
  function automatic real summing_wiring(input real cs, input real ci);
    real wiring;
    wiring = ci * (noise_gain - 1.0) - cs;
    return wiring > 0.0 ? wiring : 0.0;
  endfunction

  // Charge conservation at the summing node with finite gain A, where the summing node sits
  // at -out/A: out' (ci + (ci + cp + cs)/A) = out (ci + (ci + cp)/A) + charge.
  function automatic real transfer(input real out, input real charge, input real cs, input real cp, input real ci);
    real a, next;
    a = gain_at(out);
    next = (out * (ci + (ci + cp) / a) + charge) / (ci + (ci + cp + cs) / a);
    // again with the gain at the new output
    a = gain_at(next);
    return (out * (ci + (ci + cp) / a) + charge) / (ci + (ci + cp + cs) / a);
  endfunction

  // SETTLING
  // Slewing at a constant rate until the error falls to slew * tau, then a single pole.
  function automatic real settle(input real start, input real target, input int phase);
    real error, linear, slewing, direction;
    error = target - start;
    direction = error > 0.0 ? 1.0 : -1.0;
    linear = slew * tau[phase];
    if (error * direction <= linear) return target - error * $exp(-PHASE / tau[phase]);
    slewing = (error * direction - linear) / slew;
    if (slewing >= PHASE) return start + direction * slew * PHASE;
    return target - direction * linear * $exp(-(PHASE - slewing) / tau[phase]);
  endfunction

  // NOISE
  // ngspice has no periodic noise analysis, so the densities come from .noise of the
  // amplifier in its integrator and are an estimate. The 1/f part is a sum of first-order
  // processes, one pole a decade from 0.1 Hz, each holding a variance of flicker * ln(10), so
  // that their spectra add up to flicker / f.
  real state[0:POLES-1];

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real pole(input int k);
    return $exp(-2.0 * PI * 0.1 * (10.0 ** k) * PERIOD);
  endfunction

  task automatic restart();
    for (int k = 0; k < POLES; k++) state[k] = noise_on ? $sqrt(flicker * $ln(10.0)) * normal() : 0.0;
  endtask

  // offset and 1/f noise at the amplifier's input for this cycle
  function automatic real input_offset();
    real sum;
    sum = offset;
    for (int k = 0; k < POLES; k++) begin
      if (noise_on) state[k] = pole(k) * state[k] + $sqrt((1.0 - pole(k) ** 2) * flicker * $ln(10.0)) * normal();
      sum += state[k];
    end
    return sum;
  endfunction

  // Thermal noise on the summing node as phase 2 ends: the input density through the closed
  // loop's single pole at the phase-2 crossover, whose noise bandwidth is pi/2 times it.
  function automatic real sampled_noise();
    return noise_on ? $sqrt(white / (4.0 * tau[2])) * normal() : 0.0;
  endfunction

endmodule
