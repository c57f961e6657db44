# dewmix_hybrid: design notes

The coupler splits the RF pin into the two transconductors of the quadrature-RF mode. Two
one-turn loops are stacked: loop A on TopMetal2 runs from RF to THRU, and loop B on TopMetal1 runs
from CPL to ISO, with A's ends over B's ends. The coupling k comes from the stacking alone, and the
2.8 um of oxide between the loops gives part of the cross capacitance. MIM capacitors add the rest.
The pair is a 50 ohm coupler (RF and ISO), and at each output a TopMetal2 tail loop, with a MIM to
ground at the pin, steps THRU and CPL up to the 100 ohm of TI and TQ. ISO is terminated in 50 ohm of
rppd. TQ leads TI by 90 deg, since the coupled port of a backward-wave coupler leads its through
port. So TI feeds the I transconductor and TQ the Q one, and for RF above the LO the Q channel's IF
leads the I channel's. The sizes and their reasons are in the comments of `cells/dewmix_hybrid.sp`.

## Why this form

A single-section lumped branch-line with the same 50/100 ohm terminations and inductors of Q 17,
searched on ideal elements, loses 1.65 dB at 30.1 GHz, is 12.6 deg off quadrature at 26 GHz and
19 deg at 40 GHz, and its S11 reaches -7.6 dB at 26 GHz (TQ then lags).

The coupled pair holds quadrature over the band, but alone it cannot take 50 ohm in and give
100 ohm out with only ground and cross capacitors. A search found no set that was matched,
isolated and in quadrature at once. One more capacitor, RF to ISO, makes it so at 30.1 GHz (k 0.5,
348 pH, 53 fF a capacitor), but its isolation falls to -5 dB, its mismatch loss rises to 1.7 dB at
40 GHz, and k 0.5 would need the loops pulled apart.

So the transform sits outside the pair, with one tail at each output rather than one at RF. Equal
loads on TI and TQ then reflect into ISO and not back to RF, so S11 is the pair's own match and the
transconductors' reactance never reaches the pin. The tails cost about 0.2 dB of the loss, and one
loop more than a transform at RF would.

## Design working

At 30.1 GHz, on ideal elements first, an even/odd split of the symmetric coupler gives
k = 1/sqrt(2) for 3 dB, wL = sqrt(2) Z0 (374 pH at 50 ohm), w Cg = 1/Z0e (44 fF a node) and
w(Cg + 2 Cm) = 1/Z0o (106 fF of cross capacitance at each end). Each tail is the low-pass L-section
from 50 to 100 ohm: w Lt = 50 ohm (265 pH), and w Ct = 1/100 ohm (53 fF) at TI or TQ.

With the loops' loss and capacitance in, the set was searched again for 90 deg and 0 dB at
30.1 GHz with the match over 26-40 GHz (a nodal model of these equations, not kept). That shrank
the loop to 332 pH and left most ground capacitance to the loops themselves. The last step, XCTI,
was set in block_hybrid to centre the quadrature into the transconductors over the corners and
both temperature ends.

That first cell (tails of d_out 110.7 um, XCTI 4.21 um, XCTQ 5.15 um, no feeds in the model) read,
in block_hybrid (tt, slow_cold, fast_hot, each also at -40 and 85 C; schematic), at 30.1 GHz into
the transconductors: TQ against TI 90 -0.42 to +0.40 deg, TQ over TI -0.28 to +0.35 dB, excess loss
0.49 to 0.73 dB, S11 -18.4 dB or better over 26-40 GHz, isolation 22 dB or more.

## The drawing and its feeds

`layout/dewmix_hybrid.py` draws the cell as it will sit under the qrf core: the RF pad's landing on
the axis at the lower edge, the pair above it with its gap at the top, and the tails beside the
pair, 40 um away, with their tops level with the pair's. The pins TI and TQ end on the core's RFI and
RFQ feeds, 9 um either side of the axis. Every length below comes from the cell's `geo_*`
parameters, which the script reads.

A one-turn loop returns to where it starts, so the tracks between the RF landing and the pins
cannot be short. Where they go decides what they cost:

