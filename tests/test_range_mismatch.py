import pytest

from benches import range_mismatch
from celfvc import measure


def test_low_end_picks_the_highest_seed_in_either_order():
    end = range_mismatch.end_at("ff")
    assert (end.band, end.vctrl, end.figure) == (7, 0.20, "low_worst_ghz")
    assert range_mismatch.worst({1: 2.1e9, 2: 2.6e9}, end.pick) == (2, 2.6e9)
    assert range_mismatch.worst({1: 2.6e9, 2: 2.1e9}, end.pick) == (1, 2.6e9)


def test_high_end_picks_the_lowest_seed_in_either_order():
    end = range_mismatch.end_at("ss")
    assert (end.band, end.vctrl, end.figure) == (0, 0.50, "high_worst_ghz")
    assert range_mismatch.worst({1: 4.2e9, 2: 5.4e9}, end.pick) == (1, 4.2e9)
    assert range_mismatch.worst({1: 5.4e9, 2: 4.2e9}, end.pick) == (2, 4.2e9)


@pytest.mark.parametrize("frequencies", [{}, {1: 4.2e9, 2: None}, {1: float("nan")}, {1: 0.0},
                                         {1: -4.2e9}])
def test_missing_or_garbled_frequency_fails(frequencies):
    with pytest.raises(measure.MeasurementError):
        range_mismatch.worst(frequencies, min)


def test_corner_without_a_range_end_fails():
    with pytest.raises(measure.MeasurementError):
        range_mismatch.end_at("tt")


NETLIST = """.subckt vco_cell VDD VSS INP INN OUTP OUTN VSP VSN B[2] B[1] B[0]
n1 OUTP INP VSN VSS nmos_lvt nfin=4
.ends vco_cell
"""


def test_staged_gives_every_stage_its_own_cell():
    text = range_mismatch.staged(NETLIST, range_mismatch.RING.read_text())
    for stage in range(1, 6):
        assert f".subckt vco_cell_stage{stage} VDD" in text
        assert f" vco_cell_stage{stage}\n" in text
    assert text.count("nmos_lvt") == 6
    assert ".subckt vco_ring" in text


@pytest.mark.parametrize("netlist, ring", [("", None), (NETLIST, "xs1 a b vco_cell\n")])
def test_staged_without_the_cell_or_five_stages_fails(netlist, ring):
    with pytest.raises(measure.MeasurementError):
        range_mismatch.staged(netlist, ring if ring is not None else range_mismatch.RING.read_text())
