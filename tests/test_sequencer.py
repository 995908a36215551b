# Sequencer in Icarus
from pathlib import Path

import pytest

from jinn_slope import sequencer
from jinn_slope.sequencer import FULL_DELAY_NS, OUTPUTS, SequenceError

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"


def run(tmp_path, name):
    print(f"running {name} in Icarus")
    return sequencer.run_icarus(CASES / f"{name}.stim", tmp_path / name)


def rises(events, name):
    return [time for time, signal, level in events if signal == name and level == "1" and time > 0]


def falls(events, name):
    return [time for time, signal, level in events if signal == name and level == "0" and time > 0]


def states(events):
    """The outputs after each instant at which any of them changes."""
    state, found = {}, []
    for index, (time, name, level) in enumerate(events):
        state[name] = level
        if index + 1 == len(events) or events[index + 1][0] != time:
            found.append((time, dict(state)))
    return found


def check_rules(events):
    """Rules that hold after every instant of every case."""
    for time, state in states(events):
        assert set(state) == set(OUTPUTS) and set(state.values()) <= {"0", "1"}, f"{time} ns: {state}"
        high = {name for name, level in state.items() if level == "1"}
        assert len(high & {"CE1", "CE2", "CE3", "CE4"}) <= 2, f"{time} ns: {sorted(high)}"
        for unit in "0123":
            assert state[f"E{unit}"] != state[f"E{unit}B"], f"{time} ns: E{unit} and E{unit}B"
        for upper, lower in (("S2", "S1"), ("S3", "S2"), ("HOLD", "S3")):
            assert upper not in high or lower in high, f"{time} ns: {upper} set without {lower}"
        assert state["DONE"] == state["HOLD"]
        if "RST" in high:
            assert not high & {"S1", "S2", "S3", "HOLD", "E0", "E1", "E2", "E3"}, f"{time} ns: {sorted(high)}"
        if "HOLD" in high:
            assert not high & {"E0", "E1", "E2", "E3", "CE4"}, f"{time} ns: {sorted(high)}"


def test_normal_sequence(tmp_path):
    events = run(tmp_path, "normal")
    check_rules(events)
    print("RST falls at", falls(events, "RST"), "S1 to HOLD at",
          [rises(events, name) for name in ("S1", "S2", "S3", "HOLD")])
    assert falls(events, "RST") == [pytest.approx(6000 + FULL_DELAY_NS)]
    assert rises(events, "S1") == [72000] and rises(events, "S2") == [80000]
    assert rises(events, "S3") == [90670] and rises(events, "HOLD") == [100270]
    assert rises(events, "E0") == [pytest.approx(6000 + FULL_DELAY_NS)] and falls(events, "E0") == [100270]
    assert rises(events, "CE1") == [6000] and falls(events, "CE1") == [72000]
    assert rises(events, "CE3") == [72000] and falls(events, "CE3") == [90670]
    assert rises(events, "CE4") == [80000] and falls(events, "CE4") == [100270]


# the delay runs from the last of EN, POR_N and READY, in any order
@pytest.mark.parametrize("name, last_ns", [("por_first", 8000), ("en_first", 9000)])
def test_release_after_the_last_input(tmp_path, name, last_ns):
    events = run(tmp_path, name)
    check_rules(events)
    print(f"RST falls {falls(events, 'RST')[0] - last_ns:.1f} ns after the last input")
    assert falls(events, "RST") == [pytest.approx(last_ns + FULL_DELAY_NS)]


def test_ready_pulse_shorter_than_the_delay_releases_nothing(tmp_path):
    events = run(tmp_path, "ready_pulse")
    check_rules(events)
    print("RST falls at", falls(events, "RST"))
    assert falls(events, "RST") == [pytest.approx(13000 + FULL_DELAY_NS, abs=60)]


def test_short_pulses_restart_the_delay(tmp_path):
    events = run(tmp_path, "delay_restart")
    check_rules(events)
    print("RST falls at", falls(events, "RST"), "CHG rises at", rises(events, "CHG"))
    released = falls(events, "RST")
    assert len(released) == 1 and released[0] >= 4101 + FULL_DELAY_NS


def test_pulse_in_segment3_restarts_from_zero(tmp_path):
    events = run(tmp_path, "pulse_segment3")
    check_rules(events)
    print("RST rises at", rises(events, "RST"), "falls at", falls(events, "RST"))
    assert rises(events, "RST") == [50000]
    assert falls(events, "S1") == [50000] and falls(events, "S2") == [50000]
    assert falls(events, "RST")[-1] >= 50100 + FULL_DELAY_NS
    assert rises(events, "S1") == [40000, 100000] and rises(events, "HOLD") == [118000]


def test_one_nanosecond_pulse_after_done(tmp_path):
    events = run(tmp_path, "pulse_done")
    check_rules(events)
    print("HOLD falls at", falls(events, "HOLD"), "RST falls at", falls(events, "RST"))
    assert falls(events, "HOLD") == [60000] and rises(events, "RST") == [60000]
    assert falls(events, "RST")[-1] >= 60001 + FULL_DELAY_NS
    assert rises(events, "S1") == [40000] and rises(events, "HOLD") == [55000]


