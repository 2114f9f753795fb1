// Wake-up sequencer: times the start-up kick and the output fast-charge after power-down, then raises ready.
`timescale 1ns / 1ps

module sequencer #(
    parameter int GUARD_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,       // asynchronous, active high
    input  logic [6:0] cycles,   // static pins
    output logic       kick,
    output logic       fastchg,
    output logic       ready
);

  typedef enum logic [1:0] {
    OFF,
    BOOST,
    GUARD,
    ON
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [1:0] pd_sync;
  logic       clear;

  // Raw pd and reset both force the off state, so the sequence restarts from
  // the level of pd whatever happened to the clock.
  assign clear = pd | ~rst_n;

  // PD SYNCHRONISER
  always_ff @(posedge clk or posedge clear) begin
    if (clear) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};
  end

  // SEQUENCE
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      state   <= OFF;
      count   <= '0;
      kick    <= 1'b0;
      fastchg <= 1'b0;
      ready   <= 1'b0;
    end else begin
      case (state)
        OFF:
        if (!pd_sync[1]) begin
          if (cycles != 0) begin
            state   <= BOOST;
            count   <= cycles - 7'd1;
            kick    <= 1'b1;
            fastchg <= 1'b1;
          end else begin
            state <= GUARD;
            count <= 7'(GUARD_CYCLES - 1);
          end
        end

        BOOST:
        if (count == 0) begin
          state   <= GUARD;
          count   <= 7'(GUARD_CYCLES - 1);
          kick    <= 1'b0;
          fastchg <= 1'b0;
        end else begin
          count <= count - 7'd1;
        end

        GUARD:
        if (count == 0) begin
          state <= ON;
          ready <= 1'b1;
        end else begin
          count <= count - 7'd1;
        end

        default: ;
      endcase
    end
  end

endmodule
