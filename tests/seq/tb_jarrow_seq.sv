// Self-checking Icarus bench for rtl/jarrow_seq.sv.
// Directed cases at the product's N = 2 (reset, wake count, entry edge by edge, PD withdrawn
// at E0, E1, E2 and in Park, PD during the wake count, reset in every state),
// then a seeded random run of PD and RSTN compared edge by edge with a
// reference model at N = 2, 3 and 4, with contract monitors on every instance.
// With +define+GATE the N = 2 instance is the synthesised netlist/seq.sp
// (converted by sp2v.py, on the kit's standard-cell Verilog models).
// Prints its figures, then "PASS", or "not passed: n mismatches" (its mismatch lines and that
// last line carry no error keyword, so that signoff reads a failing run's figures as figures).
`timescale 1ns / 1ps

// Contract monitor for one sequencer instance, written from the mode table
// (architecture: Domains and modes; design review R4), not from the RTL.
module seq_check #(
    parameter int N = 3,
    parameter string NAME = "seq"
) (
    input logic CLK, PD, RSTN, RDY, ISO, PARK
);
  int   errors = 0;
  // reference state: 0 wake, 1 ready, 2 entry0, 3 entry1, 4 park
  int   m = 0, c = 0;
  int   since_wake = 0;  // edges since the wake count started
  logic iso_prev = 1'b1, iso_prev2 = 1'b1, rdy_prev = 1'b0;
  realtime t_edge = -1.0, t_rst = -1.0;

  function automatic void fail(string what);
    errors++;
    if (errors <= 20)
      $display("%0t %s mismatch: %s (ISO=%b RDY=%b PARK=%b, ref state %0d count %0d)", $time,
               NAME, what, ISO, RDY, PARK, m, c);
  endfunction

  function automatic logic [2:0] expect_out();  // {ISO, RDY, PARK}
    case (m)
      0: return {(c < N - 1), 1'b0, 1'b0};
      1: return 3'b010;
      2: return 3'b000;
      3: return 3'b100;
      default: return 3'b101;
    endcase
  endfunction

  always @(negedge RSTN) begin
    t_rst = $realtime;
    m = 0; c = 0; since_wake = 0;
    #0.01;
    if ({ISO, RDY, PARK} !== 3'b100) fail("outputs not at the reset state while RSTN is low");
  end

  // transitions seen: [from][to], states as in m
  int   seen[5][5];

  always @(posedge CLK) begin
    logic pd_s;
    int   m_old;
    pd_s = PD;
    m_old = m;
    t_edge = $realtime;
    iso_prev2 = iso_prev;
    iso_prev = ISO;
    rdy_prev = RDY;
    if (RSTN) begin
      case (m)
        0: if (c == N - 1) begin m = 1; c = 0; end else c = c + 1;
        1: if (pd_s) m = 2;
        2: if (pd_s) m = 3; else begin m = 0; c = 0; end
        3: if (pd_s) m = 4; else begin m = 0; c = 0; end
        default: if (!pd_s) begin m = 0; c = 0; end
      endcase
      since_wake = (m == 0 && c == 0) ? 0 : since_wake + 1;
      seen[m_old][m]++;
      #0.5;
      if ({ISO, RDY, PARK} !== expect_out())
        fail($sformatf("outputs differ from the mode table, expected ISO RDY PARK = %b",
                       expect_out()));
      // RDY contract
      if (RDY && (ISO || PARK)) fail("RDY with ISO or PARK");
      if (RDY && !rdy_prev) begin
        if (since_wake != N) fail($sformatf("RDY rose %0d edges after wake start", since_wake));
        if (!(iso_prev2 && !iso_prev)) fail("ISO did not fall exactly one edge before RDY rose");
      end
      if (rdy_prev && !RDY && !pd_s) fail("RDY fell at an edge that sampled PD = 0");
      if (rdy_prev && RDY && pd_s) fail("RDY still 1 after an edge that sampled PD = 1");
    end
  end

  // Registered outputs: they change only at a CLK edge or while RSTN falls.
  always @(ISO or RDY or PARK) begin
    if ($realtime > 0 && $realtime != t_edge && $realtime != t_rst)
      fail("output changed away from a CLK edge or reset");
  end
  // Every arc of the mode table taken at least once.
  function automatic int missing_arcs();
    int n = 0;
    int arcs[9][2] = '{'{0, 0}, '{0, 1}, '{1, 1}, '{1, 2}, '{2, 3}, '{2, 0}, '{3, 4}, '{3, 0},
                       '{4, 0}};
    foreach (arcs[i])
      if (seen[arcs[i][0]][arcs[i][1]] == 0) begin
        $display("%s: arc %0d -> %0d never taken", NAME, arcs[i][0], arcs[i][1]);
        n++;
      end
    if (seen[4][4] == 0) begin
      $display("%s: Park never held", NAME);
      n++;
    end
    return n;
  endfunction
endmodule

module tb_jarrow_seq;
  logic CLK = 1'b0, PD = 1'b0, RSTN;
  initial RSTN = 1'b0;  // an X-to-0 change at time 0, so the reset starts with an event
  localparam int ND = 2;  // the product's N (rtl/jarrow_seq.sv's default)
  logic rdy2, iso2, park2, rdy3, iso3, park3, rdy4, iso4, park4;
  int   errors = 0;
  int   seed = 20240611;

  always #5 CLK = ~CLK;  // 100 MHz

`ifdef GATE  // the synthesised netlist (netlist/seq.sp through sp2v.py), N = 2
  seq u2 (.CLK, .PD, .RSTN, .RDY(rdy2), .ISO(iso2), .PARK(park2));
