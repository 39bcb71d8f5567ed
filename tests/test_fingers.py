from pathlib import Path

from lotrim import devices, fingers

CASES = Path(__file__).parent / "cases"


def combined(tmp_path):
    path = fingers.write(CASES / "fingers_extracted.sp", tmp_path)
    return path.read_text().splitlines()


def instance(lines, name):
    return next(line.split() for line in lines if line.split() and line.split()[0] == name)


def test_parallel_fingers_become_one_instance_with_m(tmp_path):
    lines = combined(tmp_path)
    first = instance(lines, "X0")
    assert first[-1] == "m=3"  # X0 and X2 as drawn, X1 with drain and source swapped
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_swapped_finger_keeps_its_junctions_with_its_nets(tmp_path):
    first = instance(combined(tmp_path), "X0")
    drain, source = first[1], first[3]
    settings = dict(word.split("=") for word in first[6:])
    by_net = {drain: (settings["ad"], settings["pd"]), source: (settings["as"], settings["ps"])}
    assert by_net == {"S_P": ("57f", "0.68u"), "tail": ("60f", "0.7u")}


def test_unlike_fingers_stay_apart(tmp_path):
    lines = combined(tmp_path)
    assert "m=" not in " ".join(instance(lines, "X3"))  # an edge finger: other junction
    assert instance(lines, "X4")[-1] == "m=2"           # X5 joins it across a continuation line
    assert "m=" not in " ".join(instance(lines, "X6"))  # another length
    assert "m=" not in " ".join(instance(lines, "X7"))  # another model


def test_other_lines_are_kept(tmp_path):
    lines = combined(tmp_path)
    assert "X8 tail VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=2" in lines
    assert "X9 S_P VSS rppd w=0.5u l=2u" in lines
    assert "Cw0 S_P VSS 1.5f" in lines
    assert "X10 S_N A_N tail VSS sg13_lv_nmos ad=57f pd=0.68u as=60f ps=0.7u w=0.3u l=0.13u $ a schematic comment" in lines
    assert lines[0].startswith("* Written by lotrim.fingers")


def test_fingers_of_another_subcircuit_are_not_joined_to_these(tmp_path):
    lines = combined(tmp_path)
    other = lines.index(".subckt other A_P S_P VSS")
    assert lines[other + 1].split()[-1] == "m=2"


def test_device_count_is_the_same_after_combining(tmp_path):
    path = fingers.write(CASES / "fingers_extracted.sp", tmp_path)
    before = devices.flatten(devices.subcircuits((CASES / "fingers_extracted.sp").read_text()), "core_path")
    after = devices.flatten(devices.subcircuits(path.read_text()), "core_path")
    count = lambda found: sum(device.fingers for device in found)
    assert count(before) == count(after) == 11
