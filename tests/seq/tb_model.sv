// Self-checking Icarus bench of the sequencer (rtl/jarrow_seq.sv, N = 2) inside the macro's
// model (model/jarrow.sv): the keeper, VDDL, the array and Q around the real RTL.
// Run with the model's plusargs (tests/seq/model_typ.args), from the project's root:
//   iverilog -g2012 -o /tmp/tb_model.vvp rtl/jarrow_seq.sv model/jarrow.sv tests/seq/tb_model.sv
//   vvp -n /tmp/tb_model.vvp $(cat tests/seq/model_typ.args)
// Cases: power-up reset and wake count; entry edge by edge (E0, E1, E2) with an access taken at
// E0; Park (Q and RDY at 0, isolated, header off, VDDL decaying, VOK low); wake by PD = 0 (RDY
// at the N-th edge after the wake reset is released, ISO falling one edge before); PD withdrawn
// at E0, E1, right after E2 and in Park; RST_N low in Ready, E0, E1, Park, the wake count and
// its last edge; accesses while not ready ignored; data written before each power-down read back
// after every wake; a read of the same word leaves Q still; Q's timing against the model's
// equations. Then unknowns: X on CE, WE, A, D, PD, RST_N, CLK and a write cut by the reset must
// reach the outputs or words as X, and a reset must recover from each.
// In the macro PARK is a pulse: at E2 it sets the keeper's S, and S resets the sequencer at once.
// Prints "failures = N" and "reset_unknowns = N" (X or Z bits on Q and RDY 1 ns into every
// reset, and at any change of Q or RDY from the first reset until the unknowns' cases), then
// PASS, or "not passed: ..." on any failure or unknown (no error keyword, so that signoff
// reads a failing run's figures as figures).
`timescale 1ns / 1ps

module tb_model;
  localparam int N = 2;  // the sequencer's default, as the model instantiates it

  logic clk_src = 1'b0, clk_x = 1'b0;
  wire  CLK = clk_x ? 1'bx : clk_src;
  logic CE = 1'b0, WE = 1'b0, PD = 1'b0, RST_N = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  wire RDY;

  jarrow_model dut (.CLK, .CE, .WE, .A, .D, .PD, .RST_N, .Q, .RDY);

  always #5 clk_src = ~clk_src;  // 100 MHz, edges at 10k + 5 ns

  int failures = 0, reset_unknowns = 0;
  bit xmon = 1'b0;  // count unknowns on Q and RDY (after the first reset, before the X cases)

  function automatic void fail(input string what);
    failures++;
    if (failures <= 40) $display("%0.3f mismatch: %s", $realtime, what);
  endfunction

  // ---------------------------------------------------------------- monitors
  realtime t_rstn_rise = -1, t_iso_fall = -1, t_rdy_rise = -1, t_park_rise = -1;
  int      edges_since = 0;  // edges taken with RSTN_SEQ high since its last rise
  int      rdy_rise_edges = -1;
  int      q_events = 0;
  realtime t_chg[16];
  logic [15:0] q_seen = 16'h0000;

  realtime t_pd_fall = -1;
  always @(negedge PD) t_pd_fall = $realtime;
  // the wake reset is released only with RST_N high, VDDL valid and the state latch clear
  always @(posedge dut.RSTN_SEQ) begin
    t_rstn_rise = $realtime;
    edges_since = 0;
    if ({RST_N, dut.VOK, dut.S} !== 3'b110)
      fail($sformatf("wake reset released with RST_N VOK S = %b%b%b", RST_N, dut.VOK, dut.S));
  end
  always @(negedge dut.RSTN_SEQ) edges_since = 0;
  always @(posedge CLK) if (dut.RSTN_SEQ === 1'b1) edges_since++;
  always @(negedge dut.ISO_OUT) t_iso_fall = $realtime;
  always @(posedge RDY) begin t_rdy_rise = $realtime; rdy_rise_edges = edges_since; end
  always @(posedge dut.PARK) t_park_rise = $realtime;
  always @(Q) begin
    q_events++;
    for (int i = 0; i < 16; i++) if (Q[i] !== q_seen[i]) t_chg[i] = $realtime;
    q_seen = Q;
  end
  // ($isunknown of a concatenation of nets misreads in Icarus 13: each net on its own)
  always @(Q or RDY) if (xmon && ($isunknown(Q) || $isunknown(RDY))) reset_unknowns++;

  // VOK rises vok_delay_ns after VDDL has come up through vok_frac (VDDL as the model samples
  // it, every 0.5 ns) and falls as late after VDDL has gone below it
  realtime t_vddl_up = -1, t_vddl_down = -1;
  always @(dut.VDDL)
    if (dut.VDDL >= dut.vok_frac && t_vddl_up <= t_vddl_down) t_vddl_up = $realtime;
    else if (dut.VDDL < dut.vok_frac && t_vddl_down < t_vddl_up) t_vddl_down = $realtime;
  always @(dut.VOK)
    if (dut.VOK === 1'b1 && !(t_vddl_up > t_vddl_down &&
                              $realtime - t_vddl_up > dut.vok_delay_ns - 0.5 - 1e-6 &&
                              $realtime - t_vddl_up <= dut.vok_delay_ns + 1e-6))
      fail($sformatf("VOK rose %0.3f ns after VDDL came up through vok_frac",
                     $realtime - t_vddl_up));
    else if (dut.VOK === 1'b0 && $realtime > 0 &&
             !(t_vddl_down > t_vddl_up &&
               $realtime - t_vddl_down > dut.vok_delay_ns - 0.5 - 1e-6 &&
               $realtime - t_vddl_down <= dut.vok_delay_ns + 1e-6))
      fail($sformatf("VOK fell %0.3f ns after VDDL went below vok_frac",
                     $realtime - t_vddl_down));

  // ---------------------------------------------------------------- reference
  logic [15:0] gold[16];  // what the array must hold
  logic [15:0] q_exp = 16'h0000;  // what the output latches must hold
  realtime te = 0;  // the last edge
  logic [15:0] q_at_edge;
  real t_wl, t_sae, split_mv, t_q_rise, t_q_fall;
  bit resolves;

  // One rising edge: inputs set 3 ns before it, outputs looked at 4 ns after it (after Q's
  // access time, before the next inputs). An access is taken when CE = 1 and RDY was 1.
  task automatic step(input logic pd, input logic ce = 1'b0, input logic we = 1'b0,
                      input logic [3:0] a = 4'd0, input logic [15:0] d = 16'h0000);
    logic rdy_b, read;
    @(negedge clk_src);
    #2;
    PD = pd; CE = ce; WE = we; A = a; D = d;
    rdy_b = RDY;
    @(posedge clk_src);
    te = $realtime;
    q_at_edge = Q;
    read = 1'b0;
    if (ce === 1'b1 && rdy_b === 1'b1) begin
      if (we) gold[a] = d;
      else begin
        q_exp = gold[a];
        read = 1'b1;
      end
    end
    #4;
    if (read && Q === q_exp)  // each bit that moved, at the model's access time
      for (int i = 0; i < 16; i++)
        if (Q[i] !== q_at_edge[i]) begin
          real want = Q[i] ? t_q_rise : t_q_fall;
          if (t_chg[i] - te < want - 1e-3 || t_chg[i] - te > want + 1e-3)
            fail($sformatf("Q%0d moved %0.4f ns after the edge, the model's equations give %0.4f",
                           i, t_chg[i] - te, want));
        end
  endtask

  // Modes, as the outputs show them 4 ns after an edge.
  typedef enum {M_RESET, M_WAKE, M_WLAST, M_READY, M_E0, M_E1, M_E2, M_PARK} mode_t;

  logic i_exp = 1'bx;  // the park latch: unknown from power-up until ISO first falls

  task automatic expect_mode(input mode_t m, input string what);
    logic [15:0] q_want;
    logic [4:0] got, want;  // {RSTN_SEQ, ISO_SEQ, RDY_SEQ, RDY, S}
    got = {dut.RSTN_SEQ, dut.ISO_SEQ, dut.RDY_SEQ, RDY, dut.S};
    case (m)
      M_RESET: want = 5'b01000;
      M_WAKE:  want = 5'b11000;
      M_WLAST: want = 5'b10000;
      M_READY: want = 5'b10110;
      M_E0:    want = 5'b10000;
      M_E1:    want = 5'b11000;
      default: want = 5'b01001;  // E2 and Park: S set, the sequencer held in reset
    endcase
    if (got !== want)
      fail($sformatf("%s: {RSTN_SEQ ISO RDY_SEQ RDY S} = %b, expected %b (%s)", what, got, want,
                     m.name()));
    if (dut.PARK !== 1'b0) fail($sformatf("%s: PARK still 1 4 ns after the edge", what));
    if (m == M_E2 && t_park_rise != te) fail($sformatf("%s: PARK did not rise at E2", what));
    if (m != M_E2 && t_park_rise == te) fail($sformatf("%s: PARK rose away from E2", what));
    if ((m == M_E2 || m == M_PARK) && {dut.I, dut.SLEEP, dut.ISO_OUT} !== 3'b111)
      fail($sformatf("%s: parked but I SLEEP ISO_OUT = %b%b%b", what, dut.I, dut.SLEEP,
                     dut.ISO_OUT));
    if (m == M_E2) i_exp = 1'b1;  // set by S, held until ISO falls in the wake count
    if (m == M_WLAST || m == M_READY || m == M_E0) i_exp = 1'b0;
    if (dut.I !== i_exp) fail($sformatf("%s: park latch I = %b, expected %b", what, dut.I, i_exp));
    q_want = (m == M_WLAST || m == M_READY || m == M_E0) ? q_exp : 16'h0000;
    if (Q !== q_want) fail($sformatf("%s: Q = %h, expected %h", what, Q, q_want));
  endtask

  task automatic read_word(input logic [3:0] a, input string what);
    step(1'b0, 1'b1, 1'b0, a);
    expect_mode(M_READY, $sformatf("%s: read %0d", what, a));
  endtask

  task automatic write_all(input logic [15:0] seed, input string what);
    for (int w = 0; w < 16; w++) begin
      step(1'b0, 1'b1, 1'b1, 4'(w), seed ^ 16'(w * 16'h1111) ^ {4'(w), 12'h000});
      expect_mode(M_READY, $sformatf("%s: write %0d", what, w));
    end
  endtask

  task automatic read_all(input string what);
    for (int w = 0; w < 16; w++) read_word(4'(w), what);
  endtask

  // The wake: steps with PD = 0 (and an ignored write at each) until RDY; the wake reset must
  // be low until it is released, then edges 1 .. N - 1 in the count (ISO falls at N - 1) and
  // RDY at N.
  task automatic wake(input string what);
    int k;
    mode_t m;
    for (k = 0; k < 30; k++) begin
      step(1'b0, 1'b1, 1'b1, 4'd3, 16'hdead);  // not ready: must be ignored
      // 0 edges: still in reset, or released after this edge (then in the count's start)
      m = (edges_since == 0) ? ((dut.RSTN_SEQ === 1'b1 && t_rstn_rise > te) ? M_WAKE : M_RESET) :
          (edges_since < N - 1) ? M_WAKE : (edges_since == N - 1) ? M_WLAST : M_READY;
      expect_mode(m, $sformatf("%s: wake, %0d edges after the reset's release", what,
                               edges_since));
      if (m == M_READY) break;
    end
    if (k == 30) fail($sformatf("%s: no RDY within 30 edges", what));
    if (rdy_rise_edges != N || t_rdy_rise != te)
      fail($sformatf("%s: RDY rose %0d edges after the wake reset's release", what,
                     rdy_rise_edges));
    if (!(t_iso_fall == te - 10.0 && t_iso_fall < t_rdy_rise))
      fail($sformatf("%s: ISO fell at %0.3f, RDY rose at %0.3f: ISO must fall one edge before",
                     what, t_iso_fall, t_rdy_rise));
  endtask

  // The wake count without a reset (PD withdrawn in entry, before Park): the withdrawing edge
  // starts it, ISO falls at the (N - 1)-th edge after, RDY rises at the N-th.
  task automatic withdraw(input string what);
    step(1'b0, 1'b1, 1'b1, 4'd3, 16'hbeef);
    expect_mode(M_WAKE, {what, ": PD = 0 taken, wake count starts"});
    for (int k = 1; k < N - 1; k++) begin
      step(1'b0, 1'b1, 1'b1, 4'd3, 16'hbeef);
      expect_mode(M_WAKE, $sformatf("%s: wake edge %0d", what, k));
    end
    step(1'b0, 1'b1, 1'b1, 4'd3, 16'hbeef);
    expect_mode(M_WLAST, $sformatf("%s: wake edge %0d, ISO falls", what, N - 1));
    if (t_iso_fall != te) fail({what, ": ISO did not fall at wake edge N - 1"});
    step(1'b0);
    expect_mode(M_READY, $sformatf("%s: wake edge %0d, RDY rises", what, N));
    if (t_rdy_rise != te || !(t_iso_fall < t_rdy_rise)) fail({what, ": RDY not at wake edge N"});
  endtask

  // Entry up to E<upto>, with a read at E0 (taken: RDY was 1) and an ignored write at E1, E2.
  task automatic enter(input int upto, input logic [3:0] a0, input string what);
    step(1'b1, 1'b1, 1'b0, a0);
    expect_mode(M_E0, {what, ": E0, RDY falls, ISO stays 0, the read is taken"});
    if (upto >= 1) begin
      step(1'b1, 1'b1, 1'b1, 4'd3, 16'hf00d);
      expect_mode(M_E1, {what, ": E1, ISO rises"});
    end
    if (upto >= 2) begin
      step(1'b1, 1'b1, 1'b1, 4'd3, 16'hf00d);
      q_exp = 16'h0000;  // S resets the output latches
      expect_mode(M_E2, {what, ": E2, PARK rises, S set"});
    end
  endtask

  task automatic count_unknowns();
    for (int i = 0; i < 16; i++) reset_unknowns += $isunknown(Q[i]);
    reset_unknowns += $isunknown(RDY);
  endtask

  // RST_N low 1 ns after a falling edge, held over `edges` rising edges.
  task automatic reset_pulse(input logic pd, input int edges, input string what);
    @(negedge clk_src);
    #1;
    RST_N = 1'b0;
    PD = pd;
    CE = 1'b0;
    #1;
    count_unknowns();
    if (dut.RSTN_SEQ !== 1'b0 || Q !== 16'h0000 || RDY !== 1'b0)
      fail($sformatf("%s: RST_N low but RSTN_SEQ %b Q %h RDY %b", what, dut.RSTN_SEQ, Q, RDY));
    q_exp = 16'h0000;
    repeat (edges) @(posedge clk_src);
    #1;
    RST_N = 1'b1;
  endtask

  // ---------------------------------------------------------------- the run
  initial begin
    logic [15:0] g;
    int n0;
    #1;
    count_unknowns();  // 1 ns into the power-up reset
    xmon = 1'b1;
    dut.access_times(t_wl, t_sae, split_mv, t_q_rise, t_q_fall, resolves);
    if (!resolves) fail("the plusargs give a split the SA cannot resolve");

    $display("case: power-up, RST_N low over two edges, wake count");
    step(1'b0); expect_mode(M_RESET, "power-up, RST_N low");
    step(1'b0); expect_mode(M_RESET, "power-up, RST_N low");
    @(negedge clk_src); #1 RST_N = 1'b1;
    wake("power-up");
    write_all(16'h3c5a, "power-up");
    read_all("power-up");
    read_word(4'd9, "read 9 again");
    n0 = q_events;
    read_word(4'd9, "read 9 a third time");
    if (q_events != n0) fail("a read of the same value moved Q");

    $display("case: entry E0 E1 E2, Park held 40 edges, wake by PD = 0");
    write_all(16'h9e21, "before Park");
    read_word(4'd7, "before Park");
    enter(2, 4'd5, "Park");
    for (int k = 0; k < 40; k++) begin
      step(1'b1, 1'b1, k[0], 4'd3, 16'h0bad);  // accesses while parked: ignored
      expect_mode(M_PARK, "Park held");
    end
    if (!(dut.VDDL < dut.vok_frac) || dut.VOK !== 1'b0)
      fail($sformatf("Park: VDDL %0.3f VOK %b, expected VDDL below vok_frac and VOK low",
                     dut.VDDL, dut.VOK));
    wake("Park");
    if (t_rstn_rise < t_pd_fall + dut.vok_delay_ns)
      fail($sformatf("Park: wake reset released %0.3f ns after PD fell, before VOK's delay",
                     t_rstn_rise - t_pd_fall));
    read_all("after Park");

    $display("case: PD withdrawn after E0");
    write_all(16'h5a0f, "before E0");
    read_word(4'd11, "before E0");
    enter(0, 4'd12, "withdrawn at E0");
    withdraw("withdrawn at E0");
    read_all("after E0");

    $display("case: PD withdrawn after E1");
    write_all(16'hc3a5, "before E1");
    read_word(4'd1, "before E1");
    enter(1, 4'd2, "withdrawn at E1");
    withdraw("withdrawn at E1");
    read_all("after E1");

    $display("case: PD withdrawn right after E2 (VDDL still valid)");
    write_all(16'h0ff0, "before E2");
    enter(2, 4'd4, "withdrawn at E2");
    wake("withdrawn at E2");
    read_all("after E2");

    $display("case: Park for 5 edges, wake");
    write_all(16'h7777, "before a short Park");
    enter(2, 4'd6, "short Park");
    repeat (5) begin step(1'b1); expect_mode(M_PARK, "short Park held"); end
    wake("short Park");
    read_all("after a short Park");

    $display("case: RST_N low in Ready");
    write_all(16'h1248, "before reset in Ready");
    read_word(4'd15, "before reset in Ready");
    reset_pulse(1'b0, 1, "reset in Ready");
    wake("reset in Ready");
    read_all("after reset in Ready");

    $display("case: RST_N low in E0");
    enter(0, 4'd8, "reset in E0");
    reset_pulse(1'b0, 1, "reset in E0");
    wake("reset in E0");
    read_all("after reset in E0");

    $display("case: RST_N low in E1");
    enter(1, 4'd8, "reset in E1");
    reset_pulse(1'b0, 1, "reset in E1");
    wake("reset in E1");
    read_all("after reset in E1");

    $display("case: RST_N low in Park (PD held: stays parked), then wake");
    write_all(16'hfedc, "before reset in Park");
    enter(2, 4'd0, "reset in Park");
    repeat (3) begin step(1'b1); expect_mode(M_PARK, "parked"); end
    reset_pulse(1'b1, 1, "reset in Park");
    repeat (3) begin step(1'b1); expect_mode(M_PARK, "parked after the reset"); end
    wake("reset in Park");
    read_all("after reset in Park");

    $display("case: RST_N low in the wake count, and at its last edge");
    reset_pulse(1'b0, 1, "reset before the count");
    if (N > 2) begin  // a state inside the count exists only for N > 2
      step(1'b0);
      expect_mode(M_WAKE, "wake edge 1");
      reset_pulse(1'b0, 1, "reset in the wake count");
    end
    for (int k = 1; k < N; k++) step(1'b0);
    expect_mode(M_WLAST, $sformatf("wake edge %0d", N - 1));
    reset_pulse(1'b0, 1, "reset at the wake count's last edge");
    wake("reset in the wake count");
    read_all("after reset in the wake count");

    // ---------------------------------------------------------------- unknowns
    xmon = 1'b0;
    $display("case: unknowns reach the outputs and words as X, and a reset recovers");
    read_word(4'd1, "before X on CE");
    step(1'b0, 1'bx, 1'b0, 4'd2);  // CE = X at a read: Q keeps only what words 1 and 2 share
    for (int i = 0; i < 16; i++)
      if ((gold[1][i] === gold[2][i]) ? Q[i] !== gold[1][i] : Q[i] !== 1'bx)
        fail($sformatf("CE = X at a read: Q%0d = %b (old %b, new %b)", i, Q[i], gold[1][i],
                       gold[2][i]));
    reset_pulse(1'b0, 1, "after X on CE");
    wake("after X on CE");

    g = gold[6];
    step(1'b0, 1'b1, 1'bx, 4'd6, ~g);  // WE = X: the word may be written, Q may be read
    if (!$isunknown(Q)) fail("WE = X: Q not unknown");
    step(1'b0, 1'b1, 1'b0, 4'd6);
    if (Q !== 16'bx) fail($sformatf("WE = X with D = ~word: word 6 reads %b, not all X", Q));
    step(1'b0, 1'b1, 1'b1, 4'd6, g);  // restore
    read_word(4'd6, "word 6 restored");

    step(1'b0, 1'b1, 1'b1, 4'd5, 16'b0001_0010_xxxx_zzzz);  // D with unknown bits
    step(1'b0, 1'b1, 1'b0, 4'd5);
    if (Q !== 16'b0001_0010_xxxx_xxxx) fail($sformatf("D with X: word 5 reads %b", Q));
    step(1'b0, 1'b1, 1'b1, 4'd5, 16'h5555);
    read_word(4'd5, "word 5 restored");

    step(1'b0, 1'b1, 1'b0, 4'b00x0);  // A = X: words 0 and 2, their cells fight
    for (int i = 0; i < 16; i++)
      if ((gold[0][i] === gold[2][i]) ? Q[i] !== gold[0][i] : Q[i] !== 1'bx)
        fail($sformatf("A = X at a read: Q%0d = %b (words 0 and 2: %b, %b)", i, Q[i],
                       gold[0][i], gold[2][i]));
    step(1'b0, 1'b1, 1'b0, 4'd2);
    for (int i = 0; i < 16; i++)
      if ((gold[0][i] === gold[2][i]) ? Q[i] !== gold[2][i] : Q[i] !== 1'bx)
        fail($sformatf("A = X: word 2 bit %0d = %b after the fight", i, Q[i]));
    step(1'b0, 1'b1, 1'b1, 4'd0, gold[0]);  // restore both
    step(1'b0, 1'b1, 1'b1, 4'd2, gold[2]);
    read_word(4'd0, "words 0 and 2 restored");
    read_word(4'd2, "words 0 and 2 restored");

    step(1'b0, 1'b1, 1'b1, 4'd4, ~gold[4]);  // a write that has landed survives a reset
    reset_pulse(1'b0, 1, "after a write");
    wake("after a reset after a write");
    read_word(4'd4, "the write landed before the reset");

    @(negedge clk_src);  // a write cut in flight by RST_N, half way to t_sae
    #2 CE = 1'b1; WE = 1'b1; A = 4'd4; D = ~gold[4];
    @(posedge clk_src);
    #(0.5 * t_sae) RST_N = 1'b0;
    q_exp = 16'h0000;
    #1 RST_N = 1'b1;
    CE = 1'b0;
    wake("after a write cut by RST_N");
    step(1'b0, 1'b1, 1'b0, 4'd4);
    if (Q !== 16'bx) fail($sformatf("write cut by RST_N with D = ~word: word 4 reads %b", Q));
    step(1'b0, 1'b1, 1'b1, 4'd4, gold[4]);
    read_word(4'd4, "word 4 restored");

    @(negedge clk_src);
    #2 PD = 1'bx;  // X on PD at an edge in Ready
    CE = 1'b0;
    @(posedge clk_src);
    #1;
    if (RDY !== 1'bx) fail($sformatf("PD = X at an edge in Ready: RDY = %b", RDY));
    if (dut.S !== 1'bx) fail($sformatf("PD = X at an edge in Ready: S = %b", dut.S));
    i_exp = 1'bx;  // the park latch may have been set
    // the header may have been off: RST_N held low until VDDL is surely valid again
    reset_pulse(1'b0, 3, "after X on PD");
    wake("after X on PD");
    read_all("after X on PD");

    @(negedge clk_src);
    #2 RST_N = 1'bx;  // X on RST_N in Ready
    CE = 1'b0;
    #1;
    if (RDY !== 1'bx) fail($sformatf("RST_N = X in Ready: RDY = %b", RDY));
    reset_pulse(1'b0, 1, "after X on RST_N");
    wake("after X on RST_N");

    @(negedge clk_src);
    #2 clk_x = 1'b1;  // CLK at X for 1 ns in Ready, CE = 0
    CE = 1'b0;
    #1 clk_x = 1'b0;
    #0.5;
    if (RDY !== 1'bx) fail($sformatf("CLK = X in Ready: RDY = %b", RDY));
    reset_pulse(1'b0, 1, "after X on CLK");
    wake("after X on CLK");
    read_all("at the end");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures == 0 && reset_unknowns == 0) $display("PASS");
    else $display("not passed: %0d failures, %0d unknowns after reset", failures, reset_unknowns);
    $finish;
  end
endmodule
