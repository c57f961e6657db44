#!/usr/bin/env python3
"""dewmix noise figure: the two-part DSB estimate of the nf bench, from the files it writes.

ngspice has no periodic noise analysis, so the bench holds the quads switched and takes the
noise in two parts (the plan, Noise (stretch); design review R12):

  nf_if.raw    .noise at the IF (100 MHz), output v(ifip,ifin): the IF-side sources' output
               noise power N_IF (the I channel's IF amplifier and buffer, the I quad's loads and
               the bias);
  nf_rf.raw    .noise at the RF (30.1 GHz), output the I core's v(oip,oin): the RF-side sources'
               power N_RF (the I transconductor, the I quad's switches and its LO attenuator,
               whose noise reaches the switch bases) and the RF source resistor's N_src, at one
               node, so the node's transimpedance cancels;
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
onoise_<device>_<source> (some names hold spaces) and the total as onoise_spectrum.

A group of sources is a list of entries of two kinds:

  xdut.xchi                          an instance path: the devices at or under it. The extractor
                                     flattens a cell's hierarchy with '_' (xqdi.xq5 becomes
                                     xqdi_xq5), so '.' and '_' both end a name here: xdut.xcore.xgmi
                                     holds xdut.xcore.xgmi_xq1 and xdut.xcore.xgmi.xq1, and
                                     xdut.xcore.xqdi_xq5 is not xdut.xcore.xqdi_xq50.
  xdut.xcore(dewmix_core)[OIP,OIN]   the resistors and MIMs below xdut.xcore, found in subcircuit
                                     dewmix_core of the run's netlist (cells.spice) by a signal
                                     terminal on one of the nets (globs allowed, xgmi_*). The body
                                     terminal (bn) does not count.

The extractor numbers the drawn core's resistors and MIMs (X0, X1, ...) directly under its
instance, and the numbers move whenever the layout changes, so they are named by what they
connect to. From the schematic (signoff sim --schematic) the same devices sit in the core's
cells (xqdi.xrlp); the netlist is then walked down through them, and a cell's own nets take
the extractor's names (xqdi_bp), so one entry picks the same devices in either view. Below the
scope of a by-nets entry, resistors and MIMs are named by their nets alone: a path entry does
not hold them (xdut.xcore.xgmi holds the transconductor's HBTs in either view, never its
resistors). Every entry must hold a noisy device, and a device that two entries of one group
would hold fails the run.

Every check that cannot be made fails (exit 1, no figure printed): a missing file, vector or
device group, a group with no noise, a device in two entries of a group, a netlist that an
entry needs and that is missing or does not describe the run, a NaN, a negative density, a
raw file that is not a noise plot at the frequency asked, or device contributions that do not
add up to the total (a negative power hidden in the total, or a name read wrongly).
"""
import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extract import MeasureError, column, load, pin_tone, scale, tone  # noqa: E402

K_BOLTZMANN = 1.380649e-23
T0 = 290.0                       # the standard noise temperature of the source, K
R_SOURCE = 50.0

# The nf bench's groups, for the core as extracted (lower case, as ngspice names devices)
IF_GROUP = ("xdut.xchi", "xdut.xcore(dewmix_core)[oip,oin]", "xdut.xbias")
RF_GROUP = ("xdut.xcore.xgmi", "xdut.xcore(dewmix_core)[xgmi_*,igmi]",
            "xdut.xcore.xqdi_xq5", "xdut.xcore.xqdi_xq6", "xdut.xcore.xqdi_xq7", "xdut.xcore.xqdi_xq8",
            "xdut.xcore(dewmix_core)[loip,loin,xqdi_*]")
SOURCE = "rrf"

PLOTNAME = "Noise Spectral Density Curves"
TOTAL = "onoise_spectrum"
ADD_UP = 1e-3                    # relative: sum of device powers against the total's power
NETLIST = "cells.spice"          # the run folder's netlist, as sign-off writes it

# Kit devices the extractor numbers, and how many of their terminals carry signal (the next is bn)
SIGNAL_TERMINALS = {"rsil": 2, "rppd": 2, "rhigh": 2, "cap_cmim": 2, "cap_rfcmim": 2}
NUMBERED = re.compile(r"x\d+")
BY_NETS = re.compile(r"([^()\[\],]+)\(([^()\[\],]+)\)\[([^()\[\]]+)\]")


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


# ---------------------------------------------------------------- netlist and group entries

