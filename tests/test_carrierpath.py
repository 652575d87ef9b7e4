import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import carrierpath  # noqa: E402
from carrierpath import SourceError  # noqa: E402

TOP = """.subckt codrift_vco vdd vss en vtune out_p out_n div16
xbuf vdd vss xp xn out_p out_n ib_buf vco_buf
xdiv2 vdd vss out_p out_n half_p half_n ib_div cml_div2
xc2c vdd vss half_p half_n half_cmos en_i ib_c2c cml2cmos
xdiv8 vdd vss half_cmos en_i div16 tspc_div8
cwhp half_p vss 5f
cwhc half_cmos vss 5f
cwd16 div16 vss 10f
.ends
"""


@pytest.mark.parametrize("cut, target", [
    (carrierpath.carrier_path, carrierpath.TARGET),
    (carrierpath.divider_path, carrierpath.DIVPATH_TARGET),
])
def test_committed_file_is_the_generator_output(cut, target):
    with open(carrierpath.SOURCE) as handle:
        expected = "\n".join(cut(handle.read().splitlines())) + "\n"
    with open(target) as handle:
        assert handle.read() == expected


def test_divider_chain_and_div16_port_are_dropped():
    lines = carrierpath.carrier_path(TOP.splitlines())
    assert lines[1] == ".subckt codrift_vco_carrier vdd vss en vtune out_p out_n"
    names = [line.split()[0] for line in lines[2:]]
    assert names == ["xbuf", "xdiv2", "cwhp", "xdc2c", ".ends"]


def test_source_whose_divider_is_renamed_fails():
    with pytest.raises(SourceError):
        carrierpath.carrier_path(TOP.replace("xdiv8 ", "xdivider ").splitlines())


def test_source_with_another_top_cell_fails():
    with pytest.raises(SourceError):
        carrierpath.carrier_path(TOP.replace("codrift_vco ", "other_top ").splitlines())


MACRO = """.subckt codrift_vco vdd vss en test band1 band0 vtune out_p out_n div16 atb1 atb0
* core, tank and correction loop
xcore vdd vss en_b vtune bank0 bank1 bank0_b bank1_b xp xn tap vcore body vco_core
xind xp tap xn ind_ct
xloop vdd vss vcore tap body loop_on loop_on_b en_i en_b ib_loop atb0 atb1 sdc_loop
* carrier path
xbuf vdd vss xp xn out_p out_n ib_buf vco_buf
xdiv2 vdd vss out_p out_n half_p half_n ib_div cml_div2
xc2c vdd vss half_p half_n half_cmos en_i ib_c2c cml2cmos
xdiv8 vdd vss half_cmos en_i div16 tspc_div8
* estimated wire loads
cwxp xp vss 8f
cwtap tap vss 15f
cwvc vcore vss 15f
cwbody body vss 15f
cwa0 atb0 vss 30f
cwa1 atb1 vss 30f
cwd16 div16 vss 10f
.ends
"""


def test_divider_path_drops_core_coil_and_loop():
    lines = carrierpath.divider_path(MACRO.splitlines())
    assert lines[1] == ".subckt codrift_vco_divpath vdd vss en test band1 band0 xp xn out_p out_n div16"
    names = [line.split()[0] for line in lines[2:]]
    assert names == ["*", "xbuf", "xdiv2", "voffset", "xc2c", "xdiv8", "*", "cwxp", "cwd16", "xdloop", ".ends"]
    assert "xc2c vdd vss half_p half_n_c2c half_cmos en_i ib_c2c cml2cmos" in lines


def test_divider_path_needs_the_converter_on_half_n():
    with pytest.raises(SourceError):
        carrierpath.divider_path(MACRO.replace("half_p half_n half_cmos", "half_p half_x half_cmos").splitlines())


def test_divider_path_without_the_loop_fails():
    with pytest.raises(SourceError):
        carrierpath.divider_path(MACRO.replace("xloop ", "xcorrection ").splitlines())
