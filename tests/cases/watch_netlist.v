// Netlist in the flow's form for the watchdog's net reader

// It holds a port list without directions, vectors, escaped names of a net,
// a flattened net and a vector, two nets in one declaration, a constant, an
// unconnected pin, nets that are used without a declaration and an
// assignment.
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
 wire \u_a.n1 ;
 wire [1:0] \spin-bus ;
 wire [0:0] one;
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
 assign far = ki, assigned = d_t[1];
endmodule
