# ----------------------------------------------------------------------------
# test_system.py  deck and bit decoding of the system bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kansrd import bench, measure, system

VDD = 1.2
NS = 1e-9


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def levels(time, changes, start=0.0, edge=100e-12):
    """A logic waveform with linear edges at the given (time, level) changes."""
    points = bench.step_points(start, changes, edge)
    return np.interp(time, [t for t, _ in points] + [time[-1] + 1], [v for _, v in points] + [points[-1][1]])


def strobes(valid_at, bits, width=5 * NS):
    time = np.arange(0, 560 * NS, 25e-12)
    valid, data = [], []
    for start, bit in zip(valid_at, bits):
        valid += [(start, VDD), (start + width, 0.0)]
        data.append((start, bit * VDD))
    return time, levels(time, data), levels(time, valid)


def test_good_run_decodes():
    time, rx_bit, rx_valid = strobes([115.1 * NS, 315.1 * NS, 540.1 * NS], [1, 0, 1])
    decoded = system.decode(time, rx_bit, rx_valid, VDD)
    assert decoded == [1, 0, 1]
    assert system.bit_errors(decoded) == 0


def test_wrong_missing_and_extra_bits_count():
    assert system.bit_errors([1, 1, 1]) == 1
    assert system.bit_errors([1, 0]) == 1
    assert system.bit_errors([]) == 3
    assert system.bit_errors([0, 1, 0, 1]) == 4
    time, rx_bit, rx_valid = strobes([115.1 * NS, 315.1 * NS], [1, 0])
    assert system.bit_errors(system.decode(time, rx_bit, rx_valid, VDD)) == 1


def test_bit_between_levels_fails():
    time, rx_bit, rx_valid = strobes([115.1 * NS, 315.1 * NS, 540.1 * NS], [1, 0, 1])
    rx_bit = np.where((time > 310 * NS) & (time < 330 * NS), 0.6, rx_bit)
    with pytest.raises(measure.MeasureError):
        system.decode(time, rx_bit, rx_valid, VDD)


@pytest.mark.parametrize("width", [1 * NS, 12 * NS])
def test_strobe_not_one_cycle_fails(width):
    time, rx_bit, rx_valid = strobes([115.1 * NS], [1], width)
    with pytest.raises(measure.MeasureError):
        system.decode(time, rx_bit, rx_valid, VDD)


def test_strobe_open_at_either_end_fails():
    time, rx_bit, rx_valid = strobes([555 * NS], [1])
    with pytest.raises(measure.MeasureError):
        system.decode(time, rx_bit, rx_valid, VDD)
    with pytest.raises(measure.MeasureError):
        system.decode(time, rx_bit, VDD - rx_valid, VDD)


def test_crossings_alternate():
    time = np.arange(0, 100 * NS, 25e-12)
    edges = system.crossings(time, levels(time, [(10 * NS, VDD), (40 * NS, 0.0)]), VDD / 2)
    assert [rising for _, rising in edges] == [True, False]
    assert edges[0][0] == pytest.approx(10.05 * NS)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
def write_waves(path, stop, columns=len(system.WAVES)):
    time = np.linspace(0, stop, 50)
    np.savetxt(path, np.column_stack([np.column_stack([time, np.zeros_like(time)])] * columns))


def test_full_wave_file_reads(tmp_path):
    write_waves(tmp_path / "wave.txt", system.stop_time())
    time, waves = system.read_waves(tmp_path / "wave.txt")
    assert set(waves) == set(system.WAVES) and len(time) == 50


@pytest.mark.parametrize("stop, columns", [(300 * NS, len(system.WAVES)),
                                           (600 * NS, len(system.WAVES) - 1)])
def test_short_or_missing_wave_fails(tmp_path, stop, columns):
    write_waves(tmp_path / "wave.txt", stop, columns)
    with pytest.raises(measure.MeasureError):
        system.read_waves(tmp_path / "wave.txt")


def test_garbled_wave_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0 0 x\n")
    with pytest.raises(measure.MeasureError):
        system.read_waves(tmp_path / "wave.txt")
    with pytest.raises(measure.MeasureError):
        system.read_waves(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def test_counter_drives_the_pins(setup, tmp_path):
    image = tmp_path / "build" / "counter_cosim.vvp"
    text = system.system_deck(setup, 6, {"xdut.dp": 0.76}, image)
    lines = text.splitlines()
    assert not any(line.startswith(("VENS ", "VRSTS ")) for line in lines)
    assert "RENS ENS EN 200" in lines and "RRSTS RSTS RST 200" in lines
    assert "COUT OUT 0 20f" in lines
    assert any(line.startswith("AOUT ") and "[ENS RSTS" in line for line in lines)
    assert f'sim_args=["{image}"]' in text
    assert "t_rise=1.000e-10" in text and "rise_delay=1.000e-12" in text
    assert ".ic v(xdut.dp)=0.76" in lines
    assert text.count("set num_threads=1") == 1


def test_bursts_sit_in_the_one_slots():
    assert system.onsets() == pytest.approx([55 * NS, 455 * NS])
    assert system.stop_time() == pytest.approx(555 * NS)
