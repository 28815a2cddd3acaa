// Scalar-port wrapper of the scrambler for ngspice's d_cosim with Icarus.
`timescale 1ns / 100ps
// ngspice steps back by up to about 20 ps when it rejects a time step, and the shim reports any
// step back longer than one tick of this precision, so the precision is 100 ps. The logic has no
// delays of its own.
module dem_scrambler_cosim (
    input  logic clk_logic, rst_n, freeze,
    input  logic th0, th1, th2, th3, th4, th5,
    input  logic trim0, trim1, trim2, trim3,
    output logic pos0, pos1, pos2,
    output logic neg0, neg1, neg2,
    output logic code0, code1, code2,
    output logic trim_q0, trim_q1, trim_q2, trim_q3
);

  dem_scrambler core (
      .clk_logic(clk_logic),
      .rst_n(rst_n),
      .freeze(freeze),
      .th({th5, th4, th3, th2, th1, th0}),
      .trim({trim3, trim2, trim1, trim0}),
      .pos({pos2, pos1, pos0}),
      .neg({neg2, neg1, neg0}),
      .code({code2, code1, code0}),
      .trim_q({trim_q3, trim_q2, trim_q1, trim_q0})
  );

endmodule
