import pytest

from huerta_pa import fingers

# Two copies of three fingers each as Magic writes them, the middle finger of the first copy with
# its diffusions in the other order, a shorted dummy finger, and a wiring capacitor.
EXTRACTED = """* cell, extracted by Magic
.subckt cell IN OUT VSS
X0 mid1 IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u
X1 VSS IN mid1 VSS sg13_hv_nmos ad=3p pd=12u as=4p ps=14u w=10u l=0.45u
X2 mid1 IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u
X3 mid2 IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u
X4 mid2 IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u
X5 mid2 IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u
X6 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=0 ps=0 w=10u l=0.45u
X7 OUT mid1 VSS rppd w=1u l=10u
Cw0 OUT VSS 1.5e-14
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_hv_nmos" in line}


def value(words, key):
    return fingers.number(next(word for word in words if word.startswith(key + "=")).split("=", 1)[1])


def test_fingers_of_one_copy_become_one_device():
    merged = devices(fingers.merge(EXTRACTED))
    assert sorted(merged) == ["X0", "X3", "X6"]
    first = merged["X0"]
    assert first[1:6] == ["mid1", "IN", "VSS", "VSS", "sg13_hv_nmos"]
    assert value(first, "w") == pytest.approx(30e-6)
    assert value(first, "ng") == 3
    # X1's drain side is its source here, so its as and ps count as drain
    assert value(first, "ad") == pytest.approx(8e-12)
    assert value(first, "as") == pytest.approx(5e-12)
    assert value(first, "pd") == pytest.approx(34e-6)
    assert value(merged["X3"], "ng") == 3
    assert value(merged["X6"], "ng") == 1


def test_copies_that_the_schematic_draws_apart_stay_apart():
    schematic = "\n".join(f"XM{k} MID2 IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1" for k in range(3))
    merged = devices(fingers.merge(EXTRACTED, fingers.schematic_copies(schematic)))
    assert sorted(merged) == ["X0", "X3", "X3_1", "X3_2", "X6"]
    assert value(merged["X3"], "w") == pytest.approx(10e-6)
    assert value(merged["X3_2"], "ng") == 1
    assert value(merged["X0"], "ng") == 3


def test_fingers_that_do_not_split_into_the_copies_fail():
    schematic = "\n".join(f"XM{k} MID2 IN VSS VSS sg13_hv_nmos w=5u l=0.45u" for k in range(2))
    with pytest.raises(fingers.MergeError, match="do not split"):
        fingers.merge(EXTRACTED, fingers.schematic_copies(schematic))


def test_other_lines_are_kept_in_place():
    lines = fingers.merge(EXTRACTED).splitlines()
    assert "X7 OUT mid1 VSS rppd w=1u l=10u" in lines
    assert "Cw0 OUT VSS 1.5e-14" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("old, new, message", [
    ("w=10u l=0.45u\nX1", "w=10u\nX1", "no l"),
    ("ad=3p pd=12u", "ad=3q pd=12u", "cannot read"),
    ("w=10u l=0.45u\nX2", "w=10u l=0.45u ng=2\nX2", "already has ng"),
])
def test_garbled_device_fails(old, new, message):
    with pytest.raises(fingers.MergeError, match=message):
        fingers.merge(EXTRACTED.replace(old, new, 1))
