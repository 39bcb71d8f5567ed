from pathlib import Path

from lotrim import devices

CASES = Path(__file__).parent / "cases"


def flat(name):
    return list(devices.flatten(devices.subcircuits((CASES / name).read_text()), "core_path"))


def test_hierarchy_names_nets_as_the_extraction_does():
    found = {device.path: device for device in flat("core_hierarchy.sp")}
    assert set(found) == {"xcore.xm1", "xcore.xm2", "xtune.xt", "xtune.xp"}
    assert found["xcore.xm1"].gate == "a_p"
    assert found["xcore.xm1"].channel == frozenset({"xcore_tail", "vss"})
    assert found["xcore.xm2"].channel == frozenset({"x_p", "xcore_tail"})
    assert found["xcore.xm1"].fingers == 16


def test_leg_fingers_follow_the_instance_parameter():
    found = {device.path: device for device in flat("core_hierarchy.sp")}
    assert found["xtune.xt"].fingers == 4
    assert found["xtune.xp"].kind == "p"
    assert found["xtune.xp"].channel == frozenset({"x_p", "xtune_tail"})


def test_extraction_finds_each_finger_with_swapped_drain():
    doubler = devices.find(flat("core_flat.sp"), "n", "a_p", "xcore_tail")
    assert sorted(device.path for device in doubler) == ["x0", "x1"]
    assert all(device.fingers == 1 for device in doubler)


def test_dummy_matches_no_group():
    assert devices.find(flat("core_flat.sp"), "n", "vss", "xcore_tail") == []
