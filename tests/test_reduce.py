import pytest

from layout.reduce import NetlistError, main, reduce

HEAD = ".subckt cell a b g avdd avss\n"
TAIL = ".ends\n"


def mos(name, drain, gate, source, w="1u", l="0.13u", ad="1p", pd="2u", as_="3p", ps="4u", model="sg13_lv_nmos"):
    return f"{name} {drain} {gate} {source} avss {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def field(tokens, name):
    return float(next(token.split("=")[1] for token in tokens if token.startswith(name + "=")))


def test_swapped_fingers_join_with_their_junctions_on_the_right_nets():
    text = HEAD + mos("X0", "a", "g", "b", w="2u", ad="1p", pd="1u", as_="5p", ps="7u") \
        + mos("X1", "b", "g", "a", w="3u", ad="2p", pd="3u", as_="11p", ps="13u") + TAIL
    reduced, summary = reduce(text)
    (device,) = devices(reduced)
    assert device[1:4] == ["a", "g", "b"]
    assert field(device, "w") == pytest.approx(5e-6)
    assert field(device, "ng") == 2
    # net a: drain of X0 and source of X1; net b: source of X0 and drain of X1
    assert field(device, "ad") == pytest.approx(12e-12)
    assert field(device, "pd") == pytest.approx(14e-6)
    assert field(device, "as") == pytest.approx(7e-12)
    assert field(device, "ps") == pytest.approx(10e-6)
    assert summary["transistors_before"] == 2 and summary["transistors_after"] == 1


def test_swapped_order_gives_the_same_device():
    first = HEAD + mos("X0", "a", "g", "b", ad="1p", as_="5p") + mos("X1", "b", "g", "a", ad="2p", as_="11p") + TAIL
    second = HEAD + mos("X1", "b", "g", "a", ad="2p", as_="11p") + mos("X0", "a", "g", "b", ad="1p", as_="5p") + TAIL
    one, two = devices(reduce(first)[0])[0], devices(reduce(second)[0])[0]
    assert one[1:] == two[1:]


def test_devices_that_differ_stay_apart():
    text = HEAD + mos("X0", "a", "g", "b") + mos("X1", "a", "b", "g") + mos("X2", "a", "g", "b", l="0.25u") \
        + mos("X3", "a", "g", "b", model="sg13_lv_pmos") + mos("X4", "a", "g", "avss") + TAIL
    reduced, summary = reduce(text)
    assert len(devices(reduced)) == 5
    assert summary["transistors_after"] == 5


def test_shorted_dummies_share_their_junction_between_both_ends():
    text = HEAD + mos("X0", "a", "a", "a", ad="2p", pd="2u", as_="6p", ps="6u") \
        + mos("X1", "a", "a", "a", ad="2p", pd="2u", as_="6p", ps="6u") + TAIL
    (device,) = devices(reduce(text)[0])
    assert field(device, "ad") + field(device, "as") == pytest.approx(16e-12)
    assert field(device, "ad") == pytest.approx(field(device, "as"))


def test_small_couplings_are_dropped_and_rail_capacitance_is_kept():
    text = HEAD + mos("X0", "a", "g", "b") + "C0 a b 0.09f\nC1 a b 0.11f\nC2 a avss 0.01f\nC3 avdd b 0.02f\n" + TAIL
    reduced, summary = reduce(text)
    names = [line.split()[0] for line in reduced.splitlines() if line.startswith("C")]
    assert names == ["C1", "C2", "C3"]
    assert summary["capacitance_ff"] == pytest.approx(0.23)
    assert summary["kept_ff"] == pytest.approx(0.14)


def test_threshold_is_a_parameter():
    text = HEAD + mos("X0", "a", "g", "b") + "C0 a b 0.3f\n" + TAIL
    assert "C0" in reduce(text, threshold=0.2e-15)[0]
    assert "C0" not in reduce(text, threshold=0.4e-15)[0]


def test_other_elements_are_kept_in_order():
    text = HEAD + "X9 a b avss rppd l=6.8u w=0.5u\n" + mos("X0", "a", "g", "b") + "Rfloat0 n 0 1e15\n" + TAIL
    lines = reduce(text)[0].splitlines()
    assert lines[0] == HEAD.strip()
    assert lines[1].startswith("X9 ") and lines[2].startswith("X0 ") and lines[3].startswith("Rfloat0")
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("text", [
    HEAD + mos("X0", "a", "g", "b"),
    HEAD + mos("X0", "a", "g", "b") + "+ more\n" + TAIL,
    HEAD + mos("X0", "a", "g", "b", w="1q") + TAIL,
    HEAD + mos("X0", "a", "g", "b") + "C0 a b\n" + TAIL,
    HEAD + "C0 a b 1f\n" + TAIL,
    mos("X0", "a", "g", "b") + TAIL,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        reduce(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
