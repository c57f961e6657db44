#!/usr/bin/env python3
"""dewmix measurements: tone amplitude and phase, conversion gain, I/Q phase error,
LO-to-RF isolation and S11, from the data files that the benches write.

Data files are ngspice `wrdata` output written with `set wr_singlescale` and
`set wr_vecnames`: one header line of names, then one row of numbers a point, the
scale (time or frequency) first. A complex AC vector takes two columns, real and
imaginary, both under its name.

Tones come from a single-bin DFT over a window of whole periods,
    X(f) = 2/T * integral_{t0}^{t0+T} x(t) exp(-j 2 pi f t) dt,
taken by the trapezoid rule on the simulator's own (uneven) time points, so that
x(t) = A cos(2 pi f t + phi) returns amplitude A and phase phi in degrees.

Conventions (the plan, Conventions): v_d = v_P - v_N; IF_Q leads IF_I by 90 deg for
RF above an LO whose Q phase lags I, so the phase error is the wrapped
phase(Q) - phase(I) - 90 deg: 0 when Q leads, 180 when the channels are swapped.

Every check that cannot be made fails: a missing file or column, a NaN, a time axis
that does not increase, or a record shorter than the window asked for raise
MeasureError, and the command line then prints no figure and exits 1.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made."""


# ---------------------------------------------------------------- data files

def load(path):
    """Read a wrdata file into {name: array}; complex vectors come back complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        rows = [[float(w) for w in l.split()] for l in lines[1:]]
    except ValueError as err:
        raise MeasureError(f"{path}: a row that is not numbers ({err})") from None
    if any(len(r) != len(names) for r in rows):
        raise MeasureError(f"{path}: rows do not have the {len(names)} columns of the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")
    data = {}
    i = 0
    while i < len(names):
        name = names[i]
        if i + 1 < len(names) and names[i + 1] == name:      # real and imaginary columns
            data[name] = table[:, i] + 1j * table[:, i + 1]
            i += 2
        else:
            data[name] = table[:, i]
            i += 1
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the {names[0]} axis is not increasing")
    data["__scale__"] = names[0]
    return data


def column(data, name):
    if name not in data:
        have = ", ".join(k for k in data if not k.startswith("__"))
        raise MeasureError(f"no column {name!r} in the data (have {have})")
    return data[name]


def scale(data):
    return data[data["__scale__"]]


# ---------------------------------------------------------------- tones

def _check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasureError("a time record needs at least three points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("NaN in the time axis")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis is not increasing")
    return t


def window(t, t0, t1, x):
    """The samples of x on [t0, t1], with the ends interpolated in."""
    t = _check_time(t)
    x = np.asarray(x, dtype=float)
    if len(x) != len(t):
        raise MeasureError("a waveform and its time axis differ in length")
    if not np.all(np.isfinite(x)):
        raise MeasureError("NaN in a waveform")
    slack = 1e-6 * (t1 - t0)          # the simulator's last point may fall a rounding short
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"the record ({t[0]:.4g} to {t[-1]:.4g} s) does not cover the window "
                           f"{t0:.4g} to {t1:.4g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return tw, xw


def tone(t, x, f, t0, t1):
    """Amplitude and phase (deg) of the cosine at f in x over [t0, t1], a whole number of periods."""
    if not (f > 0 and t1 > t0):
        raise MeasureError("a tone needs f > 0 and a window t1 > t0")
    periods = (t1 - t0) * f
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the window holds {periods:.4f} periods of {f:.6g} Hz, not a whole number >= 1")
    tw, xw = window(t, t0, t1, x)
    # Points per period: a DFT on too few points aliases; ask for 8 at least.
    if len(tw) / periods < 8:
        raise MeasureError(f"{len(tw)} points for {periods:.0f} periods of {f:.6g} Hz: too few to resolve the tone")
    integrand = xw * np.exp(-2j * np.pi * f * tw)
    value = 2.0 / (t1 - t0) * np.trapezoid(integrand, tw)
    return abs(value), math.degrees(math.atan2(value.imag, value.real))


def wrap(deg):
    """Wrap an angle to (-180, 180]."""
    w = math.fmod(deg, 360.0)
    if w <= -180.0:
        w += 360.0
    elif w > 180.0:
        w -= 360.0
    return w


# A tone that a figure divides by must stand within PIN_FLOOR_DB of what the source offers at a
# matched pin; a shorted or open RF path leaves only numerical residue there, which would
# otherwise read as a gain of hundreds of dB.
PIN_FLOOR_DB = 20.0


def offered_amplitude(p_dbm, r_source=50.0):
    """Tone amplitude at a matched pin from a source offering p_dbm: half its open-circuit sqrt(8 R P)."""
    return math.sqrt(2.0 * r_source * 1e-3 * 10.0 ** (p_dbm / 10.0))


def pin_tone(amplitude, p_dbm, what="the RF tone"):
    """The pin tone's amplitude, or MeasureError when it lies more than PIN_FLOOR_DB under the offer."""
    offer = offered_amplitude(p_dbm)
    if not amplitude >= offer * 10.0 ** (-PIN_FLOOR_DB / 20.0):
        under = 20.0 * math.log10(offer / amplitude) if amplitude > 0 else math.inf
        raise MeasureError(f"{what} at the pin is {under:.1f} dB under the {offer * 1e3:.3g} mV that the "
                           f"source offers at {p_dbm:g} dBm (floor {PIN_FLOOR_DB:g} dB): no signal reaches the pin")
    return amplitude


