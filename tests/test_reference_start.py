"""Reference start of the loop and cycles benches"""

import numpy as np
import pytest

from benches import loop
from durix import measure, sim

NS = 1e-9
PS = 1e-12
VDD = 0.7


def fb_after_release(fb_period):
    """Ideal FB pulses from 1.3 ns, after a release of DIV_RST at 1 ns."""
    points = ["0 0"]
    for index in range(6):
        rise = 1.3 * NS + index * fb_period
        points += [f"{rise:.6e} 0", f"{rise + 10 * PS:.6e} {VDD}", f"{rise + fb_period / 2:.6e} {VDD}",
                   f"{rise + fb_period / 2 + 10 * PS:.6e} 0"]
    return [f"vfb fb 0 PWL({' '.join(points)})", f"vrelease div_rst 0 PWL(0 {VDD} 1n {VDD} 1.02n 0)"]


def run_start(tmp_path, monkeypatch, fb_period, lead_ps, jump=None, timed=True):
    """Edges of REFCLK and the pump enable, driven by ideal FB pulses that start after a release at 1 ns."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = "\n".join([
        "* reference start",
        *fb_after_release(fb_period),
        *loop.reference_start(VDD, lead_ps, jump, timed=timed),
        "rload pump_en 0 1meg",
        "rrefload refclk 0 1meg",
        ".ic v(ramp)=0 v(span)=0",
        ".tran 0.5p 26n 0 0.5p",
        ".end",
        "",
    ])
    data = sim.run(deck, "start", ["v(fb)", "v(refclk)", "v(pump_en)"], minutes=2)
    time = data["time"]
    fb = measure.crossings(time, data["v(fb)"], VDD / 2, "rise")
    ref = measure.crossings(time, data["v(refclk)"], VDD / 2, "rise")
    enable = measure.crossings(time, data["v(pump_en)"], VDD / 2, "rise")
    return fb, ref, enable


@pytest.mark.parametrize("lead_ps", [30.0, 150.0])
def test_reference_leads_the_third_fb_edge(tmp_path, monkeypatch, lead_ps):
    leads = []
    for fb_period in (3.98 * NS, 4.03 * NS):
        fb, ref, enable = run_start(tmp_path, monkeypatch, fb_period, lead_ps)

        # The first edge after the second FB edge leads the third by about lead_ps
        after = ref[ref > fb[1]]
        leads.append(fb[2] - after[0])
        print(f"FB period {fb_period / NS:.3f} ns: REF leads the third FB edge by {leads[-1] / PS:.2f} ps")

        # Then the reference runs at its own period, and the pump is enabled a quarter period before
        assert np.allclose(np.diff(after[:4]), loop.REF_PERIOD, atol=0.5 * PS)
        assert enable.size == 1
        assert after[0] - enable[0] == pytest.approx(loop.REF_PERIOD / 4, abs=20 * PS)

    # The lead holds whatever the FB period, with the sensing delay taken out
    assert leads[0] == pytest.approx(lead_ps * PS, abs=1 * PS)
    assert leads[1] == pytest.approx(leads[0], abs=0.5 * PS)


def test_reference_step_advances_one_edge(tmp_path, monkeypatch):
    fb, ref, _ = run_start(tmp_path, monkeypatch, 4.01 * NS, 30.0, jump=(2, 30.0))
    after = ref[ref > fb[1]]
    periods = np.diff(after[:4])
    assert periods[0] == pytest.approx(loop.REF_PERIOD, abs=0.5 * PS)
    assert periods[1] == pytest.approx(loop.REF_PERIOD - 30 * PS, abs=0.5 * PS)
    assert periods[2] == pytest.approx(loop.REF_PERIOD, abs=0.5 * PS)


def test_untimed_reference_takes_the_nominal_period(tmp_path, monkeypatch):
    # Without the timed period the lead moves with the FB period's departure from 4 ns
    leads = []
    for fb_period in (3.99 * NS, 4.02 * NS):
        fb, ref, _ = run_start(tmp_path, monkeypatch, fb_period, 30.0, timed=False)
        leads.append(fb[2] - ref[ref > fb[1]][0])
    assert leads[1] - leads[0] == pytest.approx(30 * PS, abs=0.5 * PS)


# Stand-ins for REF's path with a known delay: a matched line between two unity buffers
KNOWN_DELAY = 12 * PS
STAND_INS = f"""
.subckt ref_buffer refclk ref vdd vss
esense drive vss refclk vss 1
tline drive vss far vss z0=50 td={KNOWN_DELAY:.3e}
rterm far vss 50
eout ref vss far vss 1
.ends
.subckt pfd ref fb rst up upb dn dnb vdd vss
rref ref vss 1meg
.ends
.subckt late_sampler ref up dn late vdd vss
rref ref vss 1meg
.ends
"""


def stand_in_corner(tmp_path, monkeypatch):
    """Point the bench's deck at a header with the supply and wire, and at the stand-in cells."""
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f".param vdd={VDD} wire=1.5e-16\n")
    cells.write_text(STAND_INS)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(name, str(value))


def test_buffer_delay_of_a_known_path(tmp_path, monkeypatch):
    stand_in_corner(tmp_path, monkeypatch)
    assert loop.buffer_delay(VDD, 0.5 * PS) == pytest.approx(KNOWN_DELAY, abs=0.5 * PS)


def test_lead_holds_at_ref_behind_a_known_buffer(tmp_path, monkeypatch):
    stand_in_corner(tmp_path, monkeypatch)
    delay = loop.buffer_delay(VDD, 0.5 * PS)
    deck = "\n".join([
        *fb_after_release(4.01 * NS),
        *loop.reference_start(VDD, loop.START_PS + delay / PS),
        "xref refclk ref 0 0 ref_buffer",
        "rload pump_en 0 1meg",
        ".ic v(ramp)=0 v(span)=0",
        ".tran 0.5p 14n 0 0.5p",
    ])
    data = sim.run(sim.deck(deck, "reference start behind a known buffer"), "start_buffered", ["v(fb)", "v(ref)"],
                   minutes=2)
    kept = np.concatenate([[True], np.diff(data["time"]) > 0])
    fb = measure.crossings(data["time"][kept], data["v(fb)"][kept], VDD / 2, "rise")
    ref = measure.crossings(data["time"][kept], data["v(ref)"][kept], VDD / 2, "rise")
    lead = fb[2] - ref[ref > fb[1]][0]
    print(f"REF leads the third FB edge by {lead / PS:.2f} ps behind a {delay / PS:.2f} ps path")
    assert lead == pytest.approx(loop.START_PS * PS, abs=2 * PS)

    # Placed at REFCLK alone, the same lead falls short by the path's delay
    assert delay > 5 * PS


@pytest.mark.parametrize("case", ["swapped", "missing", "flat"])
def test_edge_delay_fails_on_a_swapped_or_missing_edge(case):
    time = np.linspace(0, 10 * NS, 20001)
    source = VDD / 2 + 0.3 * np.sin(2 * np.pi * time / (4 * NS))
    delayed = VDD / 2 + 0.3 * np.sin(2 * np.pi * (time - 12 * PS) / (4 * NS))
    assert loop.edge_delay(time, source, delayed, VDD / 2) == pytest.approx(12 * PS, abs=0.05 * PS)
    first, second = {"swapped": (delayed, source), "missing": (source, np.full_like(time, VDD / 2 - 0.1)),
                     "flat": (np.full_like(time, VDD), delayed)}[case]
    with pytest.raises((sim.SimulationError, ValueError)):
        loop.edge_delay(time, first, second, VDD / 2)
