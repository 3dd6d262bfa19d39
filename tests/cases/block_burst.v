// A net that changes a set number of times within one time step, a test input
// of the block testbench's watchdog. Each time start rises, out waits WAIT
// rounds of #0 and then changes CHANGES times, one change per round, and
// rests until start rises again. Each #0 lets every process woken by the last
// change run before the next one, so the watchdog sees every change.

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
