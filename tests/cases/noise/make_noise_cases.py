#!/usr/bin/env python3
"""Generator of the noise-figure test cases in this folder (every file under it is generated:
run `python3 tests/cases/noise/make_noise_cases.py` to write them again; they are committed
with it).

Each case is a run folder as the nf bench leaves it: nf_if.raw and nf_rf.raw (ngspice ascii
raw noise plots at one frequency: per-device output densities in V/rtHz, sub-sources named
<device>_<source>, some with spaces or repeated, and onoise_spectrum), nf_pin.dat (AC at
29.9-30.1 GHz: v(rf), v(rfs), tsim_k) and nf_gain.dat (a transient, scaled down to LO 1 GHz,
RF 1.5 GHz, IF 500 MHz over 0 to 2 ns, so tests pass --frf-gain 1.5e9 --fif-gain 5e8 --t0 0
--t1 2e-9). Noise powers are chosen in two units:
    u = 2 x 4 k T0 50 |H|^2 G^2   the source's output noise at the IF, both sidebands (T0 = 290 K)
    s = the source resistor's power in nf_rf.raw (any scale: only ratios at that node count)
with |H|^2 = 0.25 (v(rf) = 0.4 + 0.3j for v(rfs) = 1), G = 4 and the bench at 300 K. Devices
outside the groups (the I transconductor at the IF, the Q channel, an LO termination, a bench
resistor, a device whose name only begins like a group's, xq50 against xq5) carry noise that
must not be counted.
"""
import math
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
K, T0, RS = 1.380649e-23, 290.0, 50.0
H = 0.4 + 0.3j
G = 4.0
T_BENCH = 300.0
U = 2 * 4 * K * T0 * RS * abs(H) ** 2 * G ** 2
S = 3.7e-20                                   # the source's share at the core output, V^2/Hz
F_IF, F_RF = 100e6, 30.1e9
FLO, FRF, FIF = 1.0e9, 1.5e9, 0.5e9

# ---------------------------------------------------------------- the device lists, in units

IF_COUNTED = {                                # the I channel's IF-side sources
    "q.xdut.xchi.xif.xq1p.qnpn13g2": 1.0,
    "n.xdut.xchi.xif.xrfp.nr1": 0.5,
    "q.xdut.xchi.xbuf.xqfp.qnpn13g2": 0.25,
    "n.xdut.xcore.xqdi.xrlp.nr1": 0.5,
    "n.xdut.xcore.xqdi.xrln.nr1": 0.5,
    "n.xdut.xbias.xmp1.nsg13_hv_pmos": 0.25,
}
IF_OTHERS = {                                 # present at the IF output, not IF-side sources
    "q.xdut.xcore.xgmi.xq2.qnpn13g2": 20.0,   # the gm's own noise passed by the held quad
    "q.xdut.xchq.xif.xq1p.qnpn13g2": 1.0,     # the Q channel
    "q.xdut.xcore.xqdq.xq5.qnpn13g2": 0.3,
    "n.xdut.xcore.xqdi.xrtp.nr1": 0.2,        # an LO termination
    "rhip": 0.1,                              # the bench's hold resistor
    "rrf": 1e-6,                              # the source, cut by the DC block
}
RF_COUNTED = {                                # the I transconductor and the I quad's switches
    "q.xdut.xcore.xgmi.xq1.qnpn13g2": 2.0,
    "q.xdut.xcore.xgmi.xq2.qnpn13g2": 3.0,
    "n.xdut.xcore.xgmi.xr.nr1": 1.0,
    "r.xdut.xcore.xgmi.xq1.rsub": 0.5,
    "q.xdut.xcore.xqdi.xq5.qnpn13g2": 0.25,
    "q.xdut.xcore.xqdi.xq6.qnpn13g2": 0.02,
    "q.xdut.xcore.xqdi.xq7.qnpn13g2": 0.02,
    "q.xdut.xcore.xqdi.xq8.qnpn13g2": 0.25,
}
RF_OTHERS = {
    "q.xdut.xcore.xqdi.xq50.qnpn13g2": 5.0,    # a name that only begins like xq5
    "q.xdut.xchi.xif.xq1p.qnpn13g2": 4.0,     # IF-side sources, counted at the IF only
    "n.xdut.xcore.xqdi.xrlp.nr1": 0.5,
    "q.xdut.xcore.xgmq.xq2.qnpn13g2": 0.5,
}
SOURCE = {"rrf": 1.0}

