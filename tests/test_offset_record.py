"""Known-answer tests of the comparator offset record."""

import pathlib

import pytest

from kusan import offset_record

CASE = pathlib.Path(__file__).parent / "cases" / "offset_values.csv"


def copy_with(tmp_path, old, new):
    text = CASE.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


def test_known_spread(tmp_path):
    rows, samples = offset_record.read_values(CASE)
    table, wider = offset_record.summarise(rows)
    assert samples == 200
    low, high = table
    assert low["common_mode_v"] == "0.45"
    assert low["lowest_lsb"] == pytest.approx(-19.0)
    assert low["highest_lsb"] == pytest.approx(17.0)
    assert low["sigma_mv"] == pytest.approx(1.56)
    assert high["lowest_lsb"] == pytest.approx(-8.5)
    assert high["highest_lsb"] == pytest.approx(9.5)
    assert wider is low

    output = tmp_path / "offset.rst"
    assert offset_record.main(["offset_record", str(CASE), str(output), "abc123"]) == 0
    text = output.read_text(encoding="utf-8")
    assert "--samples 200" in text and "abc123" in text
    assert "-19.0" in text and "17.0" in text and "4.00" in text


def test_wider_spread_in_either_order(tmp_path):
    rows, _ = offset_record.read_values(CASE)
    rows["offset_sigma_cm045"], rows["offset_sigma_cm065"] = 2.0, 4.0
    _, wider = offset_record.summarise(rows)
    assert wider["common_mode_v"] == "0.65"
    rows["offset_sigma_cm045"], rows["offset_sigma_cm065"] = 4.0, 2.0
    _, wider = offset_record.summarise(rows)
    assert wider["common_mode_v"] == "0.45"


@pytest.mark.parametrize("old, new", [
    ("offset_sigma_cm065", "other_sigma_cm065"),
    ("0.5,LSB", "nan,LSB"),
    ("0.5,LSB", "half,LSB"),
    ("2.0,LSB", "-2.0,LSB"),
    ("4.0,LSB", "4.0,mV"),
    ("mean of 200 samples\",0.5", "mean of 199 samples\",0.5"),
    ("typical, sigma of 200 samples\",4.0", "typical, mean of 200 samples\",4.0"),
])
def test_garbled_values_fail(tmp_path, old, new):
    path = copy_with(tmp_path, old, new)
    with pytest.raises(offset_record.RecordError):
        offset_record.read_values(path)


def test_too_few_samples_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text(encoding="utf-8").replace("of 200", "of 20"), encoding="utf-8")
    assert offset_record.main(["offset_record", str(path), str(tmp_path / "o.rst"), "x"]) == 1
    assert not (tmp_path / "o.rst").exists()


def test_missing_or_empty_file_fails(tmp_path):
    assert offset_record.main(["offset_record", str(tmp_path / "none.csv"), str(tmp_path / "o.rst"), "x"]) == 1
    empty = tmp_path / "empty.csv"
    empty.write_text("", encoding="utf-8")
    with pytest.raises(offset_record.RecordError):
        offset_record.read_values(empty)
