import pytest
import klayout.db as db

from frontend import rules


def write(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um, into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def by_name(results, name):
    return [result for result in results if result.rule.name == name][0]


# N+ box outside a well, and a contacted substrate tie at a given gap
def nplus_and_tie(gap, nplus_width=2.0):
    return [
        (1, 0, 0, 0, nplus_width, 2),
        (1, 0, nplus_width + gap, 0, nplus_width + gap + 1, 2),
        (14, 0, nplus_width + gap - 0.2, -0.2, nplus_width + gap + 1.2, 2.2),
        (6, 0, nplus_width + gap + 0.4, 0.9, nplus_width + gap + 0.56, 1.06),
    ]


@pytest.mark.parametrize("gap, holds", [(17.5, True), (18.5, False)])
def test_latchup_just_inside_and_outside(tmp_path, gap, holds):
    path = write(tmp_path / "lu.gds", nplus_and_tie(gap))
    _, lu, _ = rules.measure(path)
    # the farthest N+ point is the box's far edge, gap + 2 um away
    assert lu.worst_um == pytest.approx(gap + 2.0, abs=0.05)
    assert (lu.worst_um <= rules.LATCHUP_UM) == holds
    assert rules.report(path) == holds


def test_latchup_ignores_nplus_in_a_well_and_uncontacted_ties(tmp_path):
    shapes = nplus_and_tie(5.0)
    shapes += [(1, 0, 100, 0, 102, 2), (31, 0, 99, -1, 103, 3)]  # N+ inside a well
    shapes += [(1, 0, 0, 3, 1, 4), (14, 0, -0.2, 2.8, 1.2, 4.2)]  # p+ without contact
    _, lu, _ = rules.measure(write(tmp_path / "lu.gds", shapes))
    assert lu.worst_um == pytest.approx(7.0, abs=0.05)


def test_latchup_without_tie_fails(tmp_path):
    path = write(tmp_path / "lu.gds", [(1, 0, 0, 0, 2, 2)])
    _, lu, _ = rules.measure(path)
    assert lu.worst_um is None
    assert not rules.report(path)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_picks_the_farthest_area(tmp_path, order):
    tie = [(1, 0, 0, 0, 1, 1), (14, 0, -0.2, -0.2, 1.2, 1.2), (6, 0, 0.4, 0.4, 0.56, 0.56)]
    near = (1, 0, 3, 0, 4, 1)  # 3 um away
    far = (1, 0, 12, 0, 13, 1)  # 12 um away
    areas = [near, far] if order == 0 else [far, near]
    _, lu, _ = rules.measure(write(tmp_path / "lu.gds", tie + areas))
    assert lu.worst_um == pytest.approx(12.0, abs=0.05)


# a wide line and a narrow neighbour at a given space over a given run
def pair(layer, width, space, run, length=None):
    length = length or run
    return [(layer, 0, 0, 0, length, width), (layer, 0, 0, width + space, run, width + space + 0.2)]


@pytest.mark.parametrize("layer, name, width, space, run, violations", [
    (8, "M1 wide", 0.5, 0.21, 5, 1),
    (8, "M1 wide", 0.5, 0.23, 5, 0),
    (8, "M1 wide", 0.3, 0.21, 5, 0),  # not wider than 0.3 um
    (8, "M1 wide", 0.5, 0.21, 0.9, 0),  # run under 1 um
    (8, "M1 wide", 0.5, 0.21, 1.1, 1),
    (30, "M3 wide", 0.4, 0.23, 5, 1),
    (30, "M3 wide", 0.4, 0.25, 5, 0),
    (30, "M3 wide", 0.38, 0.23, 5, 0),
    (50, "M4 10um", 11, 0.59, 11, 1),
    (50, "M4 10um", 11, 0.61, 11, 0),
    (50, "M4 10um", 11, 0.59, 9, 0),  # run under 10 um
    (134, "TM2 wide", 6, 4.9, 60, 1),
    (134, "TM2 wide", 6, 5.1, 60, 0),
    (134, "TM2 wide", 6, 4.9, 40, 0),
])
def test_spacing_just_inside_and_outside(tmp_path, layer, name, width, space, run, violations):
    path = write(tmp_path / "m.gds", pair(layer, width, space, run))
    _, _, spaces = rules.measure(path)
    result = by_name(spaces, name)
    assert result.violations == violations
    if violations:
        assert result.smallest_um == pytest.approx(space, abs=0.002)
        assert not rules.report(path)


@pytest.mark.parametrize("order", [0, 1])
def test_spacing_picks_the_smallest(tmp_path, order):
    lines = [(10, 0, 0, 0, 5, 1)]
    lines += [(10, 0, 0, 1.20, 5, 1.4), (10, 0, 0, -0.42, 5, -0.22)] if order == 0 else \
             [(10, 0, 0, -0.42, 5, -0.22), (10, 0, 0, 1.20, 5, 1.4)]
    _, _, spaces = rules.measure(write(tmp_path / "m.gds", lines))
    result = by_name(spaces, "M2 wide")
    assert result.smallest_um == pytest.approx(0.20, abs=0.002)
    assert result.violations == 2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(str(tmp_path / "none.gds"))
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    with pytest.raises(rules.RuleError):
        rules.measure(str(path))
    assert rules.main([str(path)]) == 1


def test_truncated_gds_fails(tmp_path):
    good = write(tmp_path / "good.gds", pair(8, 0.5, 0.3, 5))
    data = open(good, "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(rules.RuleError):
        rules.measure(str(path))
