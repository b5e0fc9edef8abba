#!/usr/bin/env python3
# ============================================================================
# stimulus.py    digital input waveforms for the padtrim benches
# ============================================================================
"""Write the PWL sources that drive padtrim_top's digital inputs in a bench.

Every input is a PWL source behind 50 Ohm with 1 ns edges. A schedule is a
list of events (time in seconds, input name, level); a code write sets CODE
at a falling clock edge and holds WE high for one clock cycle.
"""

import argparse
import sys

PERIOD = 250e-9
EDGE = 1e-9
CLOCK_START = 2e-6

INPUTS = (
    [f"CODE{bit}" for bit in range(11)]
    + ["ADDR0", "ADDR1", "WE", "REFRESH", "TEST", "TEST_CMP"]
    + [f"TRIM_FORCE{bit}" for bit in range(4)]
)

CARRIES = [32 << bit for bit in range(6)]
CHANNEL_CODES = [0, 2047] + [code for carry in CARRIES for code in (carry - 1, carry)]
CHANNEL_FIRST_WRITE = 31.25e-6
CHANNEL_SPACING = 3 * PERIOD

# The reload that a forced trim starts from reset leaves code 0 on the plates
# from 6.0 us. A search starts two and a half cycles after TEST falls, and
# the run then allows the 128 cycles that the specification gives it.
AGREEMENT_CODES = {
    8: sorted({0, 2047} | {1 << bit for bit in range(11)} | {carry - 1 for carry in CARRIES}),
    0: sorted({0, 2047} | set(CHANNEL_CODES)),
}
AGREEMENT_FIRST_LEVEL = 6.0e-6
RELOAD_CYCLES         = 4
CALIBRATION_CYCLES    = 131
WINDOW                = 140e-9
WINDOW_GAP            = 10e-9


def falling_edge(time):
    """First falling clock edge at or after time."""
    cycles = max(0, round((time - CLOCK_START - PERIOD / 2) / PERIOD + 0.4999))
    return CLOCK_START + PERIOD / 2 + cycles * PERIOD


def address_events(start, address):
    return [(start, "ADDR0", address & 1), (start, "ADDR1", (address >> 1) & 1)]


def write(time, code, address=0):
    """Events of one code write starting at the falling edge at or after time."""
    start = falling_edge(time)
    events = [(start, f"CODE{bit}", (code >> bit) & 1) for bit in range(11)]
    events += address_events(start, address)
    events += [(start, "WE", 1), (start + PERIOD, "WE", 0)]
    return events


def refresh(time, address=0):
    """Events of one refresh command starting at the falling edge at or after time."""
    start = falling_edge(time)
    return address_events(start, address) + [(start, "REFRESH", 1), (start + PERIOD, "REFRESH", 0)]


def force_trim(time, trim, address=0):
    start = falling_edge(time)
    events = [(start, f"TRIM_FORCE{bit}", (trim >> bit) & 1) for bit in range(4)]
    return events + address_events(start, address) + [(start, "TEST", 1)]


def level_cycles(step):
    """Clock cycles a level is held, from the size of the step into it."""
    # The bottom plates kick OUT at every write, even a one-LSB step, and one
    # cycle later OUT is still up to 0.3 LSB off at tt. Two cycles leave under
    # 0.002 LSB, and the step up to 2047 needs a third. The first level of a
    # trim code follows its reload with no step.
    if step is None:
        return 1
    return 3 if step > 512 else 2


def agreement_levels(cycles=level_cycles):
    """(trim, code, start, end) of every forced level in run order; start is the plate move."""
    levels = []
    time = AGREEMENT_FIRST_LEVEL
    for trim, codes in AGREEMENT_CODES.items():
        previous = None
        if levels:
            time += RELOAD_CYCLES * PERIOD
        for code in codes:
            hold = cycles(None if previous is None else abs(code - previous))
            levels.append((trim, code, time, time + hold * PERIOD))
            time += hold * PERIOD
            previous = code
    return levels


def window(start, end):
    """Averaging window of a level, at the same clock phase for every level."""
    return end - WINDOW_GAP - WINDOW, end - WINDOW_GAP


