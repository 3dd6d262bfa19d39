// spk_th22_su_1 Sutherland TH22 (C-element), X1

`timescale 1ns / 1ps

primitive spk_th22_su_1_state (Q, A, B);
  output Q;
  reg Q;
  input A, B;
  table
  // A B : Q : Q+
     0 0 : ? : 0;
     1 1 : ? : 1;
     0 1 : ? : -;
     1 0 : ? : -;
  // an unknown input cannot move a held level that both of its values agree on
     x 0 : 0 : 0;
     0 x : 0 : 0;
     x 1 : 1 : 1;
     1 x : 1 : 1;
  endtable
endprimitive

`celldefine
module spk_th22_su_1 (A, B, Q);
  input A, B;
  output Q;

  spk_th22_su_1_state state (Q, A, B);
endmodule
`endcelldefine
