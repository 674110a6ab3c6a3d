import subprocess
import sys
from pathlib import Path

import pytest

from layout import extract

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def convert(name):
    pex = (CASES / f"{name}_pex.spice").read_text()
    schematic = (CASES / f"{name}.spice").read_text()
    return extract.convert(pex, schematic, name)


def devices(text):
    cards = [line.split() for line in text.splitlines() if line[:1] in "xX"]
    return [(card[0], card[1:5], dict(word.split("=") for word in card[6:])) for card in cards]


def test_two_fingers_become_one_device():
    text = convert("two_finger")
    found = devices(text)
    assert len(found) == 1
    name, nets, params = found[0]
    assert nets == ["d", "g", "s", "b"]
    assert float(params["w"]) == pytest.approx(2e-6)
    assert int(params["ng"]) == 2
    assert float(params["l"]) == pytest.approx(0.13e-6)


def test_swapped_finger_keeps_its_areas_on_their_nets():
    params = devices(convert("two_finger"))[0][2]
    assert float(params["as"]) == pytest.approx(6.8e-13)
    assert float(params["ad"]) == pytest.approx(3.8e-13)
    assert float(params["ps"]) == pytest.approx(5.36e-6)
    assert float(params["pd"]) == pytest.approx(2.76e-6)


def test_substrate_joins_its_tap_and_floating_wiring_goes():
    text = convert("two_finger")
    assert "sub!" not in text
    assert "ptap1" not in text
    assert "I7" not in text
    assert ".subckt two_finger d g s b\n" in text
    caps = {tuple(line.split()[1:3]): line.split()[3] for line in text.splitlines() if line.startswith("cwire")}
    assert caps[("b", "d")] == "0.0551f"
    assert caps[("d", "g")] == "0.0342f"


def test_parallel_switches_split_as_the_schematic_has_them():
    found = devices(convert("two_switches"))
    assert len(found) == 2
    for _, nets, params in found:
        assert float(params["w"]) == pytest.approx(4e-6)
        assert int(params["ng"]) == 2
        assert float(params["as"]) + float(params["ad"]) == pytest.approx(16e-13)


def test_unique_device_takes_the_schematic_name():
    assert devices(convert("two_finger"))[0][0] == "xpair"


def run_extract(tmp_path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "extract.py"), "--gds", "none.gds",
                           "--schematic", str(CASES / "two_finger.spice"), "--cell", "two_finger",
                           "--out", str(tmp_path / "out.spice"), *extra], capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run_extract(tmp_path, "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_kpex_fails(tmp_path):
    result = run_extract(tmp_path, "--kpex", str(tmp_path / "no-kpex"))
    assert result.returncode != 0
    assert "klayout-pex" in result.stderr


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Cext_2 d g 0.0342f", "Cext_2 d g"),
    lambda text: text.replace("w=1e-06 l=1.3e-07 as=3.4e-13", "w=1e-06 l=wide as=3.4e-13"),
    lambda text: text.replace("X$1 b sub! ptap1\n", ""),
    lambda text: text.replace(".SUBCKT two_finger", ".SUBCKT other_cell"),
    lambda text: text.replace("Cext_1", "Lext_1"),
    lambda text: text.replace("X$2 d g s", "X$2 q g s").replace("X$3 s g d", "X$3 s g q"),
])
def test_garbled_netlist_fails(garble):
    pex = garble((CASES / "two_finger_pex.spice").read_text())
    with pytest.raises(extract.ExtractError):
        extract.convert(pex, (CASES / "two_finger.spice").read_text(), "two_finger")


def test_wiring_sums_each_net():
    text = ".subckt cell a b c\nxm a b c c sg13_lv_nmos w=1e-06 l=1.3e-07\ncwire1 a c 2.0f\ncwire2 b a 0.5f\ncwire3 c b 1.0f\n.ends cell\n"
    found = extract.wiring(text, ["a", "b"])
    assert found["a"]["c"] == pytest.approx(2.0e-15)
    assert found["a"]["b"] == pytest.approx(0.5e-15)
    assert sum(found["b"].values()) == pytest.approx(1.5e-15)


def test_wiring_of_a_bare_net_fails():
    with pytest.raises(extract.ExtractError):
        extract.wiring(".subckt cell a b\ncwire1 a b 1f\n.ends cell\n", ["outp"])


def test_fingers_on_separately_tapped_bulks_still_join():
    pex = (CASES / "two_finger_pex.spice").read_text()
    pex = pex.replace("X$3 s g d sub!", "X$3 s g d island").replace("X$1 b sub! ptap1\n", "X$1 b sub! ptap1\nX$9 b island ptap1\n")
    found = devices(extract.convert(pex, (CASES / "two_finger.spice").read_text(), "two_finger"))
    assert len(found) == 1
    assert found[0][1] == ["d", "g", "s", "b"]
    assert float(found[0][2]["w"]) == pytest.approx(2e-6)
