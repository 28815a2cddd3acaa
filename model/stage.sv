// Real-number model of the Geotrim front stage, with the transistor stage's ports.
`timescale 1ns / 1ps
// The clock's high half is p1: both sides track the input, and the sub-ADC decides when it falls
// (the sampling instant). The low half is p2, the hold, in which the MDAC drives the residue for
// the element levels pos and neg that the scrambler returns. Parameters come from
// +geotrim_params=FILE. pd holds both phases low, as the clock generator does, so the outputs sit
// at vcm, th is cleared and clk_logic stops. On release the phase that clk is in begins; the
// transistors' own wake-up (bias and common-mode precharge) is not modelled.
module geotrim_stage #(
    parameter real STEP_NS = 1.0
) (
    input wire clk,
    input real vinp,
    input real vinn,
    input real vrefp,
    input real vrefn,
    input real vcm,
    input real vrefp_ladder,
    input real vrefn_ladder,
    output real outp,
    output real outn,
    output wire [5:0] th,
    input wire [2:0] pos,
    input wire [2:0] neg,
    input wire [3:0] trim_q,
    output wire clk_logic,
    input wire [1:0] rate,
    input wire pd
);
  import geotrim_params::lookup;

  real heldp, heldn;
  wire p1 = clk && !pd;
  wire p2 = !clk && !pd;

  // clk_logic follows p1, but it starts low and moves only after time 0. A value that settles at
  // time 0 would otherwise reach the logic as a rising edge or not, by the order in which the
  // simulator starts its processes, and such an edge can stand in for a missing reset.
  logic logic_clock = 1'b0;
  assign clk_logic = logic_clock;

  always @(clk or pd)
    if ($realtime > 0) logic_clock = clk && !pd;

  // The loop parameters hold at one rate only, so every hold checks the rate pins against the
  // file's rate code. The file is read at the first hold, because a clock that starts low raises
  // p2 at time 0, possibly ahead of any initial block.
  int file_rate = -1;

  function automatic int rate_code_of(input real value);
    if (value != $floor(value) || value < 0 || value > 3)
      $fatal(1, "geotrim_stage: rate_code %f in the parameters is no rate code", value);
    return $rtoi(value);
  endfunction

  always @(posedge p2) begin
    if (file_rate < 0) file_rate = rate_code_of(lookup("rate_code"));
    if (rate !== file_rate[1:0])
      $fatal(1, "geotrim_stage: rate pins %b, but the parameters were taken at rate code %0d", rate, file_rate);
  end

  geotrim_sampler sampler_p (.track(p1), .vin(vinp), .vcm(vcm), .held(heldp));
  geotrim_sampler sampler_n (.track(p1), .vin(vinn), .vcm(vcm), .held(heldn));

  geotrim_subadc subadc (
      .lat(p2), .clear(pd), .vinp(vinp), .vinn(vinn),
      .vrefp_ladder(vrefp_ladder), .vrefn_ladder(vrefn_ladder), .th(th)
  );

  geotrim_mdac #(.STEP_NS(STEP_NS)) mdac (
      .p2(p2), .heldp(heldp), .heldn(heldn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
      .pos(pos), .neg(neg), .trim_q(trim_q), .outp(outp), .outn(outn)
  );

endmodule
