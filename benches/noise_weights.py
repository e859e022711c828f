#!/usr/bin/env python3
"""I_REF's share of the noise row, weighted by the conversion's own windows, and the reset kT/C."""
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
PERIOD = 50e-9
CODES_PER_CLOCK = 512         # an MSB ramp clock is a quarter of 2048
WHITE_BAND = (2e6, 20e6)      # Hz where I_REF's density is flat
SLOW_EDGE = 1e6               # Hz: slower noise holds through a conversion
RESET_WEIGHT = 4.0            # the squared weights of the resets of C1 and C2 add to 4
STAGE_CLOCKS = 3.0            # white weight of the nine stages' windows together


def fail(message):
    raise SystemExit(f"noise_weights: {message}")


def window_clocks(code):
    """Clocks of I_REF's white noise in a conversion: the epsilon clock, the
    MSB ramp of 1 + 4 I_IN / I_REF clocks, and the stages."""
    return 2.0 + 4.0 * code / 2048.0 + STAGE_CLOCKS


def split(frequency, density):
    """White density (A^2/Hz) and the rms of the excess below SLOW_EDGE (A).

    Above the white band the windows of 50 ns and more filter what rises there.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if band.sum() < 3:
        fail("the spectrum does not cover the white band")
    white = float(np.median(density[band]))
    below = frequency <= SLOW_EDGE
    excess = np.maximum(density[below] - white, 0.0)
    slow = math.sqrt(float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(frequency[below]))))
    return white, slow


def iref_codes(code, white, slow, iref):
    """rms code error from I_REF: white noise over the windows, slow noise as code x delta."""
    white_codes = CODES_PER_CLOCK / PERIOD * math.sqrt(white / 2 * window_clocks(code) * PERIOD) / iref
    slow_codes = code * slow / iref
    return math.hypot(white_codes, slow_codes)


def reset_codes(temperature, capacitance, full_scale):
    """rms code error of the kT/C that the resets of C1 and C2 leave."""
    return CODES_PER_CLOCK * math.sqrt(RESET_WEIGHT * BOLTZMANN * temperature / capacitance) / full_scale


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        fail(f"the deck printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    return value


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        fail(f"{path} is not a spectrum")
    return data[:, 0], data[:, 1] ** 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        fail(f"cannot read the deck's log: {error}")
    iref = abs(printed(log, "iref_a"))
    codes_per_lsb = printed(log, "codes_per_lsb")
    white, slow = split(*read_spectrum(os.path.join(folder, "iref_noise.txt")))
    codes = [printed(log, f"code_{percent:02d}") for percent in (3, 50, 97)]
    iref_lsb = max(iref_codes(code, white, slow, iref) for code in codes) / codes_per_lsb
    others = [printed(log, name) for name in ("iin_path_lsb", "cmp_lsb")]
    reset_lsb = reset_codes(printed(log, "celsius") + 273.15, printed(log, "c_f"),
                            printed(log, "vfs_mv") * 1e-3) / codes_per_lsb
    print(f"iref_white_a2_hz = {white:.4g}")
    print(f"iref_slow_na = {slow * 1e9:.4g}")
    print(f"iref_lsb = {iref_lsb:.4g}")
    print(f"reset_lsb = {reset_lsb:.4g}")
    print(f"input_lsb = {math.sqrt(iref_lsb ** 2 + sum(term ** 2 for term in others)):.4g}")


if __name__ == "__main__":
    main()
