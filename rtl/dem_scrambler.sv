// Zero-order DEM scrambler for the three 3-level DAC elements.
`timescale 1ns / 100ps
// A 15-bit LFSR (x^15 + x^14 + 1) advances 15 steps a cycle, and the first of its five 3-bit
// fields below six picks one of the six orderings. Each field takes state bits k, k+5 and k+10,
// so a field is made of bits that all change in one cycle and successive orderings are independent.
// The thermometer code maps to pos/neg by each element's rank, held one-hot in registers so that
// th reaches each drive through one AND-OR, and the code sent on is what the DAC applied.
module dem_scrambler (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       freeze,
    input  logic [5:0] th,
    input  logic [3:0] trim,
    output logic [2:0] pos,
    output logic [2:0] neg,
    output logic [2:0] code,
    output logic [3:0] trim_q
);

  localparam logic [14:0] SEED = 15'h0001;

  logic [14:0] state, state_next;
  logic [2:0]  perm, perm_next;

  // 15 steps of the shift register
  function automatic logic [14:0] advance(input logic [14:0] start);
    logic [14:0] value;
    value = start;
    for (int step = 0; step < 15; step++)
      value = {value[13:0], value[14] ^ value[13]};
    return value;
  endfunction

  assign state_next = advance(state);

  // first field below six
  always_comb begin
    logic [2:0] field;
    perm_next = perm;
    for (int k = 4; k >= 0; k--) begin
      field = {state_next[k + 10], state_next[k + 5], state_next[k]};
      if (field < 3'd6) begin
        perm_next = field;
      end
    end
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SEED;
      perm   <= 3'd0;
      trim_q <= 4'd0;
    end else begin
      trim_q <= trim;
      if (freeze) begin
        perm <= 3'd0;
      end else begin
        state <= state_next;
        perm  <= perm_next;
      end
    end
  end

  // rank of each element in the next ordering, one-hot (bit r set for rank r)
  logic [2:0] rank_next [3];
  logic [2:0] rank [3];
  always_comb begin
    case (perm_next)
      3'd0:    begin rank_next[0] = 3'b001; rank_next[1] = 3'b010; rank_next[2] = 3'b100; end
      3'd1:    begin rank_next[0] = 3'b001; rank_next[1] = 3'b100; rank_next[2] = 3'b010; end
      3'd2:    begin rank_next[0] = 3'b010; rank_next[1] = 3'b001; rank_next[2] = 3'b100; end
      3'd3:    begin rank_next[0] = 3'b010; rank_next[1] = 3'b100; rank_next[2] = 3'b001; end
      3'd4:    begin rank_next[0] = 3'b100; rank_next[1] = 3'b001; rank_next[2] = 3'b010; end
      default: begin rank_next[0] = 3'b100; rank_next[1] = 3'b010; rank_next[2] = 3'b001; end
    endcase
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      rank[0] <= 3'b001;
      rank[1] <= 3'b010;
      rank[2] <= 3'b100;
    end else if (freeze) begin
      rank[0] <= 3'b001;
      rank[1] <= 3'b010;
      rank[2] <= 3'b100;
    end else begin
      for (int e = 0; e < 3; e++) rank[e] <= rank_next[e];
    end
  end

  // threshold pairs of each rank
  // Rank r is positive when th[3 + r] and th[2 - r] are both set and negative when both are
  // clear, so a bubble costs accuracy but never drives pos and neg together.
  logic [2:0] high, low;
  always_comb begin
    for (int r = 0; r < 3; r++) begin
      high[r] = th[3 + r] & th[2 - r];
      low[r] = ~th[3 + r] & ~th[2 - r];
    end
  end

  // element drives
  always_comb begin
    for (int e = 0; e < 3; e++) begin
      pos[e] = rst_n & |(rank[e] & high);
      neg[e] = rst_n & |(rank[e] & low);
    end
  end

  // The ordering covers every rank once, so the sum that the DAC applied follows from the
  // pairs alone, which keeps the adder off the drives' path.
  logic signed [2:0] sum;
  always_comb begin
    sum = 3'sd0;
    for (int r = 0; r < 3; r++)
      sum = sum + $signed({2'b00, high[r]}) - $signed({2'b00, low[r]});
    code = rst_n ? sum : 3'sd0;
  end

endmodule
