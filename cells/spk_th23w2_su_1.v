// spk_th23w2_su_1 Sutherland TH23w2 (threshold 2, weights A=2, B=1, C=1), X1

`timescale 1ns / 1ps

primitive spk_th23w2_su_1_state (Q, A, B, C);
  output Q;
  reg Q;
  input A, B, C;
  table
  // A B C : Q : Q+
     0 0 0 : ? : 0;
     1 ? ? : ? : 1;
     0 1 1 : ? : 1;
     x 1 1 : ? : 1;
     0 1 0 : ? : -;
     0 0 1 : ? : -;
  // an unknown input cannot move a held level that both of its values agree on
     0 x 0 : 0 : 0;
     0 0 x : 0 : 0;
     0 1 x : 1 : 1;
     0 x 1 : 1 : 1;
     x 1 0 : 1 : 1;
     x 1 x : 1 : 1;
     x 0 1 : 1 : 1;
     x x 1 : 1 : 1;
  endtable
endprimitive

`celldefine
module spk_th23w2_su_1 (A, B, C, Q);
  input A, B, C;
  output Q;

  spk_th23w2_su_1_state state (Q, A, B, C);
endmodule
`endcelldefine
