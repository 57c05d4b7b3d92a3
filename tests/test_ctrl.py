import pytest

from sustrim import ctrl


def bench_log(counts, total=None, unknown=0):
    lines = [f"case {name}: some summary, {count} failures" for name, count in zip(ctrl.BENCH_CASES, counts)]
    lines.append(f"failures = {sum(counts) if total is None else total}")
    lines.append(f"unknown_outputs = {unknown}")
    return "\n".join(lines) + "\n"


def test_bench_counts_known_answer():
    counts = [0, 0, 3, 0, 0, 2, 0, 0, 0]
    assert ctrl.bench_counts(bench_log(counts, unknown=5)) == {"failures": 5, "unknown_outputs": 5}


def test_bench_counts_zero():
    assert ctrl.bench_counts(bench_log([0] * 9)) == {"failures": 0, "unknown_outputs": 0}


def test_bench_counts_cases_must_add_up():
    with pytest.raises(ctrl.LogError, match="add up|in all"):
        ctrl.bench_counts(bench_log([0, 1, 0, 0, 0, 0, 0, 0, 0], total=0))


def test_bench_counts_missing_case():
    text = bench_log([0] * 9).replace("case null_sweep: ", "case other: ")
    with pytest.raises(ctrl.LogError, match="null_sweep"):
        ctrl.bench_counts(text)


def test_bench_counts_missing_total():
    text = "\n".join(line for line in bench_log([0] * 9).splitlines() if not line.startswith("failures"))
    with pytest.raises(ctrl.LogError, match="failure count"):
        ctrl.bench_counts(text)


def test_bench_counts_garbled_total():
    text = bench_log([0] * 9).replace("failures = 0", "failures = x")
    with pytest.raises(ctrl.LogError):
        ctrl.bench_counts(text)


def test_bench_counts_repeated_figure():
    text = bench_log([0] * 9) + "unknown_outputs = 0\n"
    with pytest.raises(ctrl.LogError, match="2 times"):
        ctrl.bench_counts(text)


def test_sta_slacks_known_answer():
    text = "corner slow\nsetup_slack 12.3456\nhold_slack -0.0420\nreport...\n"
    assert ctrl.sta_slacks(text) == {"setup": 12.3456, "hold": -0.042}


def test_sta_slacks_unconstrained_fails():
    with pytest.raises(ctrl.LogError, match="nothing is constrained"):
        ctrl.sta_slacks("setup_slack 1e+30\nhold_slack 0.2\n")


def test_sta_slacks_missing_hold():
    with pytest.raises(ctrl.LogError, match="hold slack"):
        ctrl.sta_slacks("setup_slack 1.0\n")


def test_sta_slacks_garbled():
    with pytest.raises(ctrl.LogError, match="not a number"):
        ctrl.sta_slacks("setup_slack INF?\nhold_slack 0.1\n")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_both_orders(order):
    values = {"slow": {"setup": 2.0, "hold": 0.30}, "fast": {"setup": 9.0, "hold": 0.05}}
    by_corner = {corner: values[corner] for corner in order}
    assert ctrl.worst_slacks(by_corner) == {"setup": 2.0, "hold": 0.05}


def test_worst_slacks_negative_picked():
    by_corner = {"slow": {"setup": -0.4, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.1}}
    assert ctrl.worst_slacks(by_corner) == {"setup": -0.4, "hold": -0.1}


def test_worst_slacks_missing_corner():
    with pytest.raises(ctrl.LogError, match="fast"):
        ctrl.worst_slacks({"slow": {"setup": 1.0, "hold": 1.0}})


def test_route_violations_last_iteration():
    text = ("[INFO DRT-0199]   Number of violations = 37.\n"
            "[INFO DRT-0199]   Number of violations = 4.\n"
            "[INFO DRT-0199]   Number of violations = 0.\n")
    assert ctrl.route_violations(text) == 0


def test_route_violations_left_over():
    text = "Number of violations = 12.\nNumber of violations = 3.\n"
    assert ctrl.route_violations(text) == 3


def test_route_violations_missing():
    with pytest.raises(ctrl.LogError, match="violation count"):
        ctrl.route_violations("detailed route did not run\n")
