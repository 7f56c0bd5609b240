`timescale 1ns/1ps
// Flat-port wrapper of the search logic for co-simulation in ngspice
module search_cosim (
    input  logic [11:0] inputs,
    output logic [11:0] outputs
);

  search dut (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .start(inputs[2]),
      .cmp(inputs[3]),
      .manual(inputs[4]),
      .code_in(inputs[11:5]),
      .code(outputs[6:0]),
      .half(outputs[7]),
      .az(outputs[8]),
      .en(outputs[9]),
      .done(outputs[10]),
      .sample(outputs[11])
  );

endmodule
