# ----------------------------------------------------------------------------
# test_bench.py  command-bench decks and searches
# ----------------------------------------------------------------------------
import pytest

from kansrd import bench


@pytest.fixture
def setup(signoff_env):
    return signoff_env("1.08")


def trim_levels(text):
    levels = {}
    for line in text.splitlines():
        if line.startswith("VT"):
            name, _, _, value = line.split()
            levels[int(name[2])] = float(value)
    return levels


@pytest.mark.parametrize("code, expected", [(8, {3: 1.08, 2: 0, 1: 0, 0: 0}),
                                            (1, {3: 0, 2: 0, 1: 0, 0: 1.08}),
                                            (6, {3: 0, 2: 1.08, 1: 1.08, 0: 0})])
def test_trim_pins_follow_code(setup, code, expected):
    text = bench.deck_text(setup, "t", code, [], [(0, 1.08)], [(0, 0)], 1e-9, False)
    assert trim_levels(text) == expected


def test_nodeset_only_without_state(setup):
    setup.nodeset = {"xdut.dp": 0.61, "xdut.dn": 0.59}
    text = bench.deck_text(setup, "t", 8, [], [(0, 1.08)], [(0, 0)], 1e-9, False)
    assert ".nodeset v(xdut.dn)=0.59" in text and ".nodeset v(xdut.dp)=0.61" in text
    held = bench.deck_text(setup, "t", 8, [], [(0, 1.08)], [(0, 0)], 1e-9, False, {"xdut.dp": 0.2})
    assert ".ic v(xdut.dp)=0.2" in held and ".nodeset" not in held


def test_first_run_keeps_macro_nodes(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
                   "\t0\tv(xdut.dp)\tvoltage\n\t1\tv(ens)\tvoltage\n\t2\ti(vdd)\tcurrent\n"
                   "Values:\n0\t0.61\n\t1.08\n\t-0.002\n")
    assert bench.macro_nodes(raw) == {"xdut.dp": 0.61}


