"""Share switch timing checker"""

from pathlib import Path

import pytest

from studies.driver_power import share_timing
from studies.driver_power.share_timing import ShareTimingError, check, worst_overlap

CASE = Path(__file__).parent / "cases" / "share_timing" / "tg4_tag_2ua_ff_hot.txt"
HEADER = " ".join(share_timing.COLUMNS)


def simulated():
    lines = CASE.read_text().splitlines()
    return lines[:2], [line.split() for line in lines[2:]]


def shifted(rows_earlier):
    """The simulated table with the switch's gates moved earlier by a number of rows."""
    head, rows = simulated()
    header = head[1].split()
    switch = [header.index(name) for name in ("share_n", "share_p")]
    out = []
    for index, row in enumerate(rows):
        source = rows[min(index + rows_earlier, len(rows) - 1)]
        out.append(" ".join(source[column] if column in switch else value
                            for column, value in enumerate(row)))
    return "\n".join(head + out) + "\n"


def table(rows):
    """A table of rows given as (time in ns, share_n, share_p, p1, n1, p2, n2), VIN 0.6 V."""
    lines = ["# test table", HEADER]
    for time, *gates in rows:
        lines.append(" ".join(str(value) for value in [time * 1e-9, 0.6] + gates))
    return "\n".join(lines) + "\n"


# Switch and every driver off
OFF = (0.0, 0.6, 0.6, 0.0, 0.6, 0.0)


def overlap_rows(first_ns, second_ns):
    """The switch's nfet on with PHI1's nfet, then with PHI2's, each ramp 1 ns long.

    Each gate passes the 0.2 V on-threshold a third of the way up its ramp, so
    an overlap held for length ns lasts length + 4/3 ns.
    """
    rows, time = [], 0.0
    for length, driver in ((first_ns, 3), (second_ns, 5)):
        on = list(OFF)
        on[0] = on[driver] = 0.6
        rows += [(time,) + OFF, (time + 1,) + tuple(on), (time + 1 + length,) + tuple(on),
                 (time + 2 + length,) + OFF]
        time += 10 + length
    return rows


def test_simulated_waveform_passes():
    print(f"checking {CASE.name}")
    seconds, name, _ = worst_overlap(CASE.read_text())
    assert seconds == 0.0 and name is None
    assert check(CASE.read_text()) == 0.0


def test_window_moved_just_past_the_limit_fails():
    # Find the least shift that makes an overlap; one row less must still pass
    rows = len(simulated()[1])
    failing = next(shift for shift in range(1, rows) if worst_overlap(shifted(shift))[0] > 0)
    print(f"switch window overlaps a drive once moved {failing} rows earlier")
    seconds, name, _ = worst_overlap(shifted(failing))
    assert 0 < seconds < 0.2e-9
    assert name in share_timing.COLUMNS
    with pytest.raises(ShareTimingError, match="while gate_"):
        check(shifted(failing))
    assert check(shifted(failing - 1)) == 0.0


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_longer_overlap_wins_in_either_order(first, second):
    seconds, name, _ = worst_overlap(table(overlap_rows(first, second)))
    print(f"overlaps {first} and {second} ns: worst {seconds * 1e9:.3f} ns on {name}")
    assert seconds == pytest.approx(1e-9 * (max(first, second) + 4 / 3), rel=1e-6)
    assert name == ("gate_n1" if first > second else "gate_n2")


def test_pfet_switch_gate_alone_counts_as_on():
    rows = [(0.0,) + OFF, (1.0, 0.0, 0.0, 0.6, 0.6, 0.0, 0.0), (3.0, 0.0, 0.0, 0.6, 0.6, 0.0, 0.0),
            (4.0,) + OFF]
    seconds, name, _ = worst_overlap(table(rows))
    assert name == "gate_n1" and seconds > 2e-9


def test_missing_column_fails():
    head, rows = simulated()
    header = head[1].split()
    drop = header.index("gate_n2")
    text = "\n".join([head[0], " ".join(name for name in header if name != "gate_n2")]
                     + [" ".join(value for column, value in enumerate(row) if column != drop)
                        for row in rows])
    with pytest.raises(ShareTimingError, match="no column gate_n2"):
        worst_overlap(text)


def test_garbled_line_fails():
    lines = CASE.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    with pytest.raises(ShareTimingError, match="garbled"):
        worst_overlap("\n".join(lines))


def test_short_line_fails():
    lines = CASE.read_text().splitlines()
    lines[41] = " ".join(lines[41].split()[:-1])
    with pytest.raises(ShareTimingError, match="fields"):
        worst_overlap("\n".join(lines))


@pytest.mark.parametrize("text", ["", "# only a comment\n", f"# header only\n{HEADER}\n"])
def test_empty_table_fails(text):
    with pytest.raises(ShareTimingError):
        worst_overlap(text)


def test_time_going_back_fails():
    lines = CASE.read_text().splitlines()
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(ShareTimingError, match="time does not rise"):
        worst_overlap("\n".join(lines))
