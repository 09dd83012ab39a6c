import re
from pathlib import Path

import pytest

from benches import blocks
from benches.runner import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"blocks_{name}.log").read_text()


def parse_states(log):
    return blocks.parse_frontend_states(log, [-20, 110], 12)


# parser, case file, a line that each fault is planted in
PARSERS = [
    (parse_states, "frontend_states", "vbe2_points"),
    (blocks.parse_impedance, "impedance", "c_vbe2"),
    (lambda log: blocks.parse_capacitors(log, "caps1"), "caps1", "dvbe_vtn1"),
    (lambda log: blocks.parse_capacitors(log, "caps2"), "caps2", "output_vtp2"),
    (blocks.parse_ota_gain, "ota_gain", "input_sweep"),
    (blocks.parse_ota_offset, "ota_offset", "offset_chop1_mv"),
    (blocks.parse_noise, "noise", "output_noise_rms"),
]


def planted(log, name, fault):
    line = re.search(rf"(?m)^{re.escape(name)} = .*$", log)[0]
    head, numbers = line.split(" = ", 1)
    words = numbers.split()
    first = 1 if words[0] == "(" else 0
    if fault == "missing":
        changed = ""
    elif fault == "garbled":
        words[first] = words[first].replace(".", "#", 1)
        changed = f"{head} = {' '.join(words)}"
    elif fault == "nan":
        words[first] = "nan"
        changed = f"{head} = {' '.join(words)}"
    elif first:
        changed = f"{head} = {' '.join(words[:-2] + words[-1:])}"
    else:
        changed = f"{head} = {numbers} 1.0"
    assert changed != line
    return log.replace(line, changed)


def test_frontend_states():
    result = parse_states(case("frontend_states"))
    assert result["temperatures"] == [-20, 110]
    assert result["vbe1"][0] == pytest.approx([0.73191116712, 0.56680444351], abs=1e-11)
    assert result["vbe2"][11] == pytest.approx([0.76762320144, 0.62211240157], abs=1e-11)
    assert len(result["vbe1"]) == 12


def test_frontend_states_failed_point():
    log = case("frontend_states").replace("7.3191116712e-01", "7.6191116712e-01", 1)
    with pytest.raises(BenchError, match="state 0, -20 C"):
        parse_states(log)


def test_impedance():
    result = blocks.parse_impedance(case("impedance"))
    assert result["r_vbe1"] == pytest.approx(5565.6965765)
    assert result["c_vbe2"] == pytest.approx(8.7047308298e-13)


def test_capacitors():
    first = blocks.parse_capacitors(case("caps1"), "caps1")
    assert first["p"]["vbe_sampling"] == pytest.approx(3.9016214437e-14)
    assert first["p"]["top_parasitic"] == pytest.approx(5.7174710155e-13 - 3.9016214437e-14 - 4.6711905711e-13)
    assert first["n"]["bottom_parasitic_dvbe"] == pytest.approx(4.35509e-14)
    assert first["p"]["output_sampling"] == 0.0
    second = blocks.parse_capacitors(case("caps2"), "caps2")
    assert second["n"]["output_sampling"] == pytest.approx(3.8040894e-14, rel=1e-6)
    assert second["n"]["integration"] == pytest.approx(9.4588837e-14, rel=1e-6)


def test_ota_gain():
    result = blocks.parse_ota_gain(case("ota_gain"))
    assert result["gain"] == pytest.approx([2134.0291, 2357.0445, 2430.0408, 2372.0623, 2163.3963], rel=1e-6)
    assert result["output"][2] == pytest.approx(-0.0013107277, rel=1e-6)


def test_ota_gain_clipped(capsys):
    count = round(2 * blocks.SWING / blocks.SWING_STEP) + 1
    targets = [-blocks.SWING + index * blocks.SWING_STEP for index in range(count)]
    output = [max(-0.3, min(0.3, target)) for target in targets]
    difference = [level / 1000 + 1e-6 * index for index, level in enumerate(output)]
    log = "\n".join([
        "output_sweep = ( " + " ".join(f"{level:.10e}" for level in output) + " )",
        "input_sweep = ( " + " ".join(f"{level:.10e}" for level in difference) + " )",
    ])
    result = blocks.parse_ota_gain(log)
    assert result["output"][0] == pytest.approx(-0.29)
    assert result["output"][4] == pytest.approx(0.29)
    assert result["gain"][2] == pytest.approx(0.02 / (0.02 / 1000 + 2e-6))
    assert "reaches 0.290 V" in capsys.readouterr().err


def test_ota_offset():
    result = blocks.parse_ota_offset(case("ota_offset"))
    assert result["offset_chop0"] == pytest.approx(-2.62085e-3)
    assert result["offset_chop1"] == pytest.approx(2.62945e-3)


def test_noise():
    result = blocks.parse_noise(case("noise"))
    assert result["output_noise_rms"] == pytest.approx(9.0347031779e-04)
    assert result["input_noise_density"] == pytest.approx(3.8906752065e-08)


@pytest.mark.parametrize("fault, message", [
    ("missing", "printed 0"),
    ("garbled", "garbled"),
    ("count", "numbers, not"),
    ("nan", "nan"),
])
@pytest.mark.parametrize("parser, name, line", PARSERS, ids=[name for _, name, _ in PARSERS])
def test_faults_raise(parser, name, line, fault, message):
    with pytest.raises(BenchError, match=message):
        parser(planted(case(name), line, fault))


def test_decks_reuse_the_benches():
    states = blocks.frontend_circuit()
    assert all(f"\nb{group}{unit} " in states for group in "ab" for unit in range(6))
    assert "xsw2 vdd 0 vbe1 vbe2" in states
    second = blocks.ota_circuit("vcmo2", 0)
    assert "xload1 ibo1 ibo1 " in second and " ibo2 cmc " in second and "v(vcmo1)" not in second
    first = blocks.ota_circuit("vcmo1", 1)
    assert re.search(r"(?m)^vcha cha 0 0$", first) and re.search(r"(?m)^vchb chb 0 \{vdd\}$", first)
