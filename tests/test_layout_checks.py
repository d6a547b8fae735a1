import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import checks  # noqa: E402

# The layout checks need KLayout, which lives in the Python of PYTHON_EXE, so they run there.
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
BUILD = """
import json, sys, gdstk
spec = json.load(open(sys.argv[1]))
library = gdstk.Library()
cell = library.new_cell("tiny")
for layer, datatype, x0, y0, x1, y1 in spec["rects"]:
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
for text, layer, x, y in spec["labels"]:
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
library.write_gds(sys.argv[2])
"""

ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, NWELL, VIA1, MIM, METAL5 = 1, 5, 6, 8, 10, 14, 31, 19, 36, 67


def ptap(x, y):
    """A 1 um ptap with one contact and its Metal1 pad; returns the shapes."""
    return [[ACTIV, 0, x, y, x + 1.0, y + 0.6], [PSD, 0, x - 0.03, y - 0.03, x + 1.03, y + 0.63],
            [CONT, 0, x + 0.42, y + 0.22, x + 0.58, y + 0.38], [METAL1, 0, x + 0.3, y + 0.1, x + 0.7, y + 0.5]]


def layout(tmp_path, rects, labels=(("VSS", METAL1, 0.5, 0.3),), name="tiny.gds"):
    spec = tmp_path / (name + ".json")
    spec.write_text(json.dumps({"rects": rects, "labels": list(labels)}))
    path = tmp_path / name
    subprocess.run([PYTHON, "-c", BUILD, str(spec), str(path)], check=True)
    return path


def check(*args):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "checks.py"), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# VSS AS ONE METAL NET
def test_pieces_joined_only_through_the_substrate_fail(tmp_path):
    path = layout(tmp_path, ptap(0, 0) + ptap(5, 0))
    code, output = check("vss", path)
    assert code == 1
    assert "ptap at (5.500, 0.300) is off the VSS metal net" in output


def test_one_ptap_under_two_pieces_fails(tmp_path):
    rects = [[ACTIV, 0, 0, 0, 6, 0.6], [PSD, 0, -0.03, -0.03, 6.03, 0.63],
             [CONT, 0, 0.42, 0.22, 0.58, 0.38], [METAL1, 0, 0.3, 0.1, 0.7, 0.5],
             [CONT, 0, 5.42, 0.22, 5.58, 0.38], [METAL1, 0, 5.3, 0.1, 5.7, 0.5]]
    code, output = check("vss", layout(tmp_path, rects))
    assert code == 1
    assert "ptap at (3.000, 0.300) is off the VSS metal net" in output


@pytest.mark.parametrize("join", ["Metal1", "Metal2"])
def test_pieces_joined_in_metal_pass(tmp_path, join):
    if join == "Metal1":
        joint = [[METAL1, 0, 0.3, 0.1, 5.7, 0.5]]
    else:
        joint = [[METAL2, 0, 0.3, 0.1, 5.7, 0.5], [VIA1, 0, 0.405, 0.205, 0.595, 0.395],
                 [VIA1, 0, 5.405, 0.205, 5.595, 0.395]]
    code, output = check("vss", layout(tmp_path, ptap(0, 0) + ptap(5, 0) + joint))
    assert (code, output.strip().splitlines()[-1]) == (0, f"checks: VSS net of {tmp_path / 'tiny.gds'}: pass")


def test_pmos_diffusion_is_no_ptap(tmp_path):
    pmos = ptap(5, 0)[:3] + [[METAL1, 0, 5.3, 0.1, 5.7, 0.5], [NWELL, 0, 4.5, -0.5, 6.5, 1.1]]
    code, output = check("vss", layout(tmp_path, ptap(0, 0) + pmos))
    assert code == 0, output


def test_bottom_plate_and_probes_must_be_on_the_net(tmp_path):
    plate = [[METAL5, 0, 10, 0, 15, 5], [MIM, 0, 10.6, 0.6, 14.4, 4.4]]
    gate = [[GATPOLY, 0, 20, 0, 20.3, 0.3], [CONT, 0, 20.07, 0.07, 20.23, 0.23], [METAL1, 0, 19.95, 0, 20.35, 0.3]]
    probes = tmp_path / "probes.json"
    probes.write_text(json.dumps([["off finger gate", "GatPoly", 20.15, 0.15]]))
    code, output = check("vss", layout(tmp_path, ptap(0, 0) + plate + gate), "--probes", probes)
    assert code == 1
    assert "MIM bottom plate at (12.500, 2.500) is off the VSS metal net" in output
    assert "off finger gate at (20.150, 0.150) is off the VSS metal net" in output

    # the same, tied up from the ptap's Metal1
    ties = [[METAL1, 0, 0.3, 0.1, 20.35, 0.3], [VIA1, 0, 0.405, 0.105, 0.595, 0.295],
            [METAL2, 0, 0.3, 0.05, 12, 0.35]] + [[layer, 0, 11.7, 0.1, 11.9, 0.3] for layer in (29, 49, 66)]
    ties += [[layer, 0, 11.6, 0, 12.0, 0.4] for layer in (30, 50)]
    code, output = check("vss", layout(tmp_path, ptap(0, 0) + plate + gate + ties, name="tied.gds"), "--probes", probes)
    assert code == 0, output


