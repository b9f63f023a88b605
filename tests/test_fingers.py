import pytest

from hawserclock.fingers import FingerError, count_devices, merge_fingers, number


def block(*lines):
    return "\n".join([".subckt cell a b c vdd vss", *lines, ".ends cell"])


def merged_lines(text):
    result, _, _ = merge_fingers(text)
    return [line for line in result.split("\n") if line.startswith("X")]


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_numbers():
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("0.475p") == pytest.approx(4.75e-13)
    assert number("1e-12") == pytest.approx(1e-12)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(FingerError):
        number("abc")


def test_fingers_fold_with_drain_sides_kept():
    text = block(
        "X0 a b c vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=4u l=0.2u",
        "X1 c b a vss sg13_lv_nmos ad=3p pd=30u as=4p ps=40u w=4u l=0.2u",
        "X2 a b c vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=4u l=0.2u")
    (line,) = merged_lines(text)
    words = line.split()
    assert words[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    values = parameters(line)
    # net a: 1 + 4 + 1 on its side, net c: 2 + 3 + 2
    assert float(values["m"]) == 3
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(7e-12 / 3)
    assert float(values["pd"]) == pytest.approx(20e-6)
    assert float(values["ps"]) == pytest.approx(70e-6 / 3)


def test_unlike_fingers_stay_apart():
    text = block(
        "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u",
        "X1 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.2u",
        "X2 a c c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u",
        "X3 a b vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u",
        "X4 a b c vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u")
    assert len(merged_lines(text)) == 5


def test_existing_multiplier_weights_the_mean():
    text = block(
        "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u m=3",
        "X1 a b c vss sg13_lv_nmos ad=5p pd=1u as=1p ps=1u w=4u l=0.2u")
    (line,) = merged_lines(text)
    values = parameters(line)
    assert float(values["m"]) == 4
    assert float(values["ad"]) == pytest.approx(2e-12)


def test_subcircuits_kept_apart_and_other_lines_kept():
    first = block("X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u",
                  "C0 a vss 1f",
                  "X1 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u")
    second = block("X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u")
    result, before, after = merge_fingers(first + "\n" + second)
    assert (before, after) == (3, 2)
    assert "C0 a vss 1f" in result
    assert count_devices(result) == 2


def test_schematic_lines_untouched():
    text = block("xm0 a b c vss sg13_lv_nmos w=1u l=0.5u m=16  $ mirror",
                 "xm1 a b c vss sg13_lv_nmos w=1u l=0.5u m=16",
                 "xm2 a b c vss sg13_lv_nmos w=1u l=0.5u",
                 "+ m=2")
    result, _, _ = merge_fingers(text)
    assert result == text


def test_garbled_netlists_fail():
    with pytest.raises(FingerError):
        merge_fingers(block("X0 a b c vss sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=4u l=0.2u"))
    with pytest.raises(FingerError):
        merge_fingers(block("X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u stray"))
    with pytest.raises(FingerError):
        merge_fingers(".subckt cell a\nX0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.2u")
    with pytest.raises(FingerError):
        merge_fingers("X0 a b c vss sg13_lv_nmos w=4u\n.ends cell")


def test_fingers_without_source_area_refused():
    with pytest.raises(FingerError, match="zero source area"):
        merge_fingers(block(
            "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=0 ps=0 w=4u l=0.2u",
            "X1 c b a vss sg13_lv_nmos ad=2p pd=2u as=0 ps=0 w=4u l=0.2u"))


def test_one_finger_with_source_area_merges_in_both_orders():
    sourced = "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=4u l=0.2u"
    bare = "X1 a b c vss sg13_lv_nmos ad=3p pd=3u as=0 ps=0 w=4u l=0.2u"
    for lines in ((sourced, bare), (bare, sourced)):
        (line,) = merged_lines(block(*lines))
        values = parameters(line)
        assert float(values["m"]) == 2
        assert float(values["ad"]) == pytest.approx(2e-12)
        assert float(values["as"]) == pytest.approx(1e-12)


def test_lone_device_without_source_area_kept():
    (line,) = merged_lines(block("X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=0 ps=0 w=4u l=0.2u"))
    assert float(parameters(line)["as"]) == 0
