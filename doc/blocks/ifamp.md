# dewmix_ifamp: design notes

Each channel's IF amplifier is a shunt-shunt transimpedance stage on a cascoded differential
Darlington pair. The quad's output current enters through 28 pF of coupling a side, and Rf (with
Cf) closes the loop from the ports FBP/FBN, which the top level wires to the outputs, so that the
loop bench can break the loop in place. The tail's reference takes 100 uA from IT and about 32 uA
from VCC, so the output's DC rises with the supply, as the buffer needs. The sizes and their
reasons are in `cells/dewmix_ifamp.sp`.

## Figures

From `signoff sim signoff/dewmix.toml block_ifamp block_ifamp_loop --corner tt` (schematic) and,
in place in the whole mixer, from the loop bench (`loop`, schematic and extracted core):

| figure | value | run |
|---|---|---|
| v_d/i_d at 100 MHz / 1.5 GHz | 943 / 940 ohm | block_ifamp, tt |
| input impedance a side at 100 MHz / 1.5 GHz | 53.1 / 53.6 ohm | block_ifamp, tt |
| Rf | 1103 ohm | block_ifamp, tt |
| low -3 dB corner of the chain | 14.7 MHz | block_ifamp, tt |
| droop 100 MHz to 1.5 GHz | 0.033 dB | block_ifamp, tt |
| output DC | 2.31 V | block_ifamp, tt |
| supply current | 5.88 mA | block_ifamp, tt |
| least VCB (the pair device Q2) / largest VCE | -0.245 / 1.07 V | block_ifamp, tt |
| differential loop gain, unity-gain frequency, phase margin | 13.1 dB, 10.6 GHz, 69.2 deg | block_ifamp_loop, tt |
| phase margin in place, three corners | 68.3 to 69.6 deg | loop --schematic, tt, slow_cold, fast_hot |
| phase margin in place, three corners | 69.3 to 70.6 deg | loop, extracted core, tt, slow_cold, fast_hot |

The input impedance matters because the quad's current divides between the amplifier and the
quad's own 340 ohm loads. At 53 ohm a side the amplifier takes most of it up to 1.5 GHz, which
is why the droop is only a few hundredths of a dB.
