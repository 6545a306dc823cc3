// replay_tb: replays a cycle sequence on the real-number model, for the model bench (model/bench.py).
//
//   vvp replay.vvp +params=PATH +seq=PATH +t0_ns=6 +tper_ns=9.5 +thi_ns=6 +th_ns=1
//
// The sequence file has one cycle a line, 'OP ROW WORDHEX' (OP: N no-op, W write WORD to ROW, R read ROW), '#'
// comments. The timing is the transistor benches' (benches/gen_stimulus.py): the clock rises at t0 + k*tper and
// falls thi later; the inputs of cycle k change at t0 + (k-1)*tper + thi + th (cycle 0's at time 0); A is the
// cycle's row, RE = (OP is R), WE = (OP is W), and the data pins keep their last written value outside writes
// (0 before the first write). Every plusarg is required: a misspelt one is an error, not a default.
//
// An idle line 'I 0 NS' (NS: nanoseconds, decimal digits with an optional '.') is not a cycle: the clock stays low
// NS longer after the cycle before it, so every later rise, fall and input change comes NS later (the inputs of
// the next cycle still change th after the fall before the idle). Idle lines in a row add up; one after the last
// cycle stops the clock that long before the run ends. An idle before the first cycle is an error.
//
// Raw lines, times in seconds, as the transistor deck benches/access.sp prints them (with 12 digits, so that a
// time keeps its picosecond in a run of milliseconds; energies with 10):
//   @vdd V            the corner's supply, from the parameter file
//   @clk K T          cycle K's clock rise
//   @qx K B T         bit B's first Q change after cycle K's rise and before the next rise, -1 if none
//   @q K V XM         Q just before the next rise (or the end): V the known bits' value, XM the bits that are X or Z
//                     (both decimal; an X or Z bit reads 0 in V)
//   @e K PJ           the model's energy of cycle K
//   @etotal PJ        the model's energy sum to the end of the run (cycles, any idle between rises, and a final idle)
//   @violations N     the model's flagged violations
`timescale 1ns/1ps

module replay_tb;
  localparam BITS = 16, MAXCYCLES = 4096;

  reg CLK, RE, WE;
  reg [3:0] A;
  reg [BITS-1:0] D;
  wire [BITS-1:0] Q;

  linebuffer dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q));

  real t0, tper, thi, th;
  reg [7:0] ops [0:MAXCYCLES-1];
  reg [3:0] rows [0:MAXCYCLES-1];
  reg [BITS-1:0] words [0:MAXCYCLES-1];
  real idle_before [0:MAXCYCLES];   // clock held low this long (ns) before cycle k; [ncycles] after the last
  integer ncycles;

  // each bit's first Q change since the last rise
  real t_first [0:BITS-1];
  reg armed;
  genvar gb;
  generate for (gb = 0; gb < BITS; gb = gb + 1) begin : qmon
    always @(Q[gb]) if (armed && t_first[gb] < 0.0) t_first[gb] = $realtime;
  end endgenerate

  // ---- the sequence file ------------------------------------------------------------------------------------------
  function [8*1024-1:0] strip_comment(input [8*1024-1:0] s);    // the text before any '#'
    integer i;
    begin
      strip_comment = s;
      for (i = 0; i < 1024; i = i + 1)
        if (s[8*i +: 8] == "#") strip_comment = s >> (8 * (i + 1));
    end
  endfunction

  // digits only, of base 10 or 16, at most maxlen of them
  function all_digits(input [8*64-1:0] s, input hex, input integer maxlen);
    integer i, n;
    reg [7:0] ch;
    begin
      all_digits = 1'b1; n = 0;
      for (i = 0; i < 64; i = i + 1) begin
        ch = s[8*i +: 8];
        if (ch != 0) begin
          n = n + 1;
          if (!(ch >= "0" && ch <= "9" || hex && (ch >= "a" && ch <= "f" || ch >= "A" && ch <= "F"))) all_digits = 1'b0;
        end
      end
      if (n == 0 || n > maxlen) all_digits = 1'b0;
    end
  endfunction

  // decimal digits with at most one '.', at least one digit (an idle's nanoseconds)
  function is_decimal(input [8*64-1:0] s);
    integer i, digits, dots;
    reg [7:0] ch;
    begin
      is_decimal = 1'b1; digits = 0; dots = 0;
      for (i = 0; i < 64; i = i + 1) begin
        ch = s[8*i +: 8];
        if (ch >= "0" && ch <= "9") digits = digits + 1;
        else if (ch == ".") dots = dots + 1;
        else if (ch != 0) is_decimal = 1'b0;
      end
      if (digits == 0 || dots > 1) is_decimal = 1'b0;
    end
  endfunction

  task read_seq;
    reg [8*1024-1:0] path, line;
    reg [8*64-1:0] op, row, word, extra;
    integer fd, n, lineno, r, w;
    real t_idle;
    begin
      if (!$value$plusargs("seq=%s", path)) $fatal(1, "replay_tb: no +seq=PATH");
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "replay_tb: can't open the sequence file %0s", path);
      ncycles = 0; lineno = 0;
      for (r = 0; r <= MAXCYCLES; r = r + 1) idle_before[r] = 0.0;
      while ($fgets(line, fd) > 0) begin
        lineno = lineno + 1;
        line = strip_comment(line);
        op = 0; row = 0; word = 0; extra = 0;
        n = $sscanf(line, "%s %s %s %s", op, row, word, extra);
        if (n > 0 && op == "I") begin
          if (n != 3 || row != "0") $fatal(1, "replay_tb: %0s line %0d: not 'I 0 NS'", path, lineno);
          if (!is_decimal(word) || $sscanf(word, "%f", t_idle) != 1 || !(t_idle > 0.0))
            $fatal(1, "replay_tb: %0s line %0d: idle '%0s' is not a positive number of ns", path, lineno, word);
          if (ncycles == 0) $fatal(1, "replay_tb: %0s line %0d: an idle before the first cycle", path, lineno);
          idle_before[ncycles] = idle_before[ncycles] + t_idle;
        end else if (n > 0) begin
          if (n != 3) $fatal(1, "replay_tb: %0s line %0d: not 'OP ROW WORDHEX'", path, lineno);
          if (op != "N" && op != "W" && op != "R")
            $fatal(1, "replay_tb: %0s line %0d: op '%0s' is not N, W or R (nor I, an idle)", path, lineno, op);
          if (!all_digits(row, 1'b0, 2) || $sscanf(row, "%d", r) != 1 || r > 15)
            $fatal(1, "replay_tb: %0s line %0d: row '%0s' is not 0 to 15", path, lineno, row);
          if (!all_digits(word, 1'b1, 4) || $sscanf(word, "%h", w) != 1)
            $fatal(1, "replay_tb: %0s line %0d: word '%0s' is not 1 to 4 hex digits", path, lineno, word);
          if (ncycles == MAXCYCLES) $fatal(1, "replay_tb: %0s: more than %0d cycles", path, MAXCYCLES);
          ops[ncycles] = op[7:0]; rows[ncycles] = r; words[ncycles] = w;
          ncycles = ncycles + 1;
        end
      end
      $fclose(fd);
      if (ncycles == 0) $fatal(1, "replay_tb: %0s holds no cycle", path);
    end
  endtask

  task need_real(input [8*16-1:0] name, output real v);
    reg [8*32-1:0] fmt;
    begin
      $sformat(fmt, "%0s=%%f", name);
      if (!$value$plusargs(fmt, v)) $fatal(1, "replay_tb: no +%0s=NUMBER", name);
    end
  endtask

  // ---- the replay -------------------------------------------------------------------------------------------------
  task wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task set_inputs(input integer k);
    begin
      RE = (ops[k] == "R");
      WE = (ops[k] == "W");
      A = rows[k];
      if (ops[k] == "W") D = words[k];            // otherwise the last written word stays on the pins
    end
  endtask

  task print_qx(input integer k);
    integer b;
    for (b = 0; b < BITS; b = b + 1)
      if (t_first[b] < 0.0) $display("@qx %0d %0d -1", k, b);
      else $display("@qx %0d %0d %.12e", k, b, t_first[b] * 1.0e-9);
  endtask

  // Q as it stands: the known bits' value and the mask of bits that are X or Z
  task print_q(input integer k);
    integer b;
    reg [BITS-1:0] v, xm;
    begin
      for (b = 0; b < BITS; b = b + 1) begin
        xm[b] = (Q[b] !== 1'b0 && Q[b] !== 1'b1);
        v[b] = (Q[b] === 1'b1);
      end
      $display("@q %0d %0d %0d", k, v, xm);
    end
  endtask

  integer k, b;
  real shift;                                     // the idles so far (ns): every later time comes that much later
  initial begin
    need_real("t0_ns", t0);
    need_real("tper_ns", tper);
    need_real("thi_ns", thi);
    need_real("th_ns", th);
    if (!(tper > 0.0 && thi > 0.0 && thi + th < tper && t0 > 0.0))
      $fatal(1, "replay_tb: timing t0 %0f tper %0f thi %0f th %0f is not a cycle", t0, tper, thi, th);
    read_seq;
    armed = 1'b0;
    for (b = 0; b < BITS; b = b + 1) t_first[b] = -1.0;
    CLK = 1'b0; D = {BITS{1'b0}};
    set_inputs(0);
    shift = 0.0;
    for (k = 0; k < ncycles; k = k + 1) begin
      if (k > 0) begin
        wait_until(t0 + (k - 1) * tper + thi + th + shift);
        set_inputs(k);
      end
      shift = shift + idle_before[k];
      wait_until(t0 + k * tper + shift);
      if (k == 0) $display("@vdd %e", dut.vdd_v);
      else begin print_qx(k - 1); print_q(k - 1); end
      for (b = 0; b < BITS; b = b + 1) t_first[b] = -1.0;
      armed = 1'b1;
      CLK = 1'b1;
      $display("@clk %0d %.12e", k, $realtime * 1.0e-9);
      wait_until(t0 + k * tper + thi + shift);
      CLK = 1'b0;
      $display("@e %0d %.9e", k, dut.last_energy_pj);   // the model took the cycle at its rise
    end
    shift = shift + idle_before[ncycles];
    wait_until(t0 + ncycles * tper + shift);
    print_qx(ncycles - 1);
    print_q(ncycles - 1);
    $display("@etotal %.9e", dut.energy_to_now_pj());   // with the leakage of a final idle, beyond one cycle
    $display("@violations %0d", dut.violations);
    $finish;
  end
endmodule
