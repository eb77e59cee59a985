"""Release plan, deck and judgement of the divider bench."""

import re

import numpy as np
import pytest

from benches import divider

NS = 1e-9


@pytest.mark.parametrize("hertz", [4.5e9, 8.1e9])
def test_every_release_reaches_the_third_fb_edge_of_a_slow_ring(hertz):
    print(f"planning the releases for {hertz * 1e-9:.1f} GHz")
    segments = divider.schedule(hertz)
    assert sorted(n for n, *_ in segments) == list(divider.RATIOS)
    period = 1 / (divider.SLOW * hertz)
    for n, reset, release, end in segments:
        assert end - release == pytest.approx((divider.PERIODS * n + 1) * period + divider.LATENCY)
        # The reset lasts a prescaler cycle and at least HOLD, after a run of a prescaler cycle
        assert release - reset == pytest.approx(max(divider.HOLD, 4 * period))
        assert reset - divider.RUN_FROM >= 5 / 4.0e9


def test_a_reset_that_leaves_no_run_fails():
    print("planning for a clock so slow that the reset would start before the run")
    with pytest.raises(ValueError):
        divider.schedule(1.0e9)


def test_releases_meet_the_clock_at_spread_phases_longest_count_first():
    print("checking the release phases at 4.5 GHz")
    segments = divider.schedule(4.5e9)
    period = 1 / (divider.SLOW * 4.5e9)
    assert [n for n, *_ in segments] == sorted(divider.RATIOS, reverse=True)
    releases = np.array([release for _, _, release, _ in segments])
    assert releases[0] == pytest.approx(divider.SETTLE)
    assert np.diff(releases) == pytest.approx(np.full(6, period / 7))
    assert releases[-1] - releases[0] < period


def test_the_plan_of_one_ratio_is_one_release():
    print("planning N = 12 alone")
    (n, reset, release, end), = divider.schedule(5.8e9, [12])
    assert n == 12 and release == pytest.approx(divider.SETTLE)
    assert release - reset == pytest.approx(4 / (divider.SLOW * 5.8e9))
    assert end - release == pytest.approx(25 / (divider.SLOW * 5.8e9) + divider.LATENCY)


def test_codes_give_n_from_p_and_s():
    print("checking P and S for N = 12 to 18")
    for n in divider.RATIOS:
        p, s = divider.codes(n)
        assert 4 * p - s == n and 0 <= s <= p
    assert divider.codes(13) == (4, 3)


def test_sources_rise_with_the_supply_and_step_later():
    print("writing a PWL source of three levels")
    text = divider.pwl([(0.0, "{vdd}"), (2 * NS, "0"), (5 * NS, "{vdd}")])
    assert text.startswith("PWL(0 0 1.000000e-10 {vdd} ")
    assert "2.000000e-09 {vdd} 2.020000e-09 0" in text
    assert text.endswith("5.000000e-09 0 5.020000e-09 {vdd})")


def test_the_ring_drives_one_divider_and_copies_clock_the_rest(monkeypatch):
    print("writing a deck of three dividers, one held")
    monkeypatch.setattr(divider.tuning, "bias_state", lambda prefix="", *args: {f"{prefix}xbias.ctat": 0.25})
    resets = {12: [(1 * NS, 0)], 13: [(0.2 * NS, 0), (0.6 * NS, 1), (1.1 * NS, 0)], 18: []}
    text = divider.testbench(5 * NS, 2e-12, resets, [(0.0, 15)], None)
    instances = re.findall(r"(?m)^xdiv(\d+) (\S+) (.*) rst\1 fb\1 vdd 0 divider$", text)
    assert [(n, clock) for n, clock, _ in instances] == [("12", "ck"), ("13", "ck13"), ("18", "ck18")]

    # P = 4, S = 3 for N = 13, least significant bit first
    assert instances[1][2] == "0 0 vdd vdd vdd 0"
    assert "eck13 ck13 0 ck 0 1" in text and "eck12" not in text
    assert re.search(r"(?m)^vrst13 rst13_source 0 PWL\(0 0 1\.000000e-10 \{vdd\} 2\.000000e-10 \{vdd\} 2\.200000e-10 0 "
                     r"6\.000000e-10 0 6\.200000e-10 \{vdd\} 1\.100000e-09 \{vdd\} 1\.120000e-09 0\)$", text)
    assert re.search(r"(?m)^vrst18 rst18_source 0 PWL\(0 0 1\.000000e-10 \{vdd\}\)$", text)
    assert re.search(r"(?m)^\.ic v\(vmid\)=\{vdd/2\} v\(xbias\.ctat\)=0\.250000$", text)
    assert text.count(" ck vdd 0 ring") == 1 and "cwire_ck ck 0 {wire}" in text


