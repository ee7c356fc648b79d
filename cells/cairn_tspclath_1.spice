* cairn_tspclath_1 TSPC transparent-high latch

.subckt cairn_tspclath_1 D CLK Q VDD VSS

* stage 1
* The stage devices and the first output inverter are narrowed so that one
* Metal1 track over each device row stays free for routing.
XP0 Y D VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN0 Y CLK stage1_foot VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 m=1
XN1 stage1_foot D VSS VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 m=1

* half latch
* One minimum-width gate of 300 nm, weak against the stage-1 pull-down that
* writes a 0 onto Y. A stack of two gates would need an eighth site.
XP1 Y stage2 VDD VDD sg13_lv_pmos w=150.00n l=300.00n ng=1 m=1

* stage 2
XP4 stage2 Y VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN2 stage2 CLK stage2_foot VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN3 stage2_foot Y VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1

* output inverters
* The second inverter keeps the sg13g2_inv_1 sizes so that Q drives like the
* kit's gates.
XP5 output_b stage2 VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN4 output_b stage2 VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP6 Q output_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN5 Q output_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1

.ends