class Netlist:
    """The subcircuits of a SPICE netlist: {name: [(instance, nets, model)]} and their nets, lower case."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        lines = []
        for line in path.read_text(errors="replace").lower().splitlines():
            line = line.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        self.path, self.subckts, self.nets, self.ports = path, {}, {}, {}
        current = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise MeasureError(f"{path}: garbled .subckt line ({line!r})")
                current = words[1]
                self.subckts[current] = []
                self.ports[current] = [w for w in words[2:] if "=" not in w]
                self.nets[current] = set(self.ports[current])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None and words[0].startswith("x"):
                positional = [w for w in words if "=" not in w]
                if len(positional) < 3:
                    raise MeasureError(f"{path}: garbled instance line ({line!r})")
                self.subckts[current].append((positional[0], positional[1:-1], positional[-1]))
                self.nets[current].update(positional[1:-1])
            elif current is not None:
                self.nets[current].update(w for w in words[1:3] if "=" not in w)
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current} has no .ends")

    def passives(self, subckt):
        """The resistors and MIMs below a subcircuit, through the subcircuits it instantiates:
        ({path below it, '.'-joined (x13, xgmi.xr): its signal nets}, every net), with the nets of
        a child named as the extractor names them (xgmi_x)."""
        if subckt not in self.subckts:
            raise MeasureError(f"{self.path}: no subcircuit {subckt}")
        found, nets = {}, set(self.nets[subckt])
        self._walk(subckt, "", "", {}, found, nets, [subckt])
        return found, nets

    def _walk(self, subckt, path, flat, ports, found, nets, stack):
        def net(name):
            return ports.get(name, f"{flat}{name}")

        nets.update(net(n) for n in self.nets[subckt])
        for name, terminals, model in self.subckts[subckt]:
            if model in SIGNAL_TERMINALS and len(terminals) >= SIGNAL_TERMINALS[model]:
                found[f"{path}{name}"] = [net(n) for n in terminals[:SIGNAL_TERMINALS[model]]]
            elif NUMBERED.fullmatch(name) or model in SIGNAL_TERMINALS:
                raise MeasureError(f"{self.path}: {subckt}.{name} is a {model} with {len(terminals)} nets, "
                                   f"its signal terminals are not known")
            elif model in self.subckts:
                if model in stack:
                    raise MeasureError(f"{self.path}: subcircuit {model} instantiates itself")
                if len(self.ports[model]) != len(terminals):
                    raise MeasureError(f"{self.path}: {subckt}.{name} gives {len(terminals)} nets to {model}, "
                                       f"which has {len(self.ports[model])} ports")
                below = dict(zip(self.ports[model], (net(n) for n in terminals)))
                self._walk(model, f"{path}{name}.", f"{flat}{name}_", below, found, nets, stack + [model])


def split_entries(text):
    """A comma-separated group; commas inside [...] belong to the entry."""
    entries, depth, word = [], 0, ""
    for char in text:
        depth += {"[": 1, "]": -1}.get(char, 0)
        if depth < 0 or depth > 1:
            raise MeasureError(f"unbalanced brackets in the group {text!r}")
        if char == "," and depth == 0:
            entries.append(word.strip())
            word = ""
        else:
            word += char
    if depth:
        raise MeasureError(f"unbalanced brackets in the group {text!r}")
    return [e for e in entries + [word.strip()] if e]


def path_names(path):
    """A path's names, split where '.' or '_' ends one."""
    return re.split(r"[._]", path)


