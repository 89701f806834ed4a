Design review: cases from a second review of the plan
=====================================================

Cases that held for the plan, in the project's words, with what was run or read and
where each now stands. Source: issue 4 ("Cases from a second review of the plan").

1. The rail-good signal of the header chain came too early
----------------------------------------------------------

The plan's header (architecture 1.3) lets SLEEPOUT fall once VIRTPWR passes a KAPWR
inverter's threshold, about half the supply. Every header shares the rail, so the
trickle stage alone would release the whole chain at about 50 %, the wide stages
would then switch on with up to half the supply across them, and ``sleep_ack`` would
not mean that the rail is up.

What was run: the rail detector of ``hdrsw_1`` on its extracted netlist,
``signoff sim signoff/rekeep.toml hdrsw1_detector`` (bench
``benches/hdrsw_1_detector.sp``): SLEEPOUT falls at 89.4 % of the supply at tt
(1.80 V, 25 C) and 90.7 % at ss (1.60 V, 100 C). A skewed inverter reached only 52 to
62 % in the design sweeps of the same cell (schematic, not kept as a bench).

Where it stands: the detector is a Schmitt trigger referenced to KAPWR less an nfet
threshold (``cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice``); the
project row ``hdrsw1_rail_good`` (at least 85 %) holds it. Still open: 90 % is not
95 %, and no KAPWR delay follows the detector yet. The sleep bench must start RESTORE
from ``sleep_ack`` and sample ``woken`` at that edge; the row ``ack_rail_good``
(``sleep.vpwr_at_ack_pct``, at least 95 %) is written and stands in
``signoff/pending`` until that bench exists.

2. The slice hid the block's KAPWR droop behind an unscaled supply
------------------------------------------------------------------

The slice carries 4 bits and so draws about an eighth of the block's current; behind
the block's own grid resistance and package inductance its KAPWR droop is about an
eighth of the block's, so ``loaded`` and ``retained`` could pass on the slice while
the block's rail sits below 95 %.

What was run: nothing; the slice and its bench are not built (order of work 3 and 4).
The scaling follows from the current being proportional to the bits.

Rule for the sleep bench (``doc/sleep_bench.md``): KAPWR's source resistance and
inductance are the block's multiplied by 32/4; KAPWR decoupling and trickle-switch
width per bit equal the block's; the sizing study gives the switches 5 % of the
supply less the KAPWR droop. The case stands in ``signoff/pending``.

3. Nothing bounded the clock while asleep
-----------------------------------------

A clock buffer whose first stage sat on VPWR would pass LVS, characterisation and
every locked sleep row, because the clock only has to be low around SAVE and
RESTORE; ``clk_asleep_swing_pct`` had no limit.

What was run: nothing; the clock buffers and the sleep bench are not built.

Where it stands: the project rows ``clock_survives`` (``sleep.clk_asleep_swing_pct``,
at least 95 % of KAPWR, at both corners) and ``clock_edges_asleep``
(``sleep.clk_asleep_missed_edges``, at most 0) are in ``signoff/rekeep.toml`` and
stand in ``signoff/pending`` until the sleep bench prints them.
