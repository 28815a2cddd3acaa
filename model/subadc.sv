// Sub-ADC: six comparators against fractions of the ladder reference, decided when lat rises
// and cleared by clear.
`timescale 1ns / 1ps
module geotrim_subadc (
    input wire lat,
    input wire clear,
    input real vinp,
    input real vinn,
    input real vrefp_ladder,
    input real vrefn_ladder,
    output logic [5:0] th
);
  import geotrim_params::lookup;

  // threshold k as a fraction of the ladder reference, offsets included
  real fraction [6];

  initial begin
    fraction[0] = lookup("threshold0");
    fraction[1] = lookup("threshold1");
    fraction[2] = lookup("threshold2");
    fraction[3] = lookup("threshold3");
    fraction[4] = lookup("threshold4");
    fraction[5] = lookup("threshold5");
    th = 6'b000000;
  end

  always @(posedge lat or posedge clear) begin
    if (clear)
      th <= 6'b000000;
    else
      for (int k = 0; k < 6; k++)
        th[k] <= (vinp - vinn) > fraction[k] * (vrefp_ladder - vrefn_ladder);
  end

endmodule
