import pytest


def _one_line_error(result, message):
    assert result.exit_code != 0
    assert result.exception is None or isinstance(result.exception, SystemExit)
    lines = result.output.strip().splitlines()
    assert len(lines) == 1, result.output
    assert message in lines[0]


@pytest.fixture
def one_line_error():
    """Checks a click result for a non-zero exit and exactly one line that holds the message."""
    return _one_line_error
