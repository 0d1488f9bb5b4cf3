import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"
DBU = 0.001

# expected violations per case: (lu_b, wide_metal)
EXPECTED = {
    "clean": (0, 0),
    "lu_b_tie_first": (1, 0),
    "lu_b_n_plus_first": (1, 0),
    "lu_b_at_limit": (0, 0),
    "lu_b_beyond_limit": (1, 0),
    "lu_b_diagonal_within": (0, 0),
    "lu_b_diagonal_beyond": (1, 0),
    "lu_b_tie_without_contact": (1, 0),
    "lu_b_tie_in_nwell": (1, 0),
    "lu_b_nsd_block": (0, 0),
    "metal1_wide_first": (0, 1),
    "metal1_narrow_first": (0, 1),
    "metal1_at_limit": (0, 0),
    "metal1_below_limit": (0, 1),
    "metal1_width_at_limit": (0, 0),
    "metal1_run_at_limit": (0, 0),
    "metal1_run_beyond_limit": (0, 1),
    "metal1_both_wide": (0, 1),
    "metaln_at_limit": (0, 0),
    "metaln_below_limit": (0, 4),
    "metaln_width_at_limit": (0, 0),
    "wide10_violation": (0, 2),
    "wide10_at_limit": (0, 0),
    "wide10_run_at_limit": (0, 0),
    "wide10_width_at_limit": (0, 0),
    "topmetal2_violation": (0, 1),
    "topmetal2_at_limit": (0, 0),
    "topmetal2_run_at_limit": (0, 0),
    "topmetal2_width_at_limit": (0, 0),
    "topmetal2_inductor": (0, 0),
}

RESULT = re.compile(r"^(\S+) (lu_b|wide_metal)_violations = (\d+)$")


# GDSII writing

def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def integers(*values):
    return struct.pack(f">{len(values)}h", *values)


def longs(*values):
    return struct.pack(f">{len(values)}i", *values)


def text(value):
    data = value.encode("ascii")
    return data + b"\0" * (len(data) % 2)


