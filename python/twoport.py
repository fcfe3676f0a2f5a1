#!/usr/bin/env python3
# ============================================================================
# twoport.py  --  two-port Y extraction from ngspice .ac data
# ============================================================================
"""Y parameters, equivalent capacitance and quality factor of a floating element.

Each input file holds one .ac run written by ngspice ``wrdata`` with
``wr_singlescale`` set: frequency, then the real and imaginary parts of the
current into port 1 and into port 2, with one port driven by a 1 V AC source
and the other held at AC ground.
"""

import argparse
import math
import sys

import numpy as np

from wrdata import WrdataError, read_columns

COLUMNS = 5


class TwoPortError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_drive(path):
    """Return frequency and the two port currents of one drive as arrays."""
    try:
        data = read_columns(path, COLUMNS)
    except WrdataError as error:
        raise TwoPortError(str(error)) from error
    if len(data) < 2:
        raise TwoPortError(f"{path}: no data")

    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise TwoPortError(f"{path}: frequency is not positive and rising")
    current1 = data[:, 1] + 1j * data[:, 2]
    current2 = data[:, 3] + 1j * data[:, 4]
    return freq, current1, current2


# ----------------------------------------------------------------------------
# Y matrix
# ----------------------------------------------------------------------------
class TwoPort:
    def __init__(self, freq, y11, y12, y21, y22):
        self.freq = freq
        self.y11 = y11
        self.y12 = y12
        self.y21 = y21
        self.y22 = y22

    @classmethod
    def from_files(cls, drive1, drive2, volts=1.0):
        freq1, i11, i21 = read_drive(drive1)
        freq2, i12, i22 = read_drive(drive2)
        if freq1.shape != freq2.shape or not np.allclose(freq1, freq2, rtol=1e-9, atol=0):
            raise TwoPortError(f"{drive1} and {drive2}: frequency grids differ")
        return cls(freq1, i11 / volts, i12 / volts, i21 / volts, i22 / volts)

    def swapped(self):
        return TwoPort(self.freq, self.y22, self.y21, self.y12, self.y11)

    def ceq(self):
        return -self.y12.imag / (2 * math.pi * self.freq)

    def q(self):
        real = np.abs(self.y12.real)
        imag = np.abs(self.y12.imag)
        with np.errstate(divide="ignore"):
            return np.where(real > 0, imag / real, np.inf)

    def at(self, values, freq):
        """Interpolate values to one frequency, linear in log frequency."""
        if not self.freq[0] <= freq <= self.freq[-1]:
            raise TwoPortError(f"{freq:g} Hz is outside the data")
        logf = np.log(self.freq)
        if np.iscomplexobj(values):
            return complex(np.interp(math.log(freq), logf, values.real),
                           np.interp(math.log(freq), logf, values.imag))
        return float(np.interp(math.log(freq), logf, values))

    def least_q(self, low, high):
        return least_over_band(self.freq, self.q(), low, high)

    def asymmetry_pct(self, freq):
        y12 = self.at(self.y12, freq)
        y21 = self.at(self.y21, freq)
        return 100 * abs(y12 - y21) / abs(y12)


def least_over_band(freq, values, low, high):
    """Smallest value from low to high, with both band edges interpolated."""
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise TwoPortError(f"data does not cover {low:g} to {high:g} Hz")
    inside = (freq > low) & (freq < high)
    logf = np.log(freq)
    edges = np.interp(np.log([low, high]), logf, values)
    return float(min(np.min(edges), np.min(values[inside], initial=np.inf)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def figures(twoport):
    return [
        ("q_min", twoport.least_q(100e3, 1e6)),
        ("q_band_min", twoport.least_q(150e3, 300e3)),
        ("ceq_pf", twoport.at(twoport.ceq(), 200e3) * 1e12),
        ("y12_y21_pct", twoport.asymmetry_pct(200e3)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-port Y extraction")
    parser.add_argument("drive1", help="run with port 1 driven")
    parser.add_argument("drive2", help="run with port 2 driven")
    parser.add_argument("--volts", type=float, default=1.0, help="AC drive amplitude")
    args = parser.parse_args(argv)

    try:
        twoport = TwoPort.from_files(args.drive1, args.drive2, args.volts)
        results = figures(twoport)
    except TwoPortError as error:
        print(f"twoport: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
