# dewmix_gm: design notes

The transconductor is a micromixer. The RF pin drives node X through a 0.43 pF MIM and a series
rppd r. At X the diode Q1 and the emitter of the common-base Q3 share the signal, Q2 mirrors Q1
through the cascode Q4, and the two collectors give the differential current to the quad. The
input resistance is r + Z_X, and r sits after the DC block, so it carries no DC and costs the
3.3 V stack nothing. The sizes and their reasons are in the comments of `cells/dewmix_gm.sp`.

## What the first design round found and still holds

- r is well under the plan's 87 ohm (51.2 ohm today). npn13G2 at Nx=1 has re = 28.5 ohm, so
  node X is not 1/(2 gm), and block_gm reads its resistance at 30 GHz as 43.1 ohm (tt).
- The reactance of Z_in at 30 GHz comes from the pin-side capacitance and the DC block. Nothing in
  the cell can cancel it without an inductor.
- The emitter resistors (70 ohm) are there for matching. A VBE error between the stack and its
  replica moves the stack current by dV / (2 VT + 1 mA RE), and the quad's conversion phase follows
  that current (design review C5 and C6). They cost Q3 70 mV of VCB, which is why they stop at 70 ohm.
- The replica's resistor is the same rppd as r, so a high-rppd corner raises r and the stack
  current together and Z_in holds its +-10 %.

## Figures

From `signoff sim signoff/dewmix.toml block_gm --corner tt`, the schematic of the cell as it is now
(two transconductors on one pin, stand-ins for the bias and the quads, no wire loads):

| figure | value |
|---|---|
| Z_in at 30 GHz, per transconductor | 94.2 - j15.5 ohm |
| resistance at node X | 43.1 ohm |
| i_d/V_pin at 30 GHz | 10.35 mS (10.23 mS at -10 dBm) |
| Q3 / Q4 collector current | 0.988 / 0.985 mA |
| IB pin | 1.82 V |
| S11 of the pair on the pin, 26 to 40 GHz | -20.7 dB |
| least VCB of Q1..Q4, -10 dBm, LO off | -0.072 V |
| largest VCE of Q1..Q4 | 1.00 V |

The whole mixer sees much less match than the block. S11 reads -10.28 dB at tt and -9.996 dB at
slow_cold with the core extracted (s11), against -19.4 and -18.4 dB from the schematic (s11
--schematic): the drawn RF tee, DC-block plates and node wiring carry the difference.
