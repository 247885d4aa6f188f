import pytest

from frontend import merge

HEAD = ["* cell, extracted", ".subckt cell A B G S"]
TAIL = [".ends cell"]


def devices(lines):
    return [merge.parse_device(line) for line in lines if merge.parse_device(line)]


def run(body):
    return merge.merge_lines(HEAD + body + TAIL)


def test_parallel_fingers_become_one_device():
    out = run([
        "X0 A G S S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=25u l=0.45u pre_layout=0",
        "X1 A G S S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=25u l=0.45u pre_layout=0",
        "X2 A G S S sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=25u l=0.45u pre_layout=0",
    ])
    (device,) = devices(out)
    parameters = device[6]
    assert merge.value(parameters["w"]) == pytest.approx(75e-6)
    assert merge.value(parameters["ad"]) == pytest.approx(3e-12)
    assert merge.value(parameters["as"]) == pytest.approx(9e-12)
    assert merge.value(parameters["ps"]) == pytest.approx(12e-6)
    assert parameters["ng"] == "3"
    assert out[0:2] == HEAD and out[-1] == TAIL[0]


@pytest.mark.parametrize("first, second", [("A", "S"), ("S", "A")])
def test_drain_and_source_in_either_order(first, second):
    other = "S" if first == "A" else "A"
    out = run([
        f"X0 {first} G {other} S sg13_hv_nmos ad=1p as=5p pd=1u ps=5u w=4u l=0.6u",
        f"X1 {second} G {'S' if second == 'A' else 'A'} S sg13_hv_nmos ad=2p as=7p pd=2u ps=7u w=4u l=0.6u",
    ])
    (device,) = devices(out)
    _, drain, _, source, _, _, parameters = device
    area = {drain: merge.value(parameters["ad"]), source: merge.value(parameters["as"])}
    # the junction on net A: 1p (X0's drain or source, whichever is A) plus X1's on A
    on_a_x0 = 1e-12 if first == "A" else 5e-12
    on_a_x1 = 2e-12 if second == "A" else 7e-12
    assert area["A"] == pytest.approx(on_a_x0 + on_a_x1)
    assert area["S"] == pytest.approx(15e-12 - on_a_x0 - on_a_x1)
    assert merge.value(parameters["w"]) == pytest.approx(8e-6)


@pytest.mark.parametrize("second", [
    "X1 A B S S sg13_hv_nmos w=4u l=0.6u",  # another gate
    "X1 A G S S sg13_hv_nmos w=4u l=0.45u",  # another length
    "X1 A G S S sg13_hv_pmos w=4u l=0.6u",  # another model
    "X1 A G S B sg13_hv_nmos w=4u l=0.6u",  # another bulk
])
def test_devices_that_differ_stay_apart(second):
    out = run(["X0 A G S S sg13_hv_nmos w=4u l=0.6u", second])
    assert len(devices(out)) == 2


def test_other_lines_are_kept():
    body = ["X0 A B S rhigh l=0.2m w=0.5u b=0", "X1 A B S rhigh l=0.2m w=0.5u b=0",
            "Cw0 A S 1.5e-15", "Rfloat0 B 0 1e15"]
    assert run(body) == HEAD + body + TAIL


def test_merge_stays_inside_each_subcircuit():
    lines = [".subckt one A G S", "X0 A G S S sg13_hv_nmos w=4u l=0.6u", ".ends one",
             ".subckt two A G S", "X0 A G S S sg13_hv_nmos w=4u l=0.6u", ".ends two"]
    assert len(devices(merge.merge_lines(lines))) == 2


@pytest.mark.parametrize("body", [
    ["X0 A G S S sg13_hv_nmos w=4u", "+ l=0.6u"],  # continuation
    ["X0 A G S S sg13_hv_nmos w=4x l=0.6u"],  # unreadable number
    ["X0 A G S S sg13_hv_nmos w=4u l=0.6u m=2"],  # multiplier
    ["X0 A G S S sg13_hv_nmos 4u 0.6u"],  # positional sizes
])
def test_garbled_lines_fail(body):
    with pytest.raises(merge.NetlistError):
        run(body)


def test_unclosed_subcircuit_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge_lines(HEAD + ["X0 A G S S sg13_hv_nmos w=4u l=0.6u"])


def test_missing_and_empty_files_fail(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert merge.main([str(empty), str(tmp_path / "out.spice")]) == 1


def test_file_round_trip(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("\n".join(HEAD + ["X0 A G S S sg13_hv_nmos w=4u l=0.6u"] * 2 + TAIL))
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert "ng=2" in (tmp_path / "out.spice").read_text()