`else
  jarrow_seq u2 (.CLK, .PD, .RSTN, .RDY(rdy2), .ISO(iso2), .PARK(park2));  // default N = 2
`endif
  jarrow_seq #(.N(3)) u3 (.CLK, .PD, .RSTN, .RDY(rdy3), .ISO(iso3), .PARK(park3));
  jarrow_seq #(.N(4)) u4 (.CLK, .PD, .RSTN, .RDY(rdy4), .ISO(iso4), .PARK(park4));

  // Spare RTL instance for the unused state codes (no monitor: it is forced).
  logic rdy5, iso5, park5;
  jarrow_seq u5 (.CLK, .PD, .RSTN, .RDY(rdy5), .ISO(iso5), .PARK(park5));

  seq_check #(.N(2), .NAME("N=2")) c2 (.CLK, .PD, .RSTN, .RDY(rdy2), .ISO(iso2), .PARK(park2));
  seq_check #(.N(3), .NAME("N=3")) c3 (.CLK, .PD, .RSTN, .RDY(rdy3), .ISO(iso3), .PARK(park3));
  seq_check #(.N(4), .NAME("N=4")) c4 (.CLK, .PD, .RSTN, .RDY(rdy4), .ISO(iso4), .PARK(park4));

  // One rising edge with PD set 3 ns before it, then the product's (N = 2) outputs
  // checked 1 ns after it against the expected ISO RDY PARK.
  task automatic step(input logic pd, input logic [2:0] exp, input string what);
    @(negedge CLK);
    #2 PD = pd;
    @(posedge CLK);
    #1;
    if ({iso2, rdy2, park2} !== exp) begin
      errors++;
      $display("%0t directed mismatch: %s: ISO RDY PARK = %b%b%b, expected %b", $time, what, iso2,
               rdy2, park2, exp);
    end
  endtask

  task automatic reset_release();
    @(negedge CLK);
    #1 RSTN = 1'b0;
    #2;
    if ({iso2, rdy2, park2} !== 3'b100) begin
      errors++;
      $display("%0t directed mismatch: reset state wrong", $time);
    end
    @(posedge CLK);
    #1 RSTN = 1'b1;  // held over one edge, released 9 ns before the next
  endtask

  task automatic wake_count(input string what);  // N = 2
    step(1'b0, 3'b000, {what, ": wake edge 1, ISO falls"});
    step(1'b0, 3'b010, {what, ": wake edge 2, RDY rises"});
  endtask

  task automatic enter(input int upto);  // E0 .. E<upto> with PD = 1
    step(1'b1, 3'b000, "E0: RDY falls, ISO stays 0");
    if (upto >= 1) step(1'b1, 3'b100, "E1: ISO rises");
    if (upto >= 2) step(1'b1, 3'b101, "E2: PARK rises");
  endtask

  // Output bits still unknown 1 ns into the first reset (every instance).
  int reset_unknowns = 0;
  initial begin
    logic [14:0] outs;
    #1;
    outs = {iso2, rdy2, park2, iso3, rdy3, park3, iso4, rdy4, park4, iso5, rdy5, park5, 3'b000};
    for (int i = 0; i < 15; i++) reset_unknowns += $isunknown(outs[i]);
  end

  initial begin
    int k;
    // Reset held over several edges: outputs stay at the reset state.
    repeat (3) step(1'b0, 3'b100, "RSTN low over an edge");
    PD = 1'b1;
    step(1'b1, 3'b100, "RSTN low, PD = 1");
    #1 RSTN = 1'b1;

    // Case: reset release then the wake count (PD = 1 held during it: the
    // count runs to RDY, then that PD is taken as E0).
    $display("case: wake count with PD = 1 held over it");
    step(1'b1, 3'b000, "PD = 1 in wake edge 1, ISO falls");
    step(1'b1, 3'b010, "PD = 1 in wake edge 2, RDY rises");
    step(1'b1, 3'b000, "PD = 1 after wake: E0");
    step(1'b0, 3'b100, "PD withdrawn after E0: wake start");
    wake_count("after PD = 0 in entry0");

    // Case: plain reset, wake count, ready for a while.
    $display("case: reset, wake count, ready");
    reset_release();
    wake_count("reset");
    repeat (4) step(1'b0, 3'b010, "ready, PD = 0");

    // Case: full entry then Park held, then PD withdrawn in Park.
    $display("case: entry E0 E1 E2, Park, PD withdrawn in Park");
    enter(2);
    repeat (5) step(1'b1, 3'b101, "park held");
    step(1'b0, 3'b100, "PD = 0 in Park: wake start (count 0)");
    wake_count("after PD = 0 in Park");

    // Case: PD withdrawn at each entry edge.
    $display("case: PD withdrawn after E0");
    enter(0);
    step(1'b0, 3'b100, "PD = 0 in entry0: wake start (count 0)");
    wake_count("after PD = 0 in entry0");

    $display("case: PD withdrawn after E1");
    enter(1);
    step(1'b0, 3'b100, "PD = 0 in entry1: wake start (count 0)");
    wake_count("after PD = 0 in entry1");

    $display("case: PD withdrawn after E2 (first Park edge)");
    enter(2);
    step(1'b0, 3'b100, "PD = 0 right after E2: wake start (count 0)");
    wake_count("after PD = 0 right after E2");

    // Case: PD raised again during the wake count after a withdrawal.
    $display("case: PD pulses during the wake count");
    enter(1);
    step(1'b0, 3'b100, "PD = 0 in entry1: wake start (count 0)");
    step(1'b1, 3'b000, "PD = 1 in wake edge 1 is ignored, ISO falls");
    step(1'b0, 3'b010, "RDY rises on time");

    // Case: the real wake-up: Park, keeper resets the sequencer (VDDL back).
    $display("case: wake-up through RSTN from Park");
    enter(2);
    PD = 1'b0;
    reset_release();
    wake_count("keeper wake-reset");

    // Case: reset in each state (asynchronous).
    $display("case: reset in every state");
    enter(0); reset_release(); wake_count("reset in entry0");
    enter(1); reset_release(); wake_count("reset in entry1");
    enter(2); reset_release(); wake_count("reset in park");
    step(1'b0, 3'b010, "ready"); reset_release();
    step(1'b0, 3'b000, "wake edge 1, ISO falls");
    reset_release(); wake_count("reset in the wake count");

    // Case: the unused state codes recover to the wake count start.
    $display("case: unused state codes (RTL)");
    for (k = 0; k < 16; k++) begin
      if (k == 4'b1000 || k == 4'b0000 || k == 4'b0100 || k == 4'b0001 || k == 4'b1001 ||
          k == 4'b1011)
        continue;  // the six codes of the mode table
      @(negedge CLK);
      $deposit(u5.state, k[3:0]);
      @(posedge CLK);
      #1;
      if ({iso5, rdy5, park5} !== 3'b100 || u5.state !== 4'b1000 || u5.count !== '0) begin
        errors++;
        $display("%0t directed mismatch: state code %0d did not go to the wake count start", $time, k);
      end
      repeat (ND) @(posedge CLK);
      #1;
      if ({iso5, rdy5, park5} !== 3'b010) begin
        errors++;
        $display("%0t directed mismatch: state code %0d: no RDY after the wake count", $time, k);
      end
    end

    // Random run: PD and RSTN change at random times inside the cycle; the
    // monitors compare each instance with the mode table at every edge.
    $display("case: random PD and RSTN, 20000 cycles, N = 2, 3, 4");
    for (k = 0; k < 20000; k++) begin
      int r;
      @(posedge CLK);
      #($urandom(seed) % 8 + 1);
      seed = seed + 1;
      r = $urandom(seed) % 100;
      if (r < 30) PD = ~PD;
      if (r == 99 && RSTN) RSTN = 1'b0;
      else if (!RSTN && r < 50) begin
        @(negedge CLK);
        #1 RSTN = 1'b1;
      end
    end

    errors += c2.errors + c3.errors + c4.errors;
    errors += c2.missing_arcs() + c3.missing_arcs() + c4.missing_arcs();
    $display("failures = %0d", errors);
    $display("reset_unknowns = %0d", reset_unknowns);
    errors += reset_unknowns;
    $display("N=2 arcs: wake->ready %0d, ready->E0 %0d, E0->E1 %0d, E0->wake %0d, E1->park %0d, E1->wake %0d, park->wake %0d",
             c2.seen[0][1], c2.seen[1][2], c2.seen[2][3], c2.seen[2][0], c2.seen[3][4], c2.seen[3][0], c2.seen[4][0]);
    if (errors == 0) $display("PASS");
    else $display("not passed: %0d mismatches", errors);
    $finish;
  end
endmodule
