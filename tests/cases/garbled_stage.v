// Pipeline stage cut off in the middle of an instance, a test input
// Four-bit dual-rail pipeline stage

// NCL register on every rail, completion detection to ko and a dual-rail
// majority of bits 0 to 2. The stage is cleared by holding every rail and ki
// low. ki high asks for data, ki low for null, and ko has the same sense
// towards the stage before.
module spk_pipeline_stage (
  input  [3:0] d_t,
  input  [3:0] d_f,
  input        ki,
  output [3:0] q_t,
  output [3:0] q_f,
  output       m_t,
  output       m_f,
  output       ko
);

  wire [3:0] bit_done;
  wire       low_done;
  wire       high_done;
  wire       done;

  // registers
  spk_th22_su_1    reg_t0 (.A(d_t[0]), .B(ki), .Q(q_t[0]));
  spk_th22_su_1    reg_f0 (.A(d_f[0]), .B(ki), .Q(q_f[0]));
  spk_th22_vb_1    reg_t1 (.A(d_t[1]), .B(ki), .Q(q_t[1]));
  spk_th22_vb_1    reg_f1 (.A(d_f[1]), .B(ki), .Q(q_f[1]));
  spk_th22_su_st_1 reg_t2 (.A(d_t[2]), .B(ki), .Q(q_t[2]));
  spk_th22_su
  spk_th22_su_1 reg_t0 (.A(d_t[0]), .B(ki)
