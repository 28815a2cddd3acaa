// Real-number model of the Geotrim front stage, with the transistor stage's ports.
`timescale 1ns / 1ps
// The clock's high half is p1: both sides track the input, and the sub-ADC decides when it falls
// (the sampling instant). The low half is the hold, in which the MDAC drives the residue for the
// element levels pos and neg that the scrambler returns. Parameters come from +geotrim_params=FILE.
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
    output wire clk_logic
);

  real heldp, heldn;
  wire lat = !clk;

  assign clk_logic = clk;

  geotrim_sampler sampler_p (.track(clk), .vin(vinp), .vcm(vcm), .held(heldp));
  geotrim_sampler sampler_n (.track(clk), .vin(vinn), .vcm(vcm), .held(heldn));

  geotrim_subadc subadc (
      .lat(lat), .vinp(vinp), .vinn(vinn),
      .vrefp_ladder(vrefp_ladder), .vrefn_ladder(vrefn_ladder), .th(th)
  );

  geotrim_mdac #(.STEP_NS(STEP_NS)) mdac (
      .p1(clk), .heldp(heldp), .heldn(heldn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
      .pos(pos), .neg(neg), .trim_q(trim_q), .outp(outp), .outn(outn)
  );

endmodule