def test_simultaneous_edges_and_chatter(tmp_path):
    events = run(tmp_path, "together")
    check_rules(events)
    assert rises(events, "S1") == [20000] and rises(events, "S2") == [20000]
    assert rises(events, "S3") == [30000] and rises(events, "HOLD") == [30000]
    assert falls(events, "S1") == []


def test_edges_out_of_order_wait_for_the_latch_below(tmp_path):
    events = run(tmp_path, "out_of_order")
    check_rules(events)
    assert rises(events, "S1") == [25000] and rises(events, "S2") == [25000]
    assert rises(events, "S3") == [35000] and rises(events, "HOLD") == [35000]


def test_comparators_high_at_release_run_the_chain(tmp_path):
    events = run(tmp_path, "high_at_release")
    check_rules(events)
    release = falls(events, "RST")
    assert release == [pytest.approx(1000 + FULL_DELAY_NS)]
    assert rises(events, "HOLD") == release


def test_enable_low_after_done_clears_and_restarts(tmp_path):
    events = run(tmp_path, "en_off")
    check_rules(events)
    assert falls(events, "HOLD") == [60000] and falls(events, "S1") == [60000]
    assert rises(events, "CE1") == [1000, 72000] and rises(events, "RST") == [60000]
    assert falls(events, "RST") == [pytest.approx(1000 + FULL_DELAY_NS), pytest.approx(72000 + FULL_DELAY_NS)]


# a garbled or missing stimulus stops the run with the file and line
@pytest.mark.parametrize("name, says", [("short_row", ":1: 7 fields"), ("level_two", ":2: READY is '2'"),
                                        ("time_back", ":3: time 100"), ("time_unit", ":2: time '1us'"),
                                        ("empty", "no stimulus rows")])
def test_garbled_stimulus_fails(tmp_path, name, says):
    with pytest.raises(SequenceError, match=says):
        sequencer.run_icarus(CASES / "garbled" / f"{name}.stim", tmp_path)
    assert not (tmp_path / "events.txt").exists()


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(SequenceError, match="nothing.stim"):
        sequencer.run_icarus(CASES / "nothing.stim", tmp_path)


def test_unreadable_event_line_fails(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("0.000 RST 1\n12.5 RST\n")
    with pytest.raises(SequenceError, match="events.txt:2"):
        sequencer.read_events(log)


# the comparison picks up a moved edge and a missing one, whichever sequence holds it
def test_compare_finds_each_difference():
    first = [(0.0, "RST", "1"), (2500.0, "RST", "0"), (9000.0, "S1", "1")]
    late = [(0.0, "RST", "1"), (2530.0, "RST", "0"), (9000.0, "S1", "1")]
    assert sequencer.compare(first, first, 20) == []
    assert sequencer.compare(first, late, 20) and sequencer.compare(late, first, 20)
    assert sequencer.compare(first, late, 40) == []
    missing = first[:2]
    assert sequencer.compare(first, missing, 20) and sequencer.compare(missing, first, 20)


# a narrow pulse of the gates passes only beside a zero-width pulse of the reference
def test_glitch_needs_a_zero_width_pulse_beside_it():
    gates = [(0.0, "E3", "0"), (30001.0, "E3", "1"), (30001.3, "E3", "0")]
    reference = [(0.0, "E3", "0"), (30000.0, "E3", "1"), (30000.0, "E3", "0")]
    assert sequencer.glitches(gates, 2.0) == [("E3", 30001.0, pytest.approx(0.3))]
    assert sequencer.unexplained_glitches(reference, gates, 2.0, 20.0) == []
    assert sequencer.unexplained_glitches(reference[:1], gates, 2.0, 20.0)
    moved = [(0.0, "E3", "0"), (30050.0, "E3", "1"), (30050.0, "E3", "0")]
    assert sequencer.unexplained_glitches(moved, gates, 2.0, 20.0)
    other = [(0.0, "E2", "0"), (30000.0, "E2", "1"), (30000.0, "E2", "0")]
    assert sequencer.unexplained_glitches(other, gates, 2.0, 20.0)
    assert sequencer.compare(reference, gates, 20.0, 2.0) == []


# just either side of the edge tolerance and of the glitch width, each sequence first
@pytest.mark.parametrize("shift_ns, differs", [(19.9, False), (20.1, True)])
def test_edge_tolerance_either_side(shift_ns, differs):
    first = [(0.0, "RST", "1"), (2500.0, "RST", "0")]
    second = [(0.0, "RST", "1"), (2500.0 + shift_ns, "RST", "0")]
    assert bool(sequencer.compare(first, second, 20.0)) == differs
    assert bool(sequencer.compare(second, first, 20.0)) == differs


@pytest.mark.parametrize("width_ns, glitch", [(1.9, True), (2.1, False)])
def test_glitch_width_either_side(width_ns, glitch):
    events = [(0.0, "E3", "0"), (100.0, "E3", "1"), (100.0 + width_ns, "E3", "0")]
    assert bool(sequencer.glitches(events, 2.0)) == glitch
    assert bool(sequencer.compare(events, events[:1], 20.0, 2.0)) != glitch
