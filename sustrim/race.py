"""The race arbiter's window: how far one comparator's DONE must lead the other's for its side to be captured."""

from sustrim.decision import crossing_after, level_at

# the most that B's DONE may need to lead A's for B to be captured (row race_window); a race with a smaller
# lead can go either way by design, so a converter bench counts it as a tie
WINDOW = 10e-12


def done_lead(waves, clock, done_a, done_b, vdd, after=0.0):
    """Lead of B's DONE over A's after the clock's first rising edge past `after`, both at half the supply.

    The lead is positive when B's DONE rose first.
    """
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} V is not positive")
    edge = crossing_after(waves, clock, vdd / 2, after)
    return crossing_after(waves, done_a, vdd / 2, edge) - crossing_after(waves, done_b, vdd / 2, edge)


def captured(waves, winb, vdd, moment=None):
    """The side that winb holds at a moment (the end of the run by default), failing on a level in between."""
    return "b" if level_at(waves, winb, waves.time[-1] if moment is None else moment, vdd) else "a"


def window(a_side, b_side):
    """Leads needed by each side, from the two ends of a search: (lead, winner) with A winning and with B winning.

    Returns (b_lead_needed, a_lead_needed): the smallest lead of B's DONE at which B was captured, and the
    smallest lead of A's DONE at which A was captured. A tie that goes to A gives a positive first figure and a
    negative second one.
    """
    (a_lead, a_winner), (b_lead, b_winner) = a_side, b_side
    if a_winner != "a" or b_winner != "b":
        raise ValueError(f"the search's ends were won by {a_winner} and {b_winner}, not by a and b")
    if not b_lead > a_lead:
        raise ValueError(f"B won with a lead of {b_lead * 1e12:.3f} ps and lost with {a_lead * 1e12:.3f} ps")
    return b_lead, -a_lead
