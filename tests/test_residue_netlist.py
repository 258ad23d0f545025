import pytest

from layout import residue_netlist

MERGED = """* peggain_core, extracted by Magic
.subckt peggain_core rfin gate_feed g1 src out hg iref vdd vss
Xmerged1 out vcas d1 vss sg13_lv_nmos w=3u l=0.25u m=100
Xmerged2 src g1 d1 vss sg13_lv_nmos w=0.86u l=0.13u m=140
X168 g1 src cap_cmim l=13.7u w=13.7u
Cw0 d1 g1 9.4e-15
.ends peggain_core
"""


def test_residue_goes_between_the_landings_and_m1():
    text = residue_netlist.with_residue(MERGED, 2.111, 0.3837)

    lines = text.splitlines()
    assert "Xmerged2 src_device g1_device d1 vss sg13_lv_nmos w=0.86u l=0.13u m=140" in lines
    assert "X168 g1 src cap_cmim l=13.7u w=13.7u" in lines
    assert "Cw0 d1 g1 9.4e-15" in lines
    assert lines[-3:] == ["rg1_path g1 g1_device 2.111", "rsrc_path src src_device 0.3837", ".ends peggain_core"]


@pytest.mark.parametrize(
    "text, reason",
    [
        (MERGED.replace("Xmerged2 src g1", "Xmerged2 g1 src"), "found 0"),
        (MERGED.replace("X168 g1 src cap_cmim", "Xmerged5 src g1 d1 vss sg13_lv_nmos"), "found 2"),
        (MERGED.replace(".ends peggain_core\n", ""), "one '.ends peggain_core'"),
    ],
    ids=["no_input_device", "two_input_devices", "no_end"],
)
def test_unexpected_netlist_fails(text, reason):
    with pytest.raises(residue_netlist.NetlistError, match=reason):
        residue_netlist.with_residue(text, 2.0, 0.4)


def test_missing_gds_fails(tmp_path, capsys):
    netlist = tmp_path / "merged.spice"
    netlist.write_text(MERGED)

    assert residue_netlist.main([str(tmp_path / "absent.gds"), str(netlist), str(tmp_path / "out.spice")]) == 2
    assert "absent.gds: file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
