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

The cases named extracted* hold the core as the extractor writes it: flattened HBT names
(xqdi_xq5) and numbered resistors and MIMs (n.xdut.xcore.x29.nr1), with the core's netlist
beside the raw files as cells.spice, so the groups find the loads and the LO attenuator by
their nets. Two numberings of the same devices give the same answer. The cases named
schematic* hold the same devices as `signoff sim --schematic` names them (xqdi.xq5,
n.xdut.xcore.xqdi.xrlp.nr1), with the core's cells in cells.spice, and give that answer too.
"""
import re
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

# The extracted core: numbered parts by role (nets as the extractor writes them, model), the
# loads' body on its own net sub; and the flattened HBTs, which keep their names
PARTS = {
    "load_ip": ("VCC OIP sub", "rsil"),
    "load_in": ("VCC OIN sub", "rsil"),
    "load_qp": ("VCC OQP sub", "rsil"),
    "load_qn": ("VCC OQN sub", "rsil"),
    "dc_block_i": ("RF xgmi_n1", "cap_cmim"),
    "series_i": ("xgmi_x xgmi_n1 GND", "rppd"),
    "re1_i": ("xgmi_e1 GND GND", "rppd"),
    "rr_i": ("xgmi_er GND GND", "rppd"),
    "cib_i": ("IGMI GND", "cap_cmim"),
    "series_q": ("xgmq_x xgmq_n1 GND", "rppd"),
    "shunt_ip": ("VBQ LOIP GND", "rppd"),
    "shunt_in": ("VBQ LOIN GND", "rppd"),
    "series_ip": ("xqdi_bp LOIP GND", "rppd"),
    "series_in": ("xqdi_bn LOIN GND", "rppd"),
    "base_ip": ("VBQ xqdi_bp GND", "rppd"),
    "base_in": ("VBQ xqdi_bn GND", "rppd"),
    "shunt_qp": ("VBQ LOQP GND", "rppd"),
    "series_qp": ("xqdq_bp LOQP GND", "rppd"),
    "base_qp": ("VBQ xqdq_bp GND", "rppd"),
    "vbq_cap": ("VBQ GND", "cap_cmim"),
}
HBTS = {
    "XGMI_XQ1": "xgmi_x xgmi_x xgmi_e1 GND",
    "XGMI_XQ2": "xgmi_y xgmi_x xgmi_e2 GND",
    "XGMQ_XQ2": "xgmq_y xgmq_x xgmq_e2 GND",
    "XQDI_XQ5": "OIP xqdi_bp epi GND",
    "XQDI_XQ6": "OIN xqdi_bn epi GND",
    "XQDI_XQ7": "OIP xqdi_bn eni GND",
    "XQDI_XQ8": "OIN xqdi_bp eni GND",
}
NUMBERING = {"first": list(PARTS), "second": list(reversed(PARTS))}


def part(role, numbering):
    """The noise device of a numbered part: rppd and rsil hold nr1, a MIM its r1."""
    k = NUMBERING[numbering].index(role)
    return f"r.xdut.xcore.x{k}.r1" if PARTS[role][1] == "cap_cmim" else f"n.xdut.xcore.x{k}.nr1"


def extracted_groups(numbering):
    """IF_COUNTED, IF_OTHERS, RF_COUNTED, RF_OTHERS for the extracted core, in units."""
    def x(role):
        return part(role, numbering)
    if_counted = {**{d: v for d, v in IF_COUNTED.items() if ".xcore." not in d},
                  x("load_ip"): 0.5, x("load_in"): 0.5}
    if_others = {
        "q.xdut.xcore.xgmi_xq2.qnpn13g2": 20.0,
        "q.xdut.xchq.xif.xq1p.qnpn13g2": 1.0,
        x("load_qp"): 0.3,                         # the Q quad's loads
        x("load_qn"): 0.3,
        x("shunt_ip"): 0.2,                        # the LO attenuator, RF-side
        "r.xdut.xcore.rfloat0": 0.1,               # a floating net's tie
        "rhip": 0.1,
        "rrf": 1e-6,
    }
    rf_counted = {
        "q.xdut.xcore.xgmi_xq1.qnpn13g2": 2.0,
        "q.xdut.xcore.xgmi_xq2.qnpn13g2": 3.0,
        x("series_i"): 1.0,
        x("re1_i"): 0.1,
        x("rr_i"): 0.05,
        x("dc_block_i"): 0.05,
        x("cib_i"): 0.0,                           # a MIM that may add nothing
        "q.xdut.xcore.xqdi_xq5.qnpn13g2": 0.25,
        "q.xdut.xcore.xqdi_xq6.qnpn13g2": 0.02,
        "q.xdut.xcore.xqdi_xq7.qnpn13g2": 0.02,
        "q.xdut.xcore.xqdi_xq8.qnpn13g2": 0.25,
        x("shunt_ip"): 0.4,
        x("shunt_in"): 0.4,
        x("series_ip"): 0.3,
        x("series_in"): 0.3,
        x("base_ip"): 0.15,
        x("base_in"): 0.15,
    }
    rf_others = {
        "q.xdut.xcore.xqdi_xq50.qnpn13g2": 5.0,     # a name that only begins like xqdi_xq5
        "q.xdut.xchi.xif.xq1p.qnpn13g2": 4.0,
        x("load_ip"): 0.5,                         # IF-side, counted at the IF only
        x("load_in"): 0.5,
        "q.xdut.xcore.xgmq_xq2.qnpn13g2": 0.5,     # the Q transconductor and attenuator
        x("series_q"): 0.2,
        x("shunt_qp"): 0.2,
        x("series_qp"): 0.2,
        x("base_qp"): 0.2,
        x("vbq_cap"): 0.3,                         # on VBQ alone, which I and Q share
    }
    return if_counted, if_others, rf_counted, rf_others


def netlist(numbering, unended=False, extra=""):
    """cells.spice as sign-off writes it: the extracted dewmix_core, HBTs and numbered parts."""
    lines = ["* The cells of bench nf", "* dewmix_core, extracted by Magic",
             ".subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN"]
    for k, role in enumerate(NUMBERING[numbering]):
        nets, model = PARTS[role]
        size = {"cap_cmim": "l=36.5u w=36.5u", "rsil": "l=96.9u w=2u", "rppd": "l=2.42u w=10u b=0"}[model]
        lines.append(f"X{k} {nets} {model} {size}")
    lines += [f"{name} {nets} npn13g2 nx=1" for name, nets in HBTS.items()]
    lines += ["Cw0 GND OIP 9.69e-15", "Rfloat0 net_9_29 0 1e15", extra]
    if not unended:
        lines.append(".ends dewmix_core")
    return "\n".join(l for l in lines if l) + "\n"


# The same parts in the schematic: (cell instance, instance in the cell)
SCHEMATIC_PARTS = {
    "load_ip": ("xqdi", "xrlp"), "load_in": ("xqdi", "xrln"), "load_qp": ("xqdq", "xrlp"),
    "load_qn": ("xqdq", "xrln"), "dc_block_i": ("xgmi", "xcdc"), "series_i": ("xgmi", "xr"),
    "re1_i": ("xgmi", "xre1"), "rr_i": ("xgmi", "xrr"), "cib_i": ("xgmi", "xcib"), "series_q": ("xgmq", "xr"),
    "shunt_ip": ("xqdi", "xrcp"), "shunt_in": ("xqdi", "xrcn"), "series_ip": ("xqdi", "xrap"),
    "series_in": ("xqdi", "xran"), "base_ip": ("xqdi", "xrbp"), "base_in": ("xqdi", "xrbn"),
    "shunt_qp": ("xqdq", "xrcp"), "series_qp": ("xqdq", "xrap"), "base_qp": ("xqdq", "xrbp"),
    "vbq_cap": ("xqdi", "xcvbq"),
}
SCHEMATIC_CELLS = """\
.subckt dewmix_gm VCC GND RF OP ON IB
XCDC RF N1 cap_cmim l=22.4u w=22.4u
XR N1 X GND rppd l=2.13u w=10u b=0
XQ1 X X E1 GND npn13G2 Nx=1
XQ2 Y X E2 GND npn13G2 Nx=1
XRE1 E1 GND GND rppd l=2.42u w=10u b=0
XRE2 E2 GND GND rppd l=2.42u w=10u b=0
XQ3 OP IB X GND npn13G2 Nx=1
XQ4 ON IB Y GND npn13G2 Nx=1
XRR ER GND GND rppd l=19.24u w=2u b=0
XCIB IB GND cap_cmim l=36.5u w=36.5u
.ends dewmix_gm
.subckt dewmix_quad VCC GND EP EN LOP LON VBQ OP ON
XQ5 OP BP EP GND npn13G2 Nx=1
XQ6 ON BN EP GND npn13G2 Nx=1
XQ7 OP BN EN GND npn13G2 Nx=1
XQ8 ON BP EN GND npn13G2 Nx=1
XRLP VCC OP GND rsil w=2u l=96.9u b=0 m=1
XRLN VCC ON GND rsil w=2u l=96.9u b=0 m=1
XRCP LOP VBQ GND rppd w=10u l=5.50u b=0 m=1
XRCN LON VBQ GND rppd w=10u l=5.50u b=0 m=1
XRAP LOP BP GND rppd w=10u l=1.46u b=0 m=1
XRAN LON BN GND rppd w=10u l=1.46u b=0 m=1
XRBP BP VBQ GND rppd w=10u l=0.885u b=0 m=1
XRBN BN VBQ GND rppd w=10u l=0.885u b=0 m=1
XCVBQ VBQ GND cap_cmim w=36.5u l=36.5u
.ends dewmix_quad
"""
SCHEMATIC_CORE = ["XGMI VCC GND RF EPI ENI IGMI dewmix_gm", "XGMQ VCC GND RF EPQ ENQ IGMQ dewmix_gm",
                  "XQDI VCC GND EPI ENI LOIP LOIN VBQ OIP OIN dewmix_quad",
                  "XQDQ VCC GND EPQ ENQ LOQP LOQN VBQ OQP OQN dewmix_quad"]


def schematic_groups():
    """The extracted groups with every device named as in the schematic."""
    rename = {part(role, "first"): (f"r.xdut.xcore.{cell}.{inst}.r1" if PARTS[role][1] == "cap_cmim"
                                    else f"n.xdut.xcore.{cell}.{inst}.nr1")
              for role, (cell, inst) in SCHEMATIC_PARTS.items()}

    def name(device):
        return rename.get(device, re.sub(r"\.xcore\.(xgm[iq]|xqd[iq])_", r".xcore.\1.", device))
    return tuple({name(d): x for d, x in group.items()} for group in extracted_groups("first"))


def schematic_netlist(cells=SCHEMATIC_CELLS, core=SCHEMATIC_CORE):
    """cells.spice as sign-off writes it with --schematic: the core's cells and the core."""
    lines = ["* The cells of bench nf", cells.rstrip("\n"),
             ".subckt dewmix_core VCC GND RF LOIP LOIN LOQP LOQN VBQ IGMI IGMQ OIP OIN OQP OQN",
             *core, ".ends dewmix_core"]
    return "\n".join(lines) + "\n"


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


