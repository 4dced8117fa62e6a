import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_achquad  # noqa: E402
import gen_benches  # noqa: E402


def test_top_level_matches_its_generator():
    assert (ROOT / "cells/achquad.spice").read_text() == "\n".join(gen_achquad.lines()) + "\n"


def test_macro_benches_match_their_generator():
    for name, make in (("retention", gen_benches.retention), ("read", gen_benches.read),
                       ("seu", gen_benches.seu), ("leakage", gen_benches.leakage),
                       ("word_read", gen_benches.word_read)):
        assert (ROOT / f"benches/{name}.sp").read_text() == "\n".join(make()) + "\n", name


def test_patterns_hold_both_values_in_every_column():
    words = [gen_benches.pattern(word) for word in range(gen_benches.WORDS)]
    assert len(set(words)) == gen_benches.WORDS
    for bit in range(gen_benches.BITS):
        assert {word >> bit & 1 for word in words} == {0, 1}
