#!/usr/bin/env python3
"""Writes the model benches' test inputs (ngspice wrdata format): run it here to renew them.

chain_first_order.dat: an IF chain of exactly one high-pass at 15 MHz and one pole at 6 GHz,
za = 1000 ohm mid-band into a buffer of gain 0.9, the Q channel equal to I.

coupler_known.dat: the qrf AC run's first sweep (30.0 to 30.2 GHz in 10 MHz steps) for a pin of
0.98 at -7.5 deg and branches TI 0.91 at -128.7 deg and TQ 0.93 at -38.4 deg at 30.1 GHz, which
turn by -0.05 and +0.02 deg from there to 30.11 GHz. coupler_low_band.dat stops at 30.05 GHz,
coupler_magnitude.dat holds real columns only, coupler_nan.dat a NaN.

qrf_core.dat: the -30 dBm compress_qrf run's columns over 5 to 15 ns, 4 ps apart: TI 9.1 mV at
-128.7 deg and TQ 9.3 mV at -38.4 deg at 30.1 GHz, each quad's RF current A1 times its pin
(10 and 10.3 mS) turned by 3 deg, and IF currents of 2/pi ETA times that (0.82 and 0.80) at
100 MHz, Q leading I by 90.5 deg.
"""
import numpy as np

F_HP, F_P, ZA, G_BUF = 15e6, 6e9, 1000.0, 0.9
F_RF, F_IF = 30.1e9, 100e6

PIN = 0.98 * np.exp(-1j * np.radians(7.5))
TI, TQ = (0.91, -128.7, -0.05), (0.93, -38.4, 0.02)      # gain, deg at 30.1 GHz, turn to 30.11

CORE = {"i": {"pin": 9.1e-3, "deg": -128.7, "a1": 10e-3, "eta": 0.82, "if_deg": 20.0},
        "q": {"pin": 9.3e-3, "deg": -38.4, "a1": 10.3e-3, "eta": 0.80, "if_deg": 110.5}}


def write(name, names, columns, digits=12):
    lines = [" ".join(names)]
    for k in range(len(columns[0])):
        lines.append(" ".join(f"{values[k]:.{digits}e}" for values in columns))
    with open(name, "w") as out:
        out.write("\n".join(lines) + "\n")


def complex_columns(pairs):
    names, columns = [], []
    for name, z in pairs:
        names += [name, name]
        columns += [z.real, z.imag]
    return names, columns


# chain
freq = 1e6 * 10 ** (np.arange(0, 185) / 40)            # dec 40, 1 MHz to 40 GHz
s = 1j * freq
za = ZA * (s / F_HP) / (1 + s / F_HP) / (1 + s / F_P)
zt = G_BUF * za
names, columns = complex_columns([("za_i", za), ("zt_i", zt), ("za_q", za), ("zt_q", zt)])
write("chain_first_order.dat", ["frequency"] + names, [freq] + columns)


# coupler
def branch(freq, gain, degrees, turn):
    return gain * np.exp(1j * np.radians(degrees + turn * (freq - F_RF) / 10e6))


def coupler(name, freq, real=False, nan=False):
    pairs = [("t_in", PIN * np.ones(len(freq))), ("h_ti", branch(freq, *TI)), ("h_tq", branch(freq, *TQ))]
    if real:
        names = [name for name, _ in pairs]
        columns = [abs(z) for _, z in pairs]
    else:
        names, columns = complex_columns(pairs)
    if nan:
        columns[2] = columns[2].copy()
        columns[2][10] = np.nan
    write(name, ["frequency"] + names, [freq] + columns)


band = 30.0e9 + 10e6 * np.arange(21)
coupler("coupler_known.dat", band)
coupler("coupler_low_band.dat", 29.9e9 + 10e6 * np.arange(16))
coupler("coupler_magnitude.dat", band, real=True)
coupler("coupler_nan.dat", band, nan=True)


# qrf core
t = 5e-9 + 4e-12 * np.arange(2501)
names, columns = ["time"], [t]
for c, pin_name in (("i", "v(xdut.ti)"), ("q", "v(xdut.tq)")):
    v = CORE[c]
    i_rf = v["a1"] * v["pin"]
    names += [pin_name, f"rf_{c}", f"if_{c}"]
    columns += [v["pin"] * np.cos(2 * np.pi * F_RF * t + np.radians(v["deg"])),
                i_rf * np.cos(2 * np.pi * F_RF * t + np.radians(v["deg"] + 3.0)),
                2 / np.pi * v["eta"] * i_rf * np.cos(2 * np.pi * F_IF * t + np.radians(v["if_deg"]))]
write("qrf_core.dat", names, columns, digits=7)
