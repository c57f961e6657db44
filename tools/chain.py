#!/usr/bin/env python3
"""The plan's gain chain at typical: the product of the block figures against conv's gain.

    G = (i_d / V_pin of one transconductor)        gm_id_per_vpin_ms   benches/blocks/gm.sp
      x eta  (quad: IF i_d out / RF i_d in)          quad_zt_amp / R_L    benches/blocks/quad.sp
      x (v_d / i_d of the IF amplifier in place,      ifamp_zt_100m_ohm   benches/blocks/ifamp.sp
         share against R_L included)
      x (buffer gain)                                buf_gain_100m       benches/blocks/buf.sp

Each block bench runs at tt through tools/blockrun.py; conv runs at tt through signoff sim with no
mismatch samples. Both are schematic figures. The script prints every factor in the plan's
conventions, the product in dB, conv's weaker channel and the difference, and fails when a bench
gives no figure.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
R_L = 340.0          # the quad's rsil load at typical (dewmix_quad, sized by simulation at tt)


def block(deck, names):
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "blockrun.py"), str(ROOT / deck), "--corner", "tt"],
                         capture_output=True, text=True, cwd=ROOT)
    if out.returncode:
        sys.exit(f"chain: {deck} failed:\n{out.stdout}{out.stderr}")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out.stdout))
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"chain: {deck} printed no {', '.join(missing)}")
    return [float(found[n]) for n in names]


def conv():
    out = subprocess.run(["signoff", "sim", "signoff/dewmix.toml", "conv", "--corner", "tt", "--samples", "0"],
                         capture_output=True, text=True, cwd=ROOT)
    line = re.search(r"(?m)^conv tt: (.*)$", out.stdout)
    if out.returncode or not line:
        sys.exit(f"chain: conv gave no figures:\n{out.stdout}{out.stderr}")
    figures = dict(re.findall(r"(\w+)=([-\d.eE+]+)", line[1]))
    if "cg_min_db" not in figures:
        sys.exit("chain: conv printed no cg_min_db")
    return float(figures["cg_i_db"]), float(figures["cg_q_db"]), float(figures["cg_min_db"])


def main():
    (gm_ms,) = block("benches/blocks/gm.sp", ["gm_id_per_vpin_ms"])
    (quad_zt,) = block("benches/blocks/quad.sp", ["quad_zt_amp"])
    (ifamp_zt,) = block("benches/blocks/ifamp.sp", ["ifamp_zt_100m_ohm"])
    (buf,) = block("benches/blocks/buf.sp", ["buf_gain_100m"])
    eta = quad_zt / R_L
    product = gm_ms * 1e-3 * eta * ifamp_zt * buf
    print(f"gm i_d/V_pin at 30 GHz      = {gm_ms:.3f} mS")
    print(f"quad eta                    = {eta:.3f}   (quad_zt {quad_zt:.1f} ohm / R_L {R_L:.0f} ohm)")
    print(f"IF amp v_d/i_d in place     = {ifamp_zt:.1f} ohm")
    print(f"buffer gain                 = {buf:.3f}")
    print(f"chain_product_db            = {20 * math.log10(product):.2f}   (x{product:.2f})")
    cg_i, cg_q, cg_min = conv()
    print(f"conv cg_i_db / cg_q_db      = {cg_i:.2f} / {cg_q:.2f}")
    print(f"chain_minus_conv_db         = {20 * math.log10(product) - cg_min:.2f}")


if __name__ == "__main__":
    main()
