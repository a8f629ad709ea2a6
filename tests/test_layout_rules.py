"""Tests of the layout rule check."""

import math
import os
import pathlib
import re
import struct
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"

# The layers and rules are typed in here independently of the script's own
# table, so that a slip in the script's table fails these tests instead of agreeing with itself.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)

# Wide-metal rules: name, layer, space, wider than, run above (um)
METAL_RULES = [
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]
METAL_RULE_NAMES = [rule[0] for rule in METAL_RULES]
STEP = 0.01
SIDES = ("right", "left", "above", "below")


# Write GDS without klayout, so the venv needs nothing more
def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", len(payload) + 4, kind, data_type) + payload


def ascii_field(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    mantissa = abs(value)
    while mantissa >= 1:
        mantissa /= 16
        exponent += 1
    while mantissa < 1 / 16:
        mantissa *= 16
        exponent -= 1
    sign = 0x80 if value < 0 else 0
    return bytes([sign | exponent]) + round(mantissa * 2**56).to_bytes(7, "big")


def xy_field(points):
    return b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in points)


def write_gds(path, cells):
    """Write cells given as {name: (boxes, references)}, boxes as (layer, (x1, y1, x2, y2)) in um."""
    stamp = bytes(24)
    stream = [
        record(0x00, 0x02, struct.pack(">h", 600)),
        record(0x01, 0x02, stamp),
        record(0x02, 0x06, ascii_field("cases")),
        record(0x03, 0x05, real8(1e-3) + real8(1e-9)),
    ]
    for name, (boxes, references) in cells.items():
        stream += [record(0x05, 0x02, stamp), record(0x06, 0x06, ascii_field(name))]
        for (layer, datatype), (x1, y1, x2, y2) in boxes:
            stream += [
                record(0x08, 0x00),
                record(0x0D, 0x02, struct.pack(">h", layer)),
                record(0x0E, 0x02, struct.pack(">h", datatype)),
                record(0x10, 0x03, xy_field([(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)])),
                record(0x11, 0x00),
            ]
        for child, offset in references:
            stream += [record(0x0A, 0x00), record(0x12, 0x06, ascii_field(child)), record(0x10, 0x03, xy_field([offset])), record(0x11, 0x00)]
        stream.append(record(0x07, 0x00))
    stream.append(record(0x04, 0x00))
    path.write_bytes(b"".join(stream))
    return path


def write_top(path, boxes):
    return write_gds(path, {"top": (boxes, [])})


# Run the script and read its report
@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE must name a python that has the klayout module"
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{exe} cannot import klayout.db: {probe.stderr.strip()}"
    return exe


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.out = completed.stdout
        self.err = completed.stderr
        self.counts = {}
        self.boxes = {}
        rule = None
        for line in self.out.splitlines():
            heading = re.match(r"^(\S+): .*: (?:no \S+ shapes, )?(\d+) violations?$", line)
            location = re.match(r"^  at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\) um$", line)
            if heading:
                rule = heading.group(1)
                self.counts[rule] = int(heading.group(2))
                self.boxes[rule] = []
            elif location:
                self.boxes[rule].append(tuple(float(value) for value in location.groups()))

    @property
    def last_line(self):
        lines = self.out.strip().splitlines()
        return lines[-1] if lines else ""


def run_check(python_exe, gds, *options):
    completed = subprocess.run(
        [python_exe, str(SCRIPT), str(gds), "--show", "100", *options],
        capture_output=True,
        text=True,
        timeout=120,
    )
    return Result(completed)


def rule_options(names):
    options = []
    for name in names:
        options += ["--rule", name]
    return options


def assert_fails_to_run(result, message):
    assert result.code == 2, result.out + result.err
    assert message in result.err
    assert "PASSED" not in result.out
    assert result.last_line.startswith("rules check FAILED")


# Draw wide-metal cases
def orient(box, side, origin):
    x1, y1, x2, y2 = box
    if side in ("left", "below"):
        x1, x2 = -x2, -x1
    if side in ("above", "below"):
        x1, y1, x2, y2 = y1, x1, y2, x2
    return (round(x1 + origin[0], 3), round(y1 + origin[1], 3), round(x2 + origin[0], 3), round(y2 + origin[1], 3))