def db20(x):
    if not x > 0:
        raise MeasureError(f"no level to take in dB ({x})")
    return 20.0 * math.log10(x)


# ---------------------------------------------------------------- figures

def phase_error(phase_i, phase_q):
    """|wrap(phase(Q) - phase(I) - 90)|: 0 deg when Q leads I by 90, 180 when swapped."""
    return abs(wrap(phase_q - phase_i - 90.0))


def worst_min(values):
    """The least of named figures: (name, value)."""
    values = dict(values)
    if not values:
        raise MeasureError("no figure to pick from")
    name = min(values, key=lambda k: values[k])
    return name, values[name]


def worst_max(values):
    values = dict(values)
    if not values:
        raise MeasureError("no figure to pick from")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


def lo_rf_isolation_db(v_rf_at_flo, lo_dbm, r_source=50.0):
    """LO power available at one LO pin over the LO-frequency power delivered to the RF source's
    resistor, whose voltage at f_LO is the pin voltage (the RF source has no f_LO content)."""
    p_rf = v_rf_at_flo ** 2 / (2.0 * r_source)
    if not p_rf > 0:
        raise MeasureError("no LO-frequency component at the RF pin to take isolation from")
    return lo_dbm - 10.0 * math.log10(p_rf / 1e-3)


def settled_tone(t, x, f, t0, t1, stagger=0.0):
    """Amplitude and phase (deg) of the tone at f over [t0, t1]: the plain tone() when stagger is 0,
    else the 1:2:1 mean of the phasors of three windows of length t1 - t0 - 2 stagger, stepped by
    stagger. With stagger half an IF period, a slowly decaying term under the windows (the IF
    coupling capacitors relaxing after the LO starts) leaks into the bin with alternating sign
    from one window to the next, and the mean leaves (1 - r)^2 / 4 of it, r being its decay
    over one step, where the last window alone would leave r^2."""
    if stagger == 0:
        return tone(t, x, f, t0, t1)
    if not stagger > 0 or t1 - t0 - 2 * stagger <= 0:
        raise MeasureError(f"a stagger of {stagger:.4g} s leaves no window in {t0:.4g} to {t1:.4g} s")
    length = t1 - t0 - 2 * stagger
    value = 0j
    for k, weight in enumerate((0.25, 0.5, 0.25)):
        a, ph = tone(t, x, f, t0 + k * stagger, t0 + k * stagger + length)
        value += weight * a * np.exp(1j * np.radians(ph))
    return abs(value), math.degrees(math.atan2(value.imag, value.real))


def conversion(data, flo, frf, fbw, t0, t1, lo_dbm, rf_dbm, stagger=0.0, rf="v(rf)",
               channels=(("i", "v(ifip)", "v(ifin)"), ("q", "v(ifqp)", "v(ifqn)"))):
    """Conversion figures of the two-tone transient: RF tones frf (100 MHz IF) and fbw (bandwidth
    tone, each offered at rf_dbm) against the LO at flo, every tone by settled_tone(). Returns an
    ordered dict of named figures."""
    t = scale(data)
    fif, fif_bw = abs(frf - flo), abs(fbw - flo)
    v_rf = column(data, rf)
    a_rf = pin_tone(settled_tone(t, v_rf, frf, t0, t1, stagger)[0], rf_dbm, "the RF tone")
    a_rf_bw = pin_tone(settled_tone(t, v_rf, fbw, t0, t1, stagger)[0], rf_dbm, "the band-edge RF tone")
    a_lo, _ = settled_tone(t, v_rf, flo, t0, t1, stagger)
    out, phases, gains, devs = {}, {}, {}, {}
    for name, p, n in channels:
        vd = column(data, p) - column(data, n)
        a_if, ph = settled_tone(t, vd, fif, t0, t1, stagger)
        a_if_bw, _ = settled_tone(t, vd, fif_bw, t0, t1, stagger)
        gains[name] = db20(a_if / a_rf)
        devs[name] = abs(db20(a_if_bw / a_rf_bw) - gains[name])
        phases[name] = ph
        out[f"cg_{name}_db"] = gains[name]
    out["cg_min_db"] = worst_min(gains)[1]
    out["bw_dev_db"] = worst_max(devs)[1]
    if "i" in phases and "q" in phases:
        out["phase_err_deg"] = phase_error(phases["i"], phases["q"])
        out["q_minus_i_deg"] = wrap(phases["q"] - phases["i"])
        out["iq_gain_db"] = gains["q"] - gains["i"]
    out["lo_rf_iso_db"] = lo_rf_isolation_db(a_lo, lo_dbm)
    return out