# Sub-sources written under each device, as shares of its power (names as ngspice gives them)
SUBS = {
    "q": [("ic", 0.6), ("rb", 0.4)],
    "n": [("body thermal noise", 0.9), ("body 1/f noise", 0.0), ("end 1 resistance thermal noise", 0.1)],
    "r": [("thermal", 1.0), ("1overf", 0.0)],
}
PMOS_SUBS = [("flicker", 0.4), ("flicker", 0.6)]     # a compiled model's repeated name


# ---------------------------------------------------------------- writers

def raw(path, freq, powers, total=None, plotname="Noise Spectral Density Curves", order=None,
        override=None, cut=0):
    """An ngspice ascii raw noise plot at one frequency: devices (power in V^2/Hz) with their
    sub-sources, and onoise_spectrum (the root of the sum unless total is given)."""
    names = sorted(powers) if order is None else order
    columns = [("frequency", "frequency", freq), ("inoise_spectrum", "voltage-density", 1e-9)]
    for dev in names:
        p = powers[dev]
        columns.append((f"onoise_{dev}", "voltage-density", math.sqrt(p)))
        kind = dev.split(".")[0] if "." in dev else "r"
        subs = PMOS_SUBS if dev.endswith("hv_pmos") else SUBS[kind]
        for sub, share in subs:
            columns.append((f"onoise_{dev}_{sub}", "voltage-density", math.sqrt(p * share)))
    total = sum(powers.values()) if total is None else total
    columns.append(("onoise_spectrum", "voltage-density", math.sqrt(total)))
    values = [override.get(n, v) if override else v for n, _, v in columns]
    lines = ["Title: * dewmix nf (generated case)", "Date: generated", "Command: make_noise_cases.py",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(columns)}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{k}\t{n}\t{t}" for k, (n, t, _) in enumerate(columns)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{v:.15e}" for v in values[1:]]
    if cut:
        lines = lines[:-cut]
    path.write_text("\n".join(lines) + "\n")


