"""ngspice runner tests"""

import pytest

from ometra import spice

DIVIDER = """* divider
V1 A 0 dc 1.2
R1 A B 1k
R2 B 0 3k
.control
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
.endc
.end
"""


def test_divider_by_hand(tmp_path):
    print("run a 1k over 3k divider, which gives 0.75")
    output = spice.run(DIVIDER, tmp_path)
    assert spice.figures(output)["ratio"] == pytest.approx(0.75, rel=1e-9)
    deck = (tmp_path / "run.sp").read_text().splitlines()
    assert deck[0] == "* divider" and deck[1] == ".option seed=1"
    assert (tmp_path / ".spiceinit").is_file()


@pytest.mark.parametrize("deck, words", [
    (DIVIDER.replace("* divider\n", ""), "title line"),
    (DIVIDER.replace(".end\n", ""), "close with .end"),
    (DIVIDER.replace("R2 B 0 3k", "R2 B 0 3k 4k 5k"), "ngspice failed"),
    (DIVIDER.replace("v(b) / v(a)", "v(b) / v(missing)"), "ngspice failed"),
], ids=["no-title", "no-end", "bad-element", "missing-vector"])
def test_bad_decks_fail(tmp_path, deck, words):
    print(f"refuse a deck with {words}")
    with pytest.raises(spice.SpiceError, match=words):
        spice.run(deck, tmp_path)


def test_figures_take_only_named_numbers():
    print("parse name = number lines and skip the rest")
    text = "enc_e = 183.58\nNote: enc = high\nbaseline = 0.3 from= 5e-09\ngarbled = \n2 = 3\n"
    assert spice.figures(text) == {"enc_e": 183.58, "baseline": 0.3}
