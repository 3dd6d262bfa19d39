// Testbench of the pipeline stage

`timescale 1ns / 1ps

module tb_pipeline_stage;

  localparam MIN_TOKENS = 16;
  localparam MEASURED = 4;
  localparam real PRODUCER_NS = 0.5;

  reg  [3:0] early_t = 4'b0;
  reg  [3:0] early_f = 4'b0;
  reg  [3:0] d_t = 4'b0;
  reg  [3:0] d_f = 4'b0;
  reg        ki = 1'b0;
  wire [3:0] q_t;
  wire [3:0] q_f;
  wire       m_t;
  wire       m_f;
  wire       g_t;
  wire       g_f;
  wire       ko;

  integer tokens = 20;
  integer seed = 1;
  integer late_bit = -1;
  integer limit_ns = 2000;
  integer consumer_ps = 500;
  integer errors = 0;
  integer received = 0;
  integer sent = 0;
  integer g_needed = 0;
  reg     cleared = 1'b0;
  real    handshake_ns = 0.0;
  real    first_data_ns = 0.0;
  reg [3:0] expected [0:1023];

  spk_pipeline_stage dut (
    .d_t(d_t), .d_f(d_f), .ki(ki),
    .q_t(q_t), .q_f(q_f), .m_t(m_t), .m_f(m_f), .g_t(g_t), .g_f(g_f), .ko(ko)
  );

  function majority(input [2:0] bits);
    majority = (bits[0] & bits[1]) | (bits[0] & bits[2]) | (bits[1] & bits[2]);
  endfunction

  // g = a OR (b AND c) with a = bit 3, b = bit 1 and c = bit 2
  function g_of(input [3:0] bits);
    g_of = bits[3] | (bits[1] & bits[2]);
  endfunction

  function g_f_of(input [3:0] rails_f);
    g_f_of = rails_f[3] & (rails_f[1] | rails_f[2]);
  endfunction

  // whether the rail of g that a word raises needs the late bit's rail
  function g_needs(input [3:0] word, input integer late);
    reg [3:0] rails_t;
    reg [3:0] rails_f;
    begin
      rails_t = word;
      rails_f = ~word;
      rails_t[late] = 1'b0;
      rails_f[late] = 1'b0;
      g_needs = g_of(word) ? !g_of(rails_t) : !g_f_of(rails_f);
    end
  endfunction

  task error(input [8*64-1:0] what);
    begin
      errors = errors + 1;
      $display("tb: ERROR at %0.3f ns: %0s (q_t %b q_f %b m_t %b m_f %b g_t %b g_f %b ko %b ki %b)",
               $realtime, what, q_t, q_f, m_t, m_f, g_t, g_f, ko, ki);
    end
  endtask

  // pass each rail on, the late bit one handshake after the others
  integer rail;
  always @(early_t or early_f) begin
    for (rail = 0; rail < 4; rail = rail + 1) begin
      if (rail == late_bit && sent > MEASURED) begin
        d_t[rail] <= #(handshake_ns) early_t[rail];
        d_f[rail] <= #(handshake_ns) early_f[rail];
      end else begin
        d_t[rail] <= early_t[rail];
        d_f[rail] <= early_f[rail];
      end
    end
  end

  // read the case
  initial begin
    if ($value$plusargs("tokens=%d", tokens)) ;
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("late=%d", late_bit)) ;
    if ($value$plusargs("limit_ns=%d", limit_ns)) ;
    if ($value$plusargs("consumer_ps=%d", consumer_ps)) ;
    $display("tb: case tokens %0d seed %0d late bit %0d consumer %0d ps limit %0d ns",
             tokens, seed, late_bit, consumer_ps, limit_ns);
    if (tokens < MIN_TOKENS || tokens > 1024) begin
      $display("tb: FAIL: %0d tokens asked for, the case needs %0d to 1024", tokens, MIN_TOKENS);
      $finish;
    end
    if (late_bit > 3) begin
      $display("tb: FAIL: late bit %0d is no bit of the stage", late_bit);
      $finish;
    end
  end

  // clear the stage with every rail and ki low
  initial begin
    #20;
    if (q_t !== 4'b0 || q_f !== 4'b0 || m_t !== 1'b0 || m_f !== 1'b0 || g_t !== 1'b0 || g_f !== 1'b0
        || ko !== 1'b1)
      error("stage not cleared");
    $display("tb: cleared at %0.3f ns", $realtime);
    cleared = 1'b1;
  end

  // producer
  integer k;
  reg [31:0] draw;
  initial begin
    wait (cleared);
    for (k = 0; k < tokens; k = k + 1) begin
      wait (ko === 1'b1);
      #(PRODUCER_NS);
      if (k == 0)
        first_data_ns = $realtime;
      if (k == MEASURED) begin
        handshake_ns = ($realtime - first_data_ns) / MEASURED;
        if (late_bit >= 0)
          $display("tb: handshake %0.3f ns over %0d tokens, bit %0d late by that much from now",
                   handshake_ns, MEASURED, late_bit);
      end
      draw = $random(seed);
      expected[k] = draw[3:0];
      if (late_bit >= 1 && k >= MEASURED && g_needs(draw[3:0], late_bit))
        g_needed = g_needed + 1;
      sent = k + 1;
      early_t = draw[3:0];
      early_f = ~draw[3:0];
      wait (ko === 1'b0);
      #(PRODUCER_NS);
      early_t = 4'b0;
      early_f = 4'b0;
    end
  end

  // consumer
  integer n;
  initial begin
    wait (cleared);
    #(consumer_ps / 1000.0);
    ki = 1'b1;
    for (n = 0; n < tokens; n = n + 1) begin
      wait (((q_t ^ q_f) === 4'b1111) && ((m_t ^ m_f) === 1'b1) && ((g_t ^ g_f) === 1'b1));
      if (q_t !== expected[n] || q_f !== ~expected[n])
        error("wrong word");
      if (m_t !== majority(expected[n][2:0]) || m_f !== ~majority(expected[n][2:0]))
        error("wrong majority");
      if (g_t !== g_of(expected[n]) || g_f !== ~g_of(expected[n]))
        error("wrong g");
      $display("tb: token %0d word %b majority %b g %b at %0.3f ns", n, q_t, m_t, g_t, $realtime);
      #(consumer_ps / 1000.0);
      ki = 1'b0;
      wait (q_t === 4'b0 && q_f === 4'b0 && m_t === 1'b0 && m_f === 1'b0 && g_t === 1'b0 && g_f === 1'b0);
      #(consumer_ps / 1000.0);
      ki = 1'b1;
      received = n + 1;
    end
    #(consumer_ps / 1000.0);

    // Fail a late case in which g never waits for the late bit, because the
    // checks of g would then never see that bit arrive last.
    if (late_bit >= 1) begin
      $display("tb: g needed late bit %0d in %0d of %0d tokens", late_bit, g_needed, tokens - MEASURED);
      if (g_needed == 0)
        error("g never needed the late bit");
    end
    if (errors == 0)
      $display("tb: PASS: %0d tokens, %0d errors", received, errors);
    else
      $display("tb: FAIL: %0d tokens, %0d errors", received, errors);
    $finish;
  end

  // no output with both rails high
  always @(q_t or q_f or m_t or m_f or g_t or g_f)
    if (cleared && (((q_t & q_f) !== 4'b0) || ((m_t & m_f) !== 1'b0) || ((g_t & g_f) !== 1'b0)))
      error("both rails high");

  // registers move only as ki asks
  reg [3:0] last_t = 4'b0;
  reg [3:0] last_f = 4'b0;
  always @(q_t or q_f) begin
    if (cleared && ((q_t & ~last_t) | (q_f & ~last_f)) !== 4'b0 && ki !== 1'b1)
      error("register output rose while ki low");
    if (cleared && ((last_t & ~q_t) | (last_f & ~q_f)) !== 4'b0 && ki !== 1'b0)
      error("register output fell while ki high");
    last_t = q_t;
    last_f = q_f;
  end

  // majority rises on two rails and holds until all three are null
  always @(posedge m_t)
    if (cleared && majority(q_t[2:0]) !== 1'b1)
      error("m_t rose on fewer than two rails");
  always @(posedge m_f)
    if (cleared && majority(q_f[2:0]) !== 1'b1)
      error("m_f rose on fewer than two rails");
  always @(negedge m_t)
    if (cleared && q_t[2:0] !== 3'b0)
      error("m_t fell before its rails were null");
  always @(negedge m_f)
    if (cleared && q_f[2:0] !== 3'b0)
      error("m_f fell before its rails were null");

  // g rises on the rails that give it and holds until all three are null
  always @(posedge g_t)
    if (cleared && g_of(q_t) !== 1'b1)
      error("g_t rose without a_t or both of b_t and c_t");
  always @(posedge g_f)
    if (cleared && g_f_of(q_f) !== 1'b1)
      error("g_f rose without a_f and one of b_f and c_f");
  always @(negedge g_t)
    if (cleared && q_t[3:1] !== 3'b0)
      error("g_t fell before its rails were null");
  always @(negedge g_f)
    if (cleared && q_f[3:1] !== 3'b0)
      error("g_f fell before its rails were null");

  // ko falls on a whole word and rises on a whole null
  always @(negedge ko)
    if (cleared && (q_t ^ q_f) !== 4'b1111)
      error("ko fell before the word was complete");
  always @(posedge ko)
    if (cleared && (q_t !== 4'b0 || q_f !== 4'b0))
      error("ko rose before the word was null");

  // stop at the simulated-time limit
  initial begin
    #1;
    #(limit_ns - 1);
    $display("tb: FAIL: time limit of %0d ns reached after %0d of %0d tokens, %0d errors",
             limit_ns, received, tokens, errors,
             " (q_t %b q_f %b m_t %b m_f %b g_t %b g_f %b ko %b ki %b)", q_t, q_f, m_t, m_f, g_t, g_f, ko, ki);
    $finish;
  end

endmodule
