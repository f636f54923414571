// jarrow_model: real-number model of the Jarrow macro (16 words x 16 bits, 6T SRAM, SG13G2).
//
// Pins as the macro's (architecture: Pins). The sequencer is the real RTL (rtl/jarrow_seq.sv,
// N = 2); around it the model writes the keeper, the logic supply VDDL, the array, the access
// time and the output latches as equations. Every parameter is a plusarg read at time 0, and
// a missing one is a $fatal that names it: no figure of the transistors is written here.
//
// Access time (ns, mV), at a rising CLK edge that takes an access (CE = 1 and RDY already 1
// before the edge, the control's clock gate):
//   t_wl   = t_clk_wl_ns                                       CLK 50% to WL 50%
//   t_sae  = t_wl + t_wl_sae_ns                                replica: WL to SAE
//   split  = split_gain_mv_per_ns (t_wl_sae_ns - split_t0_ns), clipped to [0, split_max_mv]
//   t_q    = t_sae + sa_a_ns + sa_tau_ns ln(1000 / split)      SA resolve, output latch, Q
//                                                               driver; a and tau for Q rising
//                                                               (_rise) and falling (_fall)
//   split < split_min_mv: the SA cannot resolve, the read gives X (from t_sae on).
// A write stores D at t_sae, when DONE ends the wordline pulse; the write delay after DONE has
// no parameter, and no read can reach the word before the next edge.
//
// Keeper (netlist/keeper.sp), VDDL as a fraction of VDD:
//   S        = PD and (PARK or S)              state latch; PD = 0 clears it, PD dominates
//   SLEEP    = S                                header off while S
//   VDDL(t)  = V0 exp(-(t - t0) / vddl_tau_off_ns)               header off
//            = 1 - (1 - V0) exp(-(t - t0) / vddl_tau_on_ns)      header on
//   VOK(t)   = [VDDL(t - vok_delay_ns) >= vok_frac]              detector and its delay
//   RSTN_SEQ = RST_N and VOK and not S          wake reset: sequencer, pulse, output latches
//   I        = S or (I and not (RSTN_SEQ and not ISO_SEQ))       park latch
//   ISO_OUT  = I or ISO_SEQ;  Q = Q_latch and not ISO_OUT;  RDY = RDY_SEQ and not ISO_OUT
// The run starts at power-up: VDDL at 0 with the header on (PD = 0).
//
// Unknowns are never resolved silently. An X or Z on CE, WE or A at an edge where an access
// may be taken, on D in a write, on CLK, or a split too small to sense, makes the words and
// outputs it could reach X: a word that might be written keeps only the bits where it and D
// agree, an output that might be read keeps only the bits where the old and new values agree,
// a read with an unknown address merges the candidate words (their cells fight on the
// bitlines). An X on RST_N, on CLK, or on PD at an edge where the sequencer reads PD leaves the
// sequencer's state unknown (its RTL would take the X for 0) until RSTN_SEQ is 0 again; an X
// on PD that reaches the state latch makes the header, VDDL's validity and the reset unknown.
// Data in the array survive retention and RST_N; a write cut by the wake reset is merged.
// Every line the model prints starts with "model:".
`timescale 1ns / 1fs

module jarrow_model (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [ 3:0] A,
    input  logic [15:0] D,
    input  logic        PD,
    input  logic        RST_N,
    output logic [15:0] Q,
    output logic        RDY
);

  // ---------------------------------------------------------------- parameters (plusargs)
  real t_clk_wl_ns, t_wl_sae_ns, split_gain_mv_per_ns, split_t0_ns, split_max_mv, split_min_mv;
  real sa_a_rise_ns, sa_tau_rise_ns, sa_a_fall_ns, sa_tau_fall_ns;
  real vddl_tau_off_ns, vddl_tau_on_ns, vok_delay_ns, vok_frac;

  // computed once from them
  real t_wl, t_sae, split_mv, t_q_rise, t_q_fall;
  bit  resolves;  // split >= split_min_mv

  function automatic real need(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "model: missing plusarg +%s=", name);
    return v;
  endfunction

  task automatic read_params();
    t_clk_wl_ns          = need("t_clk_wl_ns");
    t_wl_sae_ns          = need("t_wl_sae_ns");
    split_gain_mv_per_ns = need("split_gain_mv_per_ns");
    split_t0_ns          = need("split_t0_ns");
    split_max_mv         = need("split_max_mv");
    split_min_mv         = need("split_min_mv");
    sa_a_rise_ns         = need("sa_a_rise_ns");
    sa_tau_rise_ns       = need("sa_tau_rise_ns");
    sa_a_fall_ns         = need("sa_a_fall_ns");
    sa_tau_fall_ns       = need("sa_tau_fall_ns");
    vddl_tau_off_ns      = need("vddl_tau_off_ns");
    vddl_tau_on_ns       = need("vddl_tau_on_ns");
    vok_delay_ns         = need("vok_delay_ns");
    vok_frac             = need("vok_frac");
    if (t_clk_wl_ns < 0 || t_wl_sae_ns < 0 || split_gain_mv_per_ns <= 0 || split_max_mv <= 0 ||
        split_min_mv <= 0)
      $fatal(1, "model: access parameters out of range (times >= 0, gain, split_max, split_min > 0)");
    if (vddl_tau_off_ns <= 0 || vddl_tau_on_ns <= 0 || vok_delay_ns < 0 || vok_frac <= 0 ||
        vok_frac >= 1)
      $fatal(1, "model: power-down parameters out of range (taus > 0, vok_delay >= 0, 0 < vok_frac < 1)");
  endtask

  // The access-time equations of the header.
  task automatic compute_access();
    t_wl     = t_clk_wl_ns;
    t_sae    = t_wl + t_wl_sae_ns;
    split_mv = split_gain_mv_per_ns * (t_wl_sae_ns - split_t0_ns);
    if (split_mv < 0.0) split_mv = 0.0;
    if (split_mv > split_max_mv) split_mv = split_max_mv;
    resolves = (split_mv >= split_min_mv);
    if (resolves) begin
      t_q_rise = t_sae + sa_a_rise_ns + sa_tau_rise_ns * $ln(1000.0 / split_mv);
      t_q_fall = t_sae + sa_a_fall_ns + sa_tau_fall_ns * $ln(1000.0 / split_mv);
      if (t_q_rise < t_sae || t_q_fall < t_sae)
        $fatal(1, "model: sa_a and sa_tau put Q before SAE (t_sae %0.4f, rise %0.4f, fall %0.4f ns)",
               t_sae, t_q_rise, t_q_fall);
    end else begin
      t_q_rise = t_sae;  // the output goes unknown when the SA fires
      t_q_fall = t_sae;
    end
  endtask

  // For benches: the access times the model uses (ns after the CLK edge) and the split (mV).
  task automatic access_times(output real o_t_wl, output real o_t_sae, output real o_split_mv,
                              output real o_t_q_rise, output real o_t_q_fall,
                              output bit o_resolves);
    o_t_wl = t_wl;
    o_t_sae = t_sae;
    o_split_mv = split_mv;
    o_t_q_rise = t_q_rise;
    o_t_q_fall = t_q_fall;
    o_resolves = resolves;
  endtask

  // Bits where a and b agree and are known keep their value; the others are X.
  function automatic logic [15:0] merge(input logic [15:0] a, input logic [15:0] b);
    for (int i = 0; i < 16; i++)
      merge[i] = (a[i] === b[i] && (a[i] === 1'b0 || a[i] === 1'b1)) ? a[i] : 1'bx;
  endfunction

  bit model_up = 1'b0;  // parameters read, time-0 processes armed

  // ---------------------------------------------------------------- sequencer (the RTL)
  logic RSTN_SEQ;  // X until model_up, so the first reset reaches the RTL as an event
  logic RDY_SEQ, ISO_SEQ, PARK;
  bit   seq_unk = 1'b0;  // the sequencer's state is unknown

  jarrow_seq u_seq (  // the RTL's own N (2)
      .CLK (CLK),
      .PD  (PD),
      .RSTN(RSTN_SEQ),
      .RDY (RDY_SEQ),
      .ISO (ISO_SEQ),
      .PARK(PARK)
  );

  // the sequencer's outputs as the rest of the macro sees them
  wire rdy_k = seq_unk ? 1'bx : RDY_SEQ;
  wire iso_k = seq_unk ? 1'bx : ISO_SEQ;
  wire park_k = seq_unk ? 1'bx : PARK;

  // ---------------------------------------------------------------- keeper
  wire S;      // state latch
  wire I;      // park latch
  wire CLRN;   // park latch's clear, active low
  wire SLEEP;  // header off
  wire ISO_OUT;
  logic VOK;   // VDDL valid, after the detector's delay
  logic vabove;  // VDDL at or above vok_frac, before the delay

  assign S       = PD & (park_k | S);
  assign SLEEP   = S;
  assign CLRN    = ~(RSTN_SEQ & ~iso_k);
  assign I       = S | (I & CLRN);
  assign ISO_OUT = I | iso_k;

  always @(RST_N or VOK or S or model_up) if (model_up) RSTN_SEQ = RST_N & VOK & ~S;

  // ---------------------------------------------------------------- VDDL behind the header
  real  VDDL = 0.0;  // fraction of VDD, sampled every vddl_step_ns for plots and benches
  real  v0 = 0.0, t0 = 0.0;  // the present segment starts at t0 from v0
  logic hdr = 1'bx;  // the present segment's header: 1 on, 0 off, X unknown
  int   vgen = 0;  // segment count: a scheduled crossing of an older segment is dropped
  localparam real vddl_step_ns = 0.5;

  function automatic real vddl_at(input real t);
    if (hdr === 1'b1) return 1.0 - (1.0 - v0) * $exp(-(t - t0) / vddl_tau_on_ns);
    if (hdr === 1'b0) return v0 * $exp(-(t - t0) / vddl_tau_off_ns);
    return v0;  // unknown header: the value is not known either (vabove is X)
  endfunction

  // Scheduled changes are transport-delayed nonblocking assignments of {segment, value}: their
  // values are taken when scheduled, and a change of an older segment is dropped on arrival.
  // (A task forked with join_none would not do: Icarus 13 reads its arguments only when it
  // starts, after the caller has moved on.)
  logic [32:0] va_ev;
  always @(va_ev) if (va_ev[32:1] == vgen) vabove = va_ev[0];

  // VDDL sampled for plots and benches while it moves (VOK is computed, not sampled)
  always begin
    #(vddl_step_ns);
    if (model_up && (hdr === 1'b1 || hdr === 1'b0)) VDDL = vddl_at($realtime);
  end

  // A new segment each time the header changes.
  task automatic new_segment(input logic h);
    real now;
    now = $realtime;
    if (hdr === 1'b1 || hdr === 1'b0) v0 = vddl_at(now);
    else v0 = (h === 1'b1) ? 0.0 : 1.0;  // after an unknown header: the worst case of each
    hdr  = h;
    t0   = now;
    vgen = vgen + 1;
    if (h === 1'b1) begin
      if (v0 >= vok_frac) vabove = 1'b1;
      else va_ev <= #(vddl_tau_on_ns * $ln((1.0 - v0) / (1.0 - vok_frac))) {vgen[31:0], 1'b1};
    end else if (h === 1'b0) begin
      if (v0 < vok_frac) vabove = 1'b0;
      else va_ev <= #(vddl_tau_off_ns * $ln(v0 / vok_frac)) {vgen[31:0], 1'b0};
    end else vabove = 1'bx;
    VDDL = v0;
  endtask

  always @(SLEEP) if (model_up) new_segment(~SLEEP);
  always @(vabove) VOK <= #(vok_delay_ns) vabove;  // transport delay: every change passes

  // ---------------------------------------------------------------- array and output latches
  logic [15:0] mem[0:15];  // on VDD / VVSS: kept in retention and through RST_N; X at power-up
  logic [15:0] q_lat;      // output latches on VDDL, reset by RSTN_SEQ

  assign Q   = {16{~ISO_OUT}} & q_lat;
  assign RDY = ~ISO_OUT & rdy_k;

  // an access in flight: its write lands at w_end, its read's last Q change at r_end
  realtime     w_end = -1.0, r_end = -1.0;
  logic [15:0] w_cand, w_d, r_val;
  int          wgen = 0, qgen = 0;

  // words an address may select (X or Z address bits match either value)
  function automatic logic [15:0] candidates(input logic [3:0] a);
    for (int w = 0; w < 16; w++) candidates[w] = ((4'(w) ==? a) === 1'b1);
  endfunction

  // Scheduled ends, as for VDDL: {access count, ...} delayed by the access time.
  logic [64:0] w_ev;  // {wgen, exact, candidate words, D}: the write lands at t_sae
  logic [47:0] q_ev0, q_ev1, q_ev2;  // {qgen, read value}: its unknown, rising, falling bits

  always @(w_ev)
    if (w_ev[64:33] == wgen)
      for (int w = 0; w < 16; w++)
        if (w_ev[16 + w]) mem[w] = w_ev[32] ? w_ev[15:0] : merge(mem[w], w_ev[15:0]);

  // kind 0: unknown bits, 1: rising bits, 2: falling bits of the read value rv
  task automatic q_set(input logic [31:0] g, input logic [15:0] rv, input int kind);
    logic [15:0] nq;
    if (g != qgen) return;
    nq = q_lat;
    for (int i = 0; i < 16; i++) begin
      if (kind == 0 && rv[i] !== 1'b0 && rv[i] !== 1'b1) nq[i] = 1'bx;
      if (kind == 1 && rv[i] === 1'b1) nq[i] = 1'b1;
      if (kind == 2 && rv[i] === 1'b0) nq[i] = 1'b0;
    end
    q_lat = nq;  // one update: bits already at their value do not move
  endtask

  always @(q_ev0) q_set(q_ev0[47:16], q_ev0[15:0], 0);
  always @(q_ev1) q_set(q_ev1[47:16], q_ev1[15:0], 1);
  always @(q_ev2) q_set(q_ev2[47:16], q_ev2[15:0], 2);

  // The wake reset (or an unknown on it, or a new access) ends an access in flight.
  task automatic abort(input logic rst, input string by);
    if ($realtime < w_end) begin
      for (int w = 0; w < 16; w++) if (w_cand[w]) mem[w] = merge(mem[w], w_d);
      $display("model: %0.3f ns: a write was cut by %s; its word keeps only the bits where it and D agree",
               $realtime, by);
      wgen = wgen + 1;
      w_end = -1.0;
    end
    if ($realtime < r_end) begin
      if (rst !== 1'b0) q_lat = merge(q_lat, r_val);
      qgen = qgen + 1;
      r_end = -1.0;
    end
  endtask

  always @(RSTN_SEQ) begin
    if (RSTN_SEQ === 1'b0) begin
      abort(1'b0, "the wake reset");
      seq_unk = 1'b0;
      q_lat   = '0;
    end else if (RSTN_SEQ !== 1'b1) begin
      abort(1'bx, "an unknown wake reset");
      if (!seq_unk) $display("model: %0.3f ns: the wake reset is unknown (RST_N %b, VOK %b, S %b): sequencer and Q unknown",
                             $realtime, RST_N, VOK, S);
      seq_unk = 1'b1;
      q_lat   = merge(q_lat, '0);
    end
  end

  // One access, at an edge that may take it.
  task automatic start_access(input bit clk_unknown, input logic rdy_before);
    logic        taken, may_w, may_r, w_exact, r_sure;
    logic [15:0] cand, rv;
    bit          collide;
    real         t_x;
    taken = CE & rdy_before;  // the clock gate: CE, and RDY from before this edge
    if (clk_unknown) taken = taken & 1'bx;
    if (taken === 1'b0) return;
    cand  = candidates(A);
    may_w = (WE !== 1'b0);
    may_r = (WE !== 1'b1);
    w_exact = (taken === 1'b1) && (WE === 1'b1) && $onehot(cand);  // one word surely written
    r_sure  = (taken === 1'b1) && (WE === 1'b0);                    // a read surely made
    if (taken !== 1'b1 || (WE !== 1'b0 && WE !== 1'b1) || !$onehot(cand))
      $display("model: %0.3f ns: unknown at an access (CE %b, RDY %b, CLK %b, WE %b, A %b): the words and Q it may reach go unknown",
               $realtime, CE, rdy_before, CLK, WE, A);
    collide = ($realtime < w_end) || ($realtime < r_end);
    if (collide) begin
      $display("model: %0.3f ns: access while the previous one is in flight: its word and Q go unknown",
               $realtime);
      abort(1'bx, "the next access");
      q_lat = 'x;
    end
    if (may_w) begin
      w_cand = cand;
      w_d    = collide ? 16'bx : (D | 16'h0000);  // a Z on D is stored as X
      wgen   = wgen + 1;
      w_end  = $realtime + t_sae;
      w_ev <= #(t_sae) {wgen[31:0], w_exact, w_cand, w_d};
    end
    if (may_r) begin
      rv = 16'bx;
      if (resolves && !collide) begin
        bit first = 1'b1;
        for (int w = 0; w < 16; w++)
          if (cand[w]) begin
            rv = first ? mem[w] : merge(rv, mem[w]);
            first = 1'b0;
          end
        if (!$onehot(cand))  // several wordlines: the cells fight where they differ
          for (int w = 0; w < 16; w++) if (cand[w]) mem[w] = merge(mem[w], rv);
      end else if (!resolves)
        $display("model: %0.3f ns: split %0.1f mV under split_min_mv %0.1f: the read is unknown",
                 $realtime, split_mv, split_min_mv);
      if (!r_sure) rv = merge(rv, q_lat);  // the read may not have happened
      r_val = rv;
      qgen  = qgen + 1;
      t_x   = (t_q_rise < t_q_fall) ? t_q_rise : t_q_fall;
      r_end = $realtime + ((t_q_rise > t_q_fall) ? t_q_rise : t_q_fall);
      q_ev0 <= #(t_x) {qgen[31:0], rv};
      q_ev1 <= #(t_q_rise) {qgen[31:0], rv};
      q_ev2 <= #(t_q_fall) {qgen[31:0], rv};
    end
  endtask

  logic clk_prev;

  always @(CLK) begin
    bit   rise, maybe;
    logic rdy_before;
    rdy_before = rdy_k;  // RDY as the clock gate saw it before this edge
    rise  = (clk_prev === 1'b0) && (CLK === 1'b1);
    maybe = ((clk_prev === 1'b0) && (CLK !== 1'b0) && (CLK !== 1'b1)) ||
            ((clk_prev !== 1'b0) && (clk_prev !== 1'b1) && (CLK === 1'b1));
    clk_prev = CLK;
    if (model_up && (rise || maybe)) begin
      // The RTL takes an X edge as an edge and an X on PD as 0: its state is then unknown.
      // PD is read in READY (RDY bit) and in ENTRY0, ENTRY1, PARKED (ENT bit).
      if (RSTN_SEQ !== 1'b0 && !seq_unk &&
          (maybe || ((PD !== 1'b0 && PD !== 1'b1) && (u_seq.state[2] | u_seq.state[0]) !== 1'b0)))
      begin
        $display("model: %0.3f ns: X on %0s at a clock edge: the sequencer's state is unknown",
                 $realtime, maybe ? "CLK" : "PD");
        seq_unk = 1'b1;
      end
      start_access(maybe, rdy_before);
    end else if (model_up && CLK !== 1'b0 && CLK !== 1'b1 && RSTN_SEQ !== 1'b0 && !seq_unk) begin
      $display("model: %0.3f ns: X on CLK: the sequencer's state is unknown", $realtime);
      seq_unk = 1'b1;
    end
  end

  // ---------------------------------------------------------------- start
  initial begin
    read_params();
    compute_access();
    #0;  // every process of time 0 is waiting on its events now
    clk_prev = CLK;
    VOK      = 1'b0;  // power-up: VDDL at 0
    vabove   = 1'b0;
    hdr      = 1'b1;  // v0 = 0 at t0 = 0
    model_up = 1'b1;
    new_segment(~SLEEP);
    if (resolves)
      $display("model: access from the plusargs: t_wl %0.4f ns, t_sae %0.4f ns, split %0.1f mV, Q rising %0.4f ns, Q falling %0.4f ns after CLK",
               t_wl, t_sae, split_mv, t_q_rise, t_q_fall);
    else
      $display("model: access from the plusargs: t_wl %0.4f ns, t_sae %0.4f ns, split %0.1f mV under split_min_mv %0.1f: reads give X",
               t_wl, t_sae, split_mv, split_min_mv);
  end

endmodule
