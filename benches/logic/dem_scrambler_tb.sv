// Self-checking testbench of the DEM scrambler against a bit-serial reference model.
`timescale 1ns / 100ps
module dem_scrambler_tb;

  localparam int PERIOD = 32767;

  logic       clk_logic = 1'b0;
  logic       rst_n;
  logic       freeze = 1'b0;
  logic [5:0] th = 6'b000111;
  logic [3:0] trim = 4'd0;
  logic [2:0] pos, neg, code;
  logic [3:0] trim_q;

  dem_scrambler dut (.*);

  always #50 clk_logic = ~clk_logic;

  int failures = 0;
  int reset_unknowns = 0;

  // reference model
  logic [14:0] model_state;
  int          model_perm;
  logic [3:0]  model_trim;

  function automatic int model_field(logic [14:0] value, int k);
    return {value[k + 10], value[k + 5], value[k]};
  endfunction

  task automatic model_clock();
    if (freeze) begin
      model_perm = 0;
    end else begin
      for (int step = 0; step < 15; step++) begin
        logic feedback;
        feedback = model_state[14] ^ model_state[13];
        model_state = model_state << 1;
        model_state[0] = feedback;
      end
      for (int k = 0; k < 5; k++)
        if (model_field(model_state, k) < 6) begin
          model_perm = model_field(model_state, k);
          break;
        end
    end
    model_trim = trim;
  endtask

  function automatic int model_rank(int permutation, int element);
    int orders [6][3] = '{'{0, 1, 2}, '{0, 2, 1}, '{1, 0, 2}, '{1, 2, 0}, '{2, 0, 1}, '{2, 1, 0}};
    return orders[permutation][element];
  endfunction

  task automatic check_outputs(string where);
    int expected_code = 0;
    if ((^{pos, neg, code, trim_q}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown output pos=%b neg=%b code=%b trim_q=%b", where, pos, neg, code, trim_q);
      return;
    end
    for (int e = 0; e < 3; e++) begin
      int rank = model_rank(model_perm, e);
      logic up = th[3 + rank] & th[2 - rank];
      logic down = ~th[3 + rank] & ~th[2 - rank];
      if (pos[e] !== up || neg[e] !== down) begin
        failures++;
        $display("FAIL %s: element %0d th=%b perm=%0d pos=%b neg=%b", where, e, th, model_perm, pos, neg);
      end
      if (pos[e] && neg[e]) begin
        failures++;
        $display("FAIL %s: element %0d driven both ways", where, e);
      end
      expected_code += up - down;
    end
    if ($signed(code) != expected_code) begin
      failures++;
      $display("FAIL %s: code %0d, expected %0d", where, $signed(code), expected_code);
    end
    if (trim_q !== model_trim) begin
      failures++;
      $display("FAIL %s: trim_q %b, expected %b", where, trim_q, model_trim);
    end
  endtask

  // thermometer codes, bubbles included
  function automatic logic [5:0] random_th(int draw);
    logic [5:0] clean [7] = '{6'b000000, 6'b000001, 6'b000011, 6'b000111, 6'b001111, 6'b011111, 6'b111111};
    return (draw % 4 == 0) ? 6'($urandom) : clean[draw % 7];
  endfunction

  int counts [6];
  int pairs [6][6];
  real perm_error_pct, pair_error_pct, share;
  int previous, rows;

  initial begin
    // reset from an unknown start
    #1 rst_n = 1'b0;
    #6;
    if ((^{pos, neg, code, trim_q}) === 1'bx) reset_unknowns++;
    #200;
    if ((^{pos, neg, code, trim_q}) === 1'bx) reset_unknowns++;
    if (pos !== 3'b000 || neg !== 3'b000) begin
      failures++;
      $display("FAIL reset: pos=%b neg=%b", pos, neg);
    end
    model_state = 15'h0001;
    model_perm = 0;
    model_trim = 4'd0;
    @(negedge clk_logic) rst_n = 1'b1;

    // one full period with random codes, then frozen stretches
    previous = 0;
    for (int cycle = 0; cycle < PERIOD; cycle++) begin
      @(posedge clk_logic);
      model_clock();
      #1;
      counts[dut.perm]++;
      pairs[previous][dut.perm]++;
      previous = dut.perm;
      if (dut.perm != model_perm) begin
        failures++;
        $display("FAIL cycle %0d: permutation %0d, expected %0d", cycle, dut.perm, model_perm);
      end
      @(negedge clk_logic);
      th = random_th(cycle);
      #1 check_outputs($sformatf("cycle %0d", cycle));
    end
    if (dut.state !== 15'h0001) begin
      failures++;
      $display("FAIL period: state %h after %0d cycles", dut.state, PERIOD);
    end

    // freeze holds the identity and the sequence
    @(negedge clk_logic) freeze = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk_logic);
      model_clock();
      @(negedge clk_logic);
      th = random_th(cycle + 3);
      #1 check_outputs($sformatf("frozen %0d", cycle));
      if (dut.perm != 0) begin
        failures++;
        $display("FAIL frozen %0d: permutation %0d", cycle, dut.perm);
      end
    end
    @(negedge clk_logic) freeze = 1'b0;

    // trim reaches trim_q only at the next clk_logic edge
    for (int value = 1; value < 16; value += 5) begin
      @(negedge clk_logic);
      #10 trim = 4'(value);
      #1;
      if (trim_q === 4'(value)) begin
        failures++;
        $display("FAIL trim %0d passed through before the clock", value);
      end
      @(posedge clk_logic);
      model_clock();
      #1 check_outputs($sformatf("trim %0d", value));
    end

    // reset in operation clears the element drives at once
    @(negedge clk_logic);
    th = 6'b111111;
    #10 rst_n = 1'b0;
    #1;
    if (pos !== 3'b000 || neg !== 3'b000) begin
      failures++;
      $display("FAIL reset in operation: pos=%b neg=%b", pos, neg);
    end

    perm_error_pct = 0;
    for (int p = 0; p < 6; p++) begin
      share = 100.0 * (6.0 * counts[p] / PERIOD - 1.0);
      if (share < 0) share = -share;
      if (share > perm_error_pct) perm_error_pct = share;
    end
    pair_error_pct = 0;
    for (int p = 0; p < 6; p++) begin
      rows = 0;
      for (int q = 0; q < 6; q++) rows += pairs[p][q];
      for (int q = 0; q < 6; q++) begin
        share = 100.0 * (6.0 * pairs[p][q] / rows - 1.0);
        if (share < 0) share = -share;
        if (share > pair_error_pct) pair_error_pct = share;
      end
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("perm_error_pct = %.4f", perm_error_pct);
    $display("pair_error_pct = %.3f", pair_error_pct);
    $finish;
  end

endmodule
