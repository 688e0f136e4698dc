import pytest

import supply_split


def test_every_block_gets_its_ammeter_and_no_vpwr_pin_is_left():
    macro = (supply_split.ROOT / "spice" / "brz_macro.spice").read_text()
    text = supply_split.split_macro(macro)
    for block in supply_split.BLOCKS:
        assert f"vsupply_{block} VPWR vpwr_{block} 0" in text
    instances = [line for line in supply_split.statements(text) if line.startswith("x")]
    assert instances and not any(" VPWR " in f" {line} " for line in instances)


def test_core_keeps_vpre_rows_and_array_apart():
    macro = (supply_split.ROOT / "spice" / "brz_macro.spice").read_text()
    core = next(line for line in supply_split.statements(supply_split.split_macro(macro))
                if line.startswith("xcore"))
    assert core.split()[-5:] == ["vpwr_array_vpre", "vpwr_row_drivers", "vpwr_array_vpwr", "VGND",
                                 "brz_core"]


def test_core_splits_row_slices_from_array():
    core = (supply_split.ROOT / "spice" / "brz_core.spice").read_text()
    statements = supply_split.statements(supply_split.split_core(core))
    header = next(line for line in statements if line.startswith(".subckt"))
    assert header.split()[-4:] == ["VPRE", "VPWR_ROWS", "VPWR_ARRAY", "VGND"]
    assert sum(line.endswith("VPWR_ROWS VGND brz_row") for line in statements) == 16
    array = next(line for line in statements if line.startswith("xarray"))
    assert array.split()[-4:] == ["VPRE", "VPWR_ARRAY", "VGND", "brz_array"]


def test_instance_outside_every_block_fails():
    macro = ".subckt brz_macro A VPWR VGND\nxspare A VPWR VGND brz_spare\n.ends\n"
    with pytest.raises(supply_split.SplitError, match="xspare"):
        supply_split.split_macro(macro)