def test_missing_label_fails(tmp_path):
    code, output = check("vss", layout(tmp_path, ptap(0, 0), labels=()))
    assert code == 1
    assert "no metal carries the VSS label" in output


def test_missing_or_garbled_input_fails(tmp_path):
    code, output = check("vss", tmp_path / "none.gds")
    assert code == 2 and "no such layout" in output
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, output = check("vss", garbled)
    assert code == 2 and "unreadable" in output
    code, output = check("vss", layout(tmp_path, ptap(0, 0)), "--cell", "other")
    assert code == 2 and "no cell other" in output
    bad = tmp_path / "bad.json"
    bad.write_text("[[1, 2")
    code, output = check("vss", layout(tmp_path, ptap(0, 0)), "--probes", bad)
    assert code == 2


# ROW WEIGHTS
NETLIST = """* extracted
.subckt slice VINP VINN GP0 GP4 P1 AP VSS
X0 VINP GP4 t4 VSS sg13_lv_nmos ad=1p pd=6u as=0.57p ps=3.38u w=3u l=0.13u
X1 VINN VSS t4 VSS sg13_lv_nmos w=3u l=0.13u
X2 t4 P1 AP VSS sg13_lv_nmos w=3u l=0.13u
X3 VINP GP0 t0 VSS sg13_lv_nmos w=0.5u l=0.13u
X4 t0 P1 AP VSS sg13_lv_nmos w=0.5u l=0.13u
X5 t4 VSS cap_cmim l=4.03u w=4.03u m=6
X6 t0 VSS cap_cmim l={side}u w={side}u
X7 VSS VSS cap_cmim l=4.03u w=4.03u
Cw0 t4 VSS 11.1e-15
Cw1 t4 P1 0.032f
Cw2 t4 GP4 27e-18
Cw3 t4 VINP 0.313f
Cw4 t4 VINN 0.312f
Cw5 t4 AP 0.398f
Cw6 t0 VSS {stub}f
Cw7 t0 VINP 0.057f
.ends slice
"""


def weights(tmp_path, side="4.03", stub="3.4", extra=""):
    path = tmp_path / "slice.spice"
    path.write_text(NETLIST.format(side=side, stub=stub).replace(".ends", extra + ".ends"))
    return checks.read_extraction(path)


def test_row_weight_known_answer(tmp_path):
    rows, wiring = weights(tmp_path)
    row = {row.node: row for row in rows}
    unit = 1.5 * 4.03 ** 2 + 0.04 * 4 * 4.03  # 25.006 fF, area and edge
    assert row["t4"].units == 6 and row["t4"].tap == "4P"
    assert row["t4"].weight == pytest.approx(unit + (11.1 + 0.032 + 0.027) / 6)
    assert row["t4"].inputs == pytest.approx({"VINP": 0.313, "VINN": 0.312})
    assert row["t4"].bus == pytest.approx(0.398)
    assert row["t0"].weight == pytest.approx(unit + 3.4)
    assert wiring[("VSS", "t4")] == pytest.approx(11.1)


def test_heavy_end_tap_fails_and_a_trimmed_one_passes(tmp_path):
    found, _ = checks.weight_problems(weights(tmp_path)[0])
    assert len(found) == 1 and found[0].startswith("t0 (tap 0P)")
    assert checks.weight_problems(weights(tmp_path, side="3.9")[0])[0] == []
    # too light fails as well
    assert len(checks.weight_problems(weights(tmp_path, side="3.80")[0])[0]) == 1


def test_unread_extraction_fails(tmp_path):
    with pytest.raises(checks.LayoutError, match="unexpected element"):
        weights(tmp_path, extra="R0 t4 t0 100\n")
    with pytest.raises(checks.LayoutError, match="cannot read the number"):
        weights(tmp_path, stub="3.4x")
    with pytest.raises(checks.LayoutError, match="no such netlist"):
        checks.read_extraction(tmp_path / "none.spice")
