"""Codes and race results read from a converter run's waveforms."""


def words(waves, valid, bits, threshold):
    """The code on bits (most significant first) in the middle of each valid pulse."""
    rises = waves.crossings(valid, threshold)
    falls = waves.crossings(valid, threshold, rising=False)
    found = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            continue
        middle = 0.5 * (rise + fall)
        code = 0
        for name in bits:
            code = 2 * code + int(waves.at(name, middle) > threshold)
        found.append(code)
    if not found:
        raise ValueError(f"{valid} never pulsed: the converter gave no code")
    return found


def first_rise(waves, name, level, start, stop):
    return next((time for time in waves.crossings(name, level) if start <= time < stop), None)


def races(waves, clock_a, clock_b, done_a, done_b, winb, level, tie=2e-12):
    """Each race (a rising edge of both latch clocks) with its first done and the captured winner.

    Returns a list of (time, first, captured), first being 'a', 'b', or 'tie' within tie seconds, captured 'a' or
    'b' read from winb as the latch clock falls. A race in which a comparator never decides raises.
    """
    rises_a = waves.crossings(clock_a, level)
    falls_b = waves.crossings(clock_b, level, rising=False)
    found = []
    for rise in waves.crossings(clock_b, level):
        partner = min(rises_a, key=lambda time: abs(time - rise), default=None)
        if partner is None or abs(partner - rise) > 1e-9:
            continue
        fall = next((time for time in falls_b if time > rise), None)
        if fall is None:
            continue
        start = min(rise, partner)
        when_a, when_b = first_rise(waves, done_a, level, start, fall), first_rise(waves, done_b, level, start, fall)
        if when_a is None or when_b is None:
            raise ValueError(f"a comparator gave no decision in the race at {rise:.4g} s")
        first = "tie" if abs(when_a - when_b) <= tie else ("a" if when_a < when_b else "b")
        found.append((rise, first, "b" if waves.at(winb, fall) > level else "a"))
    return found


def race_figures(found):
    wrong = sum(1 for _, first, captured in found if first != "tie" and first != captured)
    return {"race_count": len(found), "race_wrong": wrong,
            "race_wins_a": sum(1 for _, first, _ in found if first == "a"),
            "race_wins_b": sum(1 for _, first, _ in found if first == "b")}


def late_b_clocks(waves, clock_a, clock_b, sample, level, race_slots=5):
    """Rising edges of latch clock B after the race slots of a conversion, counted from the end of sampling."""
    ends = waves.crossings(sample, level, rising=False)
    rises_a = waves.crossings(clock_a, level)
    late = 0
    for rise in waves.crossings(clock_b, level):
        start = max((time for time in ends if time < rise), default=None)
        if start is None:
            continue
        slot = sum(1 for time in rises_a if start < time < rise + 1e-9)
        late += slot > race_slots
    return late
