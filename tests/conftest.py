import pytest

REPORT = []


@pytest.fixture
def report():
    """Lines a test prints after the run, whether it passed or not."""
    return REPORT.append


def pytest_terminal_summary(terminalreporter):
    if REPORT:
        terminalreporter.section("figures")
        for line in REPORT:
            terminalreporter.write_line(line)
