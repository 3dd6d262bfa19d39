// Burst net for the block testbench's watchdog

// Each time start rises, out waits WAIT rounds of #0 and then changes CHANGES
// times within that time step. The #0 between changes lets the watchdog see
// each one.
`timescale 1ns / 1ps

module spk_burst #(parameter CHANGES = 1, parameter WAIT = 0) (input start, output reg out = 1'b0);
  always @(posedge start) begin
    repeat (WAIT) #0;
    repeat (CHANGES) begin
      #0;
      out = ~out;
    end
  end
endmodule

// Each time start rises, the strong driver of out turns on and off CHANGES
// times within that time step while a weak driver holds out high, so out
// changes its strength and never its logic value.
module spk_strength_burst #(parameter CHANGES = 1, parameter WAIT = 0) (input start, output out);
  reg driven = 1'b0;

  assign (strong1, highz0) out = driven;
  assign (weak1, weak0) out = 1'b1;

  always @(posedge start) begin
    repeat (WAIT) #0;
    repeat (CHANGES) begin
      #0;
      driven = ~driven;
    end
  end
endmodule
