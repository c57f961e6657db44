dewmix: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification that held for the plan. Each is kept as a
rule for the part it concerns; the project's review table (docs/review.md) carries its latest
result.

S1. The IIP3 row could pass without seeing the IF chain's distortion
--------------------------------------------------------------------

The plan's model has a single cubic, at the RF input, and a linear IF chain from an AC run; its
cubic comes from "a compression run" listed beside the core's transient, which reads as the core
alone. Were the IF amplifier and buffer to compress early (1 dB at 0.15 V pk differential at the
load, say), the whole channel would reach its -8 dBm IIP3 row only on paper: the core with its
series r is far more linear than that, so the model would print a comfortable pass.

Rule for the model (not built yet; it stands on the pending list): the cubic a3 is taken from a
compression run of the whole transistor channel, RF pin to the loaded buffer output, at each
corner; the run states its input levels, and the fitted cubic is checked at two of them.

Shortest run that shows the failure mode in this design: benches/blocks/ifamp_lin.sp drives the
IF amplifier and buffer to 0.5 V pk differential at the 1 kOhm || 200 fF load. Schematic, tt:
0.05 dB of compression; fast_hot 0.06 dB (at 0.49 V pk). The case's failure does not occur in
the present circuit, but the rule stands, since only the whole-channel run would catch it.
