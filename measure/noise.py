#!/usr/bin/env python3
"""dewmix noise figure: the two-part DSB estimate of the nf bench, from the files it writes.

ngspice has no periodic noise analysis, so the bench holds the quads switched and takes the
noise in two parts (the plan, Noise (stretch); design review R12):

  nf_if.raw    .noise at the IF (100 MHz), output v(ifip,ifin): the IF-side sources' output
               noise power N_IF (the I channel's IF amplifier and buffer, the I quad's loads and
               the bias);
  nf_rf.raw    .noise at the RF (30.1 GHz), output the I core's v(oip,oin): the RF-side sources'
               power N_RF (the I transconductor and the I quad's switches) and the RF source
               resistor's N_src, at one node, so the node's transimpedance cancels;
  nf_pin.dat   AC at the RF: the pin transfer H = v(rf)/v(rfs) and the bench temperature T;
  nf_gain.dat  a transient with the LO running: G = |v_d(IF)| / |v(rf)| at one RF tone.

With the source referred to T0 = 290 K (the standard noise figure), both sidebands folding
alike for the source and for the RF-side sources:

  F_RF     = 1 + (N_RF / N_src) (T / T0)
  N_src,IF = 2 x 4 k T0 R_s |H|^2 G^2          (the source's noise at the pin, two sidebands)
  F_DSB    = F_RF + N_IF / N_src,IF

and prints nf_dsb_db = 10 log10 F_DSB, nf_rf_part_db = 10 log10 F_RF, nf_if_part_db = the dB
that the IF side adds (the two parts sum to nf_dsb_db) and nf_gain_db = 20 log10 G.

The .noise files are ngspice ascii raw files of the whole noise plot at one frequency: every
device's output noise density (V/rtHz) as onoise_<device>, its sub-sources as
onoise_<device>_<source> (some names hold spaces) and the total as onoise_spectrum. A group
of sources is a list of instance paths (xdut.xchi); a device counts in it when one of those
paths is its own or one of its parents'.

Every check that cannot be made fails (exit 1, no figure printed): a missing file, vector or
device group, a group with no noise, a NaN, a negative density, a raw file that is not a
noise plot at the frequency asked, or device contributions that do not add up to the total
(a negative power hidden in the total, or a name read wrongly).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extract import MeasureError, column, load, pin_tone, scale, tone  # noqa: E402

K_BOLTZMANN = 1.380649e-23
T0 = 290.0                       # the standard noise temperature of the source, K
R_SOURCE = 50.0

# The nf bench's groups (instance paths in benches/nf.sp, lower case as ngspice gives them)
IF_GROUP = ("xdut.xchi", "xdut.xcore.xqdi.xrlp", "xdut.xcore.xqdi.xrln", "xdut.xbias")
RF_GROUP = ("xdut.xcore.xgmi", "xdut.xcore.xqdi.xq5", "xdut.xcore.xqdi.xq6",
            "xdut.xcore.xqdi.xq7", "xdut.xcore.xqdi.xq8")
SOURCE = "rrf"

PLOTNAME = "Noise Spectral Density Curves"
TOTAL = "onoise_spectrum"
ADD_UP = 1e-3                    # relative: sum of device powers against the total's power


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """Read an ngspice ascii raw file into (plotname, [(name, array of real values)], in file order).
    Names may repeat (a compiled model may give two noise sources one name)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    head = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, value = lines[i].partition(":")
        head[key.strip()] = value.strip()
        i += 1
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file (no variable or point count)") from None
    if "real" not in head.get("Flags", "").split():
        raise MeasureError(f"{path}: a raw file of real values is expected (flags {head.get('Flags')!r})")
    if npts < 1 or nvar < 2 or i + 1 + nvar >= len(lines):
        raise MeasureError(f"{path}: truncated header")
    names = []
    for k, line in enumerate(lines[i + 1:i + 1 + nvar]):
        fields = line.strip("\n").split("\t")
        fields = [f for f in fields if f != ""]
        if len(fields) < 3 or fields[0].strip() != str(k):
            raise MeasureError(f"{path}: variable line {k} garbled ({line!r})")
        names.append(fields[1])
    i += 1 + nvar
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    words = " ".join(lines[i + 1:]).split()
    if len(words) != npts * (nvar + 1):
        raise MeasureError(f"{path}: {len(words)} numbers where {npts} points of {nvar} variables need "
                           f"{npts * (nvar + 1)}")
    try:
        table = np.array([float(w) for w in words]).reshape(npts, nvar + 1)
    except ValueError as err:
        raise MeasureError(f"{path}: a value that is not a number ({err})") from None
    if np.any(table[:, 0] != np.arange(npts)):
        raise MeasureError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        bad = [names[k] for k in range(nvar) if not np.all(np.isfinite(table[:, k + 1]))]
        raise MeasureError(f"{path}: NaN or infinite value in {', '.join(bad[:3])}")
    return head.get("Plotname", ""), [(n, table[:, k + 1]) for k, n in enumerate(names)]


