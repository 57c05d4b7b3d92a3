import pytest

from sustrim.runlog import analysis_seconds, peak_megabytes, solver_counts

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


PROFILE = """Total elapsed time (seconds) = 933.430
Maximum ngspice program size =   2386.629 MB.
Current ngspice program size =   1900.938 MB.
Transient iterations = 50791
Circuit Equations = 13992
Transient timepoints = 14608
Accepted timepoints = 11665
Total analysis time (seconds) = 923.832
"""


def test_peak_size_is_the_maximum_not_the_current_size():
    assert peak_megabytes(PROFILE) == pytest.approx(2386.629)


def test_peak_size_missing_fails():
    with pytest.raises(ValueError):
        peak_megabytes(LOG)


def test_peak_size_garbled_fails():
    with pytest.raises(ValueError):
        peak_megabytes("Maximum ngspice program size =   -1 MB.\n")


def test_solver_counts_take_transient_points_not_accepted_ones():
    assert solver_counts(PROFILE) == {"timepoints": 14608, "iterations": 50791, "equations": 13992}


def test_solver_counts_missing_one_fails():
    with pytest.raises(ValueError):
        solver_counts(PROFILE.replace("Circuit Equations = 13992\n", ""))
