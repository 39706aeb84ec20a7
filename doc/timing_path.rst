=================================
Timing path: rules for the blocks
=================================

The instances are not built yet. This note holds the rules that the parts of
the self-timing path, its variants and its benches must follow when they are
built, where they go beyond the plan. Each rule comes from a case in our
Design review, section Cases of the second review, and each stays on
``signoff/pending`` until its part exists.

Replica wordline
================

The RWL is the output of the WLEN-gated driver, the same driver cell as the
wordlines, so it rises with WLEN and falls at DONE. When sizing wants a
corner-free delay D before the RBL starts to fall, D is drawn as an RC branch
of ``rppd`` segments after that driver. The TWL line is never tapped for the
RWL. It carries TWL_RC only, because it is driven from the CLK edge and held
until CLK falls, and an RWL taken from it would bypass WLEN and stay high after
DONE (case 2).

Plain reference
===============

The ``_plain`` variant drives its RWL straight from its WLEN-gated driver, with
no RC branch. At ss_cold the compare bench takes ``sae_penalty_ps`` against
this variant, so any D shows there in full. D must not count towards the
push-out, so at ff_hot ``sae_pushout_ps`` is taken against a plain reference
that keeps the same RC branch. While sizing picks no branch, as in the
prototype, the two references are the same block (case 1).

Input timing
============

The datasheet gives setup and hold times for CE, WE, ADDR and DIN against the
rising CLK edge, besides the minimum high, low and cycle times. They are
simulated at tt, ff_hot and ss_cold, and the pattern bench moves the inputs at
those limits (case 3).

Pattern bench
=============

Besides writes and reads over both data values, adjacent rows and every
column, the pattern contains cycles with CE low, one with WE high and one with
WE low. A stored bit that changes in such a cycle, or a DOUT bit that changes
before the next enabled read, counts as an error (case 4).