def wide_metal_groups(layer, width, gap, run, run_limit, width_limit):
    """Every side, file order and run owner of one wide line and a narrow neighbour; returns boxes and gap boxes."""
    narrow = round(width_limit / 2, 3)
    pitch = 2 * (run + width + gap) + 20
    owners = ["neighbour", "wide"] if run_limit > width_limit + STEP else ["neighbour"]
    boxes = []
    gaps = []
    index = 0
    for side in SIDES:
        for wide_first in (True, False):
            for owner in owners:
                origin = (index * pitch, 0.0)
                index += 1
                wide_span = (0.0, run) if owner == "wide" else (-1.0, run + 1)
                neighbour_span = (-1.0, run + 1) if owner == "wide" else (0.0, run)
                wide = (layer, orient((0.0, wide_span[0], width, wide_span[1]), side, origin))
                neighbour = (layer, orient((width + gap, neighbour_span[0], width + gap + narrow, neighbour_span[1]), side, origin))
                boxes += [wide, neighbour] if wide_first else [neighbour, wide]
                gaps.append(orient((width, 0.0, width + gap, run), side, origin))
    return boxes, gaps


def flat_sorted(boxes):
    return [value for box in sorted(boxes, key=lambda box: (box[1], box[0])) for value in box]


@pytest.mark.parametrize("rule", METAL_RULES, ids=METAL_RULE_NAMES)
def test_wide_metal_violation_just_past_every_limit(python_exe, tmp_path, rule):
    name, layer, space, width, run = rule
    boxes, gaps = wide_metal_groups(layer, width + STEP, space - STEP, run + STEP, run, width)
    result = run_check(python_exe, write_top(tmp_path / "violation.gds", boxes), *rule_options(METAL_RULE_NAMES))

    assert result.code == 1, result.out + result.err
    assert result.counts[name] == len(gaps)
    assert flat_sorted(result.boxes[name]) == pytest.approx(flat_sorted(gaps), abs=1e-3)
    others = {other: count for other, count in result.counts.items() if other != name}
    assert others == {other: 0 for other in METAL_RULE_NAMES if other != name}
    assert result.last_line.startswith("rules check FAILED")


@pytest.mark.parametrize("limit", ["space", "width", "run"])
@pytest.mark.parametrize("rule", METAL_RULES, ids=METAL_RULE_NAMES)
def test_wide_metal_passes_at_each_limit(python_exe, tmp_path, rule, limit):
    name, layer, space, width, run = rule
    drawn_width = width if limit == "width" else width + STEP
    drawn_gap = space if limit == "space" else space - STEP
    drawn_run = run if limit == "run" else run + STEP
    boxes, _ = wide_metal_groups(layer, drawn_width, drawn_gap, drawn_run, run, width)
    result = run_check(python_exe, write_top(tmp_path / "pass.gds", boxes), *rule_options(METAL_RULE_NAMES))

    assert result.code == 0, result.out + result.err
    assert result.counts == {other: 0 for other in METAL_RULE_NAMES}
    assert result.last_line.startswith("rules check PASSED")


def test_wide_metal_in_a_placed_subcell(python_exe, tmp_path):
    child = ([(METAL1, (0.0, -1.0, 0.31, 2.01))], [])
    top = ([(METAL1, (5.52, 7.0, 5.67, 8.01))], [("wide", (5.0, 7.0))])
    gds = write_gds(tmp_path / "placed.gds", {"top": top, "wide": child})
    result = run_check(python_exe, gds, "--rule", "M1.e")

    assert result.code == 1, result.out + result.err
    assert flat_sorted(result.boxes["M1.e"]) == pytest.approx([5.31, 7.0, 5.52, 8.01], abs=1e-3)


def test_wide_metal_notch_in_one_shape(python_exe, tmp_path):
    boxes = [(METAL1, (0.0, 0.0, 0.31, 2.0)), (METAL1, (0.0, 2.0, 0.67, 2.2)), (METAL1, (0.52, 0.5, 0.67, 2.0))]
    result = run_check(python_exe, write_top(tmp_path / "notch.gds", boxes), "--rule", "M1.e")

    assert result.code == 1, result.out + result.err
    assert flat_sorted(result.boxes["M1.e"]) == pytest.approx([0.31, 0.5, 0.52, 2.0], abs=1e-3)


