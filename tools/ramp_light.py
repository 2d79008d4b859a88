#!/usr/bin/env python3
"""Light schedule of the ramp bench.

Writes benches/ramp_light.inc: one PWL source a pixel, so that the
illumination steps of the ramp spread the column swing evenly from dark to
the top of the range, and the instants of the schedule that the ramp deck
reads: the release of the common-mode preset, its measurement instants and
its stop. Run it again after a change of the sequencer's row timing or of
the bench's columns.
"""

import math
import sys

TICK = 12.5e-9
COLUMNS = 4                       # real columns of the bench
ROWS = 4
# Lines after reset as (pixel row, COLUMNS): the idle line gives the common-mode loops, which refresh
# only in P2 and leave two thirds of their error each period, five refreshes from the level that the
# bench sets on their sense nodes until the end of the first dump (on the sensor it runs 512). Five
# lines then read rows 1 to 3, row 0 and row 1 again. The sequencer holds every row in reset until
# it starts, so the first read of a row integrates from that reset.
LINES = [(0, 4), (1, 4), (2, 4), (3, 4), (0, 4), (1, 4)]
FIRST_READ = 1
START = 3.04e-6                   # first line, after the bench reset at 3 us and its synchroniser
DUMP_TICKS = 485                  # ticks of a line before its first pixel period
PERIOD_TICKS = 20                 # ticks of a pixel period
P2_TICK = 7                       # P2 rises this many ticks into a pixel period
SIGNAL_END = 202 * TICK           # SHS falls
RESET_END = 283 * TICK            # RST falls
REFERENCE_END = 484 * TICK        # SHR falls
CHANGE = 245 * TICK               # light changes inside RST, where the reset overrides it
PIXEL_CAP = 5.2e-12               # photodiode and follower gate at 2.5 V reverse
FOLLOWER_GAIN = 0.85
RESPONSIVITY = 8100e-12 * 1.54e3  # A per W/cm^2, photodiode modelling reference, Table 1
OVEREXPOSED = (1, 1)              # read line and column under the direct beam
OVEREXPOSED_CURRENT = 5e-6
DARK = (3, 0)                     # read at zero light
TOP_SWING = 0.48                  # column swing of the brightest in-range read, V


def row_of(index):
    return LINES[index][0]


def line_ticks(index):
    return DUMP_TICKS + (LINES[index][1] + 1) * PERIOD_TICKS


def row_start(index):
    return START + sum(line_ticks(k) for k in range(index)) * TICK


def stop_time():
    """End of the bench: the line after the last one starts."""
    return row_start(len(LINES)) + 50e-9


def cm_release():
    """The common-mode preset lets go of the sense nodes from five ticks before the end of the
    first line's dump, over 20 ns, so the loops' first refresh is their own. It depends only on
    the start and the dump, so the fpn bench, whose first line also starts at START, takes it too."""
    return START + (DUMP_TICKS - 5) * TICK


def instants():
    """Instants of the ramp deck's measurements, in s.

    t_stop: the run's end, rounded up to 10 ns (the breakpoint include takes it in ns);
    t_end: the end of the windows, 70 ns before the stop and before the next line's first edges;
    t_read: the start of the first read line, before its first P2;
    t_cm_first: 2.5 ns before P2 would rise in the last pixel period of the first read line, in the
    PGA's reset.
    """
    stop = math.ceil(round(stop_time() * 1e8, 6)) / 1e8
    last_period = row_start(FIRST_READ) + (DUMP_TICKS + LINES[FIRST_READ][1] * PERIOD_TICKS) * TICK
    return {"t_stop": stop, "t_end": stop - 70e-9, "t_read": row_start(FIRST_READ),
            "t_cm_first": last_period + P2_TICK * TICK - 2.5e-9}


