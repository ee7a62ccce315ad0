Logic flow
==========

The sequencer (``logic/sequencer.sv``) is taken from RTL to a routed layout by the stock OpenROAD flow scripts in ``$FLOW_HOME`` on the ihp-sg13g2 platform. ``flow/run.sh`` empties ``build/flow``, runs the flow's ``finish`` target on two cores with ``flow/config.mk``, and passes the flow's reports to ``tools/flow_figures.py``. The script exits non-zero when a step of the flow fails, when the final constraints have lost the derates, or when a report is missing or cannot be read. The flow's own ``make lvs`` does not run as installed and is not called.

The bench ``logic_flow`` in ``signoff/halfcyclechopadc.toml`` is this script as a command bench with ``no_corners``, because the flow times the kit's slow and fast Liberty corners itself. It prints the figures below, and the rows ``flow_routing`` (at most 0 violations) and ``flow_slack`` (at least 0 ns) judge ``route_violations`` and ``worst_slack_ns``.

============================  =========================================================================
Figure                        Source
============================  =========================================================================
``route_violations``          entries of the detailed router's DRC report, which must equal the last count in its log
``setup_slack_CORNER_ns``     worst ``max`` path of every path group at that corner, recovery included
``hold_slack_CORNER_ns``      worst ``min`` path of every path group at that corner, removal included
``worst_slack_ns``            smallest of the four slacks
============================  =========================================================================

The slacks come from ``report_checks`` at each corner after the final extraction (``flow/corner_slack.tcl``, run as the flow's ``POST_FINAL_REPORT_TCL``), with the parasitics of the routed layout and the derates of the SDC.

Flow settings
-------------

=============================================  ==================================  ================================================================
Setting                                        Value                               Reason
=============================================  ==================================  ================================================================
``SYNTH_HDL_FRONTEND``                         ``slang``                           Yosys reads the SystemVerilog with its built-in ``read_slang``
``CORNERS``                                    ``slow fast``                       the flow repairs both corners, not only the typical one
``SLOW_LIB_FILES``                             ``sg13g2_stdcell_slow_1p08V_125C``   slow corner, 1.08 V and 125 C
``FAST_LIB_FILES``                             ``sg13g2_stdcell_fast_1p32V_m40C``   fast corner, 1.32 V and -40 C
``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``  0.1 ns                              repair aims above zero, so later steps keep a positive slack
``CORE_UTILIZATION``, ``PLACE_DENSITY``        40 %, 0.60                          room for the tree and repair buffers, routed without violation
``CTS_CLUSTER_SIZE``                           8                                   the Liberty fanout limit of 8 binds the clock tree too
``CTS_BUF_DISTANCE``                           100 um                              buffers the root of the tree within the same limit
``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``   1, ``flow/post_cts.tcl``            timing is repaired after the tree with the SDC read again
``MAKE_TRACKS``                                ``flow/make_tracks.tcl``            0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cell grid
``FASTROUTE_TCL``                              ``flow/fastroute.tcl``              layer adjustment of 0.3 on Metal2 to Metal5
``FILL_CELLS``                                 ``sg13g2_fill_1 sg13g2_fill_2``     decap cells are left out of the fill
=============================================  ==================================  ================================================================

``flow/post_cts.tcl`` sets ``::clock_tree_built``, sources the SDC again from ``SEQUENCER_SDC`` (the flow unsets ``SDC_FILE`` in that stage), runs the flow's ``repair_timing_helper`` and legalises the placement. The SDC sets propagated clocks once the tree is built, so reading it again keeps the tree's latencies.

Constraints
-----------

``flow/sequencer.sdc`` constrains the 1 MHz clock ``clk`` (1000 ns period) with 0.2 ns of setup and 0.05 ns of hold uncertainty. The decision register samples ``y`` and the ``dac_force`` register changes on the rising edge, and every other register changes on the falling edge. The inputs are driven by ``sg13g2_buf_4``, except ``y``, which comes from the comparator's output stage and is driven by ``sg13g2_buf_1``. The controls of the analog blocks are loaded with 15 fF (the input of ``sg13g2_buf_2`` and the wiring to it), and ``dout`` and ``drdy`` with 20 fF.

================================  ==============================  ==============  ===========================================================================================
Port                              Constraint                      Reference edge  Reason
================================  ==============================  ==============  ===========================================================================================
``y``                             input 560 ns max, 2 ns min      rising          valid from 60 ns after the falling edge that starts phi1 until just after the sampling edge
``st``                            input 100 ns max, 5 ns min      rising          driven by the host's logic on the rising edge
``en``, ``rst_n``                 max delay 20 ns, no hold check  none            asynchronous, they reach only the clear of the two-stage synchroniser
``rst``, ``chop``                 output 995 ns max, 0 ns min     falling         valid within 5 ns of the falling edge, ahead of the early phi1 edge
``dac_force``                     output 995 ns max, 0 ns min     rising          valid within 5 ns of the rising edge, ahead of p2d
``dout``, ``drdy``                output 50 ns max, -5 ns min     rising          read by the host on the rising edge
================================  ==============================  ==============  ===========================================================================================

``rst`` and ``chop`` gate the phases in the clock generator, and the early phi1 edge comes at least one non-overlap gap (5 ns at the least) after the falling clock edge. ``dac_force`` reaches only the comparator's DAC select gates, which p2d holds open until 10.6 to 19.5 ns after the falling edge, so it changes on the rising edge, and p2d rises 30 to 50 ns after that edge. A 5 % derate is set on cell and net delays, early (0.95) and late (1.05), and holds at both corners. The only exceptions are the bounded delay and the removed hold check of ``en`` and ``rst_n``.

Results
-------

The figures come from ``signoff sim signoff/halfcyclechopadc.toml logic_flow --out build/work/flow`` on the files of commit 52c2be5, on two cores, from the routed and extracted layout.

==================================  ===================================
Figure                              Value
==================================  ===================================
routing violations                  0
setup slack, slow                   3.699 ns
hold slack, slow                    0.366 ns
setup slack, fast                   4.341 ns
hold slack, fast                    0.123 ns
worst slack                         0.123 ns
standard cells (without fill)       1,106, of which 91 flip-flops
cell area                           14,415 um2, 45 % of the core
core and die                        32,149 um2 and 216.6 x 216.6 um
wall time                           4.0 minutes (3.6 with ``make flow``)
CPU time                            5.8 minutes (5.1 with ``make flow``)
==================================  ===================================

In that run the worst setup path at both corners ran from the register that ``rst`` and ``dac_force`` then shared to its outputs against the 5 ns budget, and the worst hold path is a ``dout`` register through its own load multiplexer. The other path groups have 19 to 499 ns of setup slack at 1 MHz. A second run through ``make flow`` gave the same figures. Synthesis gives 977 cells and 13,188 um2, and the tree and timing repair add 26 clock buffers, 95 clock inverters and 99 repair buffers. Detailed routing takes 3 minutes of the run and ends after 16 iterations with no violation and 24,017 um of wire. Two Metal3 spacing violations between ``VDD`` and ``clk`` at the core edge remain until the last iteration.

``dac_force`` now changes on the rising edge and has a register of its own. ``sh flow/run.sh`` on commit 8a98739 gives no routing violation, 3.720 and 4.348 ns of setup slack and 0.364 and 0.123 ns of hold slack at slow and fast. The worst setup path then runs from the ``rst`` register to its output, and the worst hold path is again a ``dout`` register.

Running
-------

The flow is run with::

    make flow

It prints the figures and leaves the flow's logs, reports and results in ``build/flow``.
