import klayout.db as db
import pytest

from layout import rules


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer name, left, bottom, right, top) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer_name, *box in shapes:
        index = layout.layer(*rules.LAYERS[layer_name])
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def names(path):
    return [violation.rule for violation in rules.check(path)]


def parallel(layer, width, run, space, length=None):
    """A wide line and a narrow neighbour running beside it for run um at space um."""
    length = length if length is not None else run + 4
    return [
        (layer, 0, 0, length, width),
        (layer, 2, width + space, 2 + run, width + space + 0.3),
    ]


# wide-line spacing: each threshold from both sides

WIDE_CASES = [
    # layer, width, run, space, broken rule or None
    ("Metal1", 0.31, 2.0, 0.22, None),
    ("Metal1", 0.31, 2.0, 0.215, "M1.e"),
    ("Metal1", 0.30, 2.0, 0.20, None),
    ("Metal1", 0.305, 2.0, 0.20, "M1.e"),
    ("Metal1", 0.31, 1.0, 0.20, None),
    ("Metal1", 0.31, 1.01, 0.20, "M1.e"),
    ("Metal1", 10.01, 11.0, 0.6, None),
    ("Metal1", 10.01, 11.0, 0.59, "M1.f"),
    ("Metal1", 10.0, 11.0, 0.5, None),
    ("Metal1", 10.01, 10.0, 0.5, None),
    ("Metal1", 10.01, 10.01, 0.5, "M1.f"),
    ("Metal2", 0.40, 2.0, 0.24, None),
    ("Metal2", 0.40, 2.0, 0.235, "Mn.e"),
    ("Metal3", 0.39, 2.0, 0.22, None),
    ("Metal3", 0.395, 2.0, 0.22, "Mn.e"),
    ("Metal4", 0.40, 1.0, 0.22, None),
    ("Metal4", 0.40, 1.01, 0.22, "Mn.e"),
    ("Metal5", 0.40, 2.0, 0.235, "Mn.e"),
    ("Metal5", 10.01, 11.0, 0.6, None),
    ("Metal5", 10.01, 11.0, 0.55, "Mn.f"),
    ("Metal2", 10.0, 11.0, 0.55, None),
    ("Metal3", 10.01, 10.0, 0.55, None),
    ("Metal3", 10.01, 10.01, 0.55, "Mn.f"),
    ("TopMetal2", 5.01, 51.0, 5.0, None),
    ("TopMetal2", 5.01, 51.0, 4.99, "TM2.bR"),
    ("TopMetal2", 5.0, 51.0, 4.0, None),
    ("TopMetal2", 5.01, 50.0, 4.0, None),
    ("TopMetal2", 5.01, 50.01, 4.0, "TM2.bR"),
]


@pytest.mark.parametrize("layer, width, run, space, broken", WIDE_CASES)
def test_wide_line_spacing(tmp_path, layer, width, run, space, broken):
    found = names(write(tmp_path, parallel(layer, width, run, space)))
    assert found == ([broken] if broken else [])


def test_spacing_is_measured_on_both_sides(tmp_path):
    shapes = parallel("Metal2", 0.5, 2.0, 0.2)
    shapes.append(("Metal2", 2, -0.2 - 0.3, 4, -0.2))
    found = rules.check(write(tmp_path, shapes))
    assert [violation.rule for violation in found] == ["Mn.e", "Mn.e"]
    assert all("0.200 um" in violation.text for violation in found)


def test_violation_gives_its_place(tmp_path):
    found = rules.check(write(tmp_path, parallel("Metal1", 0.5, 2.0, 0.2)))
    left, bottom, right, top = found[0].box
    # the euclidean metric reaches a little past the ends of the neighbour
    assert (left, right) == pytest.approx((2.0, 4.0), abs=0.1)
    assert bottom == pytest.approx(0.5) and top == pytest.approx(0.7)


def test_two_wide_lines_on_other_layers_do_not_interact(tmp_path):
    shapes = [("Metal1", 0, 0, 10, 1), ("Metal2", 0, 1.1, 10, 2.1)]
    assert names(write(tmp_path, shapes)) == []


# latch-up tie distance

def tie(left, bottom):
    return [
        ("Activ", left, bottom, left + 1, bottom + 1),
        ("pSD", left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2),
        ("Cont", left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56),
    ]


@pytest.mark.parametrize("far_edge, broken", [(19.9, None), (20.1, "LU.b")])
def test_tie_distance_edge(tmp_path, far_edge, broken):
    # tie from x = 0 to 1; the n+ area ends far_edge um right of the tie
    shapes = tie(0, 0) + [("Activ", 1 + far_edge - 2, 0, 1 + far_edge, 1)]
    assert names(write(tmp_path, shapes)) == ([broken] if broken else [])


def test_tie_distance_counts_every_part(tmp_path):
    # one end sits beside the tie, the other 30 um away
    shapes = tie(0, 0) + [("Activ", 3, 0, 31, 1)]
    found = rules.check(write(tmp_path, shapes))
    assert [violation.rule for violation in found] == ["LU.b"]
    assert found[0].box[0] == pytest.approx(21.0, abs=0.05)


def test_tie_distance_is_euclidean(tmp_path):
    # 14.5 um right and 14.5 um up of the tie's corner is 20.5 um away, though each axis is under 20
    shapes = tie(0, 0) + [("Activ", 15.5, 15.5, 16, 16)]
    assert names(write(tmp_path, shapes)) == ["LU.b"]


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    assert names(write(tmp_path, shapes)) == []


def test_p_plus_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("pSD", 39.8, -0.2, 41.2, 1.2)]
    assert names(write(tmp_path, shapes)) == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = tie(0, 0)[:2] + [("Activ", 3, 0, 4, 1)]
    assert names(write(tmp_path, shapes)) == ["LU.b"]


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + [("NWell", -1, -1, 2, 2), ("Activ", 3, 0, 4, 1)]
    assert names(write(tmp_path, shapes)) == ["LU.b"]


def test_no_tie_at_all(tmp_path):
    assert names(write(tmp_path, [("Activ", 0, 0, 1, 1)])) == ["LU.b"]


# inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(tmp_path / "missing.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_named_cell_must_exist(tmp_path):
    path = write(tmp_path, tie(0, 0))
    with pytest.raises(rules.RuleError, match="no cell"):
        rules.check(path, "mcc")


def test_command_exit_codes(tmp_path, capsys):
    clean = write(tmp_path, tie(0, 0) + [("Activ", 3, 0, 4, 1)], "clean.gds")
    broken = write(tmp_path, parallel("Metal1", 0.5, 2.0, 0.2), "broken.gds")
    assert rules.main([str(clean)]) == 0
    assert rules.main([str(broken)]) == 1
    shown = capsys.readouterr().out
    assert "M1.e Metal1 at (1.9" in shown and "space 0.200 um against 0.22 um" in shown
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
