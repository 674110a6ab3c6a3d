import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import spiral

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def stack():
    return spiral.kit_stack()


@pytest.fixture(scope="module")
def acceptance(stack):
    return spiral.build(stack=stack, **spiral.ACCEPTANCE)


def run_ngspice(model, directory, q_ratio, analysis):
    (directory / "spiral.spice").write_text(spiral.netlist(model, "acceptance"))
    deck = directory / "check.sp"
    deck.write_text(f"""spiral check
.include spiral.spice
.param q_ratio={q_ratio}
x1 0 b 0 zt_spiral
i1 0 b dc 1 ac 1
.control
set num_threads=1
{analysis}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return spiral.read_figures(result.stdout)


# inductance

def test_inductance_against_current_sheet(acceptance):
    turns = 21 / 4
    outer, width, space = 213e-6, 6e-6, 4e-6
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    reference = spiral.mohan_inductance(turns, outer, inner)
    assert acceptance.total_inductance == pytest.approx(reference, rel=0.05)


def test_mutual_signs_against_neumann(acceptance):
    # independent check of every pair: Neumann's integral over centre-line
    # filaments, with the sign taken from the current directions
    nodes, weights = np.polynomial.legendre.leggauss(96)
    segments = acceptance.segments
    for i in range(len(segments)):
        for j in range(i + 1, len(segments)):
            a, b = segments[i], segments[j]
            dot = float(np.dot(a.direction, b.direction))
            if abs(dot) < 0.5:
                assert acceptance.inductance[i, j] == 0
                continue
            pa = a.start + np.outer((nodes + 1) / 2, a.end - a.start)
            pb = b.start + np.outer((nodes + 1) / 2, b.end - b.start)
            distance = np.linalg.norm(pa[:, None, :] - pb[None, :, :], axis=2)
            integral = np.sum(np.outer(weights, weights) / distance) * a.length * b.length / 4
            reference = 1e-7 * dot * integral
            assert acceptance.inductance[i, j] == pytest.approx(reference, rel=0.05), (i + 1, j + 1)


def test_hairpin_cancels():
    # two antiparallel tracks close together store less than two apart
    segments = [spiral.Segment(np.array([0.0, 0.0]), np.array([100e-6, 0.0])),
                spiral.Segment(np.array([100e-6, 10e-6]), np.array([0.0, 10e-6]))]
    matrix = spiral.inductance_matrix(segments, 6e-6, 3e-6)
    assert matrix[0, 1] < 0
    assert matrix.sum() < matrix[0, 0] + matrix[1, 1]


# resistance

def test_dc_resistance(acceptance, stack, tmp_path):
    # centre-line squares: three 207 um sides, then pairs shrinking by 10 um
    length = 3 * 207 + 2 * sum(207 - 10 * k for k in range(1, 10))
    expected = stack.sheet_resistance * length / 6
    figures = run_ngspice(acceptance, tmp_path, 1, "op\necho rdc = $&v(b)")
    assert figures["rdc"] == pytest.approx(expected, rel=1e-3)


def test_segment_resistance_carries_skin_effect(acceptance, stack):
    depth = math.sqrt(stack.sheet_resistance * stack.thickness / (math.pi * 2.5e9 * 4e-7 * math.pi))
    assert depth == pytest.approx(1.8e-6, rel=0.05)
    half = stack.thickness / (2 * depth)
    expected = acceptance.resistance[5] * half / (1 - math.exp(-half))
    omega = 2 * math.pi * 2.5e9
    rp, lp = acceptance.ladder_resistance[5], acceptance.ladder_inductance[5]
    ladder = acceptance.resistance[5] + rp * 1j * omega * lp / (rp + 1j * omega * lp)
    assert ladder.real == pytest.approx(expected, rel=0.01)
    assert ladder.real > 1.4 * acceptance.resistance[5]


# quality factor

def test_quality_scales_with_q_ratio(acceptance, tmp_path):
    stated = spiral.quality(acceptance)
    figures = run_ngspice(acceptance, tmp_path, 0.7,
                          "ac lin 1 2.5e9 2.5e9\nlet zr = real(v(b))\nlet zi = imag(v(b))\n"
                          "echo zr = $&zr\necho zi = $&zi")
    measured = spiral.quality_from_impedance(figures["zr"], figures["zi"])
    assert measured / stated == pytest.approx(0.70, abs=0.01)


def test_quality_from_impedance():
    assert spiral.quality_from_impedance(2.0, 30.0) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        spiral.quality_from_impedance(30.0, -2.0)
    with pytest.raises(ValueError):
        spiral.quality_from_impedance(-2.0, 30.0)
    with pytest.raises(ValueError):
        spiral.quality_from_impedance(float("nan"), 30.0)


def test_read_figures():
    text = "noise line\nzr = 1.25e+00\n  zi = -3.5\nrdc=2\n"
    assert spiral.read_figures(text) == {"zr": 1.25, "zi": -3.5, "rdc": 2.0}
    assert "zr" not in spiral.read_figures("zr = \n")
    with pytest.raises(ValueError):
        spiral.read_figures("zr = 1.2.3\n")
    with pytest.raises(ValueError):
        spiral.read_figures("zr = nan\n")


# kit and generated file

def test_wrong_kit_fails():
    with pytest.raises(spiral.KitError, match="nokit"):
        spiral.kit_stack(kit="nokit")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "spiral.py"), "--kit", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_garbled_interconnect_file_fails(tmp_path):
    path = tmp_path / "broken.itf"
    path.write_text("CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0}\nDIELECTRIC ox {THICKNESS=1}\n")
    with pytest.raises(spiral.KitError):
        spiral.read_stack(path)

