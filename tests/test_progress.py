import io

import pytest

from obelta.bench import RunProgress, progress_line


class Terminal(io.StringIO):
    def isatty(self) -> bool:
        return True


def report(progress, total: int) -> None:
    for done in range(total + 1):
        progress(done, total)


def test_log_gets_a_whole_line_per_run():
    stream = io.StringIO()
    report(RunProgress(stream), 10)

    text = stream.getvalue()
    assert text.endswith("\n")
    assert "\r" not in text
    assert text.splitlines() == [f"{done}/10 runs done" for done in range(1, 11)]


def test_progress_line_writes_nothing_before_the_first_run():
    stream = io.StringIO()
    progress_line(0, 6, stream)
    assert stream.getvalue() == ""
    progress_line(1, 6, stream)
    assert stream.getvalue() == "1/6 runs done\n"


def test_terminal_gets_a_bar_closed_by_the_last_run():
    stream = Terminal()
    progress = RunProgress(stream)
    report(progress, 10)

    text = stream.getvalue()
    assert "10/10" in text
    assert "runs done" not in text
    assert text.endswith("\n")
    assert progress.bar is None


def test_bar_stays_open_until_the_last_run():
    stream = Terminal()
    progress = RunProgress(stream)
    for done in range(4):
        progress(done, 10)

    assert progress.bar is not None
    assert progress.bar.n == 3
    progress.bar.close()


def test_default_stream_is_stderr(capsys):
    report(RunProgress(), 2)
    assert capsys.readouterr().err == "1/2 runs done\n2/2 runs done\n"


@pytest.mark.parametrize("stream_type", [io.StringIO, Terminal])
@pytest.mark.parametrize("done, total", [(-1, 4), (5, 4)])
def test_count_outside_the_runs_is_refused(stream_type, done, total):
    stream = stream_type()
    with pytest.raises(ValueError, match="runs out of"):
        RunProgress(stream)(done, total)
    assert stream.getvalue() == ""

