import re

import pytest

import supply_split


def test_every_block_gets_its_ammeter_and_no_vpwr_pin_is_left():
    macro = (supply_split.ROOT / "spice" / "brz_macro.spice").read_text()
    text = supply_split.split_macro(macro)
    for block in supply_split.BLOCKS:
        assert f"vsupply_{block} VPWR vpwr_{block} 0" in text
    instances = [line for line in supply_split.statements(text) if line.startswith("x")]
    assert instances and not any(" VPWR " in f" {line} " for line in instances)


def test_array_keeps_vpre_and_vpwr_apart():
    macro = (supply_split.ROOT / "spice" / "brz_macro.spice").read_text()
    array = next(line for line in supply_split.statements(supply_split.split_macro(macro))
                 if line.startswith("xarray"))
    assert array.split()[-4:] == ["vpwr_array_vpre", "vpwr_array_vpwr", "VGND", "brz_array"]


def test_decoder_splits_predecode_from_wordline_drivers():
    decoder = (supply_split.ROOT / "spice" / "brz_decoder.spice").read_text()
    text = supply_split.split_decoder(decoder)
    assert re.search(r"VPWR_PREDECODE VPWR_WORDLINE VGND\s*$", supply_split.statements(text)[
        next(i for i, line in enumerate(supply_split.statements(text)) if line.startswith(".subckt"))])
    assert text.count("VPWR_PREDECODE VGND brz_predecoder") == 2
    assert text.count("VPWR_WORDLINE VGND brz_wordline_driver") == 16


def test_instance_outside_every_block_fails():
    macro = ".subckt brz_macro A VPWR VGND\nxspare A VPWR VGND brz_spare\n.ends\n"
    with pytest.raises(supply_split.SplitError, match="xspare"):
        supply_split.split_macro(macro)
