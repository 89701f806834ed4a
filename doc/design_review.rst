Design review
=============

The plan (architecture) has had four design reviews, the first before any design work and
the others on its later changes. Each finding below has the case that failed, its severity, the fix taken into the plan and
the test or run that shows it stays fixed. Where the fix is not built yet, the last column
names the issue that builds it, and the items it gates stand in ``signoff/pending``.

Severity is *high* where the design or its proof fails, *medium* where a budget, a flow or
a check breaks, and *low* where a view or a document is wrong. IDs are those of the plan's
design review: O, L and B from the first review (ordinary operation, limits and budgets),
S from the second, R from the third and T from the fourth. "Run" means an item of
``signoff run signoff/rekeep.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The flow's platform places ``tapvpwrvgnd_1`` in the switched domain. It ties the KAPWR
       n-well to the switched rail, so the rail cannot collapse and LVS merges KAPWR and VPWR.
     - high
     - The project's own flow steps place ``aotap_1`` alone. The project's check fails on any
       kit tap.
     - Rows ``tap_kapwr_isolated`` and ``tap_vpwr_isolated`` (bench ``benches/tap.sp``). Fault
       ``tap_well_on_vpwr`` fails LVS of aotap_1. Test ``test_block_check.py`` places a
       tapvpwrvgnd_1 in the domain. Run ``routed`` (1894 devices match).
   * - O2
     - The flow's clock-tree step added three ``clkbuf_8`` on a leaf net of a FIRM AO tree.
     - high
     - No clock-tree synthesis. The project's check fails when an AO net reaches anything but
       an AO cell or a flop's CLK, SAVE or RESTORE.
     - Test ``test_block_check.py`` (a clkbuf_1 on the clock net, and a kit buffer on each
       net of the AO clock tree and of the buffered controls). The block's tree is one
       aoclkbuf_4 and four aoclkbuf_2 leaves, placed FIRM and ``dont_touch`` with their nets;
       ``routed`` passes with them (``doc/block.md``).
   * - O3
     - Port buffering, tie repair and design repair add instances after synthesis, so LVS of
       the slice fails and the sleep proof never runs.
     - high
     - The netlist is frozen after synthesis. The project's check compares the final instances
       with the synthesised ones.
     - Test ``test_block_check.py`` (an extra buf_1, another master). Run ``lvs`` of
       ``rekeep_slice`` (239 devices, 17 ports).
   * - O4
     - 15 minutes of characterisation on 8 cores take 60 minutes on 2, so CI would overrun
       its 60 minutes on a 2-core machine.
     - medium
     - Budgets are kept in CPU-minutes and ``.ci/run`` prints its CPU time.
     - Every CI run prints wall and CPU time. A 2-core run of b693663 (``taskset -c 0,1``)
       took 938 s wall and 1687 s CPU.
   * - O5
     - A plain ``ff`` with ``retention_pin`` says Q holds while RESTORE is high, but the
       transistors load the balloon. RESET_B low with RESTORE high is a contention.
     - high
     - ``statetable`` in Liberty and Verilog, and the protocol as signoff's ``legal``.
     - Runs ``logic`` and ``arcs`` of rdfxtp_1 at tt and ss.
   * - O6
     - ``rebuilt`` pairs files by name, and the built Liberty had another name.
     - low
     - Built views carry the committed names.
     - Run ``rebuilt`` (LEF, Verilog and Liberty).
   * - L1
     - With the rail at 0 V, a latch's high node keeps 0.47 V (tt) for 100 ms through the
       KAPWR well's junction leakage and wakes in its old state, so a flop with no working
       balloon passes ``retained``. With no bleeder the rail floats at 55 to 74 % of VDD.
     - high
     - A bleeder in the header. A two-phase bench sets every switched node, found by
       connectivity, to the complement of its level at the end of SAVE. A control run with
       RESTORE low must lose every bit.
     - Row ``hdrsw1_collapsed``. On the cell, rows ``rdfxtp1_retained``,
       ``rdfxtp1_lost_unrestored`` and ``rdfxtp1_scrambled``, and fault
       ``balloon_on_vpwr_cell``. On the slice, rows ``retained``, ``lost_unrestored``,
       ``collapsed`` and ``sleep_scrambled`` (88 nets) at tt and ss, and fault
       ``balloon_on_vpwr`` (8 bits lost on ``sleep_retained`` at tt and ss).
   * - L2
     - Port buffering and the resizer put a switched buffer on ``sleep``. It falls with the
       rail and turns the header back on.
     - high
     - No resizer or port buffering. AO instances and nets are ``dont_touch``, and the
       project's check reads every AO net.
     - Test ``test_block_check.py`` (a flop's D on ``save``). aobuf_4 drives ``save`` and
       ``restore`` and aobuf_2 drives ``sleep``, all ``dont_touch``. Test
       ``test_block_repair.py`` runs the flow's repair with the AO nets frozen (no kit buffer
       on them, the check passes) and without (kit buffers on clk, save, restore and sleep,
       the check fails).
   * - L3
     - ``woken`` is measured idle, so a header ten times too narrow passes every row.
     - high
     - Row ``loaded``, the block's width per bit in the slice, sizing on a 100 ps window.
     - Row ``hdrsw1_ron`` bounds the x1 switch. Row ``loaded`` is measured on the slice
       (90.31 % at tt and 92.18 % at ss, one hdrsw_1 for four bits) and stands in
       ``signoff/pending`` until the block and slice take the width per bit. The sizing study
       (``doc/sizing.md``, ``make peak-current`` and ``make sizing`` outside CI) takes the
       peak current over a 100 ps window of a whole-block transient at ss, 2.05 mA, and gives
       8 hdrsw_4 behind one hdrsw_1 trickle stage.
   * - L4
     - SLEEPOUT taken from the gate node starts the next stage when this gate is half-way.
       An ideal KAPWR source makes the droop read 0.
     - high
     - SLEEPOUT falls only when a rail detector on KAPWR sees the rail up. KAPWR is fed
       through a stated source impedance.
     - Rows ``hdrsw1_rail_good`` and ``hdrsw1_sleepout_held``. The sleep bench feeds KAPWR
       through ``block/kapwr.txt`` (60.0 ohm and 40 nH for the slice) and reports in-rush
       and droop (``doc/sleep.md``). The header sizing against them is issue 16.
   * - B1
     - Each bisection step as its own process pays 4 to 4.5 s of model loading, about
       210 CPU-minutes in all.
     - medium
     - One process per table, with the bisection in the deck's ``.control`` loop.
     - ``make lib`` prints the CPU time of every deck. The row ``charz:budget`` holds the
       measured figure against 12 CPU-minutes.
   * - B2
     - The budget table assumed 8 cores.
     - medium
     - As O4. The whole-block transient runs outside CI.
     - As O4.
   * - B3
     - Each planted fault would repeat the slow chain on one core.
     - medium
     - Patches keep the cell's size and LEF. A fault's build remakes only the cell's GDS and
       the slice's merge.
     - Run ``faults``. The slice faults build with ``make cells slice-merge`` (3.3 CPU-s).
   * - B4
     - dfrtp_1's CLK pin is 2.07 fF at tt, 0.50 fF of it wiring, so an inverter no larger
       than dfrtp_1's gives a ratio of 1.05.
     - medium
     - A CLK inverter smaller than dfrtp_1's and a short CLK li1, aiming at 0.9.
     - Row ``clk_pin_rdfxtp`` (0.752 at tt, 0.746 at ss) and its second method
       ``clkpin_methods_agree``.
   * - S1
     - Every header shares the rail, so a SLEEPOUT released at half the supply lets the whole
       chain switch on at about 50 %, and ``sleep_ack`` says nothing about 95 %.
     - high
     - A rail detector near full rail, and a KAPWR delay before the last SLEEPOUT.
     - Row ``hdrsw1_rail_good`` (89.4 % at tt, 90.7 % at ss). Row ``ack_rail_good`` on the
       slice (99.7 % at tt, 99.8 % at ss). Rows ``hdrsw1_wake_rail`` (one hdrsw_1
       alone on the block's domain, 97.1 % at tt and 96.2 % at ss, and over 30 mismatch
       samples at tt) and ``hdrsw1_block_chain_ack_rail``. The detector's matched pair
       holds its threshold spread to 87.0 to 90.2 % (``doc/cells.md``).
   * - S2
     - Four bits draw an eighth of the block's current, so the slice's KAPWR droops an eighth
       as much and ``loaded`` passes while the block's rail is near 91.6 %.
     - high
     - KAPWR impedance times 32/4 in the slice bench, with the block's decap and trickle
       width per bit.
     - ``block/kapwr.txt`` from the routed block's KAPWR straps (``make kapwr``, test
       ``test_kapwr.py``), read by the sleep bench. The block has no decap until aodecap_4.
   * - S3
     - An AO clock buffer whose first stage is on VPWR passes LVS, characterisation and
       every locked sleep row.
     - high
     - Rows ``clock_survives`` and ``clock_edges_asleep`` at both corners.
     - Both rows are measured at every flop's CLK net of the extracted slice while asleep,
       behind the AO clock tree. Fault ``aoclkbuf_on_vpwr`` puts every pfet of both clock
       buffers on VPWR and fails row ``sleep_clock_lean``, the count of
       ``clock_edges_asleep`` on the lean bench ``sleep_collapsed`` (5 edges missed of 5 at tt and ss, ``signoff run --only faults``). A fault with the
       first stage alone on VPWR cannot be drawn, because the input pfet shares its source
       column with an output finger, and with both moved the finger held the rail up and the
       clock kept running.
   * - R1
     - Setting switched nodes to the complement of their pre-sleep level put the saved value
       back, so a flop with no balloon woke holding P.
     - high
     - The complement of the level at the end of SAVE. D holds ~P until RESTORE, and Q is
       read with the clock low.
     - Rows ``rdfxtp1_retained`` and ``rdfxtp1_lost_unrestored``, and on the slice
       ``retained`` and ``lost_unrestored`` at tt and ss. Test ``test_sleep_cell.py``
       (the scramble takes the level at SAVE's end).
   * - R2
     - A scramble list written from the clean schematic leaves a faulty layout's VPWR balloon
       unscrambled, so it wakes by leftover charge.
     - high
     - A command bench finds switched nodes by connectivity on the netlist under test, on every
       run, and prints ``scrambled_nets``.
     - Test ``test_sleep_switched.py``. Rows ``rdfxtp1_scrambled`` and ``sleep_scrambled``,
       and faults ``balloon_on_vpwr_cell`` and ``balloon_on_vpwr``.
   * - R3
     - ``make cells`` remakes only cell GDS, so the slice's GDS and SPICE stay unpatched and
       slice faults pass.
     - high
     - A ``slice-merge`` target in every slice fault's build.
     - With the header fault on a copy, ``make cells slice-merge`` took 3.3 CPU-s and the
       slice's GDS held the patched hdrsw_1.
   * - R4
     - Gaps of one to three sites leave n-well spacing under the rule, so the block fails DRC.
     - high
     - The kit's ``fill_*`` cells only, exempt from the frozen-netlist check by name.
     - Test ``test_block_check.py`` (a decap_4 among the fill fails). Run ``routed`` (DRC
       clean in Magic and KLayout).
   * - R5
     - ``fails = "spec:retained"`` re-simulates the whole sleep bench, 7 to 10 CPU-minutes
       against 5.
     - medium
     - Each faulted row gets a bench that runs only what it needs.
     - Benches ``sleep_retained`` and ``sleep_collapsed``. The fault ``balloon_on_vpwr``,
       its build included, took 84 CPU-s and ``header_gate_inverted`` 18 CPU-s.
   * - T1
     - signoff's extraction names the slice's net ``_0_`` as ``0``, ngspice's ground, so no
       write lands on the slice.
     - high
     - Every synthesised net gets a name that is no bare number, and the bench fails on a
       device terminal at node 0.
     - ``block/synth.tcl`` runs Yosys ``autoname``, and the block check fails a bare-number
       net (``test_block_check.py``, on a case with ``_0_`` and ``_12_``, and on the built
       block and slice). The extracted slice then has no terminal on node 0 and the sleep
       bench writes both patterns. Test ``test_sleep_slice.py`` puts two devices on node 0.
   * - T2
     - Without the scramble, the control run and the balloon fault keep every bit on the
       slice after 2 us and after 1 ms asleep.
     - high
     - As L1.
     - As L1. The fault ``balloon_on_vpwr`` loses all 8 restored bits on the slice with the
       scramble.
   * - T3
     - OpenROAD's ``remove_buffers`` took hdrsw_1 for a buffer and removed all four in a
       user's flow, leaving ``assign sleep_ack = sleep``.
     - high
     - Every rekeep cell is ``dont_use`` in Liberty, and the header's function is written so
       that OpenSTA's buffer test does not match it.
     - Tests ``test_keep.py``: OpenROAD's ``remove_buffers``, ``repair_design`` and
       ``repair_timing``, and Yosys with ABC, each also run on views with the marks taken out.
       The netlists hold one of each AO buffer too, whose function is written ``A & A``;
       unmarked, OpenROAD removes them as buffers.
   * - T4
     - At ss the ``we`` decoder's nor3b_1 breaks max slew 9 times and max capacitance once.
     - medium
     - AO buffers on the AO nets, and enough drive for the write logic from OpenROAD's
       ``repair_design`` on the non-AO nets after global placement, before the netlist is
       frozen. The frozen-netlist check compares the final netlist with the repaired one.
     - ``make timing``: no max slew or max capacitance violation at tt or ss (the repair added
       one clkbuf_2 after the decoder's nor3b_1). A 64-bit variant (``make wide``, outside
       CI) also has none (``doc/block.md``).
   * - T5
     - The switched grid is one 0.26 um met2 strap, and columns 83 um away reach it through
       met1 rails at 64 bits.
     - medium
     - The grid's static drop is computed and bounded with the sizing study.
     - ``make grid-drop`` (outside CI): a nodal solve of the routed VPWR straps and followpins
       gives 12.6 mV at ss at the peak current, and OpenROAD's ``analyze_power_grid`` agrees
       within 7 % at typical resistance (``doc/sizing.md``). The grid is not yet rebuilt for
       the sized headers.
   * - T6
     - The specification's style paragraph reached no file that the project reads.
     - low
     - ``style.md`` is shared, and every helper's brief carries it.
     - Issue 13 restyled every source, bench, test and document.
   * - T7
     - With SLEEP's level unknown, the walk from KAPWR reaches every net of the slice, so no
       node is switched and every row fails on a good slice.
     - high
     - SLEEP is held at its asleep level while switched nodes are found. No switched node
       prints ``scrambled_nets = 0``.
     - Tests ``test_sleep_switched.py`` and ``test_sleep_slice.py`` (a header case and the
       same with the switch gate on sleep_b, which finds no switched net and goes on).
   * - T8
     - The slice faults named rows that the lock ties to the full sleep bench, so the lean
       benches were read by nothing.
     - medium
     - Project rows ``sleep_retained`` and ``sleep_collapsed`` on the lean benches.
     - Run ``faults``: ``balloon_on_vpwr`` fails ``sleep_retained`` and
       ``header_gate_inverted`` fails ``sleep_collapsed``.
   * - T9
     - The trickle hdrsw_1 (729 ohm, release at 90.7 %, ss) stalls above 204 uA, and at a
       96 % threshold above 88 uA, while the clock into 32 flops draws about 66 uA at ss.
     - high
     - A stated DC wake current with a margin. A threshold near 95 % only where the chain ends.
     - ``make wake`` gives the block's domain (8 times the slice, 1.07 pF at ss) and its
       greatest DC wake current (67.4 uA at ss); the benches load the rail with 84.7 uA at
       ss (a 1.25 margin). Rows ``hdrsw1_chain_ack_rail`` (two stages) and
       ``hdrsw1_block_chain_ack_rail`` (eight, also over 30 mismatch samples) pass at tt
       and ss. The seven bleeders still asleep stalled the first stage under mismatch at ss,
       1.6 V, 25 C. With 4 um bleeders, row ``hdrsw1_first_stage_margin_mismatch`` gives a
       margin of 1.89 % at the mean less three sigma of 64 samples (issue 23).
   * - T10
     - Restyling the comments inside a patch's hunk makes ``patch -p1`` reject it, so signoff
       cannot plant the fault.
     - medium
     - A change to a patched file remakes the patch in the same commit.
     - ``patch -p1 --dry-run`` of each patch, and run ``faults`` (the three cell faults caught).
   * - T11
     - rdfxtp_1 draws 67.9 pA (tt) from KAPWR asleep, 4.4 times its Liberty leakage, which is
       characterised with VPWR up.
     - medium
     - The slice's KAPWR current asleep is compared with a DC operating point of the extracted
       slice asleep.
     - Row ``sleep_leak_methods_agree`` the transient over the DC point is 1.01 at tt and 0.99 at ss, 0.37 and
       0.48 nA.
   * - T12
     - The sizing gave the switch all of 5 % less the KAPWR droop, and the switched grid's drop
       came on top.
     - medium
     - The switch's share is 5 % less the KAPWR droop and less the grid's drop.
     - ``rekeep/study/sizing.py``, with a hand calculation in ``tests/test_sizing.py``: at
       ss, 80.0 mV less 15.4 mV of KAPWR droop and 12.6 mV of grid drop leaves 52.0 mV
       (``doc/sizing.md``).
