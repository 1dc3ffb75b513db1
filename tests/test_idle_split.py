import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "idle_split", Path(__file__).resolve().parent.parent / "benches" / "idle_split.py")
idle_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle_split)

MACRO = """\
.subckt menvig_macro A0 Q0 SEL_EN VDD VSS
xsel_1 SEL_EN sel_b VDD VSS inv
xwl_2_0 wl_b wl_en_i VDD VSS inv
xdec a0_i sel_en_i wl_en_i sl0 wl0 VDD VSS row_decoder
xarr bl0 blb0 wl0 sl0 VDD VSS sram_array
xcol0 bl0 blb0 pre_n_0 wen_0 sae_0 D0 q0_i VDD VSS column
rq0 q0_i Q0 19.800
.ends menvig_macro
"""


def test_each_block_gets_its_own_supply():
    lines = idle_split.split(MACRO).splitlines()
    assert lines[0] == ".subckt menvig_macro_split A0 Q0 SEL_EN VDD_ARR VDD_DEC VDD_COL VDD_BUF VSS"
    assert lines[1] == "xsel_1 SEL_EN sel_b VDD_BUF VSS inv"
    assert lines[2] == "xwl_2_0 wl_b wl_en_i VDD_BUF VSS inv"
    assert lines[3].endswith(" VDD_DEC VSS row_decoder")
    assert lines[4].endswith(" VDD_ARR VSS sram_array")
    assert lines[5].endswith(" VDD_COL VSS column")
    assert lines[6] == "rq0 q0_i Q0 19.800"
    assert lines[7] == ".ends menvig_macro_split"


def test_instance_without_supply_fails():
    with pytest.raises(SystemExit):
        idle_split.split(MACRO.replace("xarr bl0 blb0 wl0 sl0 VDD VSS sram_array",
                                       "xarr bl0 blb0 wl0 sl0 sram_array"))
