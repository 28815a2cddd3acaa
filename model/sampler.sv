// Bottom-plate sampler of one side: input gate and its units.
`timescale 1ns / 1ps
// While track is high the plate follows vin through the gate's level-dependent time constant,
// tau(v) = tau0 + tau1 (v - vcm) + tau2 (v - vcm)^2, and it holds its value when track falls.
// Between input events vin is taken as linear, for which the first-order response is exact. An
// input that has not moved for longer than its last update interval is taken as stopped at its
// last value, because an unchanged value raises no event.
// tau is evaluated within the span it was fitted over, and never below zero, because a fit to
// lags near the simulator's resolution can dip under it at the ends. The sample is taken the
// aperture ahead of the falling edge, where the top-plate switch stops conducting.
module geotrim_sampler (
    input wire track,
    input real vin,
    input real vcm,
    output real held
);
  import geotrim_params::lookup;

  localparam real MARGIN_NS = 0.0005;

  real tau0, tau1, tau2, span, aperture;
  real plate, last_vin, slope, spacing;
  logic started;
  realtime last_time;

  initial begin
    tau0 = lookup("track_tau0_ns");
    tau1 = lookup("track_tau1_ns_per_v");
    tau2 = lookup("track_tau2_ns_per_v2");
    span = lookup("track_span_v");
    aperture = lookup("aperture_ns");
    started = 0;
    plate = 0.0;
    last_vin = 0.0;
    slope = 0.0;
    spacing = 0.0;
    last_time = 0;
    held = 0.0;
  end

  function automatic real tau_at(input real level);
    real offset, tau;
    offset = level - vcm;
    offset = (offset > span) ? span : (offset < -span) ? -span : offset;
    tau = tau0 + tau1 * offset + tau2 * offset * offset;
    return (tau > 0.0) ? tau : 0.0;
  endfunction

  // plate after dt of a ramp that starts at last_vin with the given slope
  function automatic real plate_after(input real dt, input real ramp);
    real tau, lag;
    tau = tau_at(plate);
    if (tau == 0.0) return last_vin + ramp * dt;
    lag = ramp * tau;
    return last_vin + ramp * dt - lag + (plate - last_vin + lag) * $exp(-dt / tau);
  endfunction

  // Updates in hold are left out, because the next track phase starts from the input. An update
  // in the time step of the falling edge can wake after track has fallen but before the edge's
  // own block, and it must not replace the ramp that the edge extrapolates.
  always @(vin) begin
    if (!started) begin
      plate = vin;
      started = 1;
      last_vin = vin;
      last_time = $realtime;
    end else if (track) begin
      if ($realtime > last_time) begin
        spacing = $realtime - last_time;
        slope = (vin - last_vin) / spacing;
        plate = plate_after($realtime - last_time, slope);
      end
      last_vin = vin;
      last_time = $realtime;
    end
  end

  // A new track phase starts from the input: the gate settles the plate within a few percent
  // of the phase, so the previous hold level leaves nothing at the sampling edge.
  always @(posedge track) begin
    plate = vin;
    last_vin = vin;
    last_time = $realtime;
    slope = 0.0;
  end

  // Event times are whole picoseconds, but their differences as reals are not (0.1000000000000227
  // against 0.0999999999999659 ns on a 0.1 ns grid), so the two intervals are compared with a
  // margin of half a picosecond. An exact compare drops the slope when an update meets the edge.
  always @(negedge track) begin
    real elapsed, ramp;
    elapsed = $realtime - last_time;
    ramp = (elapsed < spacing + MARGIN_NS) ? slope : 0.0;
    held = ((elapsed > 0.0) ? plate_after(elapsed, ramp) : plate) - ramp * aperture;
  end

endmodule
