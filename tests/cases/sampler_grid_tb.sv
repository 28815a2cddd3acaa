// The model's sampler on a 4.84 MHz sine updated every 0.1 ns, so that an update meets every
// sampling edge; prints each edge's time and the held value.
`timescale 1ns / 1ps
module sampler_grid_tb;
  localparam real PI = 3.14159265358979;
  localparam real VCM = 0.6;
  localparam real AMPLITUDE = 0.2;
  localparam real FREQUENCY_GHZ = 0.00484;
  localparam int CYCLES = 64;

  logic track = 1'b1;
  real vin = VCM;
  real held;

  geotrim_sampler dut (.track(track), .vin(vin), .vcm(VCM), .held(held));

  // The update is nonblocking, so at an edge the sampler sees the edge first and the new value
  // after it, whatever order the two processes wake in.
  initial forever begin
    #0.1 vin <= VCM + AMPLITUDE * $sin(2 * PI * FREQUENCY_GHZ * $realtime);
  end

  initial begin
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #50 track = 1'b0;
      #1 $display("edge %.3f %.9f", $realtime - 1, held);
      #49 track = 1'b1;
    end
    $finish;
  end
endmodule
