# ----------------------------------------------------------------------------
# test_measure.py  edges and figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kansrd import measure

VDD = 1.2


def ramp_out(times_levels, step=10e-12, stop=100e-9):
    time = np.arange(0, stop, step)
    out = np.zeros_like(time)
    for start, level in times_levels:
        out[time >= start] = level
    return time, out


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.first_crossing(time, value, 0.25) == pytest.approx(1.25)
    assert measure.first_crossing(time, value, 0.25, rising=False) is None


def test_falling_edge_is_not_taken_for_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, 0.0, 0.0, 1.0])
    assert measure.first_crossing(time, value, 0.5) == pytest.approx(2.5)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(0.5)


def test_detect_ns_known_answer():
    time, out = ramp_out([(40e-9, VDD)])
    assert measure.detect_ns(time, out, VDD, 25e-9, 21e-9) == pytest.approx(15.0, abs=0.02)


def test_detect_before_onset_reads_negative():
    time, out = ramp_out([(22e-9, VDD)])
    assert measure.detect_ns(time, out, VDD, 25e-9, 21e-9) == pytest.approx(-3.0, abs=0.02)


def test_detect_ignores_rise_during_reset():
    time, out = ramp_out([(5e-9, VDD), (10e-9, 0.0), (44e-9, VDD)])
    assert measure.detect_ns(time, out, VDD, 25e-9, 21e-9) == pytest.approx(19.0, abs=0.02)


def test_quiet_ns_full_length():
    time, out = ramp_out([], stop=202e-9)
    assert measure.quiet_ns(time, out, VDD, 21e-9, 180e-9) == pytest.approx(180.0)


def test_quiet_ns_first_transition():
    time, out = ramp_out([(91e-9, VDD)], stop=92e-9)
    assert measure.quiet_ns(time, out, VDD, 21e-9, 180e-9) == pytest.approx(70.0, abs=0.02)


def test_quiet_ns_run_cut_short_fails():
    time, out = ramp_out([], stop=60e-9)
    with pytest.raises(measure.MeasureError):
        measure.quiet_ns(time, out, VDD, 21e-9, 180e-9)


def test_rearm_takes_rise_after_first_fall():
    time, out = ramp_out([(40e-9, VDD), (120e-9, 0.0), (238e-9, VDD)], stop=260e-9)
    assert measure.rearm_ns(time, out, VDD, 225e-9, 21e-9) == pytest.approx(13.0, abs=0.02)


def test_rearm_without_fall_is_none():
    time, out = ramp_out([(40e-9, VDD)], stop=260e-9)
    assert measure.rearm_ns(time, out, VDD, 225e-9, 21e-9) is None


def test_worse_delay_takes_the_later_in_either_order():
    assert measure.worse_delay([12.0, 26.5], 0.0, 30.0) == 26.5
    assert measure.worse_delay([26.5, 12.0], 0.0, 30.0) == 26.5


def test_worse_delay_takes_the_later_of_two_short_delays():
    assert measure.worse_delay([8.96, 9.72], 0.0, 30.0) == 9.72
    assert measure.worse_delay([9.72, 8.96], 0.0, 30.0) == 9.72


def test_worse_delay_takes_a_false_rise_in_either_order():
    assert measure.worse_delay([-4.0, 28.0], 0.0, 30.0) == -4.0
    assert measure.worse_delay([28.0, -4.0], 0.0, 30.0) == -4.0


def test_worse_delay_takes_a_late_rise_over_an_early_one():
    assert measure.worse_delay([2.0, 31.0], 0.0, 30.0) == 31.0
    assert measure.worse_delay([31.0, 2.0], 0.0, 30.0) == 31.0


def test_worse_delay_without_a_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.worse_delay([], 0.0, 30.0)
    with pytest.raises(measure.MeasureError):
        measure.worse_delay([12.0, None], 0.0, 30.0)
    with pytest.raises(measure.MeasureError):
        measure.worse_delay([float("nan"), 12.0], 0.0, 30.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    path.write_text("0 0 1\n1e-9 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_reads_two_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = measure.read_wrdata(path, columns=2)
    assert list(first) == [1, 3] and list(second) == [2, 4]


def test_figure_refuses_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.format_figure("detect_ns", None)
    assert measure.format_figure("detect_ns", 12.345) == "detect_ns = 12.35"


def pulses(edges, stop=400e-9, vdd=1.2):
    """OUT high between each (rise, fall) pair, sampled every 0.1 ns."""
    time = np.arange(0, stop, 0.1e-9)
    out = np.zeros_like(time)
    for rise, fall in edges:
        out[(time >= rise) & (time < fall)] = vdd
    return time, out


def test_rising_edges_counts_each_rise():
    time, out = pulses([(20e-9, 30e-9), (50e-9, 60e-9), (100e-9, 300e-9)])
    assert measure.rising_edges(time, out, 1.2, 0, 400e-9) == 3
    assert measure.rising_edges(time, out, 1.2, 40e-9, 400e-9) == 2
    assert measure.rising_edges(time, out, 1.2, 0, 10e-9) == 0


def test_detect_after_fall_uses_last_fall():
    time, out = pulses([(20e-9, 30e-9), (50e-9, 60e-9), (212e-9, 300e-9)])
    assert measure.detect_after_fall_ns(time, out, 1.2, 200e-9) == pytest.approx(12, abs=0.2)


def test_detect_after_fall_out_still_high():
    time, out = pulses([(20e-9, 350e-9)])
    assert measure.detect_after_fall_ns(time, out, 1.2, 200e-9) == pytest.approx(-180, abs=0.2)


def test_detect_after_fall_early_rise_reads_negative():
    time, out = pulses([(20e-9, 30e-9), (190e-9, 300e-9)])
    assert measure.detect_after_fall_ns(time, out, 1.2, 200e-9) == pytest.approx(-10, abs=0.2)


def test_detect_after_fall_no_rise():
    time, out = pulses([(20e-9, 30e-9)])
    assert measure.detect_after_fall_ns(time, out, 1.2, 200e-9) is None


RAW = """Title: state
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.hold)\tvoltage
\t2\txdut.dp\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.0e-3
\t0.50
\t0.80
\t-1.0e-3

 1\t1.1e-3
\t0.45
\t0.81
\t-2.0e-3
"""


def test_raw_state_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert measure.read_raw_state(path) == {"xdut.hold": 0.45, "xdut.dp": 0.81}


def test_raw_state_short_values_fail(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.rsplit("\t0.81", 1)[0])
    with pytest.raises(measure.MeasureError):
        measure.read_raw_state(path)


def test_raw_state_not_a_rawfile(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("time v(out)\n0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw_state(path)


def test_quiet_when_out_high_at_the_operating_point():
    time = np.array([0.0])
    out = np.array([VDD])
    assert measure.quiet_ns(time, out, VDD, 11e-9, 120e-9) == 0.0


def test_quiet_when_out_rose_before_release():
    time = np.array([0.0, 2e-9, 4e-9])
    out = np.array([0.0, 0.2, VDD])
    assert measure.quiet_ns(time, out, VDD, 11e-9, 120e-9) == 0.0


def test_quiet_run_ended_low_without_transition_fails():
    time = np.array([0.0, 20e-9, 40e-9])
    out = np.zeros(3)
    with pytest.raises(measure.MeasureError):
        measure.quiet_ns(time, out, VDD, 11e-9, 120e-9)


def test_wrdata_single_row_only_where_allowed(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    time, (out,) = measure.read_wrdata(path, min_rows=1)
    assert out[0] == pytest.approx(1.2)
