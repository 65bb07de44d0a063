import pytest

from layout.reduce import NetlistError, main, reduce, value

HEAD = ".subckt cell a b g avdd avss\n"
TAIL = ".ends\n"


def mos(name, drain, gate, source, w="1u", l="0.13u", ad="1p", pd="2u", as_="3p", ps="4u", model="sg13_lv_nmos"):
    return f"{name} {drain} {gate} {source} avss {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def field(tokens, name):
    return value(next(token.split("=")[1] for token in tokens if token.startswith(name + "=")))


def test_alike_fingers_join_with_a_multiplier_and_their_junctions_on_the_right_nets():
    # X1 is X0 turned round: its drain junction is X0's source junction
    text = HEAD + mos("X0", "a", "g", "b", w="2u", ad="1p", pd="3u", as_="5p", ps="7u") \
        + mos("X1", "b", "g", "a", w="2u", ad="5p", pd="7u", as_="1p", ps="3u") \
        + mos("X2", "a", "g", "b", w="2u", ad="1p", pd="3u", as_="5p", ps="7u") + TAIL
    reduced, summary = reduce(text)
    (device,) = devices(reduced)
    assert device[:4] == ["X0", "a", "g", "b"]
    assert field(device, "m") == 3
    assert field(device, "w") == pytest.approx(2e-6)
    assert field(device, "ng") == 1
    assert field(device, "ad") == pytest.approx(1e-12)
    assert field(device, "pd") == pytest.approx(3e-6)
    assert field(device, "as") == pytest.approx(5e-12)
    assert field(device, "ps") == pytest.approx(7e-6)
    assert summary["transistors_before"] == 3 and summary["transistors_after"] == 1


def test_swapped_order_gives_the_same_device():
    x0 = mos("X0", "a", "g", "b", ad="1p", pd="2u", as_="5p", ps="4u")
    x1 = mos("X1", "b", "g", "a", ad="5p", pd="4u", as_="1p", ps="2u")
    first, second = HEAD + x0 + x1 + TAIL, HEAD + x1 + x0 + TAIL
    one, two = devices(reduce(first)[0])[0], devices(reduce(second)[0])[0]
    assert one[1:] == two[1:]
    assert field(one, "m") == 2


def test_devices_that_differ_stay_apart():
    text = HEAD + mos("X0", "a", "g", "b") + mos("X1", "a", "b", "g") + mos("X2", "a", "g", "b", l="0.25u") \
        + mos("X3", "a", "g", "b", model="sg13_lv_pmos") + mos("X4", "a", "g", "avss") \
        + mos("X5", "a", "g", "b", w="2u") + mos("X6", "a", "g", "b", ad="2p") + mos("X7", "b", "g", "a") + TAIL
    reduced, summary = reduce(text)
    # X7 turned round has its 1p drain junction on b and its 3p source junction on a, unlike X0
    assert len(devices(reduced)) == 8
    assert summary["transistors_after"] == 8


def test_shorted_dummies_join_whichever_way_round():
    text = HEAD + mos("X0", "a", "a", "a", ad="2p", pd="2u", as_="6p", ps="6u") \
        + mos("X1", "a", "a", "a", ad="6p", pd="6u", as_="2p", ps="2u") + TAIL
    (device,) = devices(reduce(text)[0])
    assert field(device, "m") == 2
    assert sorted((field(device, "ad"), field(device, "as"))) == pytest.approx([2e-12, 6e-12])


def test_multipliers_add_up():
    text = HEAD + mos("X0", "a", "g", "b").replace(" pre_layout", " m=2 pre_layout") + mos("X1", "a", "g", "b") + TAIL
    (device,) = devices(reduce(text)[0])
    assert field(device, "m") == 3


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
    text = HEAD + "X9 a b avss rppd l=6.8u w=0.5u\n" + mos("X0", "a", "g", "b") + "R0 a b 1e3\n" + TAIL
    lines = reduce(text)[0].splitlines()
    assert lines[0] == HEAD.strip()
    assert lines[1].startswith("X9 ") and lines[2].startswith("X0 ") and lines[3].startswith("R0 ")
    assert lines[-1] == ".ends"


