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