def edges(n, release, fb_counts, prescaler_skip=0, held=(), cycles=80):
    """Edges of a 4.5 GHz clock and of divider N released at `release`, with FB periods of fb_counts input edges."""
    clock = 0.2 * NS + np.arange(cycles) / 4.5e9
    first = np.searchsorted(clock, release)
    start = first + 4 * prescaler_skip
    marks = start + np.concatenate(([0], np.cumsum(fb_counts)))

    # Put a prescaler edge every four input edges and one under each FB edge, as the /3 periods do
    prescaler = clock[np.union1d(np.arange(first, cycles, 4), marks)] + 10e-12
    feedback = np.sort(np.concatenate((clock[marks] + 30e-12, held)))
    return {"ck": clock, f"fb{n}": feedback, f"xdiv{n}": prescaler, f"rst{n}": np.array([0.05 * NS, 0.6 * NS]),
            f"rst{n}_fall": np.array([0.2 * NS, release]), "stop": clock[-1] + 1e-12}


def test_judge_reads_the_counts_and_wake_of_a_good_divider():
    print("judging a divider that counts 13 from its first prescaler edge")
    n, counts, hertz, wake, held = divider.judge(13, edges(13, 1.03 * NS, [13, 13]))
    assert n == 13 and list(counts) == [13, 13] and wake == (0, 13) and held == 0
    assert hertz == pytest.approx(4.5e9)


@pytest.mark.parametrize("fb_counts", [[13, 14], [14, 13], [12, 13]])
def test_judge_shows_a_wrong_period_in_either_place(fb_counts):
    print(f"judging FB periods of {fb_counts} for N = 13")
    _, counts, _, wake, _ = divider.judge(13, edges(13, 1.03 * NS, fb_counts))
    assert list(counts) == fb_counts
    assert (wake == (0, 13)) == (fb_counts[0] == 13)


def test_judge_shows_a_late_wake_and_fb_edges_in_reset():
    print("judging a wake on the second prescaler edge and an FB edge while RST was high")
    _, _, _, wake, held = divider.judge(16, edges(16, 1.03 * NS, [16, 16], prescaler_skip=1, held=[0.7 * NS]))
    assert wake == (1, 16) and held == 1

    # An FB edge before HELD_FROM is start-up, and one while the divider runs before its reset is counting
    _, _, _, _, held = divider.judge(16, edges(16, 1.03 * NS, [16, 16], held=[0.1 * NS, 0.4 * NS]))
    assert held == 0


def test_judge_gives_no_counts_for_a_stopped_divider():
    print("judging a divider whose FB stopped after one edge")
    found = edges(12, 1.03 * NS, [12])
    found["fb12"] = found["fb12"][:1]
    _, counts, hertz, wake, _ = divider.judge(12, found)
    assert counts.size == 0 and wake is None and hertz == pytest.approx(4.5e9)


def test_judge_fails_on_a_missing_or_doubled_release():
    print("judging a divider whose RST fell once, and one whose RST fell three times")
    found = edges(14, 1.03 * NS, [14, 14])
    found["rst14"], found["rst14_fall"] = np.array([0.05]) * NS, np.array([1.03]) * NS
    with pytest.raises(ValueError):
        divider.judge(14, found)
    found = edges(14, 1.03 * NS, [14, 14])
    found["rst14"], found["rst14_fall"] = np.array([0.05, 0.6, 1.5]) * NS, np.array([0.2, 1.03, 2.0]) * NS
    with pytest.raises(ValueError):
        divider.judge(14, found)
    del found["fb14"]
    with pytest.raises(KeyError):
        divider.judge(14, found)


def test_a_divider_that_never_ran_before_its_reset_fails():
    print("checking the run before the reset with a ring that starts late, and one that starts at once")
    segments = divider.schedule(4.5e9)
    reset = min(reset for _, reset, _, _ in segments)
    prompt = 0.1 * NS + np.arange(40) / 4.5e9
    divider.check_running(prompt, segments)
    late = reset - 2.5 / 4.5e9 + np.arange(40) / 4.5e9
    with pytest.raises(ValueError, match="input edges before its reset"):
        divider.check_running(late, segments)
    with pytest.raises(ValueError):
        divider.check_running(np.array([]), segments)
