* cairn_tspcdff_1 TSPC flip-flop

.subckt cairn_tspcdff_1 D CLK Q VDD VSS

* stage 1
XP0 stage1_head D VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XP1 X CLK stage1_head VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN0 X D VSS VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 m=1

* stage 2
* The clocked NFET sits next to Y, the reverse of the reference's order. With
* the X NFET next to Y, the falling drain of that NFET pulls a floating X
* down through its gate at each rising edge that samples a 0, by more than a
* quarter of X's allowed droop. Here stage2_foot is already low whenever X is
* high. A strong pull-down lets Y fall early at each rising edge while a 0 is
* stored, before stage 3's clocked NFET can discharge stage3 far.
XP2 Y CLK VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN1 Y CLK stage2_foot VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 stage2_foot X VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1

* half latch
* One minimum-width gate of 300 nm holds Y at 1 while stage3 is 0, weak
* against the stage-2 pull-down that discharges Y.
XP3 Y stage3 VDD VDD sg13_lv_pmos w=150.00n l=300.00n ng=1 m=1

* stage 3
* Narrow NFETs keep the dip of stage3 small while both conduct at a rising
* edge with Y still high (the storing-0 glitch on Q).
XP4 stage3 Y VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1 m=1
XN3 stage3 CLK stage3_foot VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN4 stage3_foot Y VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1

* output inverter
* The sg13g2_inv_1 sizes, so that Q drives like the kit's gates.
XP5 Q stage3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN5 Q stage3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1

.ends
