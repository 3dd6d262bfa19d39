// spk_th33_su_1 Sutherland TH33 (3-input C-element), X1

`timescale 1ns / 1ps

primitive spk_th33_su_1_state (Q, A, B, C);
  output Q;
  reg Q;
  input A, B, C;
  table
  // A B C : Q : Q+
     0 0 0 : ? : 0;
     1 1 1 : ? : 1;
     0 0 1 : ? : -;
     0 1 0 : ? : -;
     0 1 1 : ? : -;
     1 0 0 : ? : -;
     1 0 1 : ? : -;
     1 1 0 : ? : -;
  // an unknown input cannot move a held level that both of its values agree on:
  // a known 0 keeps Q low and a known 1 keeps Q high
     x 0 ? : 0 : 0;
     x ? 0 : 0 : 0;
     0 x ? : 0 : 0;
     ? x 0 : 0 : 0;
     0 ? x : 0 : 0;
     ? 0 x : 0 : 0;
     x 1 ? : 1 : 1;
     x ? 1 : 1 : 1;
     1 x ? : 1 : 1;
     ? x 1 : 1 : 1;
     1 ? x : 1 : 1;
     ? 1 x : 1 : 1;
  endtable
endprimitive

`celldefine
module spk_th33_su_1 (A, B, C, Q);
  input A, B, C;
  output Q;

  spk_th33_su_1_state state (Q, A, B, C);
endmodule
`endcelldefine