def real8(value):
    """GDSII eight-byte real: sign, excess-64 power of 16, 56-bit fraction."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 0
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    fraction = round(value * 2**56)
    return bytes([sign | (exponent + 64)]) + fraction.to_bytes(7, "big")


def gds_bytes(cells):
    """cells: {name: [(layer, datatype, x1, y1, x2, y2) in um]}, each cell a top cell."""
    stamp = integers(2024, 1, 1, 0, 0, 0, 2024, 1, 1, 0, 0, 0)
    data = record(0x00, 0x02, integers(600))
    data += record(0x01, 0x02, stamp)
    data += record(0x02, 0x06, text("CASES"))
    data += record(0x03, 0x05, real8(DBU) + real8(DBU * 1e-6))
    for name, boxes in cells.items():
        data += record(0x05, 0x02, stamp)
        data += record(0x06, 0x06, text(name))
        for layer, datatype, *corners in boxes:
            x1, y1, x2, y2 = (round(value / DBU) for value in corners)
            data += record(0x08, 0x00)
            data += record(0x0D, 0x02, integers(layer))
            data += record(0x0E, 0x02, integers(datatype))
            data += record(0x10, 0x03, longs(x1, y1, x2, y1, x2, y2, x1, y2, x1, y1))
            data += record(0x11, 0x00)
        data += record(0x07, 0x00)
    data += record(0x04, 0x00)
    return data


def read_case(path):
    boxes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)((?:\s+-?\d+(?:\.\d+)?){4})", line)
        if not match:
            raise ValueError(f"{path.name}:{number}: expected 'layer/datatype x1 y1 x2 y2', got {line!r}")
        x1, y1, x2, y2 = (float(value) for value in match[3].split())
        if not (x1 < x2 and y1 < y2):
            raise ValueError(f"{path.name}:{number}: box corners out of order")
        boxes.append((int(match[1]), int(match[2]), x1, y1, x2, y2))
    if not boxes:
        raise ValueError(f"{path.name}: no shapes")
    return boxes


def write_case(name, folder):
    path = folder / f"{name}.gds"
    path.write_bytes(gds_bytes({name.upper(): read_case(CASES / f"{name}.txt")}))
    return path


# running

@pytest.fixture(scope="module")
def python_exe():
    value = os.environ.get("PYTHON_EXE")
    if not value:
        pytest.fail("PYTHON_EXE is not set: it names the interpreter with the klayout module")
    if not os.access(value, os.X_OK):
        pytest.fail(f"PYTHON_EXE={value} is not an executable")
    return value


def run(python_exe, *paths):
    return subprocess.run(
        [python_exe, str(SCRIPT), *map(str, paths)],
        capture_output=True,
        text=True,
        timeout=300,
    )


def counts(output):
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if match:
            found[(match[1], match[2])] = int(match[3])
    return found


# known answers

def test_every_case_has_an_answer():
    assert sorted(path.stem for path in CASES.glob("*.txt")) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(python_exe, tmp_path, name):
    path = write_case(name, tmp_path)
    result = run(python_exe, path)
    lu_b, wide_metal = EXPECTED[name]
    assert counts(result.stdout) == {(name, "lu_b"): lu_b, (name, "wide_metal"): wide_metal}, result.stdout + result.stderr
    assert result.returncode == (1 if lu_b or wide_metal else 0), result.stdout + result.stderr
    locations = [line for line in result.stdout.splitlines() if line.startswith(f"  {name} ")]
    assert len(locations) == lu_b + wide_metal


def test_locations(python_exe, tmp_path):
    result = run(python_exe, write_case("metal1_below_limit", tmp_path), write_case("lu_b_beyond_limit", tmp_path))
    assert "  metal1_below_limit M1.e Metal1 space 0.210 um at (" in result.stdout
    assert re.search(r"  lu_b_beyond_limit LU\.b N\+ beyond 20 um of a substrate tie at \(21\.00\d, 0\.000; 21\.010, 1\.000\)", result.stdout), result.stdout


def test_several_files(python_exe, tmp_path):
    clean = write_case("clean", tmp_path)
    at_limit = write_case("metal1_at_limit", tmp_path)
    violation = write_case("topmetal2_violation", tmp_path)

    result = run(python_exe, clean, at_limit)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(counts(result.stdout)) == 4

    result = run(python_exe, clean, violation)
    assert result.returncode == 1
    assert counts(result.stdout)[("topmetal2_violation", "wide_metal")] == 1
    assert counts(result.stdout)[("clean", "wide_metal")] == 0


# files that can't be measured

def assert_fails(result):
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert "error" in result.stderr


def test_missing_file(python_exe, tmp_path):
    assert_fails(run(python_exe, tmp_path / "absent.gds"))


def test_missing_file_beside_a_clean_one(python_exe, tmp_path):
    result = run(python_exe, write_case("clean", tmp_path), tmp_path / "absent.gds")
    assert_fails(result)
    assert counts(result.stdout) == {("clean", "lu_b"): 0, ("clean", "wide_metal"): 0}


def test_no_file(python_exe):
    result = run(python_exe)
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_garbled_file(python_exe, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert_fails(run(python_exe, path))


def test_text_file(python_exe, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text((CASES / "clean.txt").read_text())
    assert_fails(run(python_exe, path))


def test_truncated_file(python_exe, tmp_path):
    whole = write_case("clean", tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(python_exe, path))


def test_empty_file(python_exe, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(python_exe, path))


def test_no_top_cell(python_exe, tmp_path):
    path = tmp_path / "nocell.gds"
    path.write_bytes(gds_bytes({}))
    assert_fails(run(python_exe, path))


def test_two_top_cells(python_exe, tmp_path):
    boxes = read_case(CASES / "clean.txt")
    path = tmp_path / "two.gds"
    path.write_bytes(gds_bytes({"FIRST": boxes, "SECOND": boxes}))
    assert_fails(run(python_exe, path))


def test_empty_top_cell(python_exe, tmp_path):
    path = tmp_path / "hollow.gds"
    path.write_bytes(gds_bytes({"HOLLOW": []}))
    assert_fails(run(python_exe, path))