- RF runs from the landing up the inside of the pair (under its lower side on Metal5) to loop A's
  RF end, 163 um (127 pH). It is ahead of the split, so it moves both branches alike: an early
  estimate of it (95 pH, 12 fF) alone on the first cell left the quadrature and balance where they
  were and S11 within 1 dB.
- THRU and CPL leave the pair's top ends and run out to the tails' inner corners. TI and TQ leave
  the tails' other ends and run back one space (5 um) above them to the pins (178 and 188 um).
  Each branch is a hairpin whose two runs carry opposite currents, so 43 pH of mutual takes much of
  the runs' self-inductance off (the hairpin adds 138 pH, not 223), and its field stays close to it.

The hairpins are in series with the tails, ahead of XCTI and XCTQ at the pins, so they add to the
tails' inductance. The cell models them as segments of the same forms as the loops (partial self
and mutual inductance of straight bars, the skin-effect resistance, the kit's area, edge and
sidewall capacitance), in `dewmix_lead` and `dewmix_hairpin`. With them added to the first cell as
first drawn (tails 60 um away, leads 8 um and feeds 6 um wide), block_hybrid read -2.86 deg and
1.33 dB of loss into the transconductors at tt, so the tails were centred again: a
search at tt for 90 deg, 0 dB, least loss and S11 under -16 dB over 26-40 GHz took the tails down
to d_out 62.5 um (116 pH, so the hairpin now carries more of each branch's inductance than the
tail), with the tails 40 um away, the leads 10 um and the feeds 8 um wide, and XCTI was set again
over the corners and temperature ends (XCTI 3.38 um, XCTQ 4.81 um).

block_hybrid (tt, slow_cold, fast_hot, each also at -40 and 85 C; schematic with the feeds), at
30.1 GHz:

| figure | into the transconductors | into 100 ohm |
|---|---|---|
| TQ against TI, less 90 deg | -0.78 to +0.83 deg | -1.31 to +0.42 deg |
| TQ over TI | -0.33 to +0.30 dB | -0.32 to +0.24 dB |
| excess loss | 0.66 to 1.10 dB (0.85 at tt, 27 C) | 0.70 to 0.97 dB |
| S11, worst over 26-40 GHz | -15.2 dB or better | |
| isolation | 16.8 dB or more | |

The feeds cost about 0.3 dB of loss and widen the quadrature's spread over temperature, because
their resistance follows the metal's temperature coefficient like the loops'. The layout script
prints the loops' drawn length against the model's, the tails' coupling to loop A (k -0.013 by the
segment sum, not in the model), TI against TQ, and each net's series resistance that the model
leaves out (the via arrays and the Metal5 underpass, 0.48 ohm on RF and under 0.2 ohm elsewhere).

## Checks of the loop's inductance

From tools/spiral.py, for the pair's loop (d_out 128.6 um, w 8 um): the current sheet reads
332 pH, Grover's square loop with 3 um of thickness 303 pH, and the partial-inductance sum 304 pH
(TopMetal2) and 313 pH (TopMetal1). The current-sheet form has no thickness and reads 6 to 9 % high
for one turn of thick metal. The cell uses it, and the EM solve of the drawn pair settles which is
right. Note that this matters: on the first cell, with L 8.5 % lower, block_hybrid moved the
quadrature by +0.4 deg at tt and read 1.29 deg at slow_cold, 85 C, and -0.6 dB at fast_hot.

The kit's inductor2 PCell gives no estimate to compare: its lEstim stays 33.303 pH (its default
octagon, w 2 um, d 15.48 um, one turn) whatever the geometry, and its code holds no estimator. For
that default octagon the current sheet (octagonal coefficients) reads 35.2 pH, 6 % above.

## Sign-off of the drawing

`signoff/dewmix_hybrid.toml` runs the kit's DRC on the drawing. LVS and extraction cannot serve this
block: the loop model is written in L, K, R and C elements, which sign-off refuses in a schematic,
and the kit's inductor recognition knows single inductors (inductor2, inductor3) but not a coupled
pair. So `make layout` checks the drawing's connections itself: with each loop's body taken out
and its ends kept, every device terminal must sit on the net that the cell names (the feeds and
hairpins counting as wires), with no two labels on one net and no label on two pieces.