class Entry:
    """One group entry: an instance path, or numbered devices picked by their nets."""

    def __init__(self, text):
        self.text = text.strip().lower()
        by_nets = BY_NETS.fullmatch(self.text)
        if by_nets:
            self.scope, self.subckt = by_nets.group(1).strip(), by_nets.group(2).strip()
            self.patterns = [n.strip() for n in by_nets.group(3).split(",") if n.strip()]
            if not self.patterns:
                raise MeasureError(f"group entry {text!r} names no net")
        elif set("()[],") & set(self.text) or not self.text:
            raise MeasureError(f"group entry {text!r} is neither an instance path nor "
                               f"path(subcircuit)[net,...]")
        else:
            self.scope, self.subckt, self.patterns = self.text, None, None
        self.instances, self.passives = None, set()

    @property
    def needs_netlist(self):
        return self.subckt is not None

    def resolve(self, netlist, run_paths):
        """Pick the resistors and MIMs on the entry's nets; the run's numbered devices under the
        scope must all be in the netlist's subcircuit, or the netlist is not the run's."""
        if netlist is None:
            raise MeasureError(f"group entry {self.text} names devices by their nets and needs the netlist")
        passives, nets = netlist.passives(self.subckt)
        for pattern in self.patterns:
            if not any(fnmatch.fnmatchcase(net, pattern) for net in nets):
                raise MeasureError(f"{netlist.path}: no net {pattern} in {self.subckt} (group entry {self.text})")
        below = re.compile(re.escape(self.scope) + r"\.(x\d+)\.")
        unknown = sorted({m.group(1) for m in map(below.match, run_paths) if m} - set(passives))
        if unknown:
            raise MeasureError(f"{netlist.path}: {self.subckt} has no {', '.join(unknown[:3])}, which the run "
                               f"holds under {self.scope}: the netlist is not the run's")
        self.passives = {f"{self.scope}.{name}" for name in passives}
        self.instances = {f"{self.scope}.{name}" for name, terminals in passives.items()
                          if any(fnmatch.fnmatchcase(net, pattern) for net in terminals for pattern in self.patterns)}
        if not self.instances:
            raise MeasureError(f"{netlist.path}: no resistor or MIM below {self.subckt} has a signal terminal on "
                               f"{', '.join(self.patterns)} (group entry {self.text})")

    def holds(self, path):
        if self.subckt is None:
            own = path_names(self.scope)
            return path_names(path)[:len(own)] == own
        return any(path.startswith(instance + ".") for instance in self.instances)


def read_netlist(entries, path):
    """The netlist, read only when an entry needs it."""
    needy = [e.text for e in entries if e.needs_netlist]
    if not needy:
        return None
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such netlist, and group entry {needy[0]} needs it")
    return Netlist(path)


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

    def members(self, entries, name, netlist=None):
        """{entry: [devices]}: every entry must hold a device, and no device two entries."""
        if not entries:
            raise MeasureError(f"the {name} group lists no instance")
        entries = [e if isinstance(e, Entry) else Entry(e) for e in entries]
        paths = {device: device_path(device) for device in self.power}
        for entry in entries:
            if entry.needs_netlist:
                entry.resolve(netlist, paths.values())
        by_nets = set().union(*(entry.passives for entry in entries))
        held = {entry.text: [] for entry in entries}
        for device, path in paths.items():
            named_by_nets = any(path.startswith(instance + ".") for instance in by_nets)
            hits = [entry.text for entry in entries
                    if entry.holds(path) and (entry.needs_netlist or not named_by_nets)]
            if len(hits) > 1:
                raise MeasureError(f"{self.path}: {device} is in both {hits[0]} and {hits[1]} ({name} group)")
            if hits:
                held[hits[0]].append(device)
        missing = [e for e, devices in held.items() if not devices]
        if missing:
            raise MeasureError(f"{self.path}: no device under {', '.join(missing)} ({name} group)")
        return held

    def group(self, entries, name, netlist=None):
        """Summed power of the group's devices, and each entry's share; every entry must hold noise."""
        held = self.members(entries, name, netlist)
        shares = {e: sum(self.power[d] for d in devices) for e, devices in held.items()}
        silent = [e for e, share in shares.items() if not share > 0]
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
       if_group=IF_GROUP, rf_group=RF_GROUP, source=SOURCE, netlist=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    run_if = NoiseRun(folder / "nf_if.raw", f_if)
    run_rf = NoiseRun(folder / "nf_rf.raw", f_rf)
    groups = [[Entry(e) for e in group] for group in (if_group, rf_group, [source])]
    cells = read_netlist(sum(groups, []), folder / NETLIST if netlist is None else netlist)
    n_if, _ = run_if.group(groups[0], "IF-side", cells)
    n_rf, _ = run_rf.group(groups[1], "RF-side", cells)
    n_src, _ = run_rf.group(groups[2], "source", cells)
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
    c.add_argument("--if-group", default=",".join(IF_GROUP),
                   help="entries, comma-separated: instance paths or path(subcircuit)[net,...]")
    c.add_argument("--rf-group", default=",".join(RF_GROUP), help="as --if-group")
    c.add_argument("--source", default=SOURCE, help="the RF source resistor")
    c.add_argument("--netlist", help=f"the run's netlist, for entries that name nets (default FOLDER/{NETLIST})")
    args = ap.parse_args(argv)
    try:
        figures = nf(args.folder, args.rf_dbm, args.f_if, args.f_rf, args.frf_gain, args.fif_gain, args.t0, args.t1,
                     split_entries(args.if_group), split_entries(args.rf_group), args.source, args.netlist)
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