def s11_db(freq, z, z0=50.0, fmin=None, fmax=None):
    """S11 in dB from the input impedance z(f), and the largest over [fmin, fmax]."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if len(freq) != len(z) or len(freq) < 2:
        raise MeasureError("S11 needs an impedance at two frequencies at least")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise MeasureError("NaN in the impedance record")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency axis is not increasing")
    band = np.ones(len(freq), bool)
    if fmin is not None:
        band &= freq >= fmin * (1 - 1e-9)
    if fmax is not None:
        band &= freq <= fmax * (1 + 1e-9)
    if fmin is not None and freq[0] > fmin * (1 + 1e-9) or fmax is not None and freq[-1] < fmax * (1 - 1e-9):
        raise MeasureError("the record does not cover the band asked for")
    gamma = (z[band] - z0) / (z[band] + z0)
    s = 20.0 * np.log10(np.maximum(np.abs(gamma), 1e-12))
    k = int(np.argmax(s))
    return float(s[k]), float(freq[band][k])


# ---------------------------------------------------------------- command line

def _print(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="dewmix measurements")
    sub = ap.add_subparsers(dest="what", required=True)
    c = sub.add_parser("conv", help="conversion gain, bandwidth, phase error and LO-RF isolation")
    c.add_argument("file")
    c.add_argument("--flo", type=float, required=True)
    rf = c.add_mutually_exclusive_group(required=True)
    rf.add_argument("--frf", type=float, help="RF tone for the 100 MHz IF gain")
    rf.add_argument("--fif", type=float, help="the same tone given as its offset above the LO")
    bw = c.add_mutually_exclusive_group(required=True)
    bw.add_argument("--fbw", type=float, help="RF tone for the band-edge IF gain")
    bw.add_argument("--fif-bw", type=float, help="the same tone given as its offset above the LO")
    c.add_argument("--t0", type=float, required=True)
    c.add_argument("--t1", type=float, required=True)
    c.add_argument("--lo-dbm", type=float, required=True, help="LO power available at one LO pin")
    c.add_argument("--rf-dbm", type=float, required=True, help="power available from the RF source, each tone")
    c.add_argument("--stagger", type=float, default=0.0,
                   help="three windows in [t0, t1] stepped by this, their phasors averaged 1:2:1")
    s = sub.add_parser("s11", help="largest S11 over a band from AC impedance")
    s.add_argument("file")
    s.add_argument("--v", default="v(rf)", help="pin voltage (complex)")
    s.add_argument("--i", default="i(vrfsense)", help="current into the pin (complex)")
    s.add_argument("--fmin", type=float, required=True)
    s.add_argument("--fmax", type=float, required=True)
    s.add_argument("--z0", type=float, default=50.0)
    t = sub.add_parser("tone", help="amplitude and phase of one tone")
    t.add_argument("file")
    t.add_argument("vector")
    t.add_argument("--f", type=float, required=True)
    t.add_argument("--t0", type=float, required=True)
    t.add_argument("--t1", type=float, required=True)
    t.add_argument("--name", default="tone")
    args = ap.parse_args(argv)
    try:
        data = load(args.file)
        if args.what == "conv":
            frf = args.frf if args.fif is None else args.flo + args.fif
            fbw = args.fbw if args.fif_bw is None else args.flo + args.fif_bw
            figures = conversion(data, args.flo, frf, fbw, args.t0, args.t1, args.lo_dbm, args.rf_dbm,
                                 args.stagger)
        elif args.what == "s11":
            z = column(data, args.v) / column(data, args.i)
            worst, at = s11_db(scale(data), z, args.z0, args.fmin, args.fmax)
            figures = {"s11_max_db": worst, "s11_worst_ghz": at / 1e9}
        else:
            amp, ph = tone(scale(data), column(data, args.vector), args.f, args.t0, args.t1)
            figures = {f"{args.name}_amp": amp, f"{args.name}_phase_deg": ph}
        _print(figures)
    except MeasureError as err:
        print(f"extract: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