def device_path(device):
    """Instance path of a flattened ngspice device name: 'q.xdut.xgm.xq1.qnpn' -> 'xdut.xgm.xq1.qnpn';
    a top-level device ('rrf') is its own path."""
    kind, dot, rest = device.partition(".")
    return rest if dot and len(kind) == 1 else device


class NoiseRun:
    """One .noise point: output noise power (V^2/Hz) of every device and of the total."""

    def __init__(self, path, freq):
        plotname, columns = read_raw(path)
        if plotname != PLOTNAME:
            raise MeasureError(f"{path}: plot {plotname!r}, not a noise spectral density plot")
        if columns[0][0] != "frequency":
            raise MeasureError(f"{path}: the scale is {columns[0][0]!r}, not frequency")
        f = columns[0][1]
        hits = np.flatnonzero(np.abs(f - freq) <= 1e-6 * freq)
        if len(hits) != 1:
            raise MeasureError(f"{path}: no point at {freq:.6g} Hz (have {', '.join(f'{x:.6g}' for x in f)})")
        k = int(hits[0])
        vectors, twice = {}, set()
        for name, v in columns:
            if name in vectors:
                twice.add(name)
            vectors[name] = v
        if TOTAL not in vectors:
            raise MeasureError(f"{path}: no vector {TOTAL}")
        dens = [(name[len("onoise_"):], float(v[k])) for name, v in columns
                if name.startswith("onoise_") and name != TOTAL]
        negative = [n for n, d in dens if d < 0]
        if negative or vectors[TOTAL][k] < 0:
            raise MeasureError(f"{path}: negative noise density ({', '.join(negative[:3]) or TOTAL})")
        # A device's sub-sources are named <device>_<source> (and may repeat): keep the devices only.
        names = {n for n, _ in dens}
        devices = {n for n in names if not any(n[:j] in names for j in range(1, len(n)) if n[j] == "_")}
        twice = {n[len("onoise_"):] for n in twice} & devices | ({TOTAL, "frequency"} & twice)
        if twice:
            raise MeasureError(f"{path}: a device named twice ({', '.join(sorted(twice)[:3])})")
        self.power = {n: d * d for n, d in dens if n in devices}
        self.total = float(vectors[TOTAL][k]) ** 2
        self.freq, self.path = float(f[k]), Path(path)
        if not self.power:
            raise MeasureError(f"{path}: no device noise vectors")
        summed = sum(self.power.values())
        if not (self.total > 0 and abs(summed - self.total) <= ADD_UP * self.total):
            raise MeasureError(f"{path}: the devices' noise powers add up to {summed:.6g} V^2/Hz, the total is "
                               f"{self.total:.6g}: a negative or unread contribution")

    def group(self, prefixes, name):
        """Summed power of the devices under each instance path; every path must hold a noisy device."""
        prefixes = [p.lower() for p in prefixes]
        if not prefixes:
            raise MeasureError(f"the {name} group lists no instance")
        shares = {p: 0.0 for p in prefixes}
        found = {p: 0 for p in prefixes}
        for device, power in self.power.items():
            path = device_path(device)
            for p in prefixes:
                if path == p or path.startswith(p + "."):
                    shares[p] += power
                    found[p] += 1
                    break
        missing = [p for p in prefixes if not found[p]]
        if missing:
            raise MeasureError(f"{self.path}: no device under {', '.join(missing)} ({name} group)")
        silent = [p for p in prefixes if not shares[p] > 0]
        if silent:
            raise MeasureError(f"{self.path}: no noise from {', '.join(silent)} ({name} group)")
        return sum(shares.values()), shares


# ---------------------------------------------------------------- the estimate

def gain(data, frf, fif, t0, t1, rf_dbm, rf="v(rf)", p="v(ifip)", n="v(ifin)"):
    """G = |v_d at the IF| / |v(rf) at the RF tone| over a window of whole periods of both; the RF
    tone, offered at rf_dbm, must reach the pin (G divides the source's noise, so residue there
    would read as a low noise figure)."""
    t = scale(data)
    a_rf = pin_tone(tone(t, column(data, rf), frf, t0, t1)[0], rf_dbm, "the gain run's RF tone")
    a_if, _ = tone(t, column(data, p) - column(data, n), fif, t0, t1)
    if not a_if > 0:
        raise MeasureError("no IF tone at the output")
    return a_if / a_rf


