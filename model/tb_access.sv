// tb_access: the model's short read, driven as bench/read_short.sp drives the transistors.
// All parameters are plusargs, read by the model (model/jarrow.sv). Tried with made-up but
// plausible values (not a characterisation), from the project's root:
//   iverilog -g2012 -o /tmp/tb_access.vvp rtl/jarrow_seq.sv model/jarrow.sv model/tb_access.sv
//   vvp -n /tmp/tb_access.vvp +t_clk_wl_ns=0.9 +t_wl_sae_ns=0.45 +split_gain_mv_per_ns=900
//     +split_t0_ns=0.05 +split_max_mv=1200 +split_min_mv=40 +sa_a_rise_ns=0.25
//     +sa_tau_rise_ns=0.08 +sa_a_fall_ns=0.22 +sa_tau_fall_ns=0.08 +vddl_tau_off_ns=200
//     +vddl_tau_on_ns=3 +vok_delay_ns=4 +vok_frac=0.8
//
// 10 ns clock, edge k at 10k + 5 ns, inputs changed at 10k ns; RST_N low for the first edge.
// Once RDY is 1: rows 0 and 2 are written with the checkerboard the transistor bench starts
// from (0xAAAA), then, at successive edges:
//   write row 0 with 0x5555
//   read row 0: Q goes from 0 (reset) to 0x5555
//   read row 2: 0xAAAA, every Q bit toggles
// Each read's Q is taken 0.3 ns before the next edge. Prints, over both reads:
//   model_t_access_ns       worst CLK edge to a toggling Q bit's change
//   model_t_access_rise_ns  the same over bits that rise
//   model_t_access_fall_ns  the same over bits that fall
//   model_split_mv          the split at SAE, from the model's equations
//   model_errors            Q bits read wrong
// $fatal if a Q bit is unknown after the reads.
`timescale 1ns / 1ps

module tb_access;
  logic CLK = 1'b0, CE = 1'b0, WE = 1'b0, PD = 1'b0, RST_N = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  wire RDY;

  jarrow_model dut (.CLK, .CE, .WE, .A, .D, .PD, .RST_N, .Q, .RDY);

  always #5 CLK = ~CLK;  // rises at 5, 15, 25, ... ns
  initial #10 RST_N = 1'b1;  // low over the first edge

  // time of each Q bit's last change
  realtime t_chg[16];
  logic [15:0] q_prev = 16'h0000;
  always @(Q) begin
    for (int i = 0; i < 16; i++) if (Q[i] !== q_prev[i]) t_chg[i] = $realtime;
    q_prev = Q;
  end

  realtime t_rise = 0.0, t_fall = 0.0;
  int errors = 0, unknown = 0;

  // Reads to check: armed with the inputs, taken at the edge by the checker below.
  logic        chk_arm = 1'b0;
  logic [15:0] chk_want;

  // One access at the next edge; inputs set at the negative edge before it.
  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d);
    @(negedge CLK);
    CE = 1'b1; WE = we; A = a; D = d;
    chk_arm = 1'b0;
    @(posedge CLK);
  endtask

  // A read at the next edge, checked by the process below.
  task automatic read_at_edge(input logic [3:0] a, input logic [15:0] want);
    @(negedge CLK);
    CE = 1'b1; WE = 1'b0; A = a; D = 16'h0000;
    chk_arm = 1'b1;
    chk_want = want;
    @(posedge CLK);
  endtask

  // At a checked read's edge: Q before it, then Q 0.3 ns before the next edge.
  always @(posedge CLK) if (chk_arm) begin
    realtime te;
    logic [15:0] q_old, q_new, want;
    te = $realtime;
    q_old = Q;
    want = chk_want;
    #9.7;
    q_new = Q;
    for (int i = 0; i < 16; i++) begin
      if (q_new[i] !== 1'b0 && q_new[i] !== 1'b1) unknown++;
      else if (q_new[i] !== want[i]) errors++;
      if (q_new[i] !== q_old[i] && (q_new[i] === 1'b0 || q_new[i] === 1'b1)) begin
        if (q_new[i] && t_chg[i] - te > t_rise) t_rise = t_chg[i] - te;
        if (!q_new[i] && t_chg[i] - te > t_fall) t_fall = t_chg[i] - te;
      end
    end
  end

  initial begin
    real t_wl, t_sae, split_mv, t_q_rise, t_q_fall;
    bit  resolves;
    // wait for RDY, sampled at the negative edge
    do @(negedge CLK); while (RDY !== 1'b1 && $realtime < 200.0);
    if (RDY !== 1'b1) $fatal(1, "tb_access: RDY did not rise within 200 ns");
    access(1'b1, 4'd0, 16'haaaa);  // the checkerboard, rows 0 and 2
    access(1'b1, 4'd2, 16'haaaa);
    access(1'b1, 4'd0, 16'h5555);  // write row 0 with 0x5555
    read_at_edge(4'd0, 16'h5555);  // read row 0
    read_at_edge(4'd2, 16'haaaa);  // read row 2: every bit toggles
    @(negedge CLK);
    CE = 1'b0;
    chk_arm = 1'b0;
    #5;  // past the last read's sample
    dut.access_times(t_wl, t_sae, split_mv, t_q_rise, t_q_fall, resolves);
    $display("model_t_access_ns = %0.4f", (t_rise > t_fall) ? t_rise : t_fall);
    $display("model_t_access_rise_ns = %0.4f", t_rise);
    $display("model_t_access_fall_ns = %0.4f", t_fall);
    $display("model_split_mv = %0.2f", split_mv);
    $display("model_errors = %0d", errors + unknown);
    if (unknown != 0) $fatal(1, "tb_access: %0d Q bits unknown after the reads", unknown);
    $finish;
  end
endmodule
