// Reset test of the wake-up sequencer: outputs left X or Z with no clock edge after reset.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int COPIES = 16;

  logic [2:0] outputs[COPIES];  // kick, fastchg, ready
  int unknown_outputs = 0;
  int checked = 0;

  // Every pin but rst_n is fixed from time zero. rst_n starts unknown, falls at 10 ns and, in half
  // of the copies, rises again at 50 ns, with no clock edge after time zero.
  for (genvar index = 0; index < COPIES; index++) begin : copy
    localparam logic PD_LEVEL = index[0];
    localparam logic CLK_LEVEL = index[1];
    localparam logic [6:0] COUNT = index[2] ? 7'd127 : 7'd0;
    localparam bit RELEASED = index[3];

    logic rst_n = 1'bx;

    sequencer dut (
        .clk(CLK_LEVEL),
        .rst_n(rst_n),
        .pd(PD_LEVEL),
        .cycles(COUNT),
        .kick(outputs[index][2]),
        .fastchg(outputs[index][1]),
        .ready(outputs[index][0])
    );

    initial begin
      #10 rst_n = 1'b0;
      if (RELEASED) #40 rst_n = 1'b1;
    end
  end

  // CHECKS
  task automatic check_all(input int at);
    for (int index = 0; index < COPIES; index++) begin
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        logic value;
        value = outputs[index][bit_index];
        checked++;
        // Icarus 13 gives $isunknown of a variable bit select of an array word as 1, so X and Z
        // are told by their difference from both levels.
        if (value !== 1'b0 && value !== 1'b1) unknown_outputs++;
      end
      if (outputs[index] !== 3'b000)
        $display("pd %0d, clk %0d, cycles %0d, reset %s, at %0d ns: kick, fastchg, ready %b",
                 index & 1, (index >> 1) & 1, index & 4 ? 127 : 0, index & 8 ? "released" : "held",
                 at, outputs[index]);
    end
  endtask

  initial begin
    #30 check_all(30);
    #50 check_all(80);
    $display("checked %0d outputs", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
