* cairn_tspclatl_1 TSPC transparent-low latch

.subckt cairn_tspclatl_1 D CLK Q VDD VSS

* stage 1
* The pull-up fills the PMOS row, so that the half latch stays weak against it.
XP0 stage1_head D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y CLK stage1_head VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y D VSS VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 m=1

* half latch
* Three minimum-width gates of 300 nm in series hold Y at 0 while stage2 is 1.
* With Y at VDD/2 their current is under a fifth of the stage-1 pull-up's at tt.
XN1 Y stage2 half_latch_upper VSS sg13_lv_nmos w=150.00n l=300.00n ng=1 m=1
XN2 half_latch_upper stage2 half_latch_lower VSS sg13_lv_nmos w=150.00n l=300.00n ng=1 m=1
XN3 half_latch_lower stage2 VSS VSS sg13_lv_nmos w=150.00n l=300.00n ng=1 m=1

* stage 2
XP2 stage2_head Y VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XP3 stage2 CLK stage2_head VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN4 stage2 Y VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1

* output inverters
* The second inverter keeps the sg13g2_inv_1 sizes so that Q drives like the
* kit's gates.
XP4 output_b stage2 VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN5 output_b stage2 VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP5 Q output_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN6 Q output_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1

.ends
