"""The access sequences of Jarrow's whole-macro benches, shared by the deck generator and the
post-processing that counts errors and measures access time.

One access a CLK edge at 100 MHz. Edge k rises at k*T + T/2; inputs change at k*T, half a period
from each edge. Word r of the checkerboard holds bit b = (r + b) mod 2, so rows and columns
alternate; the inverse pattern is its complement.
"""
T_NS = 10.0          # clock period, 100 MHz (specification: read current at 100 MHz)
EDGE_NS = 0.1        # source edge before the bench's kit buffers
WORDS = 16
BITS = 16


def checker(row, inverse=False):
    word = sum(((row + b) % 2) << b for b in range(BITS))
    return word ^ 0xFFFF if inverse else word


def edge_time(k):
    return k * T_NS + T_NS / 2


def macro_sequence(first_edge=5):
    """Accesses of the macro bench: write checkerboard, read it, write the inverse, read it twice
    (design review R11). Returns a list of (edge, op, row, word) with op 'W' or 'R'."""
    seq, k = [], first_edge
    for op, inverse in (("W", False), ("R", False), ("W", True), ("R", True), ("R", True)):
        for row in range(WORDS):
            seq.append((k, op, row, checker(row, inverse)))
            k += 1
    return seq


# The read current with every address and Q bit changing, D held (specification: the read current
# at 100 MHz applies to every sequence of reads). Words 0 and 15 hold complementary words (the inverse checkerboard's 0x5555
# and 0xAAAA), and reads alternate between them, so every address bit and every Q bit changes at
# every edge; reading in address order changes A0 at every edge but A3 only at every eighth.
# TOGGLE_SETTLE reads come before the measured ones, so that the first read's start (Q from the
# write cycles, the address from row 15) is not counted.
TOGGLE_ROWS = (0, WORDS - 1)
TOGGLE_SETTLE = 2
TOGGLE_READS = 14


def toggle_sequence(first_edge=5):
    """Accesses of the read_toggle bench: write words 0 and 15 (0x5555 and 0xAAAA), then
    TOGGLE_SETTLE + TOGGLE_READS reads alternating between them, starting at word 0."""
    a, b = TOGGLE_ROWS
    seq = [(first_edge, "W", a, checker(a, inverse=True)),
           (first_edge + 1, "W", b, checker(b, inverse=True))]
    for i in range(TOGGLE_SETTLE + TOGGLE_READS):
        row = TOGGLE_ROWS[i % 2]
        seq.append((first_edge + 2 + i, "R", row, checker(row, inverse=True)))
    return seq


# Wake-up (design review R17). The sequencer (rtl/jarrow_seq.sv) counts WAKE_N edges from the
# first edge after the keeper releases its wake reset; RDY is 1 after the N-th, and the first
# access is taken at the next edge. The keeper acts on PD's level at once, whatever CLK does, so
# the reset lands at any phase of CLK: a reset just after an edge waits almost a whole period
# more than one just before it (WAKE_WORST_EDGES = N + 1 edges to the first access).
WAKE_N = 2
WAKE_WORST_EDGES = WAKE_N + 1
# The sequencer's flip-flops leave reset on a VDDL still rising (about 70% of VDD at the reset's
# 0.5 V crossing): a CLK edge that comes less than their recovery window after that crossing may
# not count, and the count then starts an edge later. So the worst phase is the reset just less
# than the window before an edge: wake-up = rst + WAKE_REC_NS + (N + 1) T + first access.
# make wake-phase (runs/wake_phase.csv, commits 0fe5ebf and d0c0ab5): an edge 0.34 ns after the
# reset did not count at slow, 0.85 ns did; at sf_cold 0.36 ns did not, 1.00 ns did; at fs_hot
# 0.14 ns did not, 0.85 ns did; at fast 0.41 ns did. 1.0 ns covers every window seen.
WAKE_REC_NS = 1.0
# The wake bench's own PD fall: 1 ns after the input change at 20 ns, 4 ns before edge 2 (25 ns).
# signoff sim --at pd_ns=X moves it (make wake-phase: the reset just before or just after an edge).
WAKE_PD_FALL_NS = 2 * T_NS + 1.0
# Reads are issued at every edge from WAKE_READ_FROM on, row (k - WAKE_READ_FROM) mod 16 at edge k:
# the macro ignores those before RDY (R4), and the 16 reads from the first one taken cover the
# whole array, whatever PD's phase. 18 reads (edges 4 to 21) leave room for the first taken read at
# edge 5 or 6, where PD's fall anywhere from 21 to 30 ns puts it.
WAKE_READ_FROM = 4
WAKE_READS = 18
# The wake_ramp bench's reads (edges 4 to 23): a reset up to two edges late still leaves 16
# taken reads; its deck (scripts/gen_benches.py) and its post-processing both use this.
WAKE_RAMP_READS = 20


def wake_sequence(first_edge=WAKE_READ_FROM, n=WAKE_READS):
    """Reads after wake-up, one every edge from first_edge: row (k - first_edge) mod 16 at edge k.
    The array holds the checkerboard, and consecutive words are complements, so a dropped read
    shows as errors (R4)."""
    return [(first_edge + i, "R", i % WORDS, checker(i % WORDS)) for i in range(n)]


# Short power-down (second review, case 4; bench pd_short). The macro starts awake: RST_N is low
# for edge 0, the wake count takes edges 1 to N and RDY is 1 from edge N. PD rises 1 ns after the
# input change before edge N (PD is ignored during the wake count), so edge N + 1 is E0, then E1,
# E2 and two Park edges. PD is withdrawn after PD_EDGES edges have sampled it
# (1: after E0; 2: after E1; 3: after E2; 5: after two edges in Park), 1 ns after the input change
# that follows the last of them, as the wake bench drops PD: 6 ns after that edge, 4 ns before the
# edge that samples PD = 0 (w = PDS_E0 + PD_EDGES). The mode table gives RDY at edge w + N through
# the arc from entry or Park (at w + N - 1 when the keeper's wake reset restarted the count before
# w), so the reads of the whole array start at edge w + N + 1 of the latest case, the same in
# every case.
PDS_E0 = WAKE_N + 1
PDS_PD_RISE_NS = WAKE_N * T_NS + 1.0
PDS_CASES = {"E0": 1, "E1": 2, "E2": 3, "Park": 5}   # withdraw edge: PD_EDGES
PDS_FIRST_READ_EDGE = PDS_E0 + max(PDS_CASES.values()) + WAKE_N + 1


def pds_withdraw_ns(pd_edges):
    """PD's fall: 1 ns after the input change that follows the last edge that sampled PD = 1."""
    return (PDS_E0 + pd_edges) * T_NS + 1.0


def pds_case(pd_edges):
    """The withdraw edge's name for a PD_EDGES value (E0, E1, E2, Park)."""
    for name, n in PDS_CASES.items():
        if n == int(round(pd_edges)):
            return name
    return f"pd_edges={pd_edges:g}"