def cm_release_lines():
    """The .param line that benches/slice_cm_preset.inc reads: the release starts at cm_release
    and ends 20 ns later at cm_released, both written out so that the corners of the preset's
    PWL are the same numbers whichever bench reads them."""
    return [f"* common-mode preset let go from {cm_release() * 1e6:.4f} us (benches/slice_cm_preset.inc)",
            f".param cm_release={cm_release() * 1e6:.4f}u cm_released={(cm_release() + 20e-9) * 1e6:.4f}u"]


def columns_schedule():
    """COLUMNS changes as (time s, value): each taken in the line before the one it sets."""
    changes = [(0.0, LINES[0][1])]
    for index in range(1, len(LINES)):
        if LINES[index][1] != LINES[index - 1][1]:
            changes.append((row_start(index - 1) + 2e-6, LINES[index][1]))
    return changes


def reads():
    """(line, column) of every read, in time order."""
    return [(index, column) for index in range(FIRST_READ, len(LINES)) for column in range(LINES[index][1])]


def previous_reset(index):
    """End of the last reset of this line's row before the line."""
    earlier = [k for k in range(index) if row_of(k) == row_of(index)]
    if not earlier:
        return START
    return row_start(earlier[-1]) + RESET_END


def integration(index):
    """Signal integration time of a pixel read in this line."""
    return row_start(index) + SIGNAL_END - previous_reset(index)


def targets():
    """Column swing wanted at each in-range read, in V, dark first."""
    order = [key for key in reads() if key not in (OVEREXPOSED, DARK)]
    order = [DARK] + order
    return {key: TOP_SWING * k / (len(order) - 1) for k, key in enumerate(order)}


def schedule():
    """Photocurrent of each pixel at each read, solved from the last read back.

    The reference sample sees the light of the pixel's next read for
    REFERENCE_END - RESET_END, so the column swing is
    G/C * (I_read * T_read - I_next * t_ref).
    """
    swing = targets()
    reference_time = REFERENCE_END - RESET_END
    current = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            following = 0.0
            for index in reversed([k for k in range(FIRST_READ, len(LINES)) if row_of(k) == row]):
                key = (index, column)
                if key == OVEREXPOSED:
                    value = OVEREXPOSED_CURRENT
                else:
                    charge = swing[key] * PIXEL_CAP / FOLLOWER_GAIN + following * reference_time
                    value = charge / integration(index)
                current[key] = value
                following = value
    return current


def main():
    current = schedule()
    schedule_text = ", ".join(f"{value} from {time * 1e6:.3f} us" for time, value in columns_schedule())
    lines = ["* generated by tools/ramp_light.py, do not edit",
             f"* lines (row, COLUMNS) {LINES}, reads from line {FIRST_READ},",
             f"* COLUMNS {schedule_text}, end at {stop_time() * 1e6:.4f} us"]
    lines += cm_release_lines()
    lines.append("* instants of the deck's measurements and its stop")
    lines.append(".csparam " + " ".join(f"{name}={value * 1e6:.4f}u" for name, value in instants().items()))
    for row in range(ROWS):
        for column in range(COLUMNS):
            points = []
            begin = 0.0
            for index in [k for k in range(FIRST_READ, len(LINES)) if row_of(k) == row]:
                level = current[(index, column)] / RESPONSIVITY
                points.append(f"{begin * 1e6:.4f}u {level:.6e}")
                end = row_start(index) + CHANGE
                points.append(f"{end * 1e6:.4f}u {level:.6e}")
                begin = end + 1e-9
            points.append(f"{begin * 1e6:.4f}u 0")
            name = f"light_r{row}c{column}"
            lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    text = "\n".join(lines) + "\n"
    path = sys.argv[1] if len(sys.argv) > 1 else "benches/ramp_light.inc"
    with open(path, "w") as stream:
        stream.write(text)
    print(f"wrote {path}: {len(current)} reads, overexposed read {OVEREXPOSED}, dark read {DARK}")


if __name__ == "__main__":
    main()
