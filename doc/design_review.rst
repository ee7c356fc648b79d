Design review findings
======================

The plan's design review found twelve faults, its second part nine more about storage nodes, and its third part five about pin access, abutment and the gcd block. This table gives, for each, the test or run in this project that covers it, or the pending row that holds it open. A second table gives the faults found in the built cells.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Covered by
   * - 1
     - CairnSite rows give the followpin rails the wrong polarity
     - the block's own power script draws the rails from the CoreSite rows, and the rail check after the power grid stops the flow unless they alternate VSS and VDD every 3.78 um and agree with every row. Its tests in ``block/tests/test_checks.py`` pass it on the block's floorplan and fail it on the platform's power script, on a rail moved to the other net, on a rail shifted by one database unit and on a rail cut one database unit short of the rows. Sign-off's routed check runs DRC and LVS on the routed block in CI
   * - 2
     - a Cairn cell's Metal2 can short to a stripe's via pad on the VDD rail
     - the CairnSite rows are cut under each TopMetal1 stripe, and the Metal2 clearance check after detailed placement and after clock tree synthesis stops the flow if a Cairn cell's Metal2 touches a power shape or comes within the Metal2 spacing of one. Its tests fail it on a latch fixed under a stripe and pass it once the latch is legalised into the cut rows, and hold it to the kit's Metal2 spacing table one database unit either side of each limit. Sign-off's routed check runs DRC and LVS on the routed block in CI
   * - 3
     - six sites cannot hold a latch
     - the stick reader rejects a row longer than its cell, naming the row and line (``stick/rejects_a_row_longer_than_the_cell``). cairn_tspclath_1 is drawn in eight sites, one more than the aim, so that the block reaches pin D (README, Width of cairn_tspclath_1). A search of its rows from six sites up found none that places at six and none that routes at seven (README, Searching a stick). Area goals are not locked yet (``plan:datasheets``).
   * - 4
     - a contact in an edge column breaks Act.b between abutted cells
     - the placer test ``placer/keeps_edge_activ_off_the_cell_side``, and sign-off's abutment check on cairn_tspclath_1, which has contacts in both edge columns, beside itself in every flip and beside the three kit cells that ``library.abuts`` names
   * - 5
     - the NFET half latch of the transparent-low latch is too strong
     - weak devices are minimum-width gates, or series stacks of them, alike in stick and schematic, with the placer case ``placer/joins_a_three_gate_weak_stack`` and the trail case ``euler_trails/leaves_the_inner_nets_of_a_weak_stack_uncontacted``. The half latch of cairn_tspclath_1 is one such gate (README, Width of cairn_tspclath_1), and that of cairn_tspclatl_1 a stack of three, in its devices line and its schematic (README, Width of cairn_tspclatl_1). The ratio bench is pending (``plan:bench:halflatch_ratio``).
   * - 6
     - ff_hot has no Liberty
     - sign-off's run in CI lists liberty and arcs items of cairn_tspclath_1 only at tt, ss and ff, the corners with a Liberty file, and logic items at all six corners (README, Characterisation)
   * - 7
     - a slow CLK edge corrupts the TSPC flip-flop
     - the characteriser's CLK slew sweep at all six corners, which walks the latches' hold cases and the four ``[[sweep]]`` walks of cairn_tspcdff_1 and sets each cell's CLK max_transition (``lib/CELL.storage.md``), with the tests ``SlewSweep`` and ``FlipFlopSweep`` in ``char/tests/test_tables.py``. The flip-flop's first failure at tt, ff and ff_hot is Q moving more than 0.1 of VDD at the rising edge of the storing-0 walk. The walks bench is pending (``cairn:spec:tspcdff_walks``, ``plan:bench:walks``)
   * - 8
     - a reversed retention reducer passes the fmin row
     - pending: ``plan:tool:retention`` and ``plan:fault:least_hold_time_reducer``
   * - 9
     - an upset recipe that stores the wrong bit reads as an ordinary miss
     - pending: ``plan:upset``
   * - 10
     - vias of two nets on neighbouring points crowd Metal2
     - the router tests ``router/vias_of_two_nets_on_adjacent_points_of_one_metal2_track`` and ``router/adjacent_vias_in_an_edge_column_route_legally_or_fail``, which hold the result to M2.b, and the kit's DRC on cairn_tspclath_1 in sign-off. The kit's DRC deck is not run on the router case's own result (``plan:test:router-case-drc``).
   * - 11
     - characterisation overruns the CI budget
     - each constraint search bracketed about the entries beside it, and copies that start from ``.ic`` values. Setup and hold tables are 7 by 7, 7 by 5 for the flip-flop, since 3 by 3 fell short between the slews (Faults found in use). ``make lib`` for the three drawn cells on 2 cores and its copy-nanoseconds are in the README (Characterisation). Ten cells of their cost would overrun the 25 minute row (``plan:budget:characterisation``), and sign-off's own simulations are not counted (``plan:ci:copy-nanoseconds``)
   * - 12
     - the first step was too large
     - this step builds the tool and cairn_tspclath_1's layout only
   * - 13
     - block wires may run over or beside a floating storage node
     - the stick's ``storage`` line and the LEF's storage obstructions, with the hand-worked case ``layout/writes_storage_obstructions_as_worked_out_by_hand`` and ``layout/keeps_storage_obstructions_off_the_pins_of_the_latch``. The coupling that remains is pending (``cairn:spec:storage_coupling``, ``plan:bench:coupling``).
   * - 14
     - a search trial can leave a storage node half written
     - the characteriser's trial judgement, tested in ``Judgement`` of ``char/tests/test_search.py`` just inside and just past a quarter on each rail, and a hold entry of each latch in the tt Liberty simulated again at its value and 12 ps short of it (``char/tests/simulation_figures.py``). Retention from three quarters of the droop is pending (``plan:tool:retention``)
   * - 15
     - the TSPC flip-flop pulses Q at every rising edge while it stores 0
     - the CLK slew sweep's storing-0 walk of cairn_tspcdff_1, whose Q excursion at the sharpest swept slew and at the CLK max_transition, with 1 fF on Q, the storage report ``lib/cairn_tspcdff_1.storage.md`` gives at every corner. A Q pulse over 0.1 of VDD fails a slew (``test_q_pulse_just_past_the_limit_fails`` and ``test_q_pulse_just_inside_the_limit_passes`` in ``FlipFlopSweep``). Stage 2's clocked NFET next to Y and stage 3's narrow NFETs keep the pulse small (README, Width of cairn_tspcdff_1). The q_glitch row stays pending until the walks bench reports it (``cairn:spec:tspcdff_q_glitch``, ``plan:bench:walks``)
   * - 16
     - the race row passes while the slave node is a third of the way to the wrong level
     - pending: ``cairn:spec:tgdff_race``, with ``plan:bench:race``
   * - 17
     - hold is never timed at the fast corner
     - Liberty of cairn_tspclath_1 at tt, ss and ff, with sign-off's liberty and arcs checks passing at ff. The block's hold is timed at tt, ss and ff (``block/timing.md``)
   * - 18
     - a race measured to a quarter of the allowed droop has no figure on a safe cell
     - pending: ``cairn:spec:tgdff_race`` and ``cairn:spec:tgdff_race_residue``, with ``plan:bench:race``
   * - 19
     - a CLK edge at half the failing slew leaves a node past a quarter of its allowed droop
     - the CLK slew sweep fails a slew on a node past a quarter of its droop while Q is right, and on a Q pulse (``SlewSweep`` and ``FlipFlopSweep`` in ``char/tests/test_tables.py``), and max_transition is the largest slew below the first failure. The first failures of cairn_tspcdff_1 are of the second kind (row 7). The walks at max_transition are pending (``cairn:spec:tspclath_walks``, ``cairn:spec:tspclatl_walks``, ``cairn:spec:tspcdff_walks``)
   * - 20
     - a Q load of 5 fF hides the glitch that a one-gate load sees
     - every search trial and every walk of the CLK slew sweep loads Q with 1 fF, and so does the storing-0 excursion of cairn_tspcdff_1 (row 15). The q_glitch rows, whose benches load Q with 1 fF, are pending (``plan:bench:walks``)
   * - 21
     - one wire at one track phase understates the coupling, and the droop ratio lets a reversed reducer pass
     - pending: ``cairn:spec:storage_coupling`` and ``cairn:spec:retention_droop``, with ``plan:fault:least_hold_time_reducer``
   * - 22
     - pin access judges an access via against the pin's own cell only, so it misses a neighbour's metal
     - the abutment fixture in ``make cells``, which routes every cell beside itself in every pairing of R0 and MY and their MX forms, and between sg13g2_inv_1 and sg13g2_dlhq_1 in both rows, and fails on a violation, an unrouted net or a pin without access. Its tests in ``access/tests/test_fixtures.py`` fail it on a test macro whose only Via1 pad comes within Metal1 spacing of the neighbour. Two test macros whose pin Metal2 sits 0.10 um apart across the shared edge pass it, because ``detailed_route`` does not judge the fixed metal of two cells against each other (``miss:access:fixed-metal-at-shared-edge``). Sign-off's abutment check judges the cells' own metal across the edge. The block places its cells without padding and fixes two pairs of latches abutted, R0 beside R0 and R0 beside MY (``block/abutted.tcl``)
   * - 23
     - a fixture that varies x alone covers 28 of 224 placements
     - the pin-access fixture places the cell at 7 x phases, 8 y phases and 4 orientations, which ``Placements`` in ``access/tests/test_fixtures.py`` checks against phases worked out by hand. Its report ``doc/pin_access/CELL.md`` gives each pin's least count of access points over the 224 placements and where. The coupling bench's y phases are pending (``plan:bench:coupling``)
   * - 24
     - once a second Cairn flip-flop exists, Yosys moves every gcd register to the smaller one
     - each gcd build names its flip-flop, and the fragment ``block/cairn.mk`` marks every other flip-flop of the kit's and Cairn's Liberty don't-use. The register check after synthesis (``block/after_synth.tcl``) names the cell of every register and stops the flow when one is another cell or none is the one named, with its tests in ``block/tests/test_registers.py``. cairn_block names sg13g2_dfrbpq_1 for its inferred registers, since its launch registers had moved to cairn_tspcdff_1 (README, Routed block)
   * - 25
     - the kit-flop gcd would be timed from the kit's Liberty, which is faster than its extraction
     - the kit build of gcd is timed and powered twice, with the kit's Liberty and with sg13g2_dfrbpq_1 extracted by Magic and characterised by Cairn's characteriser (``make kit-lib``, ``block/kit/``), and ``block/gcd.md`` gives both. That extraction, with ``pre_layout=0`` as in Cairn's netlists, is 1 to 14% faster from CLK to Q than the kit's Liberty at tt (README, The kit flip-flop in Cairn's flow)
   * - 26
     - the CI budget rows did not add up to the whole run
     - ``.ci/run`` gives the build a job per core and prints each stage's wall time, the gcd build among them. The README's budget table sets the stages of a run pinned to 2 cores beside the plan's rows, and the rows over budget are pending (``plan:budget:*``)

Faults found in use
-------------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Covered by
   * - setup and hold read between three constraint slews fell up to a third short
     - seven slews on each pin, 10 ps steps, trials judged at their own end, entries raised where a midpoint needs more, and ``BetweenSlews`` in ``char/tests/simulation_constraints.py``
   * - CLK to Q at ff and the largest CLK slew read 7 ps short
     - arcs take the slower of two walked starts, sweep walks start through edges at their slew, both step at most 5 ps, and ``LargestSlewTest`` in ``char/tests/simulation_clk_to_q.py``
   * - the README gave Q's excursion at the CLK max_transition after sharp edges only, and no word that CLK must keep running
     - the README's Results and Cairn in your design, the storage report's sentence above its excursion table, and ``cairn:spec:tspcdff_q_glitch``
