import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
HZ_PER_COUNT = 2.5e9 / 64


def write_table(path, frequencies, header="# written by tests/test_logic.py\n"):
    path.write_text(header + "".join(f"{code} {hz!r}\n" for code, hz in enumerate(frequencies)))
    return path


def steps(code, hz, ratio=1.02):
    """A table falling by ratio per code, with the given code at hz."""
    return [hz * ratio ** (code - k) for k in range(16)]


@pytest.fixture(scope="module")
def rule(tmp_path_factory):
    image = tmp_path_factory.mktemp("rule") / "tb_rule.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_rule", "-o", str(image),
                    str(BENCH / "search_rule.sv"), str(BENCH / "tb_rule.sv")], check=True)

    def run(table):
        result = subprocess.run(["vvp", "-n", str(image), f"+table={table}"],
                                capture_output=True, text=True)
        found = re.findall(r"^allowed \{([0-9,]*)\}$", result.stdout, re.M)
        codes = {int(c) for c in found[0].split(",") if c} if found else None
        return result.returncode, codes, result.stdout

    return run


def allowed(rule, path, frequencies):
    returncode, codes, output = rule(write_table(path, frequencies))
    assert returncode == 0, output
    return codes


def reference(frequencies):
    prefixes = {0}
    for bit in (8, 4, 2, 1):
        following = set()
        for prefix in prefixes:
            count = frequencies[prefix | bit] * 256 / 1e10
            if count >= 63:
                following.add(prefix | bit)
            if count <= 64:
                following.add(prefix)
        prefixes = following
    return prefixes


def test_far_above_ends_on_15(rule, tmp_path):
    assert allowed(rule, tmp_path / "t.txt", steps(15, 4.0e9)) == {15}


def test_far_below_ends_on_0(rule, tmp_path):
    assert allowed(rule, tmp_path / "t.txt", steps(0, 1.5e9)) == {0}


def test_code_at_64_counts_gives_both_neighbours(rule, tmp_path):
    assert allowed(rule, tmp_path / "t.txt", steps(7, 2.5e9)) == {6, 7}
    assert allowed(rule, tmp_path / "t.txt", steps(8, 2.5e9)) == {7, 8}


@pytest.mark.parametrize("counts, codes", [
    (64.5, {7}),
    (64.0, {6, 7}),
    (63.0, {6, 7}),
    (62.9, {6}),
])
def test_edges_of_the_straddle(rule, tmp_path, counts, codes):
    assert allowed(rule, tmp_path / "t.txt", steps(7, counts * HZ_PER_COUNT, 1.03)) == codes


def test_against_reference(rule, tmp_path):
    generator = random.Random(11)
    for index in range(6):
        frequencies = sorted((generator.uniform(2.38e9, 2.62e9) for _ in range(16)), reverse=True)
        assert allowed(rule, tmp_path / f"t{index}.txt", frequencies) == reference(frequencies)


GARBLED = {
    "fifteen_codes": "".join(f"{c} {2.7e9 - c * 3e7}\n" for c in range(15)),
    "seventeen_codes": "".join(f"{c} {2.7e9 - c * 3e7}\n" for c in range(17)),
    "codes_swapped": "".join(f"{c ^ (c in (4, 5))} {2.7e9 - c * 3e7}\n" for c in range(16)),
    "rising": "".join(f"{c} {2.3e9 + c * 3e7}\n" for c in range(16)),
    "in_ghz": "".join(f"{c} {2.7 - c * 0.03}\n" for c in range(16)),
    "extra_field": "".join(f"{c} {2.7e9 - c * 3e7}{' x' if c == 9 else ''}\n" for c in range(16)),
    "not_a_number": "".join(f"{c} {'2.5GHz' if c == 3 else 2.7e9 - c * 3e7}\n" for c in range(16)),
    "comma": "".join(f"{c}, {2.7e9 - c * 3e7}\n" for c in range(16)),
    "empty": "# no data\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_fails(rule, tmp_path, name):
    table = tmp_path / "t.txt"
    table.write_text(GARBLED[name])
    returncode, codes, output = rule(table)
    assert returncode != 0 and codes is None, output


def test_missing_table_fails(rule, tmp_path):
    returncode, codes, _ = rule(tmp_path / "absent.txt")
    assert returncode != 0 and codes is None


def run_bench(tmp_path, tables, rtl=ROOT / "rtl"):
    return subprocess.run([sys.executable, str(BENCH / "run.py"), "--tables", str(tables),
                           "--rtl", str(rtl), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True)


@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for corner, top in (("tt", 2.73e9), ("ss_hot", 2.66e9), ("ss_cold", 2.70e9), ("ff_cold", 2.80e9)):
        write_table(folder / f"periods_{corner}.txt", steps(0, top, 1.0119),
                    "# synthetic table written by tests/test_logic.py, not from the model\n")
    return folder


def test_bench_fails_without_a_corner_table(tmp_path, tables):
    (tables / "periods_ss_cold.txt").unlink()
    result = run_bench(tmp_path, tables)
    assert result.returncode != 0
    assert "periods_ss_cold.txt" in result.stdout
    assert "search_failures" not in result.stdout


def test_bench_passes_on_the_design(tmp_path, tables):
    result = run_bench(tmp_path, tables)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "search_failures = 0\n" in result.stdout
    assert "reset_unknown_outputs = 0\n" in result.stdout


@pytest.mark.parametrize("slip", [
    ("TARGET_COUNT = 64", "TARGET_COUNT = 63"),
    ("WINDOW_CYCLES = 32", "WINDOW_CYCLES = 31"),
])
def test_bench_catches_a_search_slip(tmp_path, tables, slip):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = (rtl / "zt_search.sv").read_text()
    assert slip[0] in source
    (rtl / "zt_search.sv").write_text(source.replace(slip[0], slip[1]))
    result = run_bench(tmp_path, tables, rtl)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = int(re.search(r"^search_failures = (\d+)$", result.stdout, re.M).group(1))
    assert failures > 0
