// The stage model through power-down: pd raised in p1 and in hold, released in either half.
`timescale 1ns / 1ps
module stage_pd_tb;
  logic clk = 1'b1;
  logic pd = 1'b0;
  real outp, outn;
  wire [5:0] th;
  wire clk_logic;

  geotrim_stage dut (
      .clk(clk), .vinp(0.65), .vinn(0.55), .vrefp(0.8), .vrefn(0.4), .vcm(0.6),
      .vrefp_ladder(0.8), .vrefn_ladder(0.4), .outp(outp), .outn(outn), .th(th),
      .pos(3'b000), .neg(3'b000), .trim_q(4'd8), .clk_logic(clk_logic), .rate(2'b01), .pd(pd)
  );

  // 100 ns cycles, p1 in the first half
  always #50 clk = !clk;

  task automatic probe(input string name);
    $display("%s %.7f %.7f %b %b", name, outp, outn, th, clk_logic);
  endtask

  initial begin
    #95 probe("hold");
    #25 pd = 1'b1;
    #5 probe("pd_in_p1");
    #50 probe("pd_in_low_half");
    #50 probe("pd_in_high_half");
    #85 pd = 1'b0;
    #5 probe("released_in_p1");
    #80 probe("first_hold");
    #75 pd = 1'b1;
    #5 probe("pd_in_hold");
    #5 pd = 1'b0;
    #115 probe("next_hold");
    $finish;
  end
endmodule
