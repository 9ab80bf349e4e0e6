import re

import pytest

from rovsar import netlist

NETS = ["B8_0", "B8_1", "B8_2", "B8_3", "B7_0", "B7_1", "B6", "B5", "B4", "B3", "B2", "B1", "B0"]
CELLS = [".subckt cdac TOP\n.ends cdac\n", ".subckt comparator INP\n.ends comparator\n"]


def record(plates=None, driven=None):
    plates = plates if plates is not None else NETS + ["VREF"]
    driven = driven if driven is not None else NETS
    return {"cdac": {"resolution_bits": 10, "bottom_plates": [{"net": net} for net in plates]},
            "drivers": {"nets": [{"net": net} for net in driven]}}


def instance(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0].split()[1:]


def test_ports_of_the_plan():
    text = netlist.sar10(record(), CELLS)
    header = next(line for line in text.splitlines() if line.startswith(".subckt sar10"))
    dp = [f"DP{bit}" for bit in range(8, -1, -1)]
    dn = [f"DN{bit}" for bit in range(8, -1, -1)]
    assert header.split()[2:] == ["VINP", "VINN", "VREF", "VDDA", "VSSA", "PD", "SAMPLE", "CKC"] + dp + dn + \
        ["OUTP", "OUTN", "RDY"]


def test_cells_come_ahead_of_the_top():
    text = netlist.sar10(record(), CELLS)
    assert text.index(".subckt cdac") < text.index(".subckt comparator") < text.index(".subckt sar10")


def test_each_side_has_its_own_plates_and_drivers():
    text = netlist.sar10(record(), CELLS)
    array_p, array_n = instance(text, "XCDACP"), instance(text, "XCDACN")
    drivers_p, drivers_n = instance(text, "XDRVP"), instance(text, "XDRVN")
    assert array_p[0] == "TOPP" and array_n[0] == "TOPN"
    assert array_p[1:14] == drivers_p[9:22] == [f"P{net}" for net in NETS]
    assert array_n[1:14] == drivers_n[9:22] == [f"N{net}" for net in NETS]
    assert drivers_p[:9] == [f"DP{bit}" for bit in range(8, -1, -1)]
    assert drivers_n[:9] == [f"DN{bit}" for bit in range(8, -1, -1)]
    assert not set(array_p[1:14]) & set(array_n[1:14])


def test_top_plates_meet_at_the_comparator_and_the_switches():
    text = netlist.sar10(record(), CELLS)
    assert instance(text, "XCMP")[:2] == ["TOPP", "TOPN"]
    assert instance(text, "XSWP")[:2] == ["VINP", "TOPP"] and instance(text, "XSWN")[:2] == ["VINN", "TOPN"]
    assert instance(text, "XCMP")[6] == instance(text, "XPD")[1] == "VSW"


def test_no_multiplier_on_our_cells():
    assert not re.search(r"\bm\s*=", netlist.sar10(record(), CELLS))


@pytest.mark.parametrize("plates, driven", [(NETS, NETS), (NETS[::-1] + ["VREF"], NETS),
                                            (NETS + ["VREF"], NETS[:-1])])
def test_plates_that_are_not_the_drivers_nets_fail(plates, driven):
    with pytest.raises(ValueError, match="bottom plates"):
        netlist.sar10(record(plates, driven), CELLS)
