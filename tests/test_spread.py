# ----------------------------------------------------------------------------
# test_spread.py  corner spread of block records
# ----------------------------------------------------------------------------
import pytest

from kansrd import spread


def write(tmp_path, corner, text):
    path = tmp_path / f"blocks_{corner}.txt"
    path.write_text(text)
    return path


def test_ratio_is_largest_over_smallest_in_any_order(tmp_path):
    paths = [write(tmp_path, "tt", "# head\nb = 6\ntau_ns = 5\n"),
             write(tmp_path, "ss_cold", "b = 3\ntau_ns = 6\n"),
             write(tmp_path, "ff_hot", "b = 9\ntau_ns = 4\n")]
    records = {path.stem.split("_", 1)[1]: spread.read_figures(path) for path in paths}
    rows = {name: ratio for name, _, ratio in spread.spread_table(records)}
    assert rows["b"] == pytest.approx(3.0)
    assert rows["tau_ns"] == pytest.approx(1.5)


def test_sign_change_has_no_ratio(tmp_path):
    records = {"tt": {"offset": 1.0}, "ff_hot": {"offset": -2.0}}
    assert spread.spread_table(records) == [("offset", [1.0, -2.0], None)]


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path, "tt", "b = six\n")
    with pytest.raises(spread.SpreadError):
        spread.read_figures(path)


def test_record_without_figures_fails(tmp_path):
    path = write(tmp_path, "tt", "nothing here\n")
    with pytest.raises(spread.SpreadError):
        spread.read_figures(path)


def test_main_prints_corners(tmp_path, capsys):
    paths = [write(tmp_path, "tt", "b = 6\n"), write(tmp_path, "ss_cold", "b = 3\n")]
    assert spread.main([str(path) for path in paths]) == 0
    out = capsys.readouterr().out
    assert "ss_cold" in out and "2.000" in out
