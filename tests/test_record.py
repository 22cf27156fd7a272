# ----------------------------------------------------------------------------
# test_record.py  committed records of make targets
# ----------------------------------------------------------------------------
from kansrd import record


def test_record_keeps_failure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 4\n")
    summary = tmp_path / "sim.out"
    summary.write_text("longburst tt: the command had not finished after 60 minutes\n")
    out = tmp_path / "rec.txt"
    assert record.main(["long-burst", str(log), "1", str(out), "--summary", str(summary)]) == 0
    text = out.read_text()
    assert "exit status: 1" in text and "had not finished" in text and "code = 4" in text


def test_record_missing_log_fails(tmp_path):
    assert record.main(["blocks", str(tmp_path / "none.log"), "0", str(tmp_path / "r.txt")]) == 1


def test_record_missing_summary_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a = 1\n")
    assert record.main(["blocks", str(log), "0", str(tmp_path / "r.txt"),
                        "--summary", str(tmp_path / "none.out")]) == 1