# Draw latch-up cases
TIE_PITCH = 100.0
ANGLES = (0.0, 22.5, 45.0)


def rotate(box, quarter_turns, origin):
    x1, y1, x2, y2 = box
    for _ in range(quarter_turns):
        x1, y1, x2, y2 = -y2, x1, -y1, x2
    return (round(x1 + origin[0], 3), round(y1 + origin[1], 3), round(x2 + origin[0], 3), round(y2 + origin[1], 3))


def tie(origin=(0.0, 0.0), quarter_turns=0):
    return [
        (ACTIV, rotate((-1.0, -1.0, 0.0, 0.0), quarter_turns, origin)),
        (PSD, rotate((-1.1, -1.1, 0.1, 0.1), quarter_turns, origin)),
    ]


def nplus_at(distance, angle, origin=(0.0, 0.0), quarter_turns=0):
    """A 0.3 um N+ square whose farthest point is the given distance from the tie's corner."""
    far_x = round(distance * math.cos(math.radians(angle)), 3)
    far_y = round(distance * math.sin(math.radians(angle)), 3)
    return rotate((far_x - 0.3, far_y - 0.3, far_x, far_y), quarter_turns, origin)


def latchup_groups(distance):
    boxes = []
    areas = []
    index = 0
    for angle in ANGLES:
        for quarter_turns in range(4):
            for tie_first in (True, False):
                origin = (index * TIE_PITCH, 0.0)
                index += 1
                area = nplus_at(distance, angle, origin, quarter_turns)
                group = tie(origin, quarter_turns)
                boxes += group + [(ACTIV, area)] if tie_first else [(ACTIV, area)] + group
                areas.append(area)
    return boxes, areas


def inside(inner, outer):
    return inner[0] >= outer[0] - 1e-3 and inner[1] >= outer[1] - 1e-3 and inner[2] <= outer[2] + 1e-3 and inner[3] <= outer[3] + 1e-3


def test_latchup_passes_just_inside_20_um(python_exe, tmp_path):
    boxes, _ = latchup_groups(19.99)
    result = run_check(python_exe, write_top(tmp_path / "inside.gds", boxes), "--rule", "LU.b")

    assert result.code == 0, result.out + result.err
    assert result.counts == {"LU.b": 0}
    assert result.last_line.startswith("rules check PASSED")


def test_latchup_flags_just_outside_20_um(python_exe, tmp_path):
    boxes, areas = latchup_groups(20.01)
    result = run_check(python_exe, write_top(tmp_path / "outside.gds", boxes), "--rule", "LU.b")

    assert result.code == 1, result.out + result.err
    assert result.counts["LU.b"] == len(areas)
    for area in areas:
        assert sum(inside(marker, area) for marker in result.boxes["LU.b"]) == 1, area


def test_latchup_flags_only_the_far_part(python_exe, tmp_path):
    boxes = tie() + [(ACTIV, (10.0, -0.3, 25.0, 0.0))]
    result = run_check(python_exe, write_top(tmp_path / "strip.gds", boxes), "--rule", "LU.b")

    assert result.code == 1, result.out + result.err
    assert flat_sorted(result.boxes["LU.b"]) == pytest.approx([20.0, -0.3, 25.0, 0.0], abs=3e-3)


def test_latchup_ignores_the_part_in_nwell(python_exe, tmp_path):
    boxes = [(NWELL, (19.0, -5.0, 40.0, 5.0))] + tie() + [(ACTIV, (10.0, -0.3, 30.0, 0.0))]
    result = run_check(python_exe, write_top(tmp_path / "nwell_part.gds", boxes), "--rule", "LU.b")

    assert result.code == 0, result.out + result.err
    assert result.counts == {"LU.b": 0}


