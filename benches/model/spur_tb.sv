// Stage model with the scrambler, sampling a coherent sine; prints each cycle's code and residue.
`timescale 1ns / 1ps
// +samples=N and +bin=K set a sine of K periods in N cycles of +period=NS, +amplitude=V its
// differential peak, +freeze=1 holds the identity permutation, +trim=CODE the trim pins and
// +rate=CODE the rate pins.
module spur_tb;
  localparam real VCM = 0.6;
  localparam real VREFP = 0.8;
  localparam real VREFN = 0.4;
  localparam int WARMUP = 4;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b1;
  logic rst_n;
  logic freeze = 1'b0;
  logic [3:0] trim = 4'd0;
  real vinp = VCM, vinn = VCM;
  real outp, outn;
  wire [5:0] th;
  wire [2:0] pos, neg, code;
  wire [3:0] trim_q;
  wire clk_logic;
  logic [1:0] rate;

  geotrim_stage #(.STEP_NS(10.0)) dut (
      .clk(clk), .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefn(VREFN), .vcm(VCM),
      .vrefp_ladder(VREFP), .vrefn_ladder(VREFN), .outp(outp), .outn(outn), .th(th),
      .pos(pos), .neg(neg), .trim_q(trim_q), .clk_logic(clk_logic),
      .rate(rate), .pd(1'b0)
  );

  dem_scrambler logic_core (
      .clk_logic(clk_logic), .rst_n(rst_n), .freeze(freeze), .th(th), .trim(trim),
      .pos(pos), .neg(neg), .code(code), .trim_q(trim_q)
  );

  int samples, signal_bin, frozen, trim_code, rate_code;
  real amplitude, period;
  int order_count [6];

  // rst_n starts unknown and falls after 1 ns, because a level given in its declaration raises no
  // event for the asynchronous reset. It stays low over the first rising edge of clk_logic.
  initial begin
    #1 rst_n = 1'b0;
    freeze = frozen[0];
    trim = trim_code[3:0];
    @(posedge clk_logic);
    #(period / 4) rst_n = 1'b1;
  end

  // ordering of the one-hot ranks, numbered as in the scrambler's rank table
  function automatic int order_of(input logic [2:0] first, input logic [2:0] second, input logic [2:0] third);
    logic [8:0] ranks;
    ranks = {first, second, third};
    case (ranks)
      9'b001_010_100: return 0;
      9'b001_100_010: return 1;
      9'b010_001_100: return 2;
      9'b010_100_001: return 3;
      9'b100_001_010: return 4;
      9'b100_010_001: return 5;
      default: return -1;
    endcase
  endfunction

  initial begin
    int order;
    if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("bin=%d", signal_bin)
        || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("freeze=%d", frozen)
        || !$value$plusargs("trim=%d", trim_code) || !$value$plusargs("period=%f", period)
        || !$value$plusargs("rate=%d", rate_code))
      $fatal(1, "spur_tb: needs +samples +bin +amplitude +freeze +trim +period +rate");
    if (!(period > 0) || rate_code < 0 || rate_code > 3)
      $fatal(1, "spur_tb: period %f ns, rate code %0d", period, rate_code);
    rate = rate_code[1:0];

    // input, updated every 10 ns
    fork
      forever begin
        vinp = VCM + amplitude / 2 * $sin(2 * PI * signal_bin * ($realtime / period - WARMUP) / samples);
        vinn = 2 * VCM - vinp;
        #10;
      end
    join_none

    for (int cycle = 0; cycle < WARMUP + samples; cycle++) begin
      // sampling edge at the middle of the cycle, read at the end of hold
      #(period / 2) clk = 1'b0;
      #(period / 2 - 1);

      // scrambler state and drives
      if ((^{logic_core.state, logic_core.perm, logic_core.rank[0], logic_core.rank[1], logic_core.rank[2],
             pos, neg, code}) === 1'bx)
        $fatal(1, "spur_tb: unknown scrambler state in cycle %0d: perm=%b pos=%b neg=%b code=%b",
               cycle, logic_core.perm, pos, neg, code);
      order = order_of(logic_core.rank[0], logic_core.rank[1], logic_core.rank[2]);
      if (order < 0)
        $fatal(1, "spur_tb: ranks %b %b %b in cycle %0d are no ordering", logic_core.rank[0],
               logic_core.rank[1], logic_core.rank[2], cycle);

      if (cycle >= WARMUP) begin
        order_count[order]++;
        $display("sample %0d %0d %.9f", cycle - WARMUP, $signed(code), outp - outn);
      end
      #1 clk = 1'b1;
    end
    for (int k = 0; k < 6; k++) $display("order %0d %0d", k, order_count[k]);
    $display("samples %0d", samples);
    $finish;
  end

endmodule
