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


# Wake-up: PD falls 1 ns after edge 2; the keeper turns the header on and releases the wake
# reset before edge 3; the sequencer counts edges 3, 4, 5 (N = 3) and RDY is 1 from edge 5;
# the first read is taken at edge 6 (architecture, Domains and modes: at most 4 edges).
WAKE_FIRST_READ_EDGE = 6


def wake_sequence(first_edge):
    """Reads of the whole array after wake-up; the array holds the checkerboard, and consecutive
    words are complements, so a dropped read shows as errors (R4)."""
    return [(first_edge + i, "R", row, checker(row)) for i, row in enumerate(range(WORDS))]


# Short power-down (second review, case 4; bench pd_short). The macro starts awake: RST_N is low
# for edge 0, the wake count takes edges 1 to 3 and RDY is 1 from edge 3. PD rises 1 ns after the
# input change before edge 3 (PD is ignored during the wake count), so edge 4 is E0, edge 5 E1,
# edge 6 E2 and edges 7 and 8 are Park edges. PD is withdrawn after PD_EDGES edges have sampled it
# (1: after E0; 2: after E1; 3: after E2; 5: after two edges in Park), 1 ns after the input change
# that follows the last of them, as the wake bench drops PD: 6 ns after that edge, 4 ns before the
# edge that samples PD = 0 (w = PDS_E0 + PD_EDGES). The mode table gives RDY at edge w + 3 through
# the arc from entry or Park (at w + 2 when the keeper's wake reset restarted the count before w),
# so the reads of the whole array start at edge w + 4 of the latest case, the same in every case.
PDS_E0 = 4
PDS_PD_RISE_NS = 3 * T_NS + 1.0
PDS_CASES = {"E0": 1, "E1": 2, "E2": 3, "Park": 5}   # withdraw edge: PD_EDGES
PDS_FIRST_READ_EDGE = PDS_E0 + max(PDS_CASES.values()) + 4


def pds_withdraw_ns(pd_edges):
    """PD's fall: 1 ns after the input change that follows the last edge that sampled PD = 1."""
    return (PDS_E0 + pd_edges) * T_NS + 1.0


def pds_case(pd_edges):
    """The withdraw edge's name for a PD_EDGES value (E0, E1, E2, Park)."""
    for name, n in PDS_CASES.items():
        if n == int(round(pd_edges)):
            return name
    return f"pd_edges={pd_edges:g}"
