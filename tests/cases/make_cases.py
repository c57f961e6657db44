#!/usr/bin/env python3
"""Generator of the measurement test cases in this folder (the .dat files are generated:
run `python3 tests/cases/make_cases.py` to write them again; they are committed with it).

Each case is a file in ngspice's wrdata form (singlescale, with vector names), with
known tones, so that tests/test_extract.py can check the measurement against numbers
written here. Frequencies are scaled down from the mixer's (LO 1 GHz instead of 30 GHz)
to keep the files small; the measurement code takes the frequencies as arguments.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FLO, FRF, FBW = 1.0e9, 1.1e9, 1.3e9          # IF 100 MHz and 300 MHz
T1 = 20e-9                                   # record: 0 to 20 ns; windows of whole IF periods


def uneven_time(n, t1):
    """An increasing, uneven time axis, as a simulator's variable step gives."""
    u = np.linspace(0.0, 1.0, n)
    return t1 * (u + 0.02 * np.sin(2 * np.pi * 7 * u) / (2 * np.pi * 7))


def write(name, columns):
    names = list(columns)
    table = np.column_stack([columns[k] for k in names])
    lines = [" ".join(f"{k:<15s}" for k in names)]
    lines += [" ".join(f"{v: .8e}" for v in row) for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")


def cos(a, f, t, deg):
    return a * np.cos(2 * np.pi * f * t + np.radians(deg))


def conv_case(name, gain_i, gain_q, gbw_i, gbw_q, q_shift_deg, a_lo=1e-4, pin=1.0,
              t1=T1, decay_i=0.0, decay_q=0.0, tau=11.5e-9):
    """RF pin: 10 mV tones at FRF and FBW and a small LO leak; IF outputs with the given gains
    (linear, at 100 MHz IF and at the band-edge IF) and Q shifted by q_shift_deg from I.
    pin scales the tones at the pin alone (a shorted RF path leaves residue there); decay_i and
    decay_q add a differential offset decaying with tau from t = 0 (coupling capacitors settling)."""
    t = uneven_time(round(801 * t1 / T1), t1)
    a_rf = 0.01
    rf = pin * (cos(a_rf, FRF, t, 0) + cos(a_rf, FBW, t, 25)) + cos(a_lo, FLO, t, 60)
    fi, fb = FRF - FLO, FBW - FLO
    vi = cos(gain_i * a_rf, fi, t, 10) + cos(gbw_i * a_rf, fb, t, -40) + decay_i * np.exp(-t / tau)
    vq = (cos(gain_q * a_rf, fi, t, 10 + q_shift_deg) + cos(gbw_q * a_rf, fb, t, -40 + q_shift_deg)
          + decay_q * np.exp(-t / tau))
    cm = 2.3
    write(name, {"time": t, "v(rf)": rf,
                 "v(ifip)": cm + vi / 2, "v(ifin)": cm - vi / 2,
                 "v(ifqp)": cm + vq / 2, "v(ifqn)": cm - vq / 2})


def main():
    # A known sine: 12.3 mV at 100 MHz, phase +37 deg, on a 2.5 V offset, plus a 1 GHz tone.
    t = uneven_time(601, T1)
    write("sine_100m.dat", {"time": t, "v(x)": 2.5 + cos(0.0123, 100e6, t, 37) + cos(0.004, 1e9, t, -70)})
    # Conversion: Q leads I by 90 (correct order); I weaker at 100 MHz, Q droops more.
    conv_case("conv_q_leads.dat", gain_i=2.5, gain_q=3.0, gbw_i=2.2, gbw_q=2.0, q_shift_deg=+90)
    # The channels in the other order: Q lags I by 90 (a swapped pair); Q weaker, I droops more.
    conv_case("conv_q_lags.dat", gain_i=3.0, gain_q=2.5, gbw_i=2.0, gbw_q=2.2, q_shift_deg=-90)
    # Settling: conv_q_leads over 40 ns with offsets of +10 and -8 mV decaying with 11.5 ns.
    conv_case("conv_settling.dat", gain_i=2.5, gain_q=3.0, gbw_i=2.2, gbw_q=2.0, q_shift_deg=+90,
              t1=40e-9, decay_i=0.010, decay_q=-0.008)
    # The RF path shorted: residue at the pin (1e-9 of the tones), IF outputs as in conv_q_leads.
    conv_case("conv_no_rf.dat", gain_i=2.5, gain_q=3.0, gbw_i=2.2, gbw_q=2.0, q_shift_deg=+90, pin=1e-9)
    # Garbled: the time axis steps back in the middle (a file spliced from two runs).
    t = uneven_time(400, T1)
    t[200:] -= 3e-9
    write("garbled_time.dat", {"time": t, "v(x)": cos(0.01, 100e6, t, 0)})
    # Garbled: a NaN in a waveform.
    t = uneven_time(400, T1)
    x = cos(0.01, 100e6, t, 0)
    x[123] = np.nan
    write("garbled_nan.dat", {"time": t, "v(x)": x})
    # Short: 5 ns, half of one 100 MHz period.
    t = uneven_time(400, 5e-9)
    write("short_record.dat", {"time": t, "v(x)": cos(0.01, 100e6, t, 0)})
    # AC impedance for S11: a 100 ohm resistor below 33 GHz, 50 ohm + j10 above (worst at the low end),
    # and the same band reversed in a second file (worst at the high end).
    f = np.linspace(26e9, 40e9, 15)
    z = np.where(f < 33e9, 100.0 + 0j, 50.0 + 10j)
    i = 1.0 / z
    write("zin_low_worst.dat", {"frequency": f, "v(rf)": np.ones_like(f), "v(rf) ": np.zeros_like(f),
                                "i(vrfsense)": i.real, "i(vrfsense) ": i.imag})
    z = np.where(f < 33e9, 50.0 + 10j, 100.0 + 0j)
    i = 1.0 / z
    write("zin_high_worst.dat", {"frequency": f, "v(rf)": np.ones_like(f), "v(rf) ": np.zeros_like(f),
                                 "i(vrfsense)": i.real, "i(vrfsense) ": i.imag})


if __name__ == "__main__":
    main()
