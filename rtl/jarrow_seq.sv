// jarrow_seq: power-down and wake-up sequencer of the Jarrow SRAM macro.
//
// Lives on VDDL, behind the header that is off in retention, so it holds no
// state across a stay. Its only reset is RSTN (asynchronous, active low),
// driven by the always-on keeper as RST_N AND the keeper's wake-reset, which
// is low while parked and until VDDL is valid. The reset state is the start
// of the wake count. PD is synchronous to CLK.
//
// Mode table (architecture: Domains and modes; design review R4):
//   state    ISO RDY PARK  next, at a rising CLK edge
//   WAKE      1   0   0    count c = 0 .. N-2, then WLAST (ISO falls, edge N-1)
//   WLAST     0   0   0    READY (RDY rises at the N-th edge)
//   READY     0   1   0    PD=1: ENTRY0 (edge E0)
//   ENTRY0    0   0   0    PD=1: ENTRY1 (E1)    PD=0: WAKE, c=0
//   ENTRY1    1   0   0    PD=1: PARKED (E2)    PD=0: WAKE, c=0
//   PARKED    1   0   1    PD=0: WAKE, c=0
//   RSTN low: WAKE, c=0. Any unused state code: WAKE, c=0 at the next edge.
// With N = 2, RDY rises at the second edge after RSTN rises (or after the edge
// that took PD = 0 in entry or Park) and the first access is taken at the next.
// N = 2 because the keeper's wake reset already waits for VDDL to be valid, and
// the keeper releases it at any phase of CLK: the worst phase (the reset just
// after an edge) costs reset + (N + 1) T + first access, 11 + 30 + 3.6 ns at
// slow with N = 2 against 54 ns with N = 3 (design review R17). At N = 2 each
// wake edge changes one flip-flop (WAKE -> WLAST: ISO; WLAST -> READY: ISO
// stays 0, RDY), so a reset released at an edge can only move the count by
// that edge, never into a code outside the table.
// PD is ignored during the wake count: the count always runs to READY, and a
// PD still high there is taken at the next edge as E0. An access at E0 is
// still taken (RDY was 1 before that edge); ISO rises one edge later.
//
// The state code carries the outputs: {ISO, RDY, PARK, ENT}. Each output is
// one flip-flop with no decoding behind it, so it cannot glitch on a change of
// state, and no input reaches an output through logic. It also keeps the
// flip-flop count at 4 + the count's width; at N = 2 the count is always 0 and
// synthesis keeps 4: in Ready only the clock toggles, so the flip-flops' clock
// load sets the charge of a cycle.

module jarrow_seq #(
    parameter int N = 2  // CLK edges from the wake count's start to RDY; N >= 2
) (
    input  logic CLK,
    input  logic PD,
    input  logic RSTN,
    output logic RDY,
    output logic ISO,
    output logic PARK
);

  localparam int CW = (N > 2) ? $clog2(N - 1) : 1;  // holds c = 0 .. N-2

  typedef enum logic [3:0] {  // {ISO, RDY, PARK, ENT}
    WAKE   = 4'b1000,
    WLAST  = 4'b0000,
    READY  = 4'b0100,
    ENTRY0 = 4'b0001,
    ENTRY1 = 4'b1001,
    PARKED = 4'b1011
  } state_t;

  state_t        state;
  logic [CW-1:0] count;

  assign {ISO, RDY, PARK} = state[3:1];

  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      state <= WAKE;
      count <= '0;
    end else begin
      count <= '0;  // 0 outside WAKE, so every wake count starts at 0
      case (state)
        WAKE:
          if (count == CW'(N - 2)) state <= WLAST;
          else count <= count + 1'b1;
        WLAST:  state <= READY;
        READY:  if (PD) state <= ENTRY0;
        ENTRY0: if (PD) state <= ENTRY1; else state <= WAKE;
        ENTRY1: if (PD) state <= PARKED; else state <= WAKE;
        PARKED: if (!PD) state <= WAKE;
        default: state <= WAKE;
      endcase
    end
  end

  // N < 2 would need ISO to fall before the wake count starts.
  if (N < 2) begin : g_bad_n
    $error("jarrow_seq: N must be at least 2");
  end

endmodule
