#!/usr/bin/env python3
"""Known-answer tests of benches/noise_weights.py on spectra and logs written here."""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_weights  # noqa: E402
from harness import case, main  # noqa: E402

FREQUENCY = np.logspace(3, 9, 121)
IREF = 30e-6


@case
def windows_follow_the_code():
    for code, clocks in ((0, 5.0), (2048, 9.0), (167, 5.326), (1110, 7.168)):
        assert abs(noise_weights.window_clocks(code) - clocks) < 1e-3, code


@case
def white_spectrum_has_no_slow_part():
    white, slow = noise_weights.split(FREQUENCY, np.full(len(FREQUENCY), 4e-24))
    assert abs(white - 4e-24) < 1e-30 and slow == 0.0


@case
def white_noise_over_the_windows():
    # 512 / T x sqrt(S / 2 x 6 T) / I at code 512: 0.2644 codes
    expected = 512 / 50e-9 * math.sqrt(4e-24 / 2 * 6.0 * 50e-9) / IREF
    assert abs(noise_weights.iref_codes(512, 4e-24, 0.0, IREF) - expected) < 1e-9
    assert abs(noise_weights.iref_codes(512, 8e-24, 0.0, IREF) / expected - math.sqrt(2)) < 1e-9


@case
def slow_noise_is_code_times_delta():
    # S = white + K / f up to 1 MHz gives K ln(1000) of excess from 1 kHz
    k = 1e-18
    density = 4e-24 + k / FREQUENCY
    density[FREQUENCY > 1e6] = 4e-24
    white, slow = noise_weights.split(FREQUENCY, density)
    assert abs(slow / math.sqrt(k * math.log(1000)) - 1) < 0.02, slow
    low = noise_weights.iref_codes(100, 0.0, slow, IREF)
    high = noise_weights.iref_codes(1000, 0.0, slow, IREF)
    assert abs(high / low - 10) < 1e-9 and abs(high - 1000 * slow / IREF) < 1e-9


@case
def slow_part_ignores_what_rises_above_the_white_band():
    density = np.full(len(FREQUENCY), 4e-24)
    density[FREQUENCY > 5e7] = 4e-22
    assert noise_weights.split(FREQUENCY, density)[1] == 0.0


@case
def reset_ktc():
    # 512 sqrt(4 kT / C) / V_FS at 300 K, 13 pF, 115 mV: 0.1590 codes
    codes = noise_weights.reset_codes(300.0, 13e-12, 0.115)
    assert abs(codes - 0.1590) < 5e-4, codes
    assert abs(noise_weights.reset_codes(300.0, 26e-12, 0.115) / codes - 1 / math.sqrt(2)) < 1e-9


def run_post(log_text, spectrum_text):
    folder = tempfile.mkdtemp()
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log_text)
    if spectrum_text is not None:
        with open(os.path.join(folder, "iref_noise.txt"), "w") as handle:
            handle.write(spectrum_text)
    script = os.path.join(HERE, "..", "benches", "noise_weights.py")
    return subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                          capture_output=True, text=True)


LOG = """iin_path_lsb = 0.2
cmp_lsb = 0.8
codes_per_lsb = 1.0
iref_a = -3e-05
c_f = 1.3e-11
celsius = 27
vfs_mv = 115
code_03 = 160
code_50 = 640
code_97 = 1110
"""
SPECTRUM = "".join(f"{f:.6e} {math.sqrt(4e-24):.6e}\n" for f in FREQUENCY)


@case
def whole_post_adds_the_terms():
    result = run_post(LOG, SPECTRUM)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    iref = noise_weights.iref_codes(1110, 4e-24, 0.0, 3e-5)
    assert abs(float(figures["iref_lsb"]) - iref) < 1e-3
    assert abs(float(figures["input_lsb"]) - math.sqrt(iref ** 2 + 0.04 + 0.64)) < 1e-3


@case
def missing_spectrum_fails():
    assert run_post(LOG, None).returncode != 0


@case
def garbled_spectrum_fails():
    assert run_post(LOG, "1e3 x\n2e3 nan\n").returncode != 0


@case
def missing_figure_fails():
    assert run_post(LOG.replace("cmp_lsb = 0.8\n", ""), SPECTRUM).returncode != 0


if __name__ == "__main__":
    main()
