"""Supply power over one conversion, from the average branch currents that ngspice measures."""

import math


def delivered_mw(volts, branch_amps, name):
    """Power delivered by a voltage source, from its voltage and its average branch current.

    ngspice counts a source's branch current from its positive terminal through the source, so a supply that
    delivers power has a negative branch current.
    """
    for value, what in ((volts, "voltage"), (branch_amps, "branch current")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {what} {value!r} is not a finite number")
    if not volts > 0:
        raise ValueError(f"{name}: source voltage {volts:g} V is not positive")
    power = -volts * branch_amps * 1e3
    if not power > 0:
        raise ValueError(f"{name}: the source absorbs {-power:g} mW instead of delivering it")
    return power


def conversion_window(first_valid, second_valid, period, clocks=14):
    """Start and stop of the conversion that ends at the second dvalid pulse, on falling clock edges.

    The clock's falling edges lie at (k + 1/2) periods, and dvalid rises shortly after the falling edge that
    ends a conversion. The window runs from the edge before the first pulse over exactly `clocks` periods,
    and the second pulse must follow its last edge.
    """
    for value, what in ((first_valid, "first dvalid"), (second_valid, "second dvalid"), (period, "period")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} {value!r} is not a finite number")
    if not period > 0:
        raise ValueError(f"period {period:g} s is not positive")
    start = (math.floor(first_valid / period - 0.5) + 0.5) * period
    stop = start + clocks * period
    if not 0 < first_valid - start < period / 2:
        raise ValueError(f"dvalid rose {(first_valid - start) * 1e9:.2f} ns after a falling edge, not within half a clock")
    if not 0 < second_valid - stop < period / 2:
        raise ValueError(f"the second dvalid came {(second_valid - first_valid) / period:.3f} clocks after the first, "
                         f"not {clocks}")
    return start, stop
