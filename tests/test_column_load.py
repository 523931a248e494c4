"""Column load of the supply benches"""

import re
from pathlib import Path

import pytest

from ometra import netlist

BENCHES = Path(__file__).resolve().parent.parent / "benches"


class DeckError(Exception):
    pass


def column_rows(text, count):
    """The channel instances of a deck, checked to be count channels on one column base that report the measured
    one alone."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]
    instances = {words[0]: words for words in lines if words[0].lower().startswith("x")}
    bases = [words for words in instances.values() if words[-1] == "column_bias"]
    channels = {name: words for name, words in instances.items() if words[-1] == "channel"}
    if len(bases) != 1:
        raise DeckError(f"{len(bases)} column bases, not one")
    if len(channels) != count:
        raise DeckError(f"{len(channels)} channels on the column base, not {count}")

    # Map each instance's nets to the cell's ports
    base = dict(zip(netlist.PORTS["column_bias"], bases[0][1:-1]))
    ports = {}
    for name, words in channels.items():
        if len(words) - 2 != len(netlist.PORTS["channel"]):
            raise DeckError(f"{name} has {len(words) - 2} nets, not {len(netlist.PORTS['channel'])}")
        ports[name] = dict(zip(netlist.PORTS["channel"], words[1:-1]))

    # Check the lines, the supplies and the nets of each row
    if "Xdut" not in ports:
        raise DeckError("no measured channel Xdut")
    for name, nets in ports.items():
        for line in netlist.BIAS_LINES:
            if nets[line] != base[line]:
                raise DeckError(f"{name} takes {line} from {nets[line]}, not from the column base")
        if name != "Xdut" and nets["VDDA"] == ports["Xdut"]["VDDA"]:
            raise DeckError(f"{name} shares VDDA with Xdut, so the reported current would not be Xdut's")
    for port in ("IN", "OUT", "HIT"):
        used = [nets[port] for nets in ports.values()]
        if len(set(used)) != len(used):
            raise DeckError(f"two channels share {port}")
    detectors = {words[1] for words in lines if words[0].lower().startswith("cdet") and words[3] == "{cdet}"}
    for name, nets in ports.items():
        if nets["IN"] not in detectors:
            raise DeckError(f"{name} has no detector capacitance cdet on {nets['IN']}")
    return ports


def test_supply_bench_holds_a_column_of_the_4x4():
    print("the supply_column bench must hold four channels on one column base")
    rows = column_rows((BENCHES / "supply_column.sp").read_text(), 4)
    assert sorted(rows) == ["Xdut", "Xrow1", "Xrow2", "Xrow3"]


def test_column16_is_the_supply_deck_with_more_rows():
    print("column16.sp must hold 16 channels and otherwise match supply_column.sp below its title")
    supply = (BENCHES / "supply_column.sp").read_text()
    column16 = (BENCHES / "column16.sp").read_text()
    column_rows(column16, 16)

    # Compare the decks without their titles and their extra rows
    def shape(text):
        body = [line for line in text.splitlines() if not line.startswith("*")]
        return [line for line in body if not re.match(r"(Xrow|Cdet_row)\d+ ", line)]
    assert shape(supply) == shape(column16)


def spoil(old, new):
    text = (BENCHES / "supply_column.sp").read_text()
    assert old in text, f"supply_column.sp no longer holds {old!r}"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, words", [
    (spoil("Xrow3 VDDA_ROWS", "Xrow3 VDDA"), "shares VDDA"),
    (spoil("IN_ROW2 OUT_ROW2", "IN_ROW2 OUT_ROW1"), "share OUT"),
    (spoil("Cdet_row3 IN_ROW3 0 {cdet}", "Cdet_row3 IN_ROW3 0 100f"), "no detector capacitance"),
    (spoil("INJ_EN VDDA_ROWS 0 0 0 HIT_ROW1", "INJ_EN VDDA_ROWS 0 0 HIT_ROW1"), "nets, not"),
    (spoil("VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW2",
           "VREF VBP_FOLD2 VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW2"),
     "VBP_FOLD from VBP_FOLD2"),
    (spoil("Xdut ", "Xmeasured "), "no measured channel"),
    (spoil("Xbias VCOL", "Xspare VCOL 0 A B C D E F G H I J K L M N column_bias\nXbias VCOL"), "2 column bases"),
    (spoil("Xrow3 ", "* Xrow3 "), "3 channels on the column base, not 4"),
    (spoil("Xrow3 ", "Xrow4 VDDA_ROWS 0 IN_ROW4 OUT_ROW4 VREF VBP_FOLD VBP_CAS VBN_OUT VBP_KRUM VBN_SINK VBP_DISC "
                     "VBP_TRIM VTH VCAL INJ_EN VDDA_ROWS 0 0 0 HIT_ROW4 channel\nXrow3 "), "5 channels"),
], ids=["row-on-vdda", "shared-out", "fixed-detector", "missing-net", "other-fold-line", "no-xdut", "two-bases",
        "three-rows", "five-rows"])
def test_column_rows_refuses_a_spoilt_deck(text, words):
    print(f"a spoilt supply deck must be refused with: {words}")
    with pytest.raises(DeckError, match=words):
        column_rows(text, 4)
