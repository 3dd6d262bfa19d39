// Buffer whose specify block Icarus drops with a notice, a test input

module spk_case_buffer (input A, output X);
  buf (X, A);
  specify
    if (A) (posedge A => (X : A)) = (0.1, 0.1);
    ifnone (posedge A => (X : A)) = (0.1, 0.1);
  endspecify
endmodule
