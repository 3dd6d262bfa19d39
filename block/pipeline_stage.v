// Four-bit dual-rail pipeline stage

// NCL register on every rail, completion detection to ko, a dual-rail
// majority of bits 0 to 2 and a dual-rail g = a OR (b AND c) over bits 3, 1
// and 2. The stage is cleared by holding every rail and ki low. ki high asks
// for data, ki low for null, and ko has the same sense towards the stage
// before.
module spk_pipeline_stage (
  input  [3:0] d_t,
  input  [3:0] d_f,
  input        ki,
  output [3:0] q_t,
  output [3:0] q_f,
  output       m_t,
  output       m_f,
  output       g_t,
  output       g_f,
  output       ko
);

  wire [3:0] bit_done;
  wire       low_done;
  wire       done;
  wire       either_f;

  // registers
  spk_th22_su_1    reg_t0 (.A(d_t[0]), .B(ki), .Q(q_t[0]));
  spk_th22_su_1    reg_f0 (.A(d_f[0]), .B(ki), .Q(q_f[0]));
  spk_th22_vb_1    reg_t1 (.A(d_t[1]), .B(ki), .Q(q_t[1]));
  spk_th22_vb_1    reg_f1 (.A(d_f[1]), .B(ki), .Q(q_f[1]));
  spk_th22_su_st_1 reg_t2 (.A(d_t[2]), .B(ki), .Q(q_t[2]));
  spk_th22_su_st_1 reg_f2 (.A(d_f[2]), .B(ki), .Q(q_f[2]));
  spk_th22_vb_1    reg_t3 (.A(d_t[3]), .B(ki), .Q(q_t[3]));
  spk_th22_su_st_1 reg_f3 (.A(d_f[3]), .B(ki), .Q(q_f[3]));

  // completion of each bit
  sg13g2_or2_1 bit_or0 (.A(q_t[0]), .B(q_f[0]), .X(bit_done[0]));
  sg13g2_or2_1 bit_or1 (.A(q_t[1]), .B(q_f[1]), .X(bit_done[1]));
  sg13g2_or2_1 bit_or2 (.A(q_t[2]), .B(q_f[2]), .X(bit_done[2]));
  sg13g2_or2_1 bit_or3 (.A(q_t[3]), .B(q_f[3]), .X(bit_done[3]));

  // completion tree
  spk_th33_su_1    tree_low (.A(bit_done[0]), .B(bit_done[1]), .C(bit_done[2]), .Q(low_done));
  spk_th22_su_st_1 tree_top (.A(low_done), .B(bit_done[3]), .Q(done));
  sg13g2_inv_1     ack      (.A(done), .Y(ko));

  // Dual-rail majority of bits 0 to 2. Each TH23 fires on two of its three
  // rails, so the completion tree above also waits for the third bit and the
  // stage stays input-complete.
  spk_th23_su_1 majority_t (.A(q_t[0]), .B(q_t[1]), .C(q_t[2]), .Q(m_t));
  spk_th23_su_1 majority_f (.A(q_f[0]), .B(q_f[1]), .C(q_f[2]), .Q(m_f));

  // Dual-rail g with a = bit 3, b = bit 1 and c = bit 2. The true rail can
  // fire on a alone and the false rail on a and one of b and c. The completion
  // tree waits for all three bits, so the stage stays input-complete.
  spk_th23w2_su_1 g_true  (.A(q_t[3]), .B(q_t[1]), .C(q_t[2]), .Q(g_t));
  sg13g2_or2_1    g_or_f  (.A(q_f[1]), .B(q_f[2]), .X(either_f));
  spk_th22_su_1   g_false (.A(q_f[3]), .B(either_f), .Q(g_f));

endmodule
