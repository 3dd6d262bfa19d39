// Netlist in the form that the flow writes, a test input of the nets that
// the block testbench's watchdog reads: a port list without directions, a
// range, escaped names, one declaration of two nets, a constant, an
// unconnected pin and a net that is used without a declaration.

module spk_other (a, y);
  input a;
  output y;
  wire hidden;
endmodule

module spk_pipeline_stage (ki,
    ko,
    d_t);
 input ki;
 output ko;
 input [1:0] d_t;

 wire \done[0] ;
 wire near, far; /* two nets
                    in one declaration */
 // wire commented;

 sg13g2_and2_1 join (.X(\done[0] ),
    .A(d_t[0]),
    .B(d_t[1]));
 sg13g2_inv_1 ack (.Y(ko),
    .A(\done[0] ));
 sg13g2_buf_1 spare (.A(1'b0), .X(near));
 sg13g2_buf_1 loose (.A(ki), .X());
 sg13g2_buf_1 implied (.A(far), .X(undeclared));
endmodule
