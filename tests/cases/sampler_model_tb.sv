// The model's sampler on a ramp that runs through the sampling edge, and on one that stops 2 ns
// before it; prints the held value and the input at the edge.
`timescale 1ns / 1ps
module sampler_model_tb;
  logic track = 1'b1;
  real vin = 0.6;
  real held;

  geotrim_sampler dut (.track(track), .vin(vin), .vcm(0.6), .held(held));

  // 10 mV/ns, updated every 0.5 ns
  task automatic ramp_until(input real stop_ns, input real edge_ns);
    real start;
    start = $realtime;
    while ($realtime + 0.5 <= start + stop_ns) begin
      #0.5 vin = vin + 0.005;
    end
    #(start + edge_ns - $realtime) track = 1'b0;
    #1 $display("%.6f %.6f", held, vin);
    track = 1'b1;
    vin = 0.6;
  endtask

  initial begin
    #1;
    ramp_until(19.5, 19.8);
    #10;
    ramp_until(18.0, 20.0);
    $finish;
  end
endmodule