def agreement_events(cycles=level_cycles):
    """Forced trim 8 from reset, its levels, then trim 0 and its levels."""
    levels = agreement_levels(cycles)
    events = force_trim(0.0, 8)
    on_plates = 0
    for index, (trim, code, start, _) in enumerate(levels):
        first_of_trim = index > 0 and levels[index - 1][0] != trim
        if first_of_trim:
            # New trim and code together, so the plates stay at the code after the reload
            change = levels[index - 1][3] - PERIOD / 2
            events += [(change, f"TRIM_FORCE{bit}", (trim >> bit) & 1) for bit in range(4)]
            events += write(change, code)
        elif code != on_plates:
            events += write(start - PERIOD / 2, code)
        on_plates = code
    return events, levels[-1][3]


def pwl_lines(events, stop):
    levels = {name: [(0.0, 0)] for name in INPUTS}
    last_time = {name: -1.0 for name in INPUTS}
    for time, name, level in sorted(events):
        if name not in levels:
            raise ValueError(f"unknown input {name}")
        if time >= stop:
            raise ValueError(f"event at {time} is after the end {stop}")
        if time <= last_time[name]:
            raise ValueError(f"two events of {name} at {time}")
        last_time[name] = time
        if level != levels[name][-1][1]:
            levels[name].append((time, level))

    lines = []
    for name in INPUTS:
        points = ["0 0"]
        for time, level in levels[name][1:]:
            before = "{vdd}" if level == 0 else "0"
            after = "{vdd}" if level == 1 else "0"
            points.append(f"{time * 1e9:.3f}n {before} {(time + EDGE) * 1e9:.3f}n {after}")
        lines.append(f"VIN_{name} SRC_{name} 0 PWL({' '.join(points)})")
        lines.append(f"RIN_{name} SRC_{name} {name} 50")
    return lines


# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

def channel_schedule():
    """One code every third cycle, the first after the longest calibration."""
    events = []
    for index, code in enumerate(CHANNEL_CODES):
        events += write(CHANNEL_FIRST_WRITE + index * CHANNEL_SPACING, code)
    return events, CHANNEL_FIRST_WRITE + len(CHANNEL_CODES) * CHANNEL_SPACING


def step_schedule():
    """Full-scale steps up and down after calibration."""
    events = write(31e-6, 0) + write(32e-6, 2047) + write(34e-6, 0)
    return events, 36e-6


def power_schedule():
    """Forced trim from reset, then full-scale toggling every fourth cycle, 1 MS/s."""
    events = force_trim(0.0, 8)
    for index in range(5):
        events += write(6e-6 + index * 1e-6, 0 if index % 2 == 0 else 2047)
    return events, 11e-6


def droop_schedule():
    """Forced trim from reset, endpoints, then a near full-scale code held 100 us."""
    events = force_trim(0.0, 8)
    events += write(6e-6, 0) + write(8e-6, 2047) + write(10e-6, 2000)
    return events, 112e-6


def refresh_schedule():
    """Forced trim from reset, code 0, then full scale held, refreshed and held 20 us."""
    events = force_trim(0.0, 8)
    events += write(6e-6, 0) + write(8e-6, 2047) + refresh(11e-6)
    return events, 34.5e-6


def agreement_schedule():
    """Forced trim 8 from reset, bit weights and carries, then the carries at trim 0."""
    return agreement_events()


def agreement_calibrate_schedule():
    """The agreement levels, then TEST falls and the channel calibrates."""
    events, end = agreement_events()
    release = end - PERIOD / 2
    events.append((release, "TEST", 0))
    return events, release + CALIBRATION_CYCLES * PERIOD


SCHEDULES = {
    "channel": channel_schedule,
    "step": step_schedule,
    "power": power_schedule,
    "droop": droop_schedule,
    "refresh": refresh_schedule,
    "agreement": agreement_schedule,
    "agreement_calibrate": agreement_calibrate_schedule,
}


def render(name):
    events, stop = SCHEDULES[name]()
    header = [
        f"* {name}_inputs.inc: generated by scripts/stimulus.py {name}; do not edit",
        f"* runs to {stop * 1e6:.1f} us; writes at falling clock edges",
    ]
    return "\n".join(header + pwl_lines(events, stop)) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schedule", choices=sorted(SCHEDULES))
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    with open(args.output, "w") as handle:
        handle.write(render(args.schedule))
    return 0


if __name__ == "__main__":
    sys.exit(main())
