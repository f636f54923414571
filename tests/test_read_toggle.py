"""The read_toggle bench's sequence (scripts/pattern.py) and its deck (bench/read_toggle.sp, from
scripts/gen_benches.py): every address bit and every Q bit changes at every measured read, and the
current is averaged edge to edge over the measured reads only."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402
import pattern as P  # noqa: E402


def test_every_address_and_q_bit_changes_at_every_read():
    reads = [s for s in P.toggle_sequence() if s[1] == "R"]
    assert len(reads) == P.TOGGLE_SETTLE + P.TOGGLE_READS
    for (k0, _, r0, w0), (k1, _, r1, w1) in zip(reads, reads[1:]):
        assert k1 == k0 + 1
        assert r0 ^ r1 == (1 << 4) - 1
        assert w0 ^ w1 == (1 << P.BITS) - 1


def test_read_words_are_the_written_words():
    seq = P.toggle_sequence()
    written = {row: word for _, op, row, word in seq if op == "W"}
    for _, op, row, word in seq:
        if op == "R":
            assert written[row] == word


def test_deck_averages_over_the_measured_reads_only():
    lines = gen_benches.read_toggle_lines()
    meas = [ln for ln in lines if ln.startswith("meas tran iavg")]
    assert len(meas) == 1
    t0, t1 = (float(x) for x in re.findall(r"from=([\d.]+)n to=([\d.]+)n", meas[0])[0])
    reads = [s for s in P.toggle_sequence() if s[1] == "R"]
    first = reads[P.TOGGLE_SETTLE][0]
    assert t0 == P.edge_time(first)
    assert t1 == P.edge_time(reads[-1][0]) + P.T_NS
    assert round((t1 - t0) / P.T_NS) == P.TOGGLE_READS
    cycles = [ln for ln in lines if re.match(r"meas tran ic\d+ ", ln)]
    assert len(cycles) == P.TOGGLE_READS
