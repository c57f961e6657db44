# dewmix_bias: design notes

The bias block has two parts. A beta-helper HBT mirror takes the 100 uA reference at IREF and
sources 100 uA into each of IGMI, IGMQ, IIFI, IIFQ, IBUFI and IBUFQ through a degenerated HV PMOS
mirror. The VBQ generator regulates the quads' base line with a Brokaw pair that is the error
amplifier and the reference at once, a Miller-compensated PMOS pull-up and a replica-controlled
NMOS pull-down. The divider's top is the sense port VS, which the top level wires to VBQ, so the
loop bench can break the loop there. The sizes and their reasons are in `cells/dewmix_bias.sp`.

## Why it is built this way

- An NPN emitter follower from VCC cannot reach VBQ: its base would sit at VBQ + VBE, above the
  supply. Nor do VCC and VBE alone give both +0.25 V/V and about -1 mV/K, so a PTAT term is needed,
  and the Brokaw pair supplies it.
- A class-A pull-down able to sink 1 mA would cost more than the block's own current budget, so
  the pull-down is class AB (idle 0.3 mA).
- VBQ sits 38 mV under the plan's line on purpose. On the line, the quad's VCB at the LO peak read
  -0.306 V at 3.135 V, -40 C, ss/wcs in the first circuit's bias run (schematic), past the
  -0.3 V row.

## Figures

From `signoff sim signoff/dewmix.toml block_bias --corner tt` (schematic):

| figure | value |
|---|---|
| VBQ | 2.641 V |
| VBQ against the bench's design line | -0.56 mV |
| output currents | 99.24 to 99.87 uA |
| own current | 0.66 mA |
| VBQ change for a 1 mA load step, settled / peak | 1.46 / 486 mV |
| VBQ dip for a 100 uA step | 24.8 mV |
| start-up to within the bench's band | 0.99 us |
| largest VCE | 1.00 V |

In place, VBQ's loop has 77.4 deg of phase margin at tt and 71.3 deg at fast_hot (loop
--schematic), and it starts up within 0.004 mV of the operating point at every corner at -40 and
85 C (startup --schematic). The load step's peak is large because the line's only store is the
quads' decoupling. The real load is about 10 uA of DC, and the 30 GHz return is the quads' own
MIMs' job.
