// linebuffer: real-number model of the 16-word by 16-bit line-buffer macro (cells/linebuffer.spice).
//
// Pins as the macro's, supplies left out. Nothing is registered: the clock's rise starts an access with the
// RE, WE, A and D levels present, which must settle t_setup before the rise and hold until t_hold after the
// fall. RE=1, WE=0 reads row A onto Q; WE=1 writes D into row A and wins over RE (Q left as it was);
// RE=WE=0 is a no-op cycle. The model is the equations of the architecture (doc: "The model"):
//
//   t_access = t_clk_rwl + (switch ? t_rwl_q_switch(direction) : t_rwl_q_hold)
//   E_read   = rises * e_switch_rise + falls * e_switch_fall + e_read_periphery
//   E_write  = toggled_bits * e_write_bit + e_write_periphery
//   E_nop    = e_nop
//   E_idle   = p_leak * t_idle      (clock stopped only: the whole-cycle energies already hold a cycle's leakage)
//
// One set of parameters a corner, read at time 0 from the file named by +params=PATH (model/characterise.py
// writes it: one 'name value' a line, '#' comments, units in the names).
//
// State kept as the circuit keeps it:
//   mem   the bitcells; X until written (a cell powers up either way)
//   pair  each column's cross-coupled read pair, which holds the last bit read on that column (writes go
//         through WBL/WBLB and never touch it); X after power-up, and an unknown pair is a switch, the slower case
//   wbl   each column's write bitline level: the bitlines float between writes and keep the last D written
//   Q     X from power-up until the first read sets it, bit by bit; a hold bit makes no edge
//
// A timing or level fault is flagged, never silently taken: one line 'linebuffer: VIOLATION ...', one count in
// `violations`, and the result it may have spoilt made X. RE=WE=1 is legal (a write) and prints one WARNING line.
//   X or Z on CLK                      Q and the pairs if the inputs may read, row A if they may write; a rise
//                                      out of X starts a cycle whose result is X
//   X or Z on RE or WE at the rise     what the cycle may do: Q and the pairs, row A (every row if A is unknown)
//   X or Z on A at a read or write     Q and the pairs; every row for a write
//   X or Z on D at a write             those bits of the row
//   an input moving less than t_setup  taken as X at the rise, as above
//     before the rise
//   an input moving between the rise   RE (unless WE holds a write) or A in a read: Q and the pairs from then,
//     and t_hold after the fall        edges in flight cancelled; WE: Q and the pairs, and the row; A in a
//                                      write: the old and the new row; D in a write: the bits that moved
//   high phase < t_high_min            the cycle's result: Q and the pairs of a read, the row of a write
//   low phase < t_low_min              the following cycle's result (the replica may not have reset)
// A flagged cycle is charged the largest energy it may have taken.
`timescale 1ns/1ps

module linebuffer (
  input         CLK,
  input         RE,
  input         WE,
  input  [3:0]  A,
  input  [15:0] D,
  output [15:0] Q
);
  localparam ROWS = 16, BITS = 16, NPARAMS = 17;
  localparam real T_EPS = 0.0005;  // half the 1 ps precision: times rounded to it on both sides of a limit still meet it

  // ---- parameters of the corner (from +params=PATH) -------------------------------------------------------
  real vdd_v;                 // supply of the characterised corner (reported, not used in the equations)
  real t_cycle_ns;            // the cycle the whole-cycle energies were integrated over
  real t_clk_rwl_ns;          // clock 50% to the read wordline's 50%: READ, read predecode, decoder line driver
  real t_rwl_q_rise_ns;       // RWL 50% to Q 50% when the pair switches and Q rises (the pull-up-driven line)
  real t_rwl_q_fall_ns;       // RWL 50% to Q 50% when the pair switches and Q falls
  real t_rwl_q_hold_ns;       // RWL 50% to Q guaranteed when the pair already holds the bit (no edge on Q)
  real e_switch_rise_pj;      // a column whose pair switches and whose Q rises (Q load charged)
  real e_switch_fall_pj;      // a column whose pair switches and whose Q falls
  real e_read_periphery_pj;   // a read's clock, decoder, wordline, replica and pair hold, whole cycle
  real e_write_bit_pj;        // a write column whose bitlines toggle
  real e_write_periphery_pj;  // a write's clock, decoder, wordline and drivers, whole cycle
  real e_nop_pj;              // a clock cycle with RE and WE low, whole cycle
  real p_leak_uw;             // standby power with the clock stopped
  real t_high_min_ns;         // shortest clock high phase (the self-timed read must end inside it)
  real t_low_min_ns;          // shortest clock low phase (the replica must reset inside it)
  real t_setup_ns;            // inputs settled this long before the rise
  real t_hold_ns;             // inputs held this long after the fall

  // ---- results a bench reads ----------------------------------------------------------------------------------
  integer violations;         // flagged timing and level faults
  integer warnings;           // RE=WE=1 cycles (a write)
  integer n_reads, n_writes, n_nops;
  integer n_switch_bits;      // read bits whose pair switched (n_rises + n_falls + bits of unknown value)
  integer n_rises, n_falls;   // of those, by Q's new value
  integer n_toggled_bits;     // write bits whose bitlines toggled
  real    energy_pj;          // every cycle's energy, and the idle leakage up to the last rise
  real    last_energy_pj;     // the last cycle's energy
  real    last_access_ns;     // the last read's access time, clock rise to Q
  real    t_idle_ns;          // time with the clock stopped beyond t_cycle_ns, summed

  // ---- state ----------------------------------------------------------------------------------------------------
  reg [BITS-1:0] mem [0:ROWS-1];
  reg [BITS-1:0] pair;
  reg [BITS-1:0] wbl;
  reg [BITS-1:0] q_r;
  assign Q = q_r;

  // A Q edge is scheduled as {token, value} on q_ev[c] after the bit's delay; it lands only if no later read
  // or flag has renewed the column's token (so a flag can cancel an edge still in flight).
  reg [31:0] q_tok [0:BITS-1];
  reg [32:0] q_ev  [0:BITS-1];
  reg [31:0] n_tok;

  genvar gc;
  generate for (gc = 0; gc < BITS; gc = gc + 1) begin : col
    always @(q_ev[gc]) if (q_ev[gc][32:1] === q_tok[gc]) q_r[gc] = q_ev[gc][0];
  end endgenerate

  // the clock and the cycle it started
  reg     clk_high;           // between a rise and the following fall
  reg     have_rise, have_fall;
  real    t_rise, t_fall;
  reg     cyc_re, cyc_we;     // RE and WE taken at the rise (X where unknown or late)
  reg [3:0] cyc_a;            // A taken at the rise

  // last change of each input, for the setup check
  real t_chg_re, t_chg_we;
  real t_chg_a [0:3];
  real t_chg_d [0:BITS-1];
  reg  re_was, we_was;
  reg [3:0] a_was;
  reg [BITS-1:0] d_was;

  // ==== the equations ============================================================================================

  // RWL to Q for a switching column: the pull-up-driven rise or the stack-driven fall; an unknown new value
  // takes the slower, never a zero
  function real t_rwl_q_switch(input v);
    if (v === 1'b1)      t_rwl_q_switch = t_rwl_q_rise_ns;
    else if (v === 1'b0) t_rwl_q_switch = t_rwl_q_fall_ns;
    else                 t_rwl_q_switch = max2(t_rwl_q_rise_ns, t_rwl_q_fall_ns);
  endfunction

  // t_access of one bit: t_clk_rwl + (switch ? t_rwl_q_switch(direction) : t_rwl_q_hold)
  function real t_access_bit(input sw, input v);
    t_access_bit = t_clk_rwl_ns + (sw ? t_rwl_q_switch(v) : t_rwl_q_hold_ns);
  endfunction

  // E_read = rises * e_switch_rise + falls * e_switch_fall + e_read_periphery; a bit of unknown new value is
  // charged the larger of the two
  function real e_read(input integer rises, input integer falls, input integer unknown);
    e_read = rises * e_switch_rise_pj + falls * e_switch_fall_pj
           + unknown * max2(e_switch_rise_pj, e_switch_fall_pj) + e_read_periphery_pj;
  endfunction

  // E_write = toggled_bits * e_write_bit + e_write_periphery
  function real e_write(input integer toggled_bits);
    e_write = toggled_bits * e_write_bit_pj + e_write_periphery_pj;
  endfunction

  // E_idle = p_leak * t_idle; uW x ns = fJ = 1e-3 pJ
  function real e_idle(input real t_ns);
    e_idle = p_leak_uw * t_ns * 1.0e-3;
  endfunction

  // clock stopped beyond one cycle after the last rise: only leakage flows in that time
  function real idle_beyond_cycle(input real t_now);
    idle_beyond_cycle = (have_rise && t_now - t_rise > t_cycle_ns) ? t_now - t_rise - t_cycle_ns : 0.0;
  endfunction

  // the energy so far, with the idle leakage since the last rise up to now
  function real energy_to_now_pj();
    energy_to_now_pj = energy_pj + e_idle(idle_beyond_cycle($realtime));
  endfunction

  function real max2(input real a, input real b);
    max2 = (a > b) ? a : b;
  endfunction

  // a column's pair switches unless it already holds the known bit being read
  function is_switch(input held, input v);
    is_switch = !((held === 1'b0 && v === 1'b0) || (held === 1'b1 && v === 1'b1));
  endfunction

  // a write column's bitlines toggle unless they already hold the known bit being written
  function toggles(input held, input v);
    toggles = is_switch(held, v);
  endfunction

  function known(input [BITS-1:0] v);
    known = (^v !== 1'bx);
  endfunction

  // ==== the access ==============================================================================================

  // Q bit c takes value v delay_ns from now (a new token cancels any edge still in flight on that bit)
  task drive_q(input integer c, input v, input real delay_ns);
    begin
      n_tok = n_tok + 1;
      q_tok[c] = n_tok;
      q_ev[c] <= #(delay_ns) {n_tok, v};
    end
  endtask

  // a read of row a; w is X where a, the row or the cycle is unknown
  task do_read(input [3:0] a, input spoilt);
    reg [BITS-1:0] w;
    integer c, rises, falls, unknown;
    reg sw;
    real t_bit, t_max;
    begin
      w = (spoilt || !known(a)) ? {BITS{1'bx}} : mem[a];
      rises = 0; falls = 0; unknown = 0; t_max = 0.0;
      for (c = 0; c < BITS; c = c + 1) begin
        sw = is_switch(pair[c], w[c]);
        t_bit = t_access_bit(sw, w[c]);
        if (sw) begin
          drive_q(c, w[c], t_bit);            // a hold bit makes no edge: Q already shows it
          if (w[c] === 1'b1) rises = rises + 1;
          else if (w[c] === 1'b0) falls = falls + 1;
          else unknown = unknown + 1;
        end
        t_max = max2(t_max, t_bit);
      end
      pair = w;                                  // the pair now holds what was read
      last_access_ns = t_max;                    // the largest term of its bits
      last_energy_pj = e_read(rises, falls, unknown);
      n_reads = n_reads + 1;
      n_rises = n_rises + rises;
      n_falls = n_falls + falls;
      n_switch_bits = n_switch_bits + rises + falls + unknown;
    end
  endtask

  // a write of d into row a; the bitlines toggle where d differs from the column's last write
  task do_write(input [3:0] a, input [BITS-1:0] d, input spoilt);
    integer c, toggled;
    begin
      if (spoilt) d = {BITS{1'bx}};
      toggled = 0;
      for (c = 0; c < BITS; c = c + 1)
        if (toggles(wbl[c], d[c])) toggled = toggled + 1;
      spoil_rows_or_write(a, d);
      wbl = d;
      last_energy_pj = e_write(toggled);
      n_writes = n_writes + 1;
      n_toggled_bits = n_toggled_bits + toggled;
    end
  endtask

  task spoil_rows_or_write(input [3:0] a, input [BITS-1:0] d);
    integer r;
    begin
      if (known(a)) mem[a] = d;
      else for (r = 0; r < ROWS; r = r + 1) mem[r] = {BITS{1'bx}};   // any row may have been written
    end
  endtask

  // ---- what a flag makes X ----------------------------------------------------------------------------------------
  task spoil_q;                      // Q and the read pairs unknown from now; edges in flight cancelled
    integer c;
    begin
      for (c = 0; c < BITS; c = c + 1) begin
        n_tok = n_tok + 1;
        q_tok[c] = n_tok;
        q_r[c] = 1'bx;
      end
      pair = {BITS{1'bx}};
    end
  endtask

  task spoil_row(input [3:0] a);     // the row written (every row when the address is unknown), bitlines unknown
    begin
      spoil_rows_or_write(a, {BITS{1'bx}});
      wbl = {BITS{1'bx}};
    end
  endtask

  // the cycle in progress may read (RE not known low and WE not known high) or write (WE not known low)
  function may_read(input re, input we);
    may_read = (we !== 1'b1) && (re !== 1'b0);
  endfunction
  function may_write(input we);
    may_write = (we !== 1'b0);
  endfunction

  // ==== the clock ===============================================================================================

  task clock_rise(input spoilt_in);
    reg re, we, spoilt, late_re, late_we, late_a, late_d;
    reg [3:0] a;
    reg [BITS-1:0] d;
    integer i;
    real t_idle, e_candidate;
    begin
      spoilt = spoilt_in;
      // a clock stopped longer than a cycle: leakage only, beyond the cycle
      t_idle = idle_beyond_cycle($realtime);
      if (t_idle > 0.0) begin
        energy_pj = energy_pj + e_idle(t_idle);
        t_idle_ns = t_idle_ns + t_idle;
      end
      if (have_fall && $realtime - t_fall < t_low_min_ns - T_EPS) begin
        $display("linebuffer: VIOLATION at %0.3f ns: low phase %0.3f ns, shorter than t_low_min %0.3f ns (replica not reset): this cycle's result made X",
                 $realtime, $realtime - t_fall, t_low_min_ns);
        violations = violations + 1;
        spoilt = 1'b1;
      end
      // the levels at the rise; a level that changed inside the setup time is taken as unknown
      re = RE; we = WE; a = A; d = D;
      late_re = ($realtime - t_chg_re < t_setup_ns - T_EPS);
      late_we = ($realtime - t_chg_we < t_setup_ns - T_EPS);
      if (late_re) re = 1'bx;
      if (late_we) we = 1'bx;
      late_a = 1'b0;
      for (i = 0; i < 4; i = i + 1)
        if ($realtime - t_chg_a[i] < t_setup_ns - T_EPS) begin a[i] = 1'bx; late_a = 1'b1; end
      late_d = 1'b0;
      for (i = 0; i < BITS; i = i + 1)
        if ($realtime - t_chg_d[i] < t_setup_ns - T_EPS) begin d[i] = 1'bx; late_d = 1'b1; end

      if (late_we || late_re && we !== 1'b1) begin
        $display("linebuffer: VIOLATION at %0.3f ns: %0s changed less than t_setup %0.3f ns before the rise: taken as X",
                 $realtime, late_we ? "WE" : "RE", t_setup_ns);
        violations = violations + 1;
      end else if (WE !== 1'b0 && WE !== 1'b1 || RE !== 1'b0 && RE !== 1'b1 && WE !== 1'b1) begin
        $display("linebuffer: VIOLATION at %0.3f ns: RE=%b WE=%b at the rise: what the cycle may do made X",
                 $realtime, RE, WE);
        violations = violations + 1;
      end
      if (may_read(re, we) || may_write(we)) begin
        if (late_a) begin
          $display("linebuffer: VIOLATION at %0.3f ns: A changed less than t_setup %0.3f ns before the rise: taken as X",
                   $realtime, t_setup_ns);
          violations = violations + 1;
        end else if (!known(A)) begin
          $display("linebuffer: VIOLATION at %0.3f ns: A=%b at the rise: %0s made X", $realtime, A,
                   may_write(we) ? "every row" : "Q and the read pairs");
          violations = violations + 1;
        end
      end
      if (may_write(we)) begin
        if (late_d) begin
          $display("linebuffer: VIOLATION at %0.3f ns: D changed less than t_setup %0.3f ns before the rise: those bits taken as X",
                   $realtime, t_setup_ns);
          violations = violations + 1;
        end else if (!known(D)) begin
          $display("linebuffer: VIOLATION at %0.3f ns: D=%b at the write's rise: those bits of the row made X",
                   $realtime, D);
          violations = violations + 1;
        end
      end

      cyc_re = re; cyc_we = we; cyc_a = a;
      last_energy_pj = 0.0;
      if (we === 1'b1) begin
        if (re === 1'b1)
          $display("linebuffer: WARNING at %0.3f ns: RE and WE both high: a write (WE wins), Q left as it was",
                   $realtime);
        if (re === 1'b1) warnings = warnings + 1;
        do_write(a, d, spoilt);
      end else if (we === 1'b0 && re === 1'b1) begin
        do_read(a, spoilt);
      end else if (we === 1'b0 && re === 1'b0) begin
        last_energy_pj = e_nop_pj;
        n_nops = n_nops + 1;
      end else begin
        // RE or WE unknown: every result the cycle may have made is unknown; charged the largest candidate
        e_candidate = e_nop_pj;
        if (may_read(re, we)) begin
          spoil_q;
          e_candidate = max2(e_candidate, e_read(0, 0, BITS));
        end
        if (may_write(we)) begin
          spoil_row(a);
          e_candidate = max2(e_candidate, e_write(BITS));
        end
        last_energy_pj = e_candidate;
      end
      energy_pj = energy_pj + last_energy_pj;
      t_rise = $realtime;
      have_rise = 1'b1;
      clk_high = 1'b1;
    end
  endtask

  task clock_fall;
    begin
      if ($realtime - t_rise < t_high_min_ns - T_EPS) begin
        $display("linebuffer: VIOLATION at %0.3f ns: high phase %0.3f ns, shorter than t_high_min %0.3f ns (read may not end): this cycle's result made X",
                 $realtime, $realtime - t_rise, t_high_min_ns);
        violations = violations + 1;
        if (may_read(cyc_re, cyc_we)) spoil_q;
        if (may_write(cyc_we)) spoil_row(cyc_a);
      end
      t_fall = $realtime;
      have_fall = 1'b1;
      clk_high = 1'b0;
    end
  endtask

  reg clk_was_x;              // CLK was X or Z: a rise from there starts a spoilt cycle
  always @(CLK) begin
    if (CLK === 1'b1) begin
      if (!clk_high) clock_rise(clk_was_x);
    end else if (CLK === 1'b0) begin
      if (clk_high) clock_fall;
    end else begin
      // X or Z on the clock: an access may start or stop with whatever the inputs hold now
      $display("linebuffer: VIOLATION at %0.3f ns: CLK=%b: what the inputs may do made X", $realtime, CLK);
      violations = violations + 1;
      if (may_read(RE, WE)) spoil_q;
      if (may_write(WE)) spoil_row(A);
    end
    clk_was_x = (CLK !== 1'b0 && CLK !== 1'b1);
  end

  // ==== inputs that move inside the window, from the rise to t_hold after the fall ===================================
  function in_window();
    in_window = clk_high || (have_fall && $realtime - t_fall < t_hold_ns - T_EPS);
  endfunction

  always @(RE) begin
    t_chg_re = $realtime;
    if (in_window() && cyc_we !== 1'b1) begin   // a write ignores RE
      $display("linebuffer: VIOLATION at %0.3f ns: RE went %b -> %b inside the cycle: Q and the read pairs made X",
               $realtime, re_was, RE);
      violations = violations + 1;
      spoil_q;
    end
    re_was = RE;
  end

  always @(WE) begin
    t_chg_we = $realtime;
    if (in_window()) begin
      $display("linebuffer: VIOLATION at %0.3f ns: WE went %b -> %b inside the cycle: Q, the read pairs and row %b made X",
               $realtime, we_was, WE, cyc_a);
      violations = violations + 1;
      if (may_read(cyc_re, cyc_we) || may_read(RE, WE)) spoil_q;
      spoil_row(cyc_a);
    end
    we_was = WE;
  end

  always @(A) begin : a_change
    integer i;
    for (i = 0; i < 4; i = i + 1) if (A[i] !== a_was[i]) t_chg_a[i] = $realtime;
    if (in_window() && (may_read(cyc_re, cyc_we) || may_write(cyc_we))) begin
      $display("linebuffer: VIOLATION at %0.3f ns: A went %b -> %b inside the cycle: %0s made X",
               $realtime, a_was, A, may_write(cyc_we) ? "both rows" : "Q and the read pairs");
      violations = violations + 1;
      if (may_read(cyc_re, cyc_we)) spoil_q;
      if (may_write(cyc_we)) begin
        spoil_row(cyc_a);
        spoil_row(A);
      end
    end
    a_was = A;
  end

  always @(D) begin : d_change
    integer i, r;
    reg [BITS-1:0] moved;
    moved = 0;
    for (i = 0; i < BITS; i = i + 1) if (D[i] !== d_was[i]) begin t_chg_d[i] = $realtime; moved[i] = 1'b1; end
    if (in_window() && may_write(cyc_we)) begin
      $display("linebuffer: VIOLATION at %0.3f ns: D went %h -> %h inside a write: those bits of row %b made X",
               $realtime, d_was, D, cyc_a);
      violations = violations + 1;
      for (i = 0; i < BITS; i = i + 1) if (moved[i]) begin
        for (r = 0; r < ROWS; r = r + 1) if (!known(cyc_a) || r == cyc_a) mem[r][i] = 1'bx;
        wbl[i] = 1'bx;
      end
    end
    d_was = D;
  end

  // ==== the parameter file ======================================================================================
  function [8*24-1:0] param_name(input integer k);
    case (k)
      0: param_name = "vdd_v";               1: param_name = "t_cycle_ns";
      2: param_name = "t_clk_rwl_ns";        3: param_name = "t_rwl_q_rise_ns";
      4: param_name = "t_rwl_q_fall_ns";     5: param_name = "t_rwl_q_hold_ns";
      6: param_name = "e_switch_rise_pj";    7: param_name = "e_switch_fall_pj";
      8: param_name = "e_read_periphery_pj"; 9: param_name = "e_write_bit_pj";
      10: param_name = "e_write_periphery_pj"; 11: param_name = "e_nop_pj";
      12: param_name = "p_leak_uw";          13: param_name = "t_high_min_ns";
      14: param_name = "t_low_min_ns";       15: param_name = "t_setup_ns";
      16: param_name = "t_hold_ns";
      default: param_name = "";
    endcase
  endfunction

  task set_param(input integer k, input real v);
    case (k)
      0: vdd_v = v;                 1: t_cycle_ns = v;
      2: t_clk_rwl_ns = v;          3: t_rwl_q_rise_ns = v;
      4: t_rwl_q_fall_ns = v;       5: t_rwl_q_hold_ns = v;
      6: e_switch_rise_pj = v;      7: e_switch_fall_pj = v;
      8: e_read_periphery_pj = v;   9: e_write_bit_pj = v;
      10: e_write_periphery_pj = v; 11: e_nop_pj = v;
      12: p_leak_uw = v;            13: t_high_min_ns = v;
      14: t_low_min_ns = v;         15: t_setup_ns = v;
      16: t_hold_ns = v;
    endcase
  endtask

  // a plain decimal number: [+-] digits [. digits] [e|E [+-] digits], at least one mantissa digit
  function is_number(input [8*64-1:0] s);
    integer i, part, mant_digits, exp_digits;
    reg [7:0] ch, prev;
    reg ok;
    begin
      ok = 1'b1; part = 0; mant_digits = 0; exp_digits = 0;   // part: 0 mantissa, 1 after '.', 2 exponent
      prev = 0;
      for (i = 63; i >= 0; i = i - 1) begin
        ch = s[8*i +: 8];
        if (ch == 0) ;                                               // the string's unused high bytes
        else if (ch >= "0" && ch <= "9") begin
          if (part < 2) mant_digits = mant_digits + 1; else exp_digits = exp_digits + 1;
        end else if (ch == "+" || ch == "-") begin                   // only first, or right after the 'e'
          if (!(prev == 0 || prev == "e" || prev == "E")) ok = 1'b0;
        end else if (ch == "." && part == 0) part = 1;
        else if ((ch == "e" || ch == "E") && part < 2 && mant_digits > 0) part = 2;
        else ok = 1'b0;
        prev = ch;
      end
      is_number = ok && mant_digits > 0 && (part < 2 || exp_digits > 0);
    end
  endfunction

  // the text before any '#' (the string is right-aligned: its last character is in the lowest byte)
  function [8*1024-1:0] strip_comment(input [8*1024-1:0] s);
    integer i;
    begin
      strip_comment = s;
      for (i = 0; i < 1024; i = i + 1)
        if (s[8*i +: 8] == "#") strip_comment = s >> (8 * (i + 1));
    end
  endfunction

  task read_params;
    reg [8*1024-1:0] path, line;
    reg [8*64-1:0] name, val, extra;
    reg [NPARAMS-1:0] seen;
    integer fd, n, k, kk, lineno;
    real v;
    begin
      if (!$value$plusargs("params=%s", path))
        $fatal(1, "linebuffer: no +params=PATH: the model has no parameters");
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "linebuffer: can't open the parameter file %0s", path);
      seen = 0;
      lineno = 0;
      while ($fgets(line, fd) > 0) begin
        lineno = lineno + 1;
        line = strip_comment(line);
        name = 0; val = 0; extra = 0;
        n = $sscanf(line, "%s %s %s", name, val, extra);
        if (n == 1) $fatal(1, "linebuffer: %0s line %0d: '%0s' has no value", path, lineno, name);
        if (n > 2) $fatal(1, "linebuffer: %0s line %0d: more than 'name value'", path, lineno);
        if (n == 2) begin
          k = -1;
          for (kk = 0; kk < NPARAMS; kk = kk + 1) if (name == param_name(kk)) k = kk;
          if (k < 0) $fatal(1, "linebuffer: %0s line %0d: unknown parameter '%0s'", path, lineno, name);
          if (seen[k]) $fatal(1, "linebuffer: %0s line %0d: '%0s' given twice", path, lineno, name);
          if (!is_number(val) || $sscanf(val, "%f", v) != 1)
            $fatal(1, "linebuffer: %0s line %0d: '%0s' is not a number for %0s", path, lineno, val, name);
          if (v < 0.0) $fatal(1, "linebuffer: %0s line %0d: %0s = %0s is negative", path, lineno, name, val);
          set_param(k, v);
          seen[k] = 1'b1;
        end
      end
      $fclose(fd);
      for (k = 0; k < NPARAMS; k = k + 1)
        if (!seen[k]) $fatal(1, "linebuffer: %0s gives no value for %0s", path, param_name(k));
      if (t_cycle_ns <= 0.0) $fatal(1, "linebuffer: %0s: t_cycle_ns must be above 0", path);
    end
  endtask

  initial begin : power_up
    integer i;
    violations = 0; warnings = 0; n_reads = 0; n_writes = 0; n_nops = 0;
    n_switch_bits = 0; n_rises = 0; n_falls = 0; n_toggled_bits = 0;
    energy_pj = 0.0; last_energy_pj = 0.0; last_access_ns = 0.0; t_idle_ns = 0.0;
    pair = {BITS{1'bx}}; wbl = {BITS{1'bx}}; q_r = {BITS{1'bx}};
    n_tok = 0;
    for (i = 0; i < BITS; i = i + 1) begin q_tok[i] = 0; t_chg_d[i] = -1.0e9; end
    for (i = 0; i < 4; i = i + 1) t_chg_a[i] = -1.0e9;
    t_chg_re = -1.0e9; t_chg_we = -1.0e9;
    clk_high = 1'b0; have_rise = 1'b0; have_fall = 1'b0; t_rise = 0.0; t_fall = 0.0;
    cyc_re = 1'b0; cyc_we = 1'b0; cyc_a = 4'b0;
    re_was = 1'bx; we_was = 1'bx; a_was = 4'bx; d_was = {BITS{1'bx}};
    read_params;
  end
endmodule
