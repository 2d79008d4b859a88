# Line schedule and light ramp of the model bench

import math

TICK = 12.5e-9
DUMP_TICKS = 485
PERIOD_TICKS = 20
COLUMNS = 1
ROW_TICKS = DUMP_TICKS + PERIOD_TICKS * (COLUMNS + 1)
START = 2e-6                      # first line, after the supplies and bias have settled
EDGE = 1e-9                       # bench edge of every phase
SAMPLE_LAG = 3e-9                 # sample lines open this long after SHB, as their slow driver stage does
SIGNAL_END = 202 * TICK
RESET_END = 283 * TICK
REFERENCE_END = 484 * TICK
CHANGE = 245 * TICK               # light changes inside RST, where the reset overrides it

# Light ramp: even steps of pixel output swing up to TOP_SWING, then dark, as on the slice's ramp.
# The first line resets all four rows, as the sequencer holds them in reset until it starts. Read k
# is then taken from row k mod 4 in line k + 1, so from the fifth read on every pixel integrates
# over four lines as on the sensor.
READS = 19
ROWS = 4
TOP_SWING = 0.5
RESPONSIVITY = 8100e-12 * 1.54e3  # A per W/cm^2, photodiode modelling reference, Table 1


def row_start(index):
    return START + index * ROW_TICKS * TICK


def rows():
    """Lines of the bench: one that resets every row, then one for each read."""
    return READS + 1


def reset_line(read):
    """Line whose reset starts a read's signal: its row's previous read line, or the first line."""
    return max(read + 1 - ROWS, 0)


def levels(index):
    """Logic level of every line against the tick of line `index`, as (tick, {line: level})."""
    changes = []
    own = (index - 1) % ROWS if index else 0
    for tick in range(ROW_TICKS):
        line = tick >= DUMP_TICKS
        period = (tick - DUMP_TICKS) // PERIOD_TICKS if line else -1
        phase = (tick - DUMP_TICKS) % PERIOD_TICKS if line else -1
        state = {
            "shs": int(2 <= tick < 202),
            "shr": int(284 <= tick < 484),
            "shb": int(2 <= tick < 202 or 284 <= tick < 484),
            "cbias": int(1 <= tick < DUMP_TICKS),
            "p1": int(not line or phase < 6),
            "p2": int(line and 7 <= phase < 19),
            "col_clk": int(line and 1 <= phase < 3),
            "sel_in": int(line and period == 0 and phase < 4),
            "col_clr": int(tick < 2 or (line and period == COLUMNS and 3 <= phase < 5)),
        }
        for row in range(ROWS):
            state[f"rst{row}"] = int((row == own or index == 0) and 203 <= tick < 283)
            state[f"row{row}"] = int(row == own and 1 <= tick < ROW_TICKS - 1)
        changes.append((tick, state))
    return changes


def events(count):
    """Every change of every line over `count` lines, as (time s, line, level), time ordered."""
    found = []
    last = {}
    for index in range(count):
        for tick, state in levels(index):
            for name, level in state.items():
                if last.get(name) != level:
                    found.append((row_start(index) + tick * TICK, name, level))
                    last[name] = level
    found.sort(key=lambda item: (item[0], item[1]))
    return found


def stop_time(count):
    return row_start(count) + 10e-9


def sample_instants(count):
    """ADC sample of each line's column: the end of P1 in its second period."""
    return [row_start(index) + (DUMP_TICKS + PERIOD_TICKS + 6) * TICK for index in range(count)]


def read_instants():
    """ADC sample of every read, in read order."""
    return sample_instants(rows())[1:]


def targets():
    """Pixel output swing wanted at each read: even steps to TOP_SWING, the dark read last, so
    that no following light reaches its reference."""
    return [TOP_SWING * k / (READS - 1) for k in range(1, READS)] + [0.0]


def integration_times(read):
    """(signal, reference) integration of a read: from its row's previous reset to its signal
    sample, and from the reset in its own line to its reference sample."""
    lines = read + 1 - reset_line(read)
    return lines * ROW_TICKS * TICK + SIGNAL_END - RESET_END, REFERENCE_END - RESET_END


def currents(swing_of):
    """Photocurrent of each read, solved from the last read of each row back.

    swing_of(read, current, following) gives the pixel output swing of a read whose signal
    integrates `current` and whose reference integrates `following`, the light of the next read
    of its row.
    """
    values = [0.0] * READS
    wanted = targets()
    for k in reversed(range(READS)):
        following = values[k + ROWS] if k + ROWS < READS else 0.0
        if wanted[k] == 0.0 and following == 0.0:
            continue
        low, high = 0.0, 1e-5
        for _ in range(100):
            middle = 0.5 * (low + high)
            if swing_of(k, middle, following) < wanted[k]:
                low = middle
            else:
                high = middle
        values[k] = 0.5 * (low + high)
    return values


def light_changes(values):
    """(time s, row, light W/cm^2): each read's light from the reset that starts it, and no light
    from the reset after a row's last read, so that its reference sees none."""
    changes = [(row_start(reset_line(k)) + CHANGE, k % ROWS, current / RESPONSIVITY)
               for k, current in enumerate(values)]
    changes += [(row_start(k + 1) + CHANGE, k % ROWS, 0.0) for k in range(READS - ROWS, READS)]
    return sorted(changes)


def transitions(all_events, name):
    """(level before the first line, [(time, level)]) of one line."""
    points = [(time, level) for time, line, level in all_events if line == name]
    return points[0][1], points[1:]


def pwl(initial, points, high, invert=False, early=0.0, late=0.0):
    """PWL text of a logic line between 0 and `high` (a number or a parameter name) with bench
    edges: inverted, its logical fall brought `early` forward, every edge delayed by `late`."""
    def volts(level):
        on = bool(level) != invert
        return (f"{{{high}}}" if isinstance(high, str) else f"{high:g}") if on else "0"

    parts = [f"0 {volts(initial)}"]
    for time, level in points:
        start = time + late - (early if level == 0 else 0.0)
        parts.append(f"{start * 1e9:.4f}n {volts(1 - level)}")
        parts.append(f"{(start + EDGE) * 1e9:.4f}n {volts(level)}")
    return "pwl(" + " ".join(parts) + ")"
