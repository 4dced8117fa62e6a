import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from qcrit import Failure  # noqa: E402


@pytest.mark.parametrize("text, value", [
    ("12.1f", 12.1e-15), ("84fF", 84e-15), ("2p", 2e-12), ("1.5", 1.5), ("3e-15", 3e-15),
    ("5k", 5e3), ("1meg", 1e6), ("2m", 2e-3), (".5u", 0.5e-6),
])
def test_number_reads_spice_suffixes(text, value):
    assert model.number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f12", "1.2.3n", "abc", "--1"])
def test_number_refuses_garbage(text):
    with pytest.raises(Failure):
        model.number(text)


SLICE = """
.subckt column_slice BL BLB VDD VSS
C1 BL VSS 10f
C2 VSS BL 2.5f
C3 BLB BL 1f $ coupling counts on both nets
C4 BLB VSS 7f
Cbig XSA_X1 VSS 100f
XN1 BL WL A VSS nfet w=1 l=0.15
+ ad=0.1
.ends
"""


def test_net_capacitance_sums_both_ends():
    ports, lines = model.body(SLICE, "column_slice")
    assert ports == ["BL", "BLB", "VDD", "VSS"]
    assert model.net_capacitance(lines, "BL") == pytest.approx(13.5e-15, rel=1e-12, abs=0)
    assert model.net_capacitance(lines, "blb") == pytest.approx(8e-15, rel=1e-12, abs=0)
    assert model.net_capacitance(lines, "WL") == 0.0


def test_missing_block_fails():
    with pytest.raises(Failure):
        model.body(SLICE, "sense_amp")


@pytest.mark.parametrize("late", ["r3", "r4"])
def test_slower_read_keeps_the_later_sae_in_either_order(late):
    reads = {"r3": "third", "r4": "fourth"}
    names = ["clk", "sae_on", "wl_on"] + [f"q_{supply.lower()}" for supply in model.SUPPLIES]
    values = {"clk_w": 0.5}
    for tag in reads:
        start = 30e-9 if tag == "r3" else 40e-9
        values.update({f"clk_{tag}": start, f"sae_on_{tag}": start + (2.0e-9 if tag == late else 1.5e-9),
                       f"wl_on_{tag}": start + 1e-9})
        values.update({f"q_{supply.lower()}_{tag}": (-2.0 if tag == late else -1.0) for supply in model.SUPPLIES})
    chosen, read = model.slower_read(values, reads, names)
    assert read == reads[late]
    assert chosen["sae_on_r"] - chosen["clk_r"] == pytest.approx(2.0e-9)
    assert all(chosen[f"q_{supply.lower()}"] == -2.0 for supply in model.SUPPLIES)
    assert chosen["clk_w"] == 0.5
