import pytest

from sustrim.runlog import analysis_seconds

LOG = """No. of Data Rows : 5301
Note: Simulation executed from .control section
Total analysis time (seconds) = 12.5
Total elapsed time (seconds) = 40.125
"""


def test_takes_the_analysis_time_not_the_elapsed_time():
    assert analysis_seconds(LOG) == pytest.approx(12.5)


def test_takes_the_last_report():
    assert analysis_seconds(LOG + "Total analysis time (seconds) = 30.25\n") == pytest.approx(30.25)


def test_a_log_without_the_report_fails():
    with pytest.raises(ValueError):
        analysis_seconds("Total elapsed time (seconds) = 40.125\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        analysis_seconds("Total analysis time (seconds) = nan\n")