def pin(data, freq, rf="v(rf)", src="v(rfs)", temp="tsim_k"):
    """|H|^2 = |v(rf)/v(rfs)|^2 at freq, and the bench temperature in K."""
    f = scale(data)
    hits = np.flatnonzero(np.abs(f - freq) <= 1e-6 * freq)
    if len(hits) != 1:
        raise MeasureError(f"no AC point at {freq:.6g} Hz")
    k = int(hits[0])
    v, s = column(data, rf)[k], column(data, src)[k]
    t = float(np.real(column(data, temp)[k]))
    if not abs(s) > 0:
        raise MeasureError("the RF source has no AC value")
    if not 150.0 <= t <= 450.0:
        raise MeasureError(f"bench temperature {t:.6g} K is not a temperature in kelvin")
    h2 = abs(v / s) ** 2
    if not h2 > 0:
        raise MeasureError("no signal at the RF pin")
    return h2, t


def nf_dsb(n_if, n_rf, n_src, h2, g, t_bench, t0=T0, r_source=R_SOURCE):
    """The two-part DSB noise figure: named figures in dB."""
    for name, x in (("N_IF", n_if), ("N_RF", n_rf), ("N_src", n_src), ("|H|^2", h2), ("G", g),
                    ("T", t_bench)):
        if not (math.isfinite(x) and x > 0):
            raise MeasureError(f"{name} = {x}: a positive power or gain is needed")
    f_rf = 1.0 + (n_rf / n_src) * (t_bench / t0)
    n_src_if = 2.0 * 4.0 * K_BOLTZMANN * t0 * r_source * h2 * g * g
    f = f_rf + n_if / n_src_if
    return {"nf_dsb_db": 10 * math.log10(f),
            "nf_rf_part_db": 10 * math.log10(f_rf),
            "nf_if_part_db": 10 * math.log10(f / f_rf),
            "nf_gain_db": 20 * math.log10(g)}


def nf(folder, rf_dbm, f_if=100e6, f_rf=30.1e9, frf_gain=30.5e9, fif_gain=500e6, t0=1e-9, t1=3e-9,
       if_group=IF_GROUP, rf_group=RF_GROUP, source=SOURCE):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    run_if = NoiseRun(folder / "nf_if.raw", f_if)
    run_rf = NoiseRun(folder / "nf_rf.raw", f_rf)
    n_if, _ = run_if.group(if_group, "IF-side")
    n_rf, _ = run_rf.group(rf_group, "RF-side")
    n_src, _ = run_rf.group([source], "source")
    h2, t_bench = pin(load(folder / "nf_pin.dat"), f_rf)
    g = gain(load(folder / "nf_gain.dat"), frf_gain, fif_gain, t0, t1, rf_dbm)
    return nf_dsb(n_if, n_rf, n_src, h2, g, t_bench)


# ---------------------------------------------------------------- command line

def main(argv=None):
    ap = argparse.ArgumentParser(description="dewmix noise figure, the two-part DSB estimate")
    sub = ap.add_subparsers(dest="what", required=True)
    c = sub.add_parser("nf", help="DSB noise figure from the nf bench's run folder")
    c.add_argument("folder")
    c.add_argument("--f-if", type=float, default=100e6, help="IF of the noise figure (nf_if.raw)")
    c.add_argument("--f-rf", type=float, default=30.1e9, help="RF of the RF-side noise (nf_rf.raw, nf_pin.dat)")
    c.add_argument("--frf-gain", type=float, default=30.5e9, help="RF tone of the gain transient")
    c.add_argument("--fif-gain", type=float, default=500e6, help="IF tone of the gain transient")
    c.add_argument("--t0", type=float, default=1e-9)
    c.add_argument("--t1", type=float, default=3e-9)
    c.add_argument("--rf-dbm", type=float, required=True, help="power available from the RF source in the gain run")
    c.add_argument("--if-group", default=",".join(IF_GROUP), help="instance paths, comma-separated")
    c.add_argument("--rf-group", default=",".join(RF_GROUP), help="instance paths, comma-separated")
    c.add_argument("--source", default=SOURCE, help="the RF source resistor")
    args = ap.parse_args(argv)
    try:
        figures = nf(args.folder, args.rf_dbm, args.f_if, args.f_rf, args.frf_gain, args.fif_gain, args.t0, args.t1,
                     [p for p in args.if_group.split(",") if p], [p for p in args.rf_group.split(",") if p],
                     args.source)
        if not all(math.isfinite(v) for v in figures.values()):
            raise MeasureError("a figure is not a finite number")
    except MeasureError as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
