// Flip-around MDAC: charge transfer of the sampled input and the DAC levels onto the feedback unit.
`timescale 1ns / 1ps
// The held residue is r = (Csum vs - sum Ci di Vref) / (Cfb + (Csum + Cp) / A) + offset, where
// Cfb is the feedback unit with the bridged trim units (+ for a set bit, - for a clear one) and
// Csum = Cfb + C0 + C1 + C2. The output moves to r at the slew limit and then with the loop's
// single time constant, and it is clipped at the OTA's swing. Outside p2 the outputs sit at vcm
// (shorted in p1, precharged in power-down).
module geotrim_mdac #(
    parameter real STEP_NS = 1.0
) (
    input wire p2,
    input real heldp,
    input real heldn,
    input real vrefp,
    input real vrefn,
    input real vcm,
    input wire [2:0] pos,
    input wire [2:0] neg,
    input wire [3:0] trim_q,
    output real outp,
    output real outn
);
  import geotrim_params::lookup;

  real unit [3];
  real trim [4];
  real feedback, summing, gain, tau, slew, clip, offset;

  real start_level, target, residue;
  realtime start_time;
  logic holding;

  initial begin
    for (int e = 0; e < 3; e++) unit[e] = lookup($sformatf("c_unit%0d", e));
    for (int b = 0; b < 4; b++) trim[b] = lookup($sformatf("c_trim%0d", b));
    feedback = lookup("c_feedback");
    summing = lookup("c_summing");
    gain = lookup("dc_gain");
    tau = lookup("loop_tau_ns");
    slew = lookup("slew_v_per_ns");
    clip = lookup("clip_v");
    offset = lookup("offset_v");
    residue = 0.0;
    start_level = 0.0;
    target = 0.0;
    start_time = 0;
    holding = 0;
  end

  function automatic real limited(input real level);
    return (level > clip) ? clip : (level < -clip) ? -clip : level;
  endfunction

  // settled residue for the present levels and trim
  function automatic real settled();
    real cfb, csum, charge;
    int level;
    cfb = feedback;
    for (int b = 0; b < 4; b++) cfb += trim_q[b] ? trim[b] : -trim[b];
    csum = cfb + unit[0] + unit[1] + unit[2];
    charge = csum * (heldp - heldn);
    for (int e = 0; e < 3; e++) begin
      level = (pos[e] && !neg[e]) ? 1 : (neg[e] && !pos[e]) ? -1 : 0;
      charge -= unit[e] * level * (vrefp - vrefn);
    end
    return limited(charge / (cfb + (csum + summing) / gain) + offset);
  endfunction

  // slew, then the single pole
  function automatic real level_at(input real elapsed);
    real step, reach, linear;
    step = target - start_level;
    reach = slew * tau;
    if ((step > 0 ? step : -step) <= reach)
      return target - step * $exp(-elapsed / tau);
    linear = ((step > 0 ? step : -step) - reach) / slew;
    if (elapsed < linear)
      return start_level + (step > 0 ? slew : -slew) * elapsed;
    return target - (step > 0 ? reach : -reach) * $exp(-(elapsed - linear) / tau);
  endfunction

  function automatic void drive(input real level);
    residue = level;
    outp = vcm + level / 2.0;
    outn = vcm - level / 2.0;
  endfunction

  // a new target at the start of hold, and from the present level whenever the sample, a level
  // or the trim changes in it
  always @(posedge p2 or heldp or heldn or pos or neg or trim_q) begin
    if (p2) begin
      start_level = holding ? level_at($realtime - start_time) : 0.0;
      start_time = $realtime;
      target = settled();
      holding = 1;
    end
  end

  always @(negedge p2) begin
    holding = 0;
    start_level = 0.0;
    target = 0.0;
    drive(0.0);
  end

  always begin
    #(STEP_NS);
    if (p2) drive(level_at($realtime - start_time));
  end

endmodule
