#!/usr/bin/env python3
"""The plan's gain chain at typical: the product of the block figures against conv's gain.

    G = (i_d / V_pin of one transconductor)        gm_id_per_vpin_ms   benches/blocks/gm.sp
      x eta  (quad: IF i_d out / RF i_d in)          quad_zt_amp / R_L    benches/blocks/quad.sp
      x (v_d / i_d of the IF amplifier in place,      ifamp_zt_100m_ohm   benches/blocks/ifamp.sp
         share against R_L included)
      x (buffer gain)                                buf_gain_100m       benches/blocks/buf.sp

The block benches and conv run at tt in one `signoff sim` call (no mismatch samples), on the
netlists that sign-off gives; the figures are read from each run's log. The script prints every
factor in the plan's conventions, the product in dB, conv's weaker channel and the difference,
and fails when a bench gives no figure.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
R_L = 340.0          # the quad's rsil load at typical (dewmix_quad, sized by simulation at tt)


OUT = ROOT / "build" / "chain"
BENCHES = ["block_gm", "block_quad", "block_ifamp", "block_buf", "conv"]


def run():
    out = subprocess.run(["signoff", "sim", "signoff/dewmix.toml", *BENCHES, "--corner", "tt", "--samples", "0",
                          "--out", str(OUT)], capture_output=True, text=True, cwd=ROOT)
    if out.returncode:
        sys.exit(f"chain: signoff sim failed:\n{out.stdout}{out.stderr}")


def figures(bench, names):
    found = {}
    for log in ("run.log", "post.log"):
        path = OUT / "spec" / bench / "tt" / log
        if path.is_file():
            found.update(re.findall(r"(?m)^\s*(\w+)\s+=\s+(\S+)\s*$", path.read_text()))
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"chain: {bench} printed no {', '.join(missing)}")
    return [float(found[n]) for n in names]


def main():
    run()
    (gm_ms,) = figures("block_gm", ["gm_id_per_vpin_ms"])
    (quad_zt,) = figures("block_quad", ["quad_zt_amp"])
    (ifamp_zt,) = figures("block_ifamp", ["ifamp_zt_100m_ohm"])
    (buf,) = figures("block_buf", ["buf_gain_100m"])
    eta = quad_zt / R_L
    product = gm_ms * 1e-3 * eta * ifamp_zt * buf
    print(f"gm i_d/V_pin at 30 GHz      = {gm_ms:.3f} mS")
    print(f"quad eta                    = {eta:.3f}   (quad_zt {quad_zt:.1f} ohm / R_L {R_L:.0f} ohm)")
    print(f"IF amp v_d/i_d in place     = {ifamp_zt:.1f} ohm")
    print(f"buffer gain                 = {buf:.3f}")
    print(f"chain_product_db            = {20 * math.log10(product):.2f}   (x{product:.2f})")
    cg_i, cg_q, cg_min = figures("conv", ["cg_i_db", "cg_q_db", "cg_min_db"])
    print(f"conv cg_i_db / cg_q_db      = {cg_i:.2f} / {cg_q:.2f}")
    print(f"chain_minus_conv_db         = {20 * math.log10(product) - cg_min:.2f}")


if __name__ == "__main__":
    main()