def wrdata(path, columns):
    """ngspice wrdata form with wr_singlescale and wr_vecnames; complex vectors as two columns."""
    names, cols = [], []
    for name, v in columns:
        v = np.asarray(v)
        if np.iscomplexobj(v):
            names += [name, name]
            cols += [v.real, v.imag]
        else:
            names.append(name)
            cols.append(v)
    table = np.column_stack(cols)
    lines = [" ".join(f"{n:<17s}" for n in names)]
    lines += [" ".join(f"{x: .10e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def pin_file(path, temp=T_BENCH, with_temp=True):
    f = np.array([29.9e9, 30.0e9, 30.1e9])
    cols = [("frequency", f), ("v(rf)", np.array([0.41 + 0.29j, 0.405 + 0.295j, H])),
            ("v(rfs)", np.ones(3) + 0j)]
    if with_temp:
        cols.append(("tsim_k", np.full(3, temp)))
    wrdata(path, cols)


def gain_file(path, gain=G, nan_at=None, rf_tone=0.01):
    """RF tone 10 mV at FRF with an LO leak; IF output gain x 10 mV at FIF, plus a 2.5 GHz spur.
    rf_tone scales the pin's tone alone (a shorted RF path leaves residue at the pin)."""
    n = 121
    u = np.linspace(0.0, 1.0, n)
    t = 2e-9 * (u + 0.02 * np.sin(2 * np.pi * 5 * u) / (2 * np.pi * 5))     # uneven, increasing
    a = 0.01
    rf = rf_tone * np.cos(2 * np.pi * FRF * t + 0.3) + 2e-3 * np.cos(2 * np.pi * FLO * t)
    vd = gain * a * np.cos(2 * np.pi * FIF * t - 1.1) + 0.02 * np.cos(2 * np.pi * 2.5e9 * t)
    p, m = 1.4 + vd / 2, 1.4 - vd / 2
    if nan_at is not None:
        p[nan_at] = np.nan
    wrdata(path, [("time", t), ("v(rf)", rf), ("v(ifip)", p), ("v(ifin)", m)])


def case(name, n_if=None, n_rf=None, if_kw=None, rf_kw=None, pin_kw=None, gain_kw=None, drop=()):
    """A run folder; n_if and n_rf (V^2/Hz) rescale the counted groups, shares kept."""
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    if n_if is None:
        n_if = sum(IF_COUNTED.values()) * U
    if n_rf is None:
        n_rf = sum(RF_COUNTED.values()) * S
    if_p = {d: x / sum(IF_COUNTED.values()) * n_if for d, x in IF_COUNTED.items()}
    if_p.update({d: x * U for d, x in IF_OTHERS.items()})
    rf_p = {d: x / sum(RF_COUNTED.values()) * n_rf for d, x in RF_COUNTED.items()}
    rf_p.update({d: x * S for d, x in {**RF_OTHERS, **SOURCE}.items()})
    if_kw, rf_kw = dict(if_kw or {}), dict(rf_kw or {})
    for key, p in (("if", if_p), ("rf", rf_p)):
        kw = if_kw if key == "if" else rf_kw
        for dev in kw.pop("remove", ()):
            del p[dev]
        for dev, x in kw.pop("set", {}).items():
            p[dev] = x
    raw(folder / "nf_if.raw", if_kw.pop("freq", F_IF), if_p, **if_kw)
    raw(folder / "nf_rf.raw", rf_kw.pop("freq", F_RF), rf_p, **rf_kw)
    pin_file(folder / "nf_pin.dat", **(pin_kw or {}))
    gain_file(folder / "nf_gain.dat", **(gain_kw or {}))
    for f in drop:
        (folder / f).unlink()


def main():
    for old in HERE.iterdir():
        if old.is_dir():
            shutil.rmtree(old)
    # Known answer: N_IF = 3.0 u, N_RF = 7.04 s, N_src = 1 s.
    case("known")
    # Unequal groups, both orders: the IF side far above the RF side, and the reverse; the
    # RF file's devices in reverse order of name.
    case("if_heavy", n_if=30.0 * U, n_rf=0.5 * S)
    rev = sorted({**RF_COUNTED, **RF_OTHERS, **SOURCE}, reverse=True)
    case("rf_heavy", n_if=0.1 * U, n_rf=40.0 * S, rf_kw={"order": rev})
    # Inputs that must fail, each with every other file intact.
    case("missing_file", drop=("nf_rf.raw",))
    case("no_source", rf_kw={"remove": ["rrf"]})
    case("no_group", if_kw={"remove": ["n.xdut.xbias.xmp1.nsg13_hv_pmos"]})
    case("silent_group", if_kw={"set": {"n.xdut.xbias.xmp1.nsg13_hv_pmos": 0.0}})
    case("nan_density", if_kw={"override": {"onoise_n.xdut.xchi.xif.xrfp.nr1": float("nan")}})
    case("negative_density", rf_kw={"override": {"onoise_q.xdut.xcore.xgmi.xq2.qnpn13g2": -1e-10}})
    # A negative power hidden in the total: the total below the devices' sum (by 2 s).
    total = sum(x * S for x in {**RF_COUNTED, **RF_OTHERS, **SOURCE}.values()) - 2 * S
    case("short_total", rf_kw={"total": total})
    case("truncated_raw", if_kw={"cut": 5})
    case("ac_plot", if_kw={"plotname": "AC Analysis"})
    case("wrong_frequency", if_kw={"freq": 200e6})
    case("no_temperature", pin_kw={"with_temp": False})
    case("nan_gain", gain_kw={"nan_at": 60})
    # The RF path shorted: residue at the pin, the IF output as before.
    case("no_rf_tone", gain_kw={"rf_tone": 1e-9})


if __name__ == "__main__":
    main()
