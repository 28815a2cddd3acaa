// Stage model driven with the inputs and element levels of a transistor run.
`timescale 1ns / 1ps
// +input=FILE holds the differential input as "time_ns volts" points of a piecewise-linear
// source; +cycles=FILE holds "sample_ns hold_ns pos2 pos1 pos0 neg2 neg1 neg0 trim" per cycle,
// and +rate=CODE the rate pins that the transistors had. Each cycle's residue is printed at the end
// of its hold.
module replay_tb;
  localparam real VCM = 0.6;
  localparam real VREFP = 0.8;
  localparam real VREFN = 0.4;
  localparam int MAX_POINTS = 64;

  logic clk = 1'b1;
  real vinp = VCM, vinn = VCM;
  logic [2:0] pos = 3'b000, neg = 3'b000;
  logic [3:0] trim_q = 4'd0;
  logic [1:0] rate;
  real outp, outn;
  wire [5:0] th;
  wire clk_logic;

  geotrim_stage dut (
      .clk(clk), .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefn(VREFN), .vcm(VCM),
      .vrefp_ladder(VREFP), .vrefn_ladder(VREFN), .outp(outp), .outn(outn), .th(th),
      .pos(pos), .neg(neg), .trim_q(trim_q), .clk_logic(clk_logic),
      .rate(rate), .pd(1'b0)
  );

  real point_time [MAX_POINTS];
  real point_value [MAX_POINTS];
  int points = 0;

  function automatic real input_at(input real now);
    for (int k = 1; k < points; k++)
      if (now <= point_time[k])
        return point_value[k - 1] + (point_value[k] - point_value[k - 1])
               * (now - point_time[k - 1]) / (point_time[k] - point_time[k - 1]);
    return point_value[points - 1];
  endfunction

  // input source, updated every half nanosecond
  initial begin
    string path;
    int file;
    real t, v;
    if (!$value$plusargs("input=%s", path)) $fatal(1, "replay: no +input=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "replay: cannot open %s", path);
    while ($fscanf(file, "%f %f\n", t, v) == 2) begin
      if (points == MAX_POINTS) $fatal(1, "replay: over %0d input points", MAX_POINTS);
      point_time[points] = t;
      point_value[points] = v;
      points++;
    end
    $fclose(file);
    if (points < 2) $fatal(1, "replay: %s holds %0d points", path, points);
    forever begin
      vinp = VCM + input_at($realtime) / 2;
      vinn = VCM - input_at($realtime) / 2;
      #0.5;
    end
  end

  // cycles
  initial begin
    string path;
    int file, count, cycle;
    real sample_time, hold;
    int p2, p1, p0, n2, n1, n0, code, rate_code;
    if (!$value$plusargs("rate=%d", rate_code) || rate_code < 0 || rate_code > 3)
      $fatal(1, "replay: no +rate=CODE from 0 to 3");
    rate = rate_code[1:0];
    if (!$value$plusargs("cycles=%s", path)) $fatal(1, "replay: no +cycles=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "replay: cannot open %s", path);
    cycle = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %d %d %d %d %d %d %d\n", sample_time, hold, p2, p1, p0, n2, n1, n0, code);
      if (count != 9) $fatal(1, "replay: line %0d of %s is garbled", cycle + 1, path);
      if (sample_time <= $realtime + 1.0) $fatal(1, "replay: cycle %0d does not follow its predecessor", cycle);
      #(sample_time - $realtime);
      clk = 1'b0;
      trim_q = code[3:0];
      #1.0;
      pos = {p2[0], p1[0], p0[0]};
      neg = {n2[0], n1[0], n0[0]};
      #(hold - 1.5);
      $display("cycle %0d %.7f %.7f", cycle, dut.heldp - dut.heldn, outp - outn);
      #0.5;
      clk = 1'b1;
      pos = 3'b000;
      neg = 3'b000;
      cycle++;
    end
    $fclose(file);
    $display("cycles %0d", cycle);
    $finish;
  end

endmodule
