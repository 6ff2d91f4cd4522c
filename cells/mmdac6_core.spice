* mmdac6 core
.subckt mmdac6_core vdd vss vref clk rst_n mode0 mode1
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1
+ ref_en prebias bias_en outp outn dclk

* reference and bias
xreference vdd vss vref ref_en prebias vbp vbpc reference
xbias vdd vss vbp vbpc ref_en bias_en vbn vbc bias
* vbp and vbpc run about 150 um from the reference to the bias mirrors
cvbp vbp vss 25f
cvbpc vbpc vss 25f

* unit array
xarray vdd vss vbn vbc ref_en bias_en
+ i_t0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_b0 i_b1
+ unit_array

* array outputs, about 100 um of route each from the array edge to the switch cells
croute_t0 i_t0 vss 12f
croute_t1 i_t1 vss 12f
croute_t2 i_t2 vss 12f
croute_t3 i_t3 vss 12f
croute_t4 i_t4 vss 12f
croute_t5 i_t5 vss 12f
croute_t6 i_t6 vss 12f
croute_t7 i_t7 vss 12f
croute_t8 i_t8 vss 12f
croute_t9 i_t9 vss 12f
croute_t10 i_t10 vss 12f
croute_t11 i_t11 vss 12f
croute_t12 i_t12 vss 12f
croute_t13 i_t13 vss 12f
croute_t14 i_t14 vss 12f
croute_b1 i_b1 vss 12f
croute_b0 i_b0 vss 12f

* precharge the array outputs during prebias
* In power-down the array outputs and the cells' source nodes fall to vss, and at wake the first switch to turn
* on would recharge them from its own output. They are pulled to vdd while prebias is high, so that charge
* comes from the supply. These devices belong in the switch cells once the cells take a precharge line.
xprecharge_inv_n precharge_b prebias vss vss sg13_lv_nmos w=0.6u l=0.13u
xprecharge_inv_p precharge_b prebias vdd vdd sg13_lv_pmos w=1.2u l=0.15u
xprecharge_t0 i_t0 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t1 i_t1 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t2 i_t2 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t3 i_t3 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t4 i_t4 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t5 i_t5 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t6 i_t6 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t7 i_t7 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t8 i_t8 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t9 i_t9 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t10 i_t10 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t11 i_t11 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t12 i_t12 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t13 i_t13 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_t14 i_t14 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_b1 i_b1 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_b0 i_b0 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* mode generator and trees
xmodes vdd vss clk rst_n mode0 mode1 ref_en bias_en ck msp msn dclk mode_generator

* switch cells
xcell_t0 vdd vss d_t0 ck msp msn ref_en i_t0 outp outn switch_cell weight=4
xcell_t1 vdd vss d_t1 ck msp msn ref_en i_t1 outp outn switch_cell weight=4
xcell_t2 vdd vss d_t2 ck msp msn ref_en i_t2 outp outn switch_cell weight=4
xcell_t3 vdd vss d_t3 ck msp msn ref_en i_t3 outp outn switch_cell weight=4
xcell_t4 vdd vss d_t4 ck msp msn ref_en i_t4 outp outn switch_cell weight=4
xcell_t5 vdd vss d_t5 ck msp msn ref_en i_t5 outp outn switch_cell weight=4
xcell_t6 vdd vss d_t6 ck msp msn ref_en i_t6 outp outn switch_cell weight=4
xcell_t7 vdd vss d_t7 ck msp msn ref_en i_t7 outp outn switch_cell weight=4
xcell_t8 vdd vss d_t8 ck msp msn ref_en i_t8 outp outn switch_cell weight=4
xcell_t9 vdd vss d_t9 ck msp msn ref_en i_t9 outp outn switch_cell weight=4
xcell_t10 vdd vss d_t10 ck msp msn ref_en i_t10 outp outn switch_cell weight=4
xcell_t11 vdd vss d_t11 ck msp msn ref_en i_t11 outp outn switch_cell weight=4
xcell_t12 vdd vss d_t12 ck msp msn ref_en i_t12 outp outn switch_cell weight=4
xcell_t13 vdd vss d_t13 ck msp msn ref_en i_t13 outp outn switch_cell weight=4
xcell_t14 vdd vss d_t14 ck msp msn ref_en i_t14 outp outn switch_cell weight=4
xcell_b1 vdd vss d_b1 ck msp msn ref_en i_b1 outp outn switch_cell weight=2
xcell_b0 vdd vss d_b0 ck msp msn ref_en i_b0 outp outn switch_cell weight=1

* output bus, 17 drains and about 300 um of wide metal to each pad
coutp outp vss 120f
coutn outn vss 120f
.ends mmdac6_core
