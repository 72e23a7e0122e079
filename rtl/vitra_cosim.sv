// Vector ports for ngspice's d_cosim, which takes vector bits MSB first
module vitra_cosim (
    input  logic [2:0] inputs,
    output logic [6:0] outputs
);

  vitra_ctrl control (
      .clk  (inputs[2]),
      .rst_n(inputs[1]),
      .cmp  (inputs[0]),
      .chop (outputs[6]),
      .ck2  (outputs[5]),
      .pol  (outputs[4]),
      .cs   (outputs[3]),
      .y    (outputs[2]),
      .db   (outputs[1]),
      .pwm  (outputs[0])
  );

endmodule
