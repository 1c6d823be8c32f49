import importlib.util
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("implant_check", ROOT / "layout" / "implant_check.py")
implant_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(implant_check)

DIFF, NSDM, PSDM = (65, 20), (93, 44), (94, 20)


def write(path, shapes, cells=1):
    library = gdstk.Library()
    for index in range(cells):
        cell = library.new_cell(f"top{index}")
        for (layer, datatype), corner, opposite in shapes:
            cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def diffusion(implant, left=0.125, right=0.125):
    return [(DIFF, (0, 0), (1, 1)), (implant, (-left, -0.125), (1 + right, 1.125))]


@pytest.mark.parametrize("implant", [NSDM, PSDM])
def test_exact_enclosure_passes(tmp_path, implant):
    assert implant_check.violations(write(tmp_path / "a.gds", diffusion(implant))) == []


@pytest.mark.parametrize("implant, rule", [(NSDM, "nsd.5a"), (PSDM, "psd.5a")])
def test_half_enclosure_found_on_its_side(tmp_path, implant, rule):
    found = implant_check.violations(write(tmp_path / "a.gds", diffusion(implant, right=0.06)))
    assert len(found) == 1
    name, (x, y) = found[0]
    assert name == rule
    assert 1.0 < x < 1.125 and y == pytest.approx(0.5, abs=0.01)

    found = implant_check.violations(write(tmp_path / "b.gds", diffusion(implant, left=0.06)))
    assert len(found) == 1
    assert -0.125 < found[0][1][0] < 0


def test_shape_goes_to_the_implant_covering_most(tmp_path):
    # diffusion 1 um wide, one implant over its left 0.7 um and the other over the rest
    for first, second, rule in ((NSDM, PSDM, "nsd.5a"), (PSDM, NSDM, "psd.5a")):
        shapes = [(DIFF, (0, 0), (1, 1)), (first, (-0.2, -0.2), (0.7, 1.2)), (second, (0.7, -0.2), (1.2, 1.2))]
        found = implant_check.violations(write(tmp_path / f"{rule}.gds", shapes))
        assert found and {name for name, _ in found} == {rule}


def test_bare_diffusion_reported(tmp_path):
    found = implant_check.violations(write(tmp_path / "a.gds", [(DIFF, (0, 0), (1, 1))]))
    assert found == [("no implant", (0.5, 0.5))]


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(OSError):
        implant_check.violations(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(OSError):
        implant_check.violations(garbled)
    with pytest.raises(ValueError, match="no diffusion"):
        implant_check.violations(write(tmp_path / "empty.gds", [(NSDM, (0, 0), (1, 1))]))
    with pytest.raises(ValueError, match="2 top cells"):
        implant_check.violations(write(tmp_path / "two.gds", diffusion(NSDM), cells=2))
    with pytest.raises(ValueError, match="no cell"):
        implant_check.violations(write(tmp_path / "a.gds", diffusion(NSDM)), "other")


def test_drawn_line_enclosed(tmp_path):
    path = tmp_path / "delay_line.gds"
    subprocess.run([sys.executable, ROOT / "layout" / "delay_line.py", path], check=True, capture_output=True)
    assert implant_check.violations(path, "delay_line") == []