def test_reset_pulse_edges(setup):
    points = bench.reset_pulse(1.2)
    assert points[0] == (0.0, 0.0)
    assert (bench.RESET_RISE + bench.EDGE, 1.2) in points
    assert points[-1] == (bench.RESET_FALL + bench.EDGE, 0.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Setup()


def test_missing_header_file_fails(setup, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(bench.BenchError):
        bench.Setup()


@pytest.mark.parametrize("true_mv", [15.3, 23.4, 41.0, 43.9])
def test_threshold_bisection(setup, monkeypatch, true_mv):
    calls = []

    def fake_detect(setup, code, peak, stop=None, noise=None):
        calls.append(peak)
        return (10.0 if peak * 1e3 >= true_mv else None), 0.0

    monkeypatch.setattr(bench, "detect", fake_detect)
    found = bench.threshold(setup, 8)
    assert true_mv <= found <= true_mv + 0.5
    assert len(calls) == bench.SEARCH_RUNS


def test_threshold_late_detection_is_a_miss(setup, monkeypatch):
    monkeypatch.setattr(bench, "detect", lambda setup, code, peak, stop=None, noise=None:
                        (31.0 if peak > 0.03 else None, 0.0))
    with pytest.raises(bench.NoFigure):
        bench.threshold(setup, 8)


def test_threshold_none_detected_fails(setup, monkeypatch):
    monkeypatch.setattr(bench, "detect", lambda *args, **kwargs: (None, 0.0))
    with pytest.raises(bench.NoFigure):
        bench.threshold(setup, 8)


def test_no_figure_prints_no_value(setup, monkeypatch, capsys):
    def no_rise(setup):
        raise bench.NoFigure("OUT never rose")

    monkeypatch.setitem(bench.BENCHES, "enable", no_rise)
    assert bench.main(["enable"]) == 0
    out = capsys.readouterr().out
    assert "no figure" in out and "=" not in out


def test_failed_simulation_exits_nonzero(setup, monkeypatch):
    def broken(setup):
        raise bench.BenchError("ngspice exited 1")

    monkeypatch.setitem(bench.BENCHES, "trim", broken)
    assert bench.main(["trim"]) == 1


@pytest.mark.parametrize("code, high", [(8, {3}), (5, {2, 0}), (0, set())])
def test_static_trim_pins(code, high):
    levels = {int(line.split()[0][2]): float(line.split()[3])
              for line in bench.static_lines(1.2, code) if line.startswith("VT")}
    assert {bit for bit, level in levels.items() if level > 0.6} == high


def test_echoed_value_and_missing_name():
    text = "noise\noffset_op_v {-7.5e-03}\nimpedance_ohm 4068.1\n"
    assert bench.echoed(text, "offset_op_v") == pytest.approx(-7.5e-3)
    assert bench.echoed(text, "impedance_ohm") == pytest.approx(4068.1)
    assert bench.echoed(text, "vn_uv") is None


def test_sample_only_with_a_seed(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not signoff_env().sample
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    assert signoff_env().sample


def fake_records(monkeypatch, codes, delays, levels, rearms=None, half=None):
    """find_code, detect, threshold and the rearm runs replaced by tables.

    rearms maps (code, record label) to the second detection, and half
    maps the same keys to the run at half the step.
    """
    def find_code(setup, index=None):
        return bench.trim.TrimResult(codes[index], codes[index] + 1, True, False)

    monkeypatch.setattr(bench, "find_code", find_code)
    monkeypatch.setattr(bench, "detect", lambda setup, code, peak, stop=None, noise=None: (delays[code], 0.0))

    def threshold(setup, code):
        if levels[code] is None:
            raise bench.NoFigure(f"no detection at code {code}")
        return levels[code]

    monkeypatch.setattr(bench, "threshold", threshold)

    monkeypatch.setattr(bench, "rearm_records", lambda: [None, "verify", ("band", 7)])
    rearms = rearms or {}
    half = half or {}

    def rearm_after_rise(setup, code, record, step=bench.REARM_STEP):
        key = (code, bench.rearm_label(record))
        if step == bench.REARM_STEP:
            return rearms.get(key, 20.0)
        assert step == bench.REARM_STEP / 2
        return half.get(key, rearms.get(key, 20.0))

    monkeypatch.setattr(bench, "rearm_after_rise", rearm_after_rise)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("low_first", [True, False])
def test_records_bench_takes_the_worst_code(setup, monkeypatch, capsys, low_first):
    codes = {None: 6, 0: 9, 1: 4, 2: 6, 3: 9, 4: 4} if low_first else {None: 9, 0: 4, 1: 6, 2: 9, 3: 4, 4: 6}
    fake_records(monkeypatch, codes, {4: 27.5, 6: 14.0, 9: 9.0}, {4: 38.0, 6: 30.0, 9: 22.0})
    bench.bench_records(setup)
    figures = printed(capsys.readouterr().out)
    assert figures["detect_ns"] == 27.5
    assert figures["threshold_high_mv"] == 38.0 and figures["threshold_low_mv"] == 22.0
    assert figures["code_low"] == 4 and figures["code_high"] == 9
    assert figures["code_record1"] == codes[1]


def test_records_bench_missed_burst_leaves_no_detect_figure(setup, monkeypatch, capsys):
    codes = {None: 5, 0: 5, 1: 3, 2: 5, 3: 5, 4: 5}
    fake_records(monkeypatch, codes, {3: None, 5: 18.0}, {3: None, 5: 33.0})
    with pytest.raises(bench.NoFigure, match="code 3"):
        bench.bench_records(setup)
    figures = printed(capsys.readouterr().out)
    assert "detect_ns" not in figures and "threshold_high_mv" not in figures
    assert figures["code_low"] == 3 and figures["threshold_low_mv"] == 33.0


@pytest.mark.parametrize("low_first", [True, False])
def test_records_bench_takes_the_worst_rearm(setup, monkeypatch, capsys, low_first):
    codes = {None: 4, 0: 6, 1: 4, 2: 6, 3: 4, 4: 6}
    worst, other = ((4, "band7"), (6, "quiet")) if low_first else ((6, "quiet"), (4, "band7"))
    fake_records(monkeypatch, codes, {4: 20.0, 6: 15.0}, {4: 35.0, 6: 30.0},
                 rearms={worst: 27.0, other: 24.0}, half={worst: 26.5})
    bench.bench_records(setup)
    figures = printed(capsys.readouterr().out)
    assert figures["rearm_ns"] == 27.0
    assert figures["rearm_half_step_ns"] == 26.5
    assert figures["rearm_step_change_ns"] == pytest.approx(0.5)
    label = f"rearm_code{worst[0]}_{worst[1]}_ns"
    assert figures[label] == 27.0 and figures["rearm_code4_verify_ns"] == 20.0


def test_records_bench_late_rearm_is_the_figure(setup, monkeypatch, capsys):
    codes = {None: 4, 0: 4, 1: 4, 2: 4, 3: 4, 4: 5}
    fake_records(monkeypatch, codes, {4: 20.0, 5: 18.0}, {4: 35.0, 5: 33.0},
                 rearms={(4, "band7"): 33.1, (5, "verify"): 29.0}, half={(4, "band7"): 32.5})
    bench.bench_records(setup)
    assert printed(capsys.readouterr().out)["rearm_ns"] == 33.1


def test_records_bench_missed_rearm_leaves_no_rearm_figure(setup, monkeypatch, capsys):
    codes = {None: 4, 0: 4, 1: 4, 2: 4, 3: 4, 4: 4}
    fake_records(monkeypatch, codes, {4: 20.0}, {4: 35.0}, rearms={(4, "band7"): None})
    with pytest.raises(bench.NoFigure, match="code 4 on band7"):
        bench.bench_records(setup)
    figures = printed(capsys.readouterr().out)
    assert "rearm_ns" not in figures and figures["detect_ns"] == 20.0


def test_records_bench_rearm_step_beyond_margin_fails(setup, monkeypatch, capsys):
    codes = {None: 4, 0: 4, 1: 4, 2: 4, 3: 4, 4: 4}
    fake_records(monkeypatch, codes, {4: 20.0}, {4: 35.0},
                 rearms={(4, "verify"): 28.0}, half={(4, "verify"): 30.5})
    with pytest.raises(bench.NoFigure, match="margin of 2.00 ns"):
        bench.bench_records(setup)
    figures = printed(capsys.readouterr().out)
    assert "rearm_ns" not in figures and figures["rearm_step_change_ns"] == pytest.approx(2.5)


def test_rearm_records_read_the_cases(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "BAND_RECORDS", tmp_path / "records.toml")
    (tmp_path / "records.toml").write_text("seeds = [3, 11]\n")
    assert bench.rearm_records() == [None, "verify", ("band", 3), ("band", 11)]


@pytest.mark.parametrize("text", [None, "seeds = []\n", "seeds = [-1]\n", "seeds = [2.5]\n", "seed = [3]\n",
                                  "seeds = [3\n", "seeds = 3\n"])
def test_rearm_records_missing_or_garbled_fail(monkeypatch, tmp_path, text):
    monkeypatch.setattr(bench, "BAND_RECORDS", tmp_path / "records.toml")
    if text is not None:
        (tmp_path / "records.toml").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.rearm_records()


def test_committed_band_records_hold_the_rearm_cases():
    seeds = [record[1] for record in bench.rearm_records() if isinstance(record, tuple)]
    assert {2002, 2025, 2028} <= set(seeds)


def test_rearm_deck_runs_gear_at_its_step(setup):
    text = bench.deck_text(setup, "t", 4, [], [(0, 1.08)], [(0, 0)], 300e-9, False,
                           step=bench.REARM_STEP, method="gear")
    assert ".option klu method=gear" in text
    assert "tran 1.000e-11 3.000000e-07 0 1.000e-11" in text


@pytest.mark.parametrize("jobs", ["0", "two"])
def test_bad_job_count_fails(signoff_env, monkeypatch, jobs):
    monkeypatch.setenv("KANSRD_JOBS", jobs)
    with pytest.raises(bench.BenchError):
        signoff_env()


def test_rearm_cases_keep_their_order_at_once(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv("KANSRD_JOBS", "3")
    setup = signoff_env("1.08")
    codes = {None: 4, 0: 5, 1: 6, 2: 4, 3: 5, 4: 6}
    rearms = {(code, label): 10.0 + code + index for code in (4, 5, 6)
              for index, label in enumerate(("quiet", "verify", "band7"))}
    fake_records(monkeypatch, codes, {4: 20.0, 5: 19.0, 6: 18.0}, {4: 35.0, 5: 33.0, 6: 30.0}, rearms=rearms)
    bench.bench_records(setup)
    lines = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if line.startswith("rearm_code")]
    assert lines == [f"rearm_code{code}_{label}_ns" for code in (4, 5, 6) for label in ("quiet", "verify", "band7")]
