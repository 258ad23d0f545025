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


LOAD = """* tuned_load, extracted by Magic
.subckt tuned_load out rfout vdd vload vss
Xmerged0 vload vss vload vload sg13_lv_pmos w=16.8u l=1u pre_layout=0 m=144 ad=4.1e-12 as=4.1e-12
Xmerged1 vss vss vss vss sg13_lv_pmos w=1u l=0.13u m=2
X80 out rfout cap_cmim l=22u w=22u
.ends tuned_load
"""


def test_channel_goes_between_the_rail_and_the_capacitor():
    text, inserted = residue_netlist.with_channel_resistance(LOAD)

    # 20.8 kohm/sq, 1 um long over 2419.2 um of width: 20.8e3 / (12 * 2419.2)
    assert inserted == [("Xmerged0", "vload", pytest.approx(0.7165, rel=1e-3))]
    lines = text.splitlines()
    assert "Xmerged0 vload_channel_xmerged0 vss vload_channel_xmerged0 vload sg13_lv_pmos w=16.8u l=1u pre_layout=0 m=144 ad=4.1e-12 as=4.1e-12" in lines
    assert "rxmerged0_channel vload vload_channel_xmerged0 0.7165" in lines
    assert "Xmerged1 vss vss vss vss sg13_lv_pmos w=1u l=0.13u m=2" in lines


def test_fingers_of_one_instance_give_the_same_channel():
    merged = residue_netlist.with_channel_resistance(LOAD)[1][0][2]
    schematic = "Xcsupply vload vss vload vload sg13_lv_pmos w=2419.2u l=1u ng=144\n"
    assert residue_netlist.with_channel_resistance(schematic)[1][0][2] == pytest.approx(merged)


def test_half_the_fingers_double_the_channel():
    half = LOAD.replace("m=144", "m=72")
    assert residue_netlist.with_channel_resistance(half)[1][0][2] == pytest.approx(2 * 0.7165, rel=1e-3)


@pytest.mark.parametrize(
    "text, reason",
    [
        (LOAD.replace("sg13_lv_pmos w=16.8u", "sg13_lv_nmos w=16.8u"), "no channel sheet resistance for sg13_lv_nmos"),
        (LOAD.replace(" l=1u pre", " pre"), "no l="),
        (LOAD.replace("m=144", "m=144 ng=2"), "both m= and ng="),
    ],
    ids=["nmos", "no_length", "m_and_ng"],
)
def test_unreadable_capacitor_fails(text, reason):
    with pytest.raises(residue_netlist.NetlistError, match=reason):
        residue_netlist.with_channel_resistance(text)


def test_wrong_count_of_capacitors_fails(tmp_path, capsys):
    netlist = tmp_path / "merged.spice"
    netlist.write_text(LOAD)

    assert residue_netlist.main([str(netlist), str(tmp_path / "out.spice"), "--mos-capacitors", "2"]) == 2
    assert "expected 2 MOS capacitors, found 1" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    assert residue_netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"), "--mos-capacitors", "1"]) == 2
    assert "absent.spice: file not found" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    netlist = tmp_path / "merged.spice"
    netlist.write_text(MERGED)

    arguments = [str(netlist), str(tmp_path / "out.spice"), "--gds", str(tmp_path / "absent.gds"), "--mos-capacitors", "0"]
    assert residue_netlist.main(arguments) == 2
    assert "absent.gds: file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
