# Schematic writer

import re

import pytest

from cleat.schematic import Sheet, symbol, symbol_pins, transmission_gate

# Pins of the op-amp's symbol, as blocks/ota_fc/ota_fc.sym draws them
OTA_SYMBOL = "blocks/ota_fc/ota_fc.sym"
OTA_NETS = {"INP": "VXN", "INN": "VXP", "OUTP": "OAP", "OUTN": "OAN", "VCMO": "VCMO", "IREF": "IREF",
            "CMFB_OUT": "CMFB", "CMFB_IN": "CMFB", "VDD": "VDD", "VSS": "VSS"}


def test_pins_of_a_symbol():
    pins = symbol_pins(OTA_SYMBOL)
    print(f"schematic: {OTA_SYMBOL} has pins {sorted(pins)}")
    assert pins["INP"] == (-160, -80)
    assert pins["OUTN"] == (160, 40)
    assert len(pins) == 10


def test_instance_labels_every_pin():
    sheet = Sheet(1.0, 0.13)
    sheet.instance("xota", OTA_SYMBOL, OTA_NETS, 1000, 2000)
    text = "\n".join(sheet.lines)

    # Check one label on a left pin and one on a right pin, each at its pin
    assert "C {lab_pin.sym} 840 1920 0 0 {name=l1 lab=VXN}" in text
    assert re.search(r"C \{lab_pin.sym\} 1160 2040 0 1 \{name=l\d+ lab=OAN\}", text)
    assert text.count("lab_pin.sym") == 10
    print("schematic: the instance has a label on each of its ten pins")


def test_instance_without_a_net_fails():
    nets = {pin: net for pin, net in OTA_NETS.items() if pin != "CMFB_IN"}
    with pytest.raises(ValueError, match="CMFB_IN"):
        Sheet(1.0, 0.13).instance("xota", OTA_SYMBOL, nets, 0, 0)
    print("schematic: an instance with a pin left without a net fails")


def test_instance_with_an_unknown_pin_fails():
    with pytest.raises(ValueError, match="ENABLE"):
        Sheet(1.0, 0.13).instance("xota", OTA_SYMBOL, {**OTA_NETS, "ENABLE": "EN"}, 0, 0)
    print("schematic: an instance with a net for a pin that the symbol lacks fails")


def test_symbol_without_pins_fails():
    with pytest.raises(ValueError, match="no pins"):
        symbol_pins("tests/cases/schematic/no_pins.sym")
    print("schematic: a symbol without pins fails")


def test_missing_symbol_fails():
    with pytest.raises(FileNotFoundError):
        symbol_pins("blocks/nokit/nokit.sym")
    print("schematic: a missing symbol fails")


def test_symbol_draws_only_its_rails():
    text = symbol([("VXP", "inout"), ("VSS", "inout")], "tests/test_schematic.py")
    assert "name=VSS dir=inout" in text
    assert "name=VDD" not in text
    print("schematic: a symbol without VDD draws no VDD pin")


def test_transmission_gate_sizes():
    text = transmission_gate("test gate", 8, 16, "tests/test_schematic.py")
    devices = re.findall(r"\{name=(M\w+) l=(\S+) w=(\S+) ng=(\d+)", text)
    print(f"schematic: transmission gate devices {devices}")
    assert devices == [("MN", "0.13u", "8u", "8"), ("MP", "0.13u", "16u", "16")]
    assert "lab=CLKB" in text
