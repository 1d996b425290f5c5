# Netlist reader tests

from pathlib import Path

import pytest

from cleat.geometry import GridError
from cleat.netlist import Device, NetlistError, device, parse_number, read_devices

CASES = Path(__file__).resolve().parent / "cases"


def test_pair_sizes_are_read():
    print("netlist: pair.spice gives the sizes and nodes of all four devices")
    devices = read_devices(CASES / "pair.spice", "pair")

    # Check the main devices, one of them written over continuation lines
    for name, drain, gate in (("XM1", "DP", "INP"), ("XM2", "DN", "INN")):
        one = devices[name]
        assert (one.drain, one.gate, one.source, one.body) == (drain, gate, "TAIL", "VSS")
        assert one.model == "sg13_lv_nmos"
        assert one.kind == "nmos"
        assert (one.width_nm, one.length_nm, one.fingers, one.finger_width_nm) == (2000, 130, 4, 500)

    # Check the dummies
    for name, net in (("XMD1", "DP"), ("XMD2", "DN")):
        dummy = devices[name]
        assert (dummy.drain, dummy.gate, dummy.source) == (net, "VSS", net)
        assert (dummy.width_nm, dummy.length_nm, dummy.fingers, dummy.finger_width_nm) == (1000, 130, 2, 500)


def test_only_the_named_subcircuit_is_read():
    print("netlist: XM1 of bias is read only when bias is asked for")
    pair = read_devices(CASES / "pair.spice", "pair")
    assert sorted(name for name in pair if name.startswith("X")) == ["XM1", "XM2", "XMD1", "XMD2"]
    assert "R1" not in pair

    # Read the other subcircuit, whose XM1 is a pMOS
    bias = read_devices(CASES / "pair.spice", "bias")
    assert sorted(bias) == ["M1", "XM1"]
    assert bias["XM1"].kind == "pmos"
    assert (bias["XM1"].width_nm, bias["XM1"].length_nm, bias["XM1"].fingers) == (4000, 1000, 2)


def test_instance_lookup_with_and_without_prefix():
    print("netlist: M1 and XM1 name the same device, an unknown name is refused")
    devices = read_devices(CASES / "pair.spice", "pair")
    assert device(devices, "M1") is device(devices, "XM1")
    assert device(devices, "MD2") is device(devices, "XMD2")
    assert device(devices, "M1") is not device(devices, "M2")
    with pytest.raises(NetlistError) as caught:
        device(devices, "M9")
    assert "M9" in str(caught.value)
    assert "XM1" in str(caught.value)


def test_missing_file_fails(tmp_path):
    print("netlist: a missing file fails")
    with pytest.raises(NetlistError, match="no netlist"):
        read_devices(tmp_path / "absent.spice", "pair")


def test_missing_subcircuit_fails():
    print("netlist: a missing subcircuit fails")
    with pytest.raises(NetlistError, match="no subcircuit absent"):
        read_devices(CASES / "pair.spice", "absent")


def test_garbled_number_fails():
    print("netlist: w=abc fails when the width is read")
    devices = read_devices(CASES / "garbled_number.spice", "garbled_number")
    with pytest.raises(NetlistError) as caught:
        devices["XM1"].width_nm
    assert "abc" in str(caught.value)
    assert "XM1 w" in str(caught.value)


def test_garbled_device_line_fails():
    print("netlist: a device line without nodes or model fails")
    with pytest.raises(NetlistError, match="can't read device line 'XM2"):
        read_devices(CASES / "garbled_line.spice", "garbled_line")


def test_device_line_missing_nodes_fails():
    print("netlist: a MOS line with only drain and gate fails")
    with pytest.raises(NetlistError):
        devices = read_devices(CASES / "missing_nodes.spice", "missing_nodes")
        devices["XM1"].source


def test_continuation_with_nothing_before_fails():
    print("netlist: a continuation line at the top of the file fails")
    with pytest.raises(NetlistError, match="continuation with nothing before it"):
        read_devices(CASES / "leading_continuation.spice", "leading_continuation")


def test_off_grid_length_fails_when_read():
    print("netlist: l=0.1312u fails on the 5 nm grid when its length is read")
    devices = read_devices(CASES / "off_grid_length.spice", "off_grid_length")
    assert devices["XM1"].width_nm == 1000
    with pytest.raises(GridError, match="5 nm grid") as caught:
        devices["XM1"].length_nm
    assert "XM1 l" in str(caught.value)


def test_parse_number_units():
    print("netlist: SPICE scale letters and exponents")
    cases = {"2u": 2e-6, "130n": 130e-9, "0.13u": 0.13e-6, "0.13um": 0.13e-6, "1meg": 1e6, "3m": 3e-3,
             "10k": 1e4, "5f": 5e-15, "1e-6": 1e-6, "2.5E3": 2500.0, "-4p": -4e-12, "7": 7.0, "2U": 2e-6}
    for text, value in cases.items():
        assert parse_number(text) == pytest.approx(value, rel=1e-12), text
    for text in ("abc", "", "u", "1.2.3u", "--1"):
        with pytest.raises(NetlistError, match="can't read"):
            parse_number(text, "test value")


def test_finger_count_must_be_whole():
    print("netlist: ng=2.5 and ng=0 are refused, a missing ng means one finger")
    for count in ("2.5", "0"):
        half = Device("XM1", ["D", "G", "S", "B"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": count})
        with pytest.raises(NetlistError, match="no whole number of fingers"):
            half.fingers
    single = Device("XM1", ["D", "G", "S", "B"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u"})
    assert single.fingers == 1
    assert single.finger_width_nm == 1000


def test_missing_width_fails():
    print("netlist: a device without w fails by name")
    bare = Device("XM7", ["D", "G", "S", "B"], "sg13_lv_nmos", {"l": "0.13u"})
    with pytest.raises(NetlistError, match="XM7 has no parameter w"):
        bare.width_nm


def test_finger_width_off_the_grid_fails():
    print("netlist: w=1u over ng=3 leaves fingers off the grid")
    thirds = Device("XM1", ["D", "G", "S", "B"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "3"})
    with pytest.raises(GridError, match="XM1 finger width"):
        thirds.finger_width_nm
