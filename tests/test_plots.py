# ----------------------------------------------------------------------------
# test_plots.py  reading the records behind the datasheet curves
# ----------------------------------------------------------------------------
import pytest

from kansrd import plots


def test_detection_table_with_misses(tmp_path):
    record = tmp_path / "detect.txt"
    record.write_text("# header\n\npeak_mv   tt  ss_cold  ff_hot\n  15  none  none  26.0\n"
                      "  40  8.2  17.4  6.8\n\nnone: no rise\n")
    peaks, curves = plots.detection_times(record)
    assert peaks == [15.0, 40.0]
    assert curves["tt"] == [None, 8.2] and curves["ff_hot"] == [26.0, 6.8]


def test_garbled_table_line_fails(tmp_path):
    record = tmp_path / "detect.txt"
    record.write_text("peak_mv   tt  ss_cold  ff_hot\n  15  none  26.0\n")
    with pytest.raises(plots.PlotError):
        plots.detection_times(record)


def test_loop_figures_need_every_code(tmp_path):
    record = tmp_path / "blocks.txt"
    record.write_text("".join(f"loop figure code {code:2d}  {1 + code / 10}\n" for code in range(16)))
    assert plots.loop_figures(record)[15] == pytest.approx(2.5)
    record.write_text("loop figure code  0  1.0\nloop figure code  2  1.2\n")
    with pytest.raises(plots.PlotError):
        plots.loop_figures(record)


def test_signoff_values_skip_the_header(tmp_path):
    record = tmp_path / "values.csv"
    record.write_text("# generated\nrow,where,value,unit,netlist\ntrim_margin,tt,8.0,,schematic\n")
    assert plots.signoff_values(record) == {("trim_margin", "tt"): 8.0}
