import pytest

from bayside import merge_fingers


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if merge_fingers.parse_device(line)]


def test_parallel_fingers_become_one_device():
    lines = [".subckt pair A B VSS",
             "X0 A G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u",
             "X1 S G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u",
             "Cw0 A VSS 1e-15",
             ".ends pair"]
    merged = merge_fingers.merge(lines)
    found = devices(merged)
    assert len(found) == 1
    name, nodes, model, parameters = found[0]
    assert nodes == ("A", "G", "S", "VSS")
    assert merge_fingers.value(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "2"
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.0e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(0.5e-12)
    assert "Cw0 A VSS 1e-15" in merged


def test_other_gate_or_length_stays_apart():
    lines = [".subckt pair A B VSS",
             "X0 A G S VSS sg13_lv_nmos w=2u l=0.13u",
             "X1 A H S VSS sg13_lv_nmos w=2u l=0.13u",
             "X2 A G S VSS sg13_lv_nmos w=2u l=0.5u",
             "X3 A G S VSS sg13_lv_nmos w=3u l=0.13u ng=2",
             ".ends pair"]
    found = devices(merge_fingers.merge(lines))
    assert len(found) == 3
    widths = sorted(merge_fingers.value(parameters["w"]) for _, _, _, parameters in found)
    assert widths == pytest.approx([2e-6, 2e-6, 5e-6])
    assert sorted(parameters["ng"] for _, _, _, parameters in found) == ["1", "1", "3"]


def test_each_subcircuit_keeps_its_own_devices():
    lines = [".subckt one A VSS", "X0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u", ".ends one",
             ".subckt two A VSS", "X0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u", ".ends two"]
    merged = merge_fingers.merge(lines)
    assert merged.index(".ends one") < merged.index(".subckt two A VSS")
    assert len(devices(merged)) == 2


@pytest.mark.parametrize("line", ["X0 A G S VSS sg13_lv_nmos w=2x l=0.13u",
                                  "X0 A G S VSS sg13_lv_nmos l=0.13u",
                                  "X0 A G S VSS sg13_lv_nmos w=2u l=0.13u fingers"])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt pair A VSS", line, ".ends pair"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt pair A VSS", "X0 A G S VSS sg13_lv_nmos w=2u l=0.13u"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert merge_fingers.main() == 2