def test_loose_nets_go_with_their_capacitors_and_ground_ties():
    # body touches no device and no port; r touches only the resistor; g only the port list
    text = (HEAD + "X9 a r avss rsil l=18u w=0.5u\n" + mos("X0", "a", "b", "b")
            + "C0 body avss 2f\nC1 body a 0.3f\nC2 r avss 0.5f\nC3 g avss 0.4f\nRfloat0 body 0 1e15\n" + TAIL)
    reduced, summary = reduce(text)
    names = [line.split()[0] for line in reduced.splitlines() if line[0] in "CR"]
    assert names == ["C2", "C3"]
    assert summary["loose_nets"] == 1
    assert summary["capacitance_ff"] == pytest.approx(3.2)
    assert summary["kept_ff"] == pytest.approx(0.9)


def test_a_net_on_a_device_is_not_loose_in_either_order():
    first = HEAD + "C0 n avss 1f\nX9 n a avss rppd l=1u w=1u\n" + mos("X0", "a", "g", "b") + TAIL
    second = HEAD + mos("X0", "a", "g", "n") + "C0 n avss 1f\n" + TAIL
    for text in (first, second):
        reduced, summary = reduce(text)
        assert "C0 n avss 1f" in reduced and summary["loose_nets"] == 0


@pytest.mark.parametrize("text", [
    HEAD + mos("X0", "a", "g", "b"),
    HEAD + mos("X0", "a", "g", "b") + "+ more\n" + TAIL,
    HEAD + mos("X0", "a", "g", "b", w="1q") + TAIL,
    HEAD + mos("X0", "a", "g", "b") + "C0 a b\n" + TAIL,
    HEAD + "C0 a b 1f\n" + TAIL,
    HEAD + mos("X0", "a", "g", "b") + "X9 a\n" + TAIL,
    mos("X0", "a", "g", "b") + TAIL,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        reduce(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()


def rsil(name, first, second, l="2u", w="0.5u"):
    return f"{name} {first} {second} avss rsil l={l} w={w}\n"


def resistors(text):
    return [line.split() for line in text.splitlines() if " rsil " in line or " rppd " in line]


def test_series_segments_join_into_one_device_of_their_summed_length():
    text = (HEAD + rsil("X1", "a", "j1", l="2u") + rsil("X2", "j1", "j2", l="3u") + rsil("X3", "j2", "b", l="5u")
            + mos("X0", "a", "g", "b") + "C0 j1 avss 2f\nC1 j2 g 0.4f\n" + TAIL)
    reduced, summary = reduce(text)
    (device,) = resistors(reduced)
    assert device[:5] == ["X1", "a", "b", "avss", "rsil"]
    assert field(device, "l") == pytest.approx(10e-6)
    assert summary["joints"] == 2
    caps = sorted(line for line in reduced.splitlines() if line.startswith("C"))
    assert caps == ["C0_0 a avss 1e-15", "C0_1 b avss 1e-15", "C1_0 a g 2e-16", "C1_1 b g 2e-16"]


def test_segments_listed_backwards_give_the_same_device():
    text = (HEAD + rsil("X3", "j2", "b", l="5u") + rsil("X2", "j2", "j1", l="3u") + rsil("X1", "j1", "a", l="2u")
            + mos("X0", "a", "g", "b") + TAIL)
    (device,) = resistors(reduce(text)[0])
    assert sorted(device[1:3]) == ["a", "b"]
    assert field(device, "l") == pytest.approx(10e-6)


@pytest.mark.parametrize("extra, second", [
    (mos("X5", "j1", "g", "b"), rsil("X2", "j1", "b")),
    ("", rsil("X2", "j1", "b", w="1u")),
    ("", "X2 j1 b avss rppd l=2u w=0.5u\n"),
])
def test_joints_on_other_devices_or_unlike_segments_stay(extra, second):
    text = HEAD + rsil("X1", "a", "j1") + second + extra + mos("X0", "a", "g", "b") + TAIL
    reduced, summary = reduce(text)
    assert len(resistors(reduced)) == 2 and summary["joints"] == 0


def test_a_port_between_segments_stays():
    text = HEAD + rsil("X1", "a", "g") + rsil("X2", "g", "b") + mos("X0", "a", "g", "b") + TAIL
    assert len(resistors(reduce(text)[0])) == 2


def test_a_ring_of_segments_fails():
    text = HEAD + rsil("X1", "j1", "j2") + rsil("X2", "j2", "j1") + mos("X0", "a", "g", "b") + TAIL
    with pytest.raises(NetlistError):
        reduce(text)
