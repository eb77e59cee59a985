"""Model wrapper in Icarus: output width, divider count and band code."""

import re
import subprocess

import pytest

from durix import model

ROOT = model.ROOT
SOURCES = [ROOT / "tests" / "cases" / "model_wrapper_tb.sv", ROOT / "model" / "durix_model.sv",
           ROOT / "model" / "sequence.sv"] + sorted((ROOT / "rtl").glob("*.sv"))


def test_wrapper_outputs_fit_the_icarus_bridge():
    text = (ROOT / "model" / "durix_model.sv").read_text()
    width = re.search(r"output logic \[(\d+):0\] out", text)
    assert width, "the wrapper's output vector is missing"
    assert int(width[1]) + 1 <= 32


@pytest.fixture(scope="module")
def wrapper(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrapper")
    print("compiling the model wrapper with Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + [str(path) for path in SOURCES],
                   check=True, capture_output=True, text=True)
    return folder


def search_steps(folder, n, ring_hz):
    settings = [n, 10, 0, 6, 140, 800, 40, 32, "0.004"]
    (folder / "sequence.txt").write_text(" ".join(map(str, settings)) + "\n")
    half_ps = 0.5e12 / ring_hz
    done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+half={half_ps:.4f}"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    steps = re.findall(r"step (\d) band (\d+) count (\d+) icp (\d+)", done.stdout)
    assert len(steps) == 3, done.stdout + done.stderr
    return [tuple(int(value) for value in step) for step in steps]


def test_wrapper_counts_and_sends_the_band_code(wrapper):
    # 4.25 GHz at N = 16 is 265.6 MHz at FB, 34 edges in 32 reference cycles, so band 8 is dropped for 4
    print("search at N = 16 with the ring at 4.25 GHz")
    fast = search_steps(wrapper, 16, 4.25e9)
    assert fast[0] == (0, 4, 34, 16)

    # 3.75 GHz reads 30, so band 8 is kept and 12 is tried
    print("search at N = 16 with the ring at 3.75 GHz")
    slow = search_steps(wrapper, 16, 3.75e9)
    assert slow[0] == (0, 12, 30, 16)

    # N = 12 at 4.25 GHz counts 45, so the count follows N and the pump code is N
    print("search at N = 12 with the ring at 4.25 GHz")
    assert search_steps(wrapper, 12, 4.25e9)[0] == (0, 4, 45, 12)


def test_wrapper_sequence_fails_on_a_garbled_setting(wrapper):
    (wrapper / "sequence.txt").write_text("16 10 0\n")
    done = subprocess.run(["vvp", "-n", str(wrapper / "tb.vvp"), "+half=117.6"], cwd=wrapper,
                          capture_output=True, text=True, timeout=60)
    assert "garbled" in done.stdout + done.stderr
