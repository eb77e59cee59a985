"""Reference start of the loop and cycles benches"""

import numpy as np
import pytest

from benches import loop
from durix import measure, sim

NS = 1e-9
PS = 1e-12
VDD = 0.7


def run_start(tmp_path, monkeypatch, fb_period, lead_ps, jump=None, timed=True):
    """Edges of REFCLK and the pump enable, driven by ideal FB pulses that start after a release at 1 ns."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    first = 1.3 * NS
    points = ["0 0"]
    for index in range(6):
        rise = first + index * fb_period
        points += [f"{rise:.6e} 0", f"{rise + 10 * PS:.6e} {VDD}", f"{rise + fb_period / 2:.6e} {VDD}",
                   f"{rise + fb_period / 2 + 10 * PS:.6e} 0"]
    deck = "\n".join([
        "* reference start",
        f"vfb fb 0 PWL({' '.join(points)})",
        f"vrelease div_rst 0 PWL(0 {VDD} 1n {VDD} 1.02n 0)",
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

    # The lead is short only by the few picoseconds that sensing FB takes, whatever the FB period
    assert lead_ps * PS - 5 * PS < leads[0] < lead_ps * PS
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
