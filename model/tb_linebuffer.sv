// tb_linebuffer: self-checking testbench of the real-number model (make model-test).
//
// The datasheet's cycle: period 9.5 ns, high phase 6 ns, inputs change 1 ns after the clock's fall. It keeps its
// own reference (the words, each column's read pair, each column's write bitlines, the energy's terms) and checks
//   - every Q bit against the word written, after every read;
//   - every Q edge: one edge on a switching bit, at rise + t_clk_rwl + t_rwl_q_rise (new 1) or t_rwl_q_fall (new 0)
//     within 1 ps, and no edge at all on a hold bit or outside reads; the read's access time;
//   - each cycle's energy and the running sum against its own count of the equation's terms, idle included;
//   - Q is X until the first read; after that read has set all 16 bits no X may appear (the reset test);
//   - no violation but those it plants.
// Sequence: checkerboard (bit b of row r = (r + b) mod 2) written and read over all rows, then its inverse, then
// random words at random addresses ($urandom, fixed seed), a stopped clock, then one planted case of each flag:
// RE=WE=1, A moved in a read's high phase, X on A at a read, a short low phase, D moved in a write's high phase,
// a short high phase; each must be flagged once and leave X where the model says, and the next clean read recover.
// Last line: 'model-test: PASS', or 'model-test: FAIL (n errors)' and exit status 1.
`timescale 1ns/1ps

module tb_linebuffer;
  localparam BITS = 16, ROWS = 16;
  localparam real TPER = 9.5, THI = 6.0, TH = 1.0;   // the datasheet's cycle
  localparam real TOL_NS = 0.001;                    // edge times within 1 ps
  localparam real TOL_PJ = 1.0e-6;
  localparam integer SEED = 20261225, NRANDOM = 300;

  reg CLK, RE, WE;
  reg [3:0] A;
  reg [BITS-1:0] D;
  wire [BITS-1:0] Q;

  linebuffer dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q));

  integer errors, planted, planted_warnings, seed;

  // ---- the reference ---------------------------------------------------------------------------------------------
  reg [BITS-1:0] ref_mem [0:ROWS-1];
  reg [BITS-1:0] ref_pair;        // X: unknown, a switch
  reg [BITS-1:0] ref_wbl;         // X: unknown, a toggle
  integer c_rises, c_falls, c_reads, c_toggles, c_writes, c_nops;
  integer c_holds;                // hold bits checked (no edge), for the summary
  real c_idle_ns;
  reg echeck;                     // energy checked (off once the planted cases start: their energies are bounds)
  reg xcheck;                     // no X on Q (on from the first read to the planted cases)
  real t_rise, t_rise_prev;
  reg have_rise;

  // ---- Q edges in the current cycle ------------------------------------------------------------------------------
  integer edges [0:BITS-1];
  real t_edge [0:BITS-1];
  genvar gb;
  generate for (gb = 0; gb < BITS; gb = gb + 1) begin : qmon
    always @(Q[gb]) begin
      edges[gb] = edges[gb] + 1;
      t_edge[gb] = $realtime;
      if (xcheck && Q[gb] !== 1'b0 && Q[gb] !== 1'b1) fail_t("X on Q after reset", gb);
    end
  end endgenerate

  task fail(input [8*80-1:0] what);
    begin
      errors = errors + 1;
      if (errors <= 30) $display("tb: ERROR at %0.3f ns: %0s", $realtime, what);
    end
  endtask

  task fail_t(input [8*80-1:0] what, input integer b);
    begin
      errors = errors + 1;
      if (errors <= 30) $display("tb: ERROR at %0.3f ns: %0s (bit %0d)", $realtime, what, b);
    end
  endtask

  task clear_edges;
    integer b;
    for (b = 0; b < BITS; b = b + 1) begin edges[b] = 0; t_edge[b] = -1.0; end
  endtask

  function real absr(input real x);
    absr = x < 0.0 ? -x : x;
  endfunction

  function integer popcount(input [BITS-1:0] v);
    integer b;
    begin
      popcount = 0;
      for (b = 0; b < BITS; b = b + 1) if (v[b] === 1'b1) popcount = popcount + 1;
    end
  endfunction

  function [BITS-1:0] checkerboard(input integer r, input inverse);
    integer b;
    for (b = 0; b < BITS; b = b + 1) checkerboard[b] = ((r + b + inverse) % 2) == 1;
  endfunction

  // the energy from the tb's own count of the equation's terms
  function real ref_energy();
    ref_energy = c_rises * dut.e_switch_rise_pj + c_falls * dut.e_switch_fall_pj + c_reads * dut.e_read_periphery_pj
               + c_toggles * dut.e_write_bit_pj + c_writes * dut.e_write_periphery_pj + c_nops * dut.e_nop_pj
               + dut.p_leak_uw * c_idle_ns * 1.0e-3;
  endfunction

  // ---- one cycle of the datasheet: inputs set now (TH after the last fall), rise 2.5 ns later, fall THI after ----
  task run_cycle(input re, input we, input [3:0] a, input [BITS-1:0] d);
    begin
      RE = re; WE = we; A = a; D = d;
      clear_edges;
      #(TPER - THI - TH);
      rise;
      #(THI) CLK = 1'b0;
      #(TH);
    end
  endtask

  task rise;
    begin
      t_rise_prev = t_rise;
      t_rise = $realtime;
      // the clock stopped beyond a cycle since the last rise leaks for that time
      if (have_rise && t_rise - t_rise_prev > dut.t_cycle_ns) c_idle_ns = c_idle_ns + t_rise - t_rise_prev - dut.t_cycle_ns;
      have_rise = 1'b1;
      CLK = 1'b1;
    end
  endtask

  // ---- a clean cycle with its checks -----------------------------------------------------------------------------
  task step(input [7:0] op, input [3:0] row, input [BITS-1:0] word);
    integer b, rises, falls, toggles;
    reg sw;
    reg [BITS-1:0] w, q_before;
    real e_cycle, t_bit, t_max, t_want;
    begin
      q_before = Q;
      if (op == "R") run_cycle(1'b1, 1'b0, row, D);          // data pins keep their last value outside writes
      else if (op == "W") run_cycle(1'b0, 1'b1, row, word);
      else run_cycle(1'b0, 1'b0, row, D);
      if (op == "R") begin
        w = ref_mem[row];
        rises = 0; falls = 0; t_max = 0.0;
        for (b = 0; b < BITS; b = b + 1) begin
          sw = (ref_pair[b] !== w[b]);                         // an unknown pair is a switch
          if (sw) begin
            t_bit = dut.t_clk_rwl_ns + (w[b] ? dut.t_rwl_q_rise_ns : dut.t_rwl_q_fall_ns);
            t_want = t_rise + t_bit;
            if (w[b]) rises = rises + 1; else falls = falls + 1;
            if (edges[b] != 1) fail_t("a switching bit made no edge, or more than one", b);
            else if (absr(t_edge[b] - t_want) > TOL_NS) begin
              $display("tb: bit %0d edge at %0.4f ns, wanted %0.4f ns", b, t_edge[b], t_want);
              fail_t("Q edge time off", b);
            end
          end else begin
            t_bit = dut.t_clk_rwl_ns + dut.t_rwl_q_hold_ns;
            if (edges[b] != 0) fail_t("a hold bit made an edge", b);
            c_holds = c_holds + 1;
          end
          if (t_bit > t_max) t_max = t_bit;
          if (Q[b] !== w[b]) fail_t("Q is not the word written", b);
        end
        if (absr(dut.last_access_ns - t_max) > 1.0e-9) fail("last_access_ns is not the largest term of the read");
        e_cycle = rises * dut.e_switch_rise_pj + falls * dut.e_switch_fall_pj + dut.e_read_periphery_pj;
        ref_pair = w;
        c_rises = c_rises + rises; c_falls = c_falls + falls; c_reads = c_reads + 1;
        if (echeck) xcheck = 1'b1;                             // every bit has been read by now (and no case planted)
      end else begin
        for (b = 0; b < BITS; b = b + 1) if (edges[b] != 0) fail_t("Q moved outside a read", b);
        if (Q !== q_before) fail("Q changed outside a read");
        if (op == "W") begin
          toggles = 0;
          for (b = 0; b < BITS; b = b + 1) if (ref_wbl[b] !== word[b]) toggles = toggles + 1;
          e_cycle = toggles * dut.e_write_bit_pj + dut.e_write_periphery_pj;
          ref_mem[row] = word;
          ref_wbl = word;
          c_toggles = c_toggles + toggles; c_writes = c_writes + 1;
        end else begin
          e_cycle = dut.e_nop_pj;
          c_nops = c_nops + 1;
        end
      end
      if (echeck) begin
        if (absr(dut.last_energy_pj - e_cycle) > TOL_PJ) begin
          $display("tb: cycle energy %0.6f pJ, wanted %0.6f pJ", dut.last_energy_pj, e_cycle);
          fail("last_energy_pj off");
        end
        if (absr(dut.energy_pj - ref_energy()) > TOL_PJ) begin
          $display("tb: energy sum %0.6f pJ, wanted %0.6f pJ", dut.energy_pj, ref_energy());
          fail("energy_pj off");
        end
      end
      expect_violations;
    end
  endtask

  task expect_violations;
    begin
      if (dut.violations != planted) begin
        $display("tb: %0d violations flagged, %0d planted", dut.violations, planted);
        fail("violation count");
        planted = dut.violations;                              // report each surplus once
      end
      if (dut.warnings != planted_warnings) begin
        fail("warning count");
        planted_warnings = dut.warnings;
      end
    end
  endtask

  task expect_q_all_x(input [8*40-1:0] what);
    integer b;
    for (b = 0; b < BITS; b = b + 1) if (Q[b] !== 1'bx) fail_t(what, b);
  endtask

  // ---- the sequence ----------------------------------------------------------------------------------------------
  integer i, r, k, op;
  reg [3:0] row, last_read;
  reg [BITS-1:0] word, q_keep;
  real e_now, e_want;

  initial begin
    errors = 0; planted = 0; planted_warnings = 0; seed = SEED;
    c_rises = 0; c_falls = 0; c_reads = 0; c_toggles = 0; c_writes = 0; c_nops = 0; c_idle_ns = 0.0; c_holds = 0;
    ref_pair = {BITS{1'bx}}; ref_wbl = {BITS{1'bx}};
    echeck = 1'b1; xcheck = 1'b0; have_rise = 1'b0; t_rise = 0.0;
    CLK = 1'b0; RE = 1'b0; WE = 1'b0; A = 4'd0; D = {BITS{1'b0}};
    for (r = 0; r < ROWS; r = r + 1) ref_mem[r] = {BITS{1'bx}};
    #(TH);

    // power-up: Q unknown until the first read
    step("N", 0, 0);
    if (Q !== {BITS{1'bx}}) fail("Q not X before the first read");

    // the checkerboard, then its inverse, written into every row and read back
    for (k = 0; k < 2; k = k + 1) begin
      for (r = 0; r < ROWS; r = r + 1) step("W", r, checkerboard(r, k));
      if (k == 0 && Q !== {BITS{1'bx}}) fail("Q not X before the first read");
      for (r = 0; r < ROWS; r = r + 1) step("R", r, 0);
      step("R", ROWS - 1, 0);                                  // the same row again: every bit holds
    end

    // random words at random addresses; a quarter of the reads repeat the last row (every bit holds)
    last_read = 0;
    for (i = 0; i < NRANDOM; i = i + 1) begin
      op = $urandom(seed) % 8;
      row = $urandom(seed) % ROWS;
      word = $urandom(seed);
      if (op < 4) begin
        if ($urandom(seed) % 4 == 0) row = last_read;
        step("R", row, 0);
        last_read = row;
      end else if (op < 7) step("W", row, word);
      else step("N", row, 0);
    end

    // the clock stopped 200 ns: leakage only beyond one cycle after the last rise
    #200;
    e_now = dut.energy_to_now_pj();
    e_want = ref_energy() + dut.p_leak_uw * ($realtime - t_rise - dut.t_cycle_ns) * 1.0e-3;
    if (absr(e_now - e_want) > TOL_PJ) begin
      $display("tb: energy to now %0.6f pJ, wanted %0.6f pJ", e_now, e_want);
      fail("energy_to_now_pj off in a stopped clock");
    end
    step("R", 2, 0);                                           // the idle lands in energy_pj at this rise
    step("R", 3, 0);
    $display("tb: %0d reads, %0d writes, %0d no-ops; %0d Q rises, %0d falls and %0d hold bits checked; energy %0.4f pJ, %0.1f ns idle",
             c_reads, c_writes, c_nops, c_rises, c_falls, c_holds, dut.energy_pj, c_idle_ns);

    // ---- planted cases, each flagged once ------------------------------------------------------------------------
    xcheck = 1'b0;
    echeck = 1'b0;

    // RE=WE=1: a write; Q left as it was, one warning, no violation
    planted_warnings = planted_warnings + 1;
    q_keep = Q;
    run_cycle(1'b1, 1'b1, 4'd3, 16'h5a3c);
    ref_mem[3] = 16'h5a3c; ref_wbl = 16'h5a3c;
    if (Q !== q_keep || edges[0] != 0) fail("RE=WE=1 moved Q");
    if (dut.mem[3] !== 16'h5a3c) fail("RE=WE=1 did not write the row");
    expect_violations;
    step("R", 3, 0);

    // A moved in a read's high phase: Q and the pairs X
    planted = planted + 1;
    RE = 1'b1; WE = 1'b0; A = 4'd5; clear_edges;
    #(TPER - THI - TH); rise;
    #3.0 A = 4'd6;
    #(THI - 3.0) CLK = 1'b0;
    #(TH);
    expect_q_all_x("A moved in the high phase: Q not X");
    expect_violations;
    ref_pair = {BITS{1'bx}};
    step("R", 5, 0);                                           // every bit switches from the unknown pairs

    // X on A at a read's rise: Q and the pairs X
    planted = planted + 1;
    run_cycle(1'b1, 1'b0, 4'b1x01, D);
    expect_q_all_x("X on A at a read: Q not X");
    expect_violations;
    ref_pair = {BITS{1'bx}};
    step("R", 6, 0);

    // a short low phase (2 ns) before a read: the replica may not have reset, Q and the pairs X
    planted = planted + 1;
    RE = 1'b1; WE = 1'b0; A = 4'd7; clear_edges;
    #(2.0 - TH); rise;                                         // 2 ns after the last fall
    #(THI) CLK = 1'b0;
    #(TH);
    expect_q_all_x("short low phase: Q not X");
    expect_violations;
    ref_pair = {BITS{1'bx}};
    step("R", 7, 0);

    // D moved in a write's high phase: those bits of the row X, the rest written
    planted = planted + 1;
    RE = 1'b0; WE = 1'b1; A = 4'd9; D = 16'hc3a5; clear_edges;
    #(TPER - THI - TH); rise;
    #2.0 D = 16'hc35a;                                         // the low byte's nibbles move
    #(THI - 2.0) CLK = 1'b0;
    #(TH);
    if (dut.mem[9] !== 16'hc3xx) fail("D moved in a write: row not c3xx");
    expect_violations;
    ref_wbl = 16'hc3xx;
    step("W", 9, 16'h0f0f);
    step("R", 9, 0);

    // a short high phase (3 ns) on a read: the read may not end, Q and the pairs X
    planted = planted + 1;
    RE = 1'b1; WE = 1'b0; A = 4'd10; clear_edges;
    #(TPER - THI - TH); rise;
    #3.0 CLK = 1'b0;
    #(TH);
    expect_q_all_x("short high phase: Q not X");
    expect_violations;
    ref_pair = {BITS{1'bx}};
    #(THI - 3.0);                                              // back on the datasheet's cycle
    step("R", 10, 0);

    $display("tb: %0d violations flagged of %0d planted, %0d warnings of %0d", dut.violations, planted,
             dut.warnings, planted_warnings);
    if (errors == 0) begin
      $display("model-test: PASS");
      $finish;
    end else begin
      $display("model-test: FAIL (%0d errors)", errors);
      $fatal(1, "model-test failed");
    end
  end
endmodule
