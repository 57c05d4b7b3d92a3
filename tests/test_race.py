import pytest

from sustrim.race import captured, done_lead, window
from sustrim.waves import Waves

VDD = 1.8


def ramp(time, start):
    return VDD * min(max((time - start) / 2e-11, 0.0), 1.0)


def race(tmp_path, done_a_at, done_b_at, winb):
    points = sorted({0, 1e-9, 1.1e-9, done_a_at, done_a_at + 2e-11, done_b_at, done_b_at + 2e-11, 3.4e-9, 3.5e-9, 4e-9})
    rows = []
    for time in (point for point in points if point <= 4e-9):
        clock = VDD if 1.1e-9 <= time <= 3.4e-9 else 0.0
        rows.append([time, clock, ramp(time, done_a_at), ramp(time, done_b_at), winb])
    path = tmp_path / "race.txt"
    path.write_text("time latch done_a done_b winb\n" + "\n".join(" ".join(f"{value:.6g}" for value in row) for row in rows))
    return Waves.read(path)


def test_lead_known_and_signed(tmp_path):
    waves = race(tmp_path, 2.0e-9, 1.985e-9, VDD)
    assert done_lead(waves, "latch", "done_a", "done_b", VDD) == pytest.approx(15e-12, abs=1e-14)
    assert done_lead(waves, "latch", "done_b", "done_a", VDD) == pytest.approx(-15e-12, abs=1e-14)
    assert captured(waves, "winb", VDD) == "b"


def test_lead_without_done_fails(tmp_path):
    waves = race(tmp_path, 2.0e-9, 5e-9, 0.0)
    with pytest.raises(ValueError, match="does not rise"):
        done_lead(waves, "latch", "done_a", "done_b", VDD)
    with pytest.raises(ValueError, match="no waveform"):
        done_lead(waves, "latch", "done_a", "done_c", VDD)


def test_winner_in_between_fails(tmp_path):
    assert captured(race(tmp_path, 2e-9, 2.1e-9, 0.0), "winb", VDD) == "a"
    with pytest.raises(ValueError, match="neither"):
        captured(race(tmp_path, 2e-9, 2.1e-9, VDD / 2), "winb", VDD)


def test_window_tie_to_a():
    assert window((3.9e-12, "a"), (4.1e-12, "b")) == pytest.approx((4.1e-12, -3.9e-12))


@pytest.mark.parametrize("a_side, b_side", [((3.9e-12, "b"), (4.1e-12, "b")), ((4.1e-12, "a"), (3.9e-12, "b")),
                                            ((4.1e-12, "b"), (3.9e-12, "a"))])
def test_window_inconsistent_ends_fail(a_side, b_side):
    with pytest.raises(ValueError):
        window(a_side, b_side)


def test_converter_counts_leads_inside_the_window_as_ties(tmp_path):
    from sustrim import conversion
    from sustrim.race import WINDOW

    assert WINDOW == pytest.approx(10e-12)
    for lead, first in ((8e-12, "tie"), (12e-12, "b"), (-12e-12, "a")):
        waves = race(tmp_path, 2e-9, 2e-9 - lead, 0.0)
        rows = [[time, clock, clock, a, b, winb] for time, clock, a, b, winb in
                zip(waves.time, waves["latch"], waves["done_a"], waves["done_b"], waves["winb"])]
        path = tmp_path / "pair.txt"
        path.write_text("time ca cb da db wb\n" + "\n".join(" ".join(f"{value:.6g}" for value in row) for row in rows))
        found = conversion.races(Waves.read(path), "ca", "cb", "da", "db", "wb", VDD / 2, tie=WINDOW)
        assert [winner for _, winner, _ in found] == [first]
