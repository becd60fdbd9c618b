import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
UNIT_AREA_UM2 = 8.2 * 8.2   # one 100 fF cap_cmim unit


def size_um(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise ValueError(f"size {text} is not in um")
    return float(match.group(1))


def capacitors(path):
    found = []
    for number, line in enumerate(open(path), start=1):
        fields = line.split(";")[0].split("$")[0].split()
        if "cap_cmim" not in fields:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        found.append((number, fields[0], size_um(values["w"]), size_um(values["l"])))
    return found


NETLISTS = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))


def test_netlists_found():
    assert any(path.endswith("core.sp") for path in NETLISTS)


@pytest.mark.parametrize("path", NETLISTS, ids=os.path.basename)
def test_every_mim_cap_is_at_least_one_unit(path):
    small = [(number, name) for number, name, width, length in capacitors(path)
             if width * length < UNIT_AREA_UM2 - 1e-6]
    assert small == []


def test_sense_caps_are_whole_units():
    caps = capacitors(os.path.join(ROOT, "spice", "comparator.sp"))
    sense = [cap for cap in caps if re.fullmatch(r"xc[12][pn][a-z]?", cap[1])]
    assert len(sense) >= 4
    assert all(width == 8.2 and length == 8.2 for _, _, width, length in sense)


def test_a_small_cap_is_found(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text("xc1 a b cap_cmim w=6u l=6u\nxc2 a b cap_cmim w=8.2u l=8.2u\n")
    assert [name for _, name, w, l in capacitors(str(path)) if w * l < UNIT_AREA_UM2] == ["xc1"]


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("xc1 a b cap_cmim w=6 l=6u\n")
    with pytest.raises(ValueError):
        capacitors(str(path))
