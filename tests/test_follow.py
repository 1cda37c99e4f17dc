"""Tests of the log follower that make tt, make cal and make model use"""

import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import follow  # noqa: E402

WRITER = """
import sys, time
path = sys.argv[1]
with open(path, "w") as log:
    for line in ("first", "second", "third"):
        log.write(line + "\\n")
        log.flush()
        time.sleep(0.05)
sys.exit(3)
"""

REWRITER = """
import sys, time
path = sys.argv[1]
with open(path, "w") as log:
    log.write("before\\n")
time.sleep(0.1)
with open(path, "w") as log:
    log.write("after\\n")
    log.write("unfinished")
"""


def follow_script(tmp_path, script, poll=0.01):
    log = tmp_path / "bench.log"
    stream = io.StringIO()
    code = follow.run(log, [sys.executable, "-c", script, str(log)], stream, poll)
    return code, stream.getvalue().splitlines()


def test_lines_shown_once_in_order_and_exit_code_kept(tmp_path):
    code, lines = follow_script(tmp_path, WRITER)
    assert code == 3
    assert lines == ["first", "second", "third"]


def test_old_log_not_shown(tmp_path):
    (tmp_path / "bench.log").write_text("stale\n")
    _, lines = follow_script(tmp_path, WRITER)
    assert "stale" not in lines
    assert lines == ["first", "second", "third"]


def test_rewritten_log_read_from_its_start(tmp_path):
    code, lines = follow_script(tmp_path, REWRITER)
    assert code == 0
    assert lines[-2:] == ["after", "unfinished"]
    assert lines.count("after") == 1


def test_log_never_written(tmp_path):
    code, lines = follow_script(tmp_path, "import sys; sys.exit(0)")
    assert code == 0
    assert lines == []


def test_missing_command_fails(tmp_path):
    stream = io.StringIO()
    code = follow.run(tmp_path / "bench.log", [str(tmp_path / "no_such_command")], stream, 0.01)
    assert code != 0


def test_no_command_is_a_usage_error(tmp_path):
    try:
        follow.main([str(tmp_path / "bench.log"), "--"])
    except SystemExit as error:
        assert error.code != 0
    else:
        raise AssertionError("an empty command was accepted")
