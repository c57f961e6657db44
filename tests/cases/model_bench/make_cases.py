#!/usr/bin/env python3
"""Writes the model bench's test inputs (ngspice wrdata format): run it here to renew them.

chain_first_order.dat: an IF chain of exactly one high-pass at 15 MHz and one pole at 6 GHz,
za = 1000 ohm mid-band into a buffer of gain 0.9, the Q channel equal to I.
"""
import numpy as np

F_HP, F_P, ZA, G_BUF = 15e6, 6e9, 1000.0, 0.9

freq = 1e6 * 10 ** (np.arange(0, 185) / 40)            # dec 40, 1 MHz to 40 GHz
s = 1j * freq
za = ZA * (s / F_HP) / (1 + s / F_HP) / (1 + s / F_P)
zt = G_BUF * za
columns = [("frequency", freq)]
for name, z in (("za_i", za), ("zt_i", zt), ("za_q", za), ("zt_q", zt)):
    columns += [(name, z.real), (name, z.imag)]
lines = [" ".join(name for name, _ in columns)]
for k in range(len(freq)):
    lines.append(" ".join(f"{values[k]:.12e}" for _, values in columns))
with open("chain_first_order.dat", "w") as out:
    out.write("\n".join(lines) + "\n")