def case(name, n_if=None, n_rf=None, if_kw=None, rf_kw=None, pin_kw=None, gain_kw=None, drop=(),
         groups=(IF_COUNTED, IF_OTHERS, RF_COUNTED, RF_OTHERS), cells=None):
    """A run folder; n_if and n_rf (V^2/Hz) rescale the counted groups, shares kept; cells is the
    netlist's text, if the case has one."""
    if_counted, if_others, rf_counted, rf_others = groups
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    if n_if is None:
        n_if = sum(if_counted.values()) * U
    if n_rf is None:
        n_rf = sum(rf_counted.values()) * S
    if_p = {d: x / sum(if_counted.values()) * n_if for d, x in if_counted.items()}
    if_p.update({d: x * U for d, x in if_others.items()})
    rf_p = {d: x / sum(rf_counted.values()) * n_rf for d, x in rf_counted.items()}
    rf_p.update({d: x * S for d, x in {**rf_others, **SOURCE}.items()})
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
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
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

    # The extracted core, known answer: N_IF = 3.0 u (the numbered loads 2 x 0.5), N_RF = 8.44 s
    # (the gm 6.2, the switches 0.54, the LO attenuator 1.7); both numberings.
    for numbering, name in (("first", "extracted"), ("second", "extracted_renumbered")):
        case(name, groups=extracted_groups(numbering), cells=netlist(numbering))
    # Must fail: no netlist; a netlist with no .ends; a netlist that lacks a numbered device the
    # run holds (x20, an extra resistor on the I load's net); a numbered device of unknown kind.
    extracted = extracted_groups("first")
    case("extracted_no_netlist", groups=extracted)
    case("extracted_unended_netlist", groups=extracted, cells=netlist("first", unended=True))
    stale = (extracted[0], {**extracted[1], "n.xdut.xcore.x20.nr1": 0.1}, extracted[2], extracted[3])
    case("extracted_stale_netlist", groups=stale, cells=netlist("first"))
    case("extracted_unknown_kind", groups=extracted, cells=netlist("first", extra="X20 OIP VCC GND rfoo l=1u"))

    # The schematic, known answer as the extracted core's. Must fail: a netlist without the
    # quad's cell (its loads and attenuator found nowhere), and a quad instance one net short.
    schematic = schematic_groups()
    case("schematic", groups=schematic, cells=schematic_netlist())
    no_quad = SCHEMATIC_CELLS[:SCHEMATIC_CELLS.index(".subckt dewmix_quad")]
    case("schematic_no_quad_cell", groups=schematic, cells=schematic_netlist(cells=no_quad))
    short = [line.replace(" VBQ OIP OIN", " OIP OIN") if line.startswith("XQDI") else line for line in SCHEMATIC_CORE]
    case("schematic_short_instance", groups=schematic, cells=schematic_netlist(core=short))


if __name__ == "__main__":
    main()
