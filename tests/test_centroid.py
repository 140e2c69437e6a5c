import pytest

from revsd import centroid

# 2 x 2 um pitch in units of 0.005 um; a ring of VSS dummies around four active columns
PITCH = 400


def unit(column, row, top, bottom, size=2236):
    x, y = column * PITCH, row * PITCH
    return (f'device csubckt sky130_fd_pr__cap_mim_m3_1 {x} {y} {x + 1} {y + 1} '
            f'w={size} l={size} "None" "{top}" 8576 0 "{bottom}" 0 1,1')


def ext(plan):
    lines = ["scale 1000 1 500000"]
    for column in range(6):
        for row in range(4):
            if column in (0, 5) or row in (0, 3):
                lines.append(unit(column, row, "VSS", "VSS"))
    for (column, row), (top, bottom) in plan.items():
        lines.append(unit(column, row, top, bottom))
    return "\n".join(lines) + "\n"


# common centroid: each side's integrating units on a diagonal, sampling units on the other
GOOD = {
    (1, 1): ("OUTP", "vgp"), (4, 2): ("OUTP", "vgp"), (1, 2): ("OUTN", "vgn"), (4, 1): ("OUTN", "vgn"),
    (2, 1): ("a_1_2#", "bsp"), (3, 2): ("a_1_2#", "bsp"), (2, 2): ("a_3_4#", "bsn"), (3, 1): ("a_3_4#", "bsn"),
}


def figures(text):
    return centroid.offsets(*centroid.groups(centroid.parse_ext(text)))


def test_common_centroid_reads_zero():
    result = figures(ext(GOOD))
    assert result["groups"] == 4
    assert result["pairs"] == 2
    assert result["offset_um"] == pytest.approx(0, abs=1e-9)


def test_swapped_units_move_both_groups():
    plan = dict(GOOD)
    plan[(2, 2)], plan[(3, 2)] = GOOD[(3, 2)], GOOD[(2, 2)]
    result = figures(ext(plan))
    # bsp now sits on column 2 twice, 1 um left of the centre; bsn 1 um right
    assert result["offset_um_bsp"] == pytest.approx(1.0)
    assert result["offset_um_bsn"] == pytest.approx(1.0)
    assert result["offset_um"] == pytest.approx(1.0)
    assert result["pair_um_bsn"] == pytest.approx(0, abs=1e-9)


def test_worst_group_in_either_order():
    moved = dict(GOOD)
    moved[(1, 1)], moved[(1, 2)] = GOOD[(1, 2)], GOOD[(1, 1)]
    lines = ext(moved).splitlines()
    for order in (lines, [lines[0]] + lines[:0:-1]):
        result = figures("\n".join(order))
        assert result["offset_um"] == pytest.approx(1.0)


def test_single_units_count_only_as_a_pair():
    plan = {(1, 1): ("OUTP", "vgp"), (4, 2): ("OUTN", "vgn")}
    result = figures(ext(plan))
    assert result["offset_um_outp_vgp"] == pytest.approx(10 ** 0.5)
    assert result["offset_um"] == pytest.approx(0, abs=1e-9)
    shifted = {(1, 1): ("OUTP", "vgp"), (3, 2): ("OUTN", "vgn")}
    assert figures(ext(shifted))["offset_um"] == pytest.approx(1.0)


def test_pitch_follows_the_scale_line():
    text = ext(GOOD).replace("scale 1000 1 500000", "scale 1000 1 1000000")
    plan = dict(GOOD)
    plan[(2, 2)], plan[(3, 2)] = GOOD[(3, 2)], GOOD[(2, 2)]
    doubled = ext(plan).replace("scale 1000 1 500000", "scale 1000 1 1000000")
    assert figures(text)["offset_um"] == pytest.approx(0, abs=1e-9)
    assert figures(doubled)["offset_um"] == pytest.approx(2.0)


