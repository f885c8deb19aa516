import pytest

from sdm import fingers
from sdm.fingers import NetlistError

MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def device(name, drain, gate, source, ad, as_, pd, ps, w=4, length=0.5, body="vss", model=MODEL):
    return f"{name} {drain} {gate} {source} {body} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={length}"


def netlist(*lines):
    return "\n".join([".subckt cell a b g vss"] + list(lines) + [".ends"]) + "\n"


def parsed(text):
    """Merged MOS lines as {name: (drain, gate, source, {key: value})}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 6 and "fet" in words[5]:
            found[words[0]] = (words[1], words[2], words[3],
                               {key: float(value) for key, value in (word.split("=") for word in words[6:])})
    return found


def test_fingers_in_either_orientation_merge_with_their_areas_on_the_right_nets():
    text = netlist(device("X0", "a", "g", "b", 1.0, 2.0, 10, 20),
                   device("X1", "b", "g", "a", 4.0, 8.0, 40, 80),
                   "C0 a vss 1.5f",
                   device("X2", "a", "g", "b", 16.0, 32.0, 160, 320))
    merged = parsed(fingers.merge(text))
    assert list(merged) == ["X0"]
    drain, gate, source, sizes = merged["X0"]
    assert (drain, gate, source) == ("a", "g", "b")
    # a carries ad of X0 and X2 and as of X1; b the rest
    assert sizes["ad"] == pytest.approx(1.0 + 8.0 + 16.0)
    assert sizes["as"] == pytest.approx(2.0 + 4.0 + 32.0)
    assert sizes["pd"] == pytest.approx(10 + 80 + 160)
    assert sizes["ps"] == pytest.approx(20 + 40 + 320)
    assert sizes["w"] == pytest.approx(12)
    assert sizes["l"] == pytest.approx(0.5)
    assert sizes["nf"] == 3
    assert "C0 a vss 1.5f" in fingers.merge(text)


def test_devices_that_differ_in_a_net_or_a_size_stay_apart():
    text = netlist(device("X0", "a", "g", "b", 1, 1, 1, 1),
                   device("X1", "a", "b", "b", 1, 1, 1, 1),
                   device("X2", "a", "g", "b", 1, 1, 1, 1, length=1),
                   device("X3", "a", "g", "b", 1, 1, 1, 1, w=2),
                   device("X4", "a", "g", "vss", 1, 1, 1, 1),
                   device("X5", "a", "g", "b", 1, 1, 1, 1, model="sky130_fd_pr__pfet_01v8_lvt", body="a"))
    merged = parsed(fingers.merge(text))
    assert sorted(merged) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(sizes["nf"] == 1 for *_, sizes in merged.values())


def test_a_device_without_its_sizes_or_with_a_garbled_one_fails():
    with pytest.raises(NetlistError, match="no ad"):
        fingers.merge(netlist(f"X0 a g b vss {MODEL} w=4 l=0.5"))
    with pytest.raises(NetlistError, match="not a number"):
        fingers.merge(netlist(device("X0", "a", "g", "b", "1..0", 1, 1, 1)))
    with pytest.raises(NetlistError, match="multiple"):
        fingers.merge(netlist(device("X0", "a", "g", "b", 1, 1, 1, 1) + " nf=2"))


def test_text_without_a_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt"):
        fingers.merge("* nothing here\n")
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
