# ---------------------------------------------------------------------------
# test_benches.py: copies in testbenches that must follow the blocks
# ---------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# rxloop opens the receiver's loops at the two inverter gates
LOOP_NETS = {"vss": "0", "vdd": "vdd", "gp": "ap", "gn": "an"}


def elements(text):
    """Element lines, lower case, without comments, by element name."""
    found = {}
    for line in text.splitlines():
        line = re.sub(r"\s\$.*", "", line).strip().lower()
        if line and line[0] in "xmc":
            words = line.split()
            found[words[0]] = words
    return found


def normal(words):
    return [LOOP_NETS.get(word, word) for word in words]


def test_rxloop_repeats_the_receiver():
    block = (ROOT / "spice/tumrin_rx.spice").read_text()
    body = re.search(r"(?ims)^\.subckt tumrin_rx\b.*?$(.*?)^\.ends", block)[1]
    receiver = elements(body)
    bench = elements((ROOT / "benches/rxloop.sp").read_text())
    assert receiver
    for name, words in receiver.items():
        assert name in bench, f"rxloop lacks {name} of tumrin_rx"
        assert normal(bench[name]) == normal(words), f"rxloop's {name} differs from tumrin_rx"
