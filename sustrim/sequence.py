"""Comparator controls through one conversion and into the next, timed as the controller drives them."""

PERIOD = 35.714e-9
EDGE = 100e-12

# the controller's falling-edge registers and the core's control buffers come after the clock edge
REGISTER_DELAY = 0.5e-9

MODE_CONTROLS = ("mod_a", "ln_a", "mod_b", "ln_b", "shift_a", "shift_b", "half_a", "half_b")
CODE_CONTROLS = tuple(f"code_{side}{bit}" for side in "ab" for bit in (4, 3, 2, 1, 0))
LATCH_CONTROLS = ("latch_a", "latch_b")


def code_levels(side, code):
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to 31")
    return {f"code_{side}{bit}": (code >> bit) & 1 for bit in range(5)}


def race_state(ta_mod, tb_mod):
    """Levels of the mode and code controls from f10 on: both comparators moderate with their shifts."""
    levels = dict.fromkeys(MODE_CONTROLS, 0)
    levels.update(mod_a=1, mod_b=1, shift_a=1, shift_b=1)
    levels.update(code_levels("a", ta_mod))
    levels.update(code_levels("b", tb_mod))
    return levels


def low_noise_state(ta_ln, tb_mod):
    """Levels from f4 on: A low-noise with its own code and no shift, B off."""
    levels = dict.fromkeys(MODE_CONTROLS, 0)
    levels.update(ln_a=1)
    levels.update(code_levels("a", ta_ln))
    levels.update(code_levels("b", tb_mod))
    return levels


def conversion(ta_mod, ta_ln, tb_mod, first=5e-9, period=PERIOD):
    """Control steps from a steady race state through one conversion to the first race of the next.

    The rising edge r0 of the first conversion comes at `first`, and the race comparison that is measured at
    r0 of the next one, 14 clocks later. Both latch clocks rise at r0 to r4 and only latch_a at r5 to r10,
    each high for half a clock. A goes low-noise and B off at f4, and both return to moderate at f10.
    Returns the steps of every control as (time, level) pairs, starting at time 0, and the measured edge.
    """
    if not first > EDGE:
        raise ValueError(f"the first edge at {first!r} s leaves no room for the operating point")
    if not period > 4 * (EDGE + REGISTER_DELAY):
        raise ValueError(f"period {period!r} s is too short")

    def rising(k):
        return first + k * period

    def falling(k):
        return first + (k + 0.5) * period

    race, low_noise = race_state(ta_mod, tb_mod), low_noise_state(ta_ln, tb_mod)
    steps = {name: [(0.0, level)] for name, level in race.items()}
    for moment, state in ((falling(4), low_noise), (falling(10), race)):
        for name, level in state.items():
            if level != steps[name][-1][1]:
                steps[name].append((moment + REGISTER_DELAY, level))

    measured = rising(14)
    for name, edges in (("latch_a", list(range(11)) + [14]), ("latch_b", list(range(5)) + [14])):
        steps[name] = [(0.0, 0)]
        for k in edges:
            steps[name] += [(rising(k), 1), (falling(k), 0)]
    return steps, measured


def pwl(steps, high, edge=EDGE):
    """An ngspice pwl() source from (time, level) steps, each level change a ramp of `edge` seconds."""
    if not steps or steps[0][0] != 0:
        raise ValueError("the steps must start at time 0")
    points = [(0.0, steps[0][1] * high)]
    for (before, _), (moment, level) in zip(steps, steps[1:]):
        if level not in (0, 1):
            raise ValueError(f"level {level!r} at {moment!r} s is not 0 or 1")
        if not moment >= before + edge:
            raise ValueError(f"the step at {moment!r} s comes before the previous one has finished")
        points += [(moment, points[-1][1]), (moment + edge, level * high)]
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def step_marks(edges, before=50e-12, after=1.5e-9, spacing=10e-12):
    """An ngspice pwl() source whose corners fall every `spacing` seconds around each edge.

    Every corner is a breakpoint, so the simulator cannot step across the moments that follow a latch clock edge.
    """
    if not spacing > 0 or not after > 0 or before < 0:
        raise ValueError("the marks need a positive spacing and span")
    count = int(round((before + after) / spacing))
    points, last = [(0.0, 0.0)], 0.0
    for edge in sorted(edges):
        if not edge - before > last:
            raise ValueError(f"the marks around {edge!r} s overlap the ones before")
        for index in range(count + 1):
            last = edge - before + index * spacing
            points.append((last, 1e-3 * (index % 2)))
    return "pwl(" + " ".join(f"{moment:.9g} {value:g}" for moment, value in points) + ")"
