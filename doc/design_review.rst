Design review findings
======================

The plan's design review found twelve faults. This table gives, for each, the test or run in this project that covers it, or the pending row that holds it open.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Covered by
   * - 1
     - CairnSite rows give the followpin rails the wrong polarity
     - pending: ``plan:block``
   * - 2
     - a Cairn cell's Metal2 can short to a stripe's via pad on the VDD rail
     - pending: ``plan:block``
   * - 3
     - six sites cannot hold a latch
     - the stick reader rejects a row longer than its cell, naming the row and line (``stick/rejects_a_row_longer_than_the_cell``). cairn_tspclath_1 is drawn in nine sites. Area goals are not locked yet (``plan:datasheets``).
   * - 4
     - a contact in an edge column breaks Act.b between abutted cells
     - the placer test ``placer/keeps_edge_activ_off_the_cell_side``, and sign-off's abutment check on cairn_tspclath_1, which has contacts in both edge columns, beside itself in every flip and beside the three kit cells that ``library.abuts`` names
   * - 5
     - the NFET half latch of the transparent-low latch is too strong
     - weak devices are series stacks in stick and schematic, with the placer case ``placer/joins_a_three_gate_weak_stack``. The ratio bench is pending (``plan:bench:halflatch_ratio``).
   * - 6
     - ff_hot has no Liberty
     - pending: ``plan:char:cairn_tspclath_1``
   * - 7
     - a slow CLK edge corrupts the TSPC flip-flop
     - pending: ``plan:char:cairn_tspclath_1`` and ``plan:bench:walks``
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
     - pending: ``plan:char:cairn_tspclath_1`` and ``plan:ci:copy-nanoseconds``
   * - 12
     - the first step was too large
     - this step builds the tool and cairn_tspclath_1's layout only