# Cs of int1's kind: three units and a unit 4 on each side, all sharing the bottom plate
UNIT4 = {
    (4, 1): ("a_1_2#", "bsp"), (2, 2): ("a_1_2#", "bsp"), (3, 2): ("a_1_2#", "bsp"), (1, 1): ("a_9_9#", "bsp"),
    (2, 1): ("a_3_4#", "bsn"), (3, 1): ("a_3_4#", "bsn"), (1, 2): ("a_3_4#", "bsn"), (4, 2): ("a_7_7#", "bsn"),
}


def split_figures(text):
    centre, named = centroid.groups(centroid.parse_ext(text))
    return centroid.offsets(centre, named, centroid.parts(named))


def test_units_4_point_symmetric_read_zero():
    result = split_figures(ext(UNIT4))
    assert result["parts"] == 4
    assert result["part_pair_um_bsn_1u"] == pytest.approx(0, abs=1e-9)
    assert result["part_pair_um_bsn_3u"] == pytest.approx(0, abs=1e-9)
    assert result["offset_um"] == pytest.approx(0, abs=1e-9)


def test_units_4_in_one_row_show():
    # both units 4 in row 1, their midpoint half a pitch below the centre, while each side's
    # four units still centre on it
    plan = {
        (1, 1): ("a_1_2#", "bsp"), (2, 2): ("a_1_2#", "bsp"), (4, 2): ("a_1_2#", "bsp"), (3, 1): ("a_9_9#", "bsp"),
        (4, 1): ("a_3_4#", "bsn"), (1, 2): ("a_3_4#", "bsn"), (3, 2): ("a_3_4#", "bsn"), (2, 1): ("a_7_7#", "bsn"),
    }
    result = split_figures(ext(plan))
    assert result["offset_um_bsp"] == pytest.approx(0, abs=1e-9)
    assert result["pair_um_bsn"] == pytest.approx(0, abs=1e-9)
    assert result["part_pair_um_bsn_1u"] == pytest.approx(1.0)
    assert result["offset_um"] == pytest.approx(1.0)


def test_parts_that_cannot_pair_fail():
    even = dict(UNIT4)
    even[(1, 1)] = ("a_1_3#", "bsp")
    even[(4, 1)] = ("a_1_3#", "bsp")
    with pytest.raises(centroid.ExtractionError):
        split_figures(ext(even))
    unmatched = dict(UNIT4)
    unmatched[(4, 2)] = ("a_3_4#", "bsn")
    with pytest.raises(centroid.ExtractionError):
        split_figures(ext(unmatched))


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(centroid.ExtractionError):
        figures(ext(GOOD).replace("scale 1000 1 500000\n", ""))
    with pytest.raises(centroid.ExtractionError):
        figures("scale 1000 1 500000\n")
    garbled = ext(GOOD).replace(' 8576 0 "vgp"', "", 1)
    with pytest.raises(centroid.ExtractionError):
        figures(garbled)
    unpaired = {(1, 1): ("OUTP", "vgp"), (4, 2): ("OUTP", "vgp")}
    with pytest.raises(centroid.ExtractionError):
        figures(ext(unpaired))


def test_missing_layout_exits_nonzero(tmp_path):
    assert centroid.main([str(tmp_path / "none.gds"), "int1"]) == 1


def test_netlist_groups_match_the_extraction():
    netlist = "\n".join([
        "X1 OUTP vgp sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18",
        "X2 OUTP vgp sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18",
        "X3 OUTN vgn sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18",
        "X4 OUTN vgn sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18",
        "X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18",
        "X6 cmfb OUTP sky130_fd_pr__cap_mim_m3_1 l=9 w=9",
    ])
    assert centroid.sizes(centroid.groups(centroid.parse_netlist(netlist))[1]) == [2, 2]
    with pytest.raises(centroid.ExtractionError):
        centroid.parse_netlist("X1 a b sky130_fd_pr__cap_mim_m3_1 w=11.18")