FAR_AREA = (ACTIV, (9.7, -0.3, 10.0, 0.0))
LATCHUP_LAYER_CASES = {
    "tie_without_psd": ([(ACTIV, (-1.0, -1.0, 0.0, 0.0)), FAR_AREA], 2),
    "tie_in_nwell": ([(NWELL, (-3.0, -3.0, 2.0, 2.0))] + tie() + [FAR_AREA], 1),
    "tie_under_pwell_block": ([(PWELL_BLOCK, (-3.0, -3.0, 2.0, 2.0))] + tie() + [FAR_AREA], 1),
    "no_tie": ([FAR_AREA], 1),
    "nplus_in_nwell": ([(NWELL, (5.0, -5.0, 15.0, 5.0)), FAR_AREA], 0),
    "nplus_under_nsd_block": ([(NSD_BLOCK, (9.0, -1.0, 11.0, 1.0)), FAR_AREA], 0),
    "tie_only": (tie(), 0),
}


@pytest.mark.parametrize("case", LATCHUP_LAYER_CASES, ids=list(LATCHUP_LAYER_CASES))
def test_latchup_layers(python_exe, tmp_path, case):
    boxes, expected = LATCHUP_LAYER_CASES[case]
    result = run_check(python_exe, write_top(tmp_path / f"{case}.gds", boxes), "--rule", "LU.b")

    assert result.counts == {"LU.b": expected}, result.out + result.err
    assert result.code == (1 if expected else 0)


def test_latchup_without_activ_fails(python_exe, tmp_path):
    boxes = [(NWELL, (0.0, 0.0, 5.0, 5.0)), (METAL1, (0.0, 0.0, 1.0, 1.0))]
    result = run_check(python_exe, write_top(tmp_path / "no_activ.gds", boxes), "--rule", "LU.b")
    assert_fails_to_run(result, "no Activ")


def test_metal_rules_without_metal_fail(python_exe, tmp_path):
    result = run_check(python_exe, write_top(tmp_path / "no_metal.gds", tie()), *rule_options(METAL_RULE_NAMES))
    assert_fails_to_run(result, "cannot be decided")


def test_every_rule_is_reported_by_default(python_exe, tmp_path):
    boxes = tie() + [FAR_AREA, (METAL1, (0.0, 0.0, 0.2, 2.0))]
    result = run_check(python_exe, write_top(tmp_path / "clean.gds", boxes))

    assert result.code == 0, result.out + result.err
    assert result.counts == {name: 0 for name in ["LU.b"] + METAL_RULE_NAMES}
    assert result.last_line == "rules check PASSED: 12 rules measured, no violation"


# Check inputs that cannot be measured
def test_missing_gds_fails(python_exe, tmp_path):
    assert_fails_to_run(run_check(python_exe, tmp_path / "absent.gds"), "no such GDS file")


def test_truncated_gds_fails(python_exe, tmp_path):
    whole = write_top(tmp_path / "whole.gds", tie() + [FAR_AREA]).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    assert_fails_to_run(run_check(python_exe, truncated), "unreadable GDS")


@pytest.mark.parametrize(
    "content",
    [b"", b"this is not a layout\n", bytes((index * 37 + 11) % 256 for index in range(4096))],
    ids=["empty", "text", "noise"],
)
def test_garbled_gds_fails(python_exe, tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    assert_fails_to_run(run_check(python_exe, garbled), "not a GDS stream")


def test_gds_without_cells_fails(python_exe, tmp_path):
    assert_fails_to_run(run_check(python_exe, write_gds(tmp_path / "empty.gds", {})), "no top cell")


def test_ambiguous_top_cell_fails_unless_named(python_exe, tmp_path):
    cells = {"first": (tie() + [FAR_AREA], []), "second": ([(METAL1, (0.0, 0.0, 0.2, 2.0))], [])}
    gds = write_gds(tmp_path / "two_tops.gds", cells)
    assert_fails_to_run(run_check(python_exe, gds, "--rule", "LU.b"), "ambiguous top cell")

    named = run_check(python_exe, gds, "first", "--rule", "LU.b")
    assert named.code == 0, named.out + named.err
    assert named.counts == {"LU.b": 0}


def test_absent_top_cell_fails(python_exe, tmp_path):
    gds = write_top(tmp_path / "top.gds", tie() + [FAR_AREA])
    assert_fails_to_run(run_check(python_exe, gds, "sakgm_core"), "no cell named sakgm_core")
