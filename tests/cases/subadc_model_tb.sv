// Decisions of the model's sub-ADC at a few inputs, one line each: input, then th[5:0].
`timescale 1ns / 1ps
module subadc_model_tb;
  logic lat = 1'b0;
  real vinp = 0.6, vinn = 0.6;
  wire [5:0] th;
  real levels [4] = '{-0.3, 0.0, 0.18, 0.21};

  geotrim_subadc dut (.lat(lat), .clear(1'b0), .vinp(vinp), .vinn(vinn), .vrefp_ladder(0.8), .vrefn_ladder(0.4), .th(th));

  initial begin
    for (int k = 0; k < 4; k++) begin
      vinp = 0.6 + levels[k] / 2;
      vinn = 0.6 - levels[k] / 2;
      #5 lat = 1'b1;
      #5 $display("%.3f %b", levels[k], th);
      lat = 1'b0;
    end
    $finish;
  end
endmodule
