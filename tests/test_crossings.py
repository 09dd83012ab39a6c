from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).parent / "cases"
CORNERS = {"ss_low_hot": "ss, 1.08 V, 110 C, res wcs, cap wcs, HBT wcs",
           "ff_low_hot": "ff, 1.08 V, 110 C, res bcs, cap bcs, HBT bcs"}
TABLES = {"ss_low_hot": CASES / "crossings_ss_low_hot.md", "ff_low_hot": CASES / "crossings_ff_low_hot.md"}
MODEL = "ss_wcs_hbt_bcs_passives"


def cells(text, row, count):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 1 + count]]


def test_corners_come_from_the_configuration():
    names = list(crossings.corners())
    assert names == ["ss_low_hot", "ff_low_hot", "ff_low_cold", "ss_wcs_hbt_bcs_passives", "ff_bcs_hbt_wcs_passives"]
    assert crossings.corners()[MODEL] == "ss, 1.08 V, -20 C, res bcs, cap bcs, HBT wcs"


def test_each_crossing_gives_its_worst_value_and_status():
    text = crossings.document(TABLES, ["run one", "run two"], CORNERS)
    assert "    run one" in text and "    run two" in text
    assert cells(text, "first-integrator OTA DC gain (extracted layout)", 4) == [
        "dB", "at least 55", "62.0, met", "not measured"]
    assert cells(text, "frontend_settle_vbe1 at -20 C and 110 C (schematic)", 4) == [
        "ns", "at most 100", "100.1 at temp=110, missed on the schematic", "62.8 at temp=-20, met on the schematic"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.document({**TABLES, "ff_low_hot": tmp_path / "table.md"}, ["words"], CORNERS)


def test_garbled_table_fails():
    with pytest.raises(RuntimeError, match="no table"):
        crossings.document({**TABLES, "ff_low_hot": CASES / "garbled.txt"}, ["words"], CORNERS)


def test_table_of_another_crossing_fails():
    with pytest.raises(RuntimeError, match="worst value at ss_low_hot"):
        crossings.document({**TABLES, "ff_low_hot": TABLES["ss_low_hot"]}, ["words"], CORNERS)


def test_model_values_per_sample():
    values = crossings.read_values(CASES / "crossings_values.csv")
    lines = crossings.pivot(values, [MODEL, f"{MODEL} sample 1", f"{MODEL} sample 2"])
    assert lines == [["temp_error", "schematic", "C", "0.517", "0.411", "0.706"],
                     ["resolution", "schematic", "C rms", "0.123", "no value", "no value"]]


def test_values_under_a_condition_go_under_their_place(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "settle,ss_low_hot temp=-20,96.1,ns,schematic\n"
                                         "settle,ss_low_hot temp=110,100.1,ns,schematic\n")
    lines = crossings.pivot(crossings.read_values(tmp_path / "values.csv"), ["ss_low_hot"])
    assert lines == [["settle", "schematic", "ns", "96.1 (temp=-20); 100.1 (temp=110)"]]


def test_a_value_at_an_unknown_place_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nx,nokit_corner,1,us,schematic\n")
    with pytest.raises(RuntimeError, match="none of"):
        crossings.pivot(crossings.read_values(tmp_path / "values.csv"), ["ss_low_hot"])


def test_values_without_their_columns_fail():
    with pytest.raises(RuntimeError, match="no values"):
        crossings.read_values(CASES / "garbled.txt")
