module sequencer (input logic clk
  output logic kick);
endmodule
