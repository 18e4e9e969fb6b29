"""Comparison of make prbs-12g5."""

import pytest

from bayside import rate_12g5

BENCH = {"tt": "eye_mv = 301.5\nbit_errors = 0\nbits_compared = 167\nrise_ps = 27.1\nfall_ps = 26.9\nswing_mv = 420\n",
         "ss_hot": "eye_mv = -120.25\nbit_errors = 31\nbits_compared = 167\n"
                   "no edge times: the edge before the bit at 7.120 ns does not cross 20 and 80%\n"}
MODEL = {"tt": "eye_12g5_mv = 290.5\ndivides_12g5 = 1\nretimes_12g5 = 1\n",
         "ss_hot": "no retiming at 12.5 GHz: ...\neye_12g5_mv = 0\ndivides_12g5 = 1\nretimes_12g5 = 0\n"}


@pytest.fixture
def run(tmp_path):
    for corner in rate_12g5.CORNERS:
        for folder, name, text in (("prbs_12g5", "post.log", BENCH), ("model", "command.log", MODEL)):
            path = tmp_path / "spec" / folder / corner / name
            path.parent.mkdir(parents=True)
            path.write_text(text[corner])
    return tmp_path


def test_both_corners_side_by_side_with_their_failures(run, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["rate_12g5", str(run)])
    assert rate_12g5.main() == 0
    text = (run / "rate_12g5.md").read_text()
    assert "| tt | 301.50 | 0 of 167 | 27.10 | 26.90 | 420.00 | 290.50 | yes |" in text
    assert "| ss_hot | -120.25 | 31 of 167 | none | none | none | 0.00 | no |" in text
    assert "ss_hot: no edge times" in text
    assert text in capsys.readouterr().out


@pytest.mark.parametrize("folder, name, text", [
    ("prbs_12g5", "post.log", "bit_errors = 0\nbits_compared = 167\n"),
    ("prbs_12g5", "post.log", "prbs record failed: the divider's output does not toggle\n"),
    ("model", "command.log", "eye_12g5_mv = 0\ndivides_12g5 = 1\n"),
    ("model", "command.log", "eye_12g5_mv = nan?\n"),
    ("model", "command.log", "eye_12g5_mv = nan\ndivides_12g5 = 1\nretimes_12g5 = 0\n"),
])
def test_a_missing_or_failed_figure_fails(run, monkeypatch, capsys, folder, name, text):
    (run / "spec" / folder / "ss_hot" / name).write_text(text)
    monkeypatch.setattr("sys.argv", ["rate_12g5", str(run)])
    assert rate_12g5.main() == 1
    captured = capsys.readouterr()
    assert "| ss_hot | failed |" in captured.out
    assert "prbs-12g5 failed:" in captured.err


def test_a_missing_log_fails(run, monkeypatch, capsys):
    (run / "spec/model/tt/command.log").unlink()
    monkeypatch.setattr("sys.argv", ["rate_12g5", str(run)])
    assert rate_12g5.main() == 1
    assert "no log" in capsys.readouterr().err
