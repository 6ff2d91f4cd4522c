* Mode generator

* Inverting latch, transparent while en is high, output cleared by reset
.subckt mode_generator_latch_clear d q en en_b reset vdd vss
xpass_n node en d vss sg13_lv_nmos w=0.5u l=0.13u ; passes d into the output gate within a quarter
xpass_p node en_b d vdd sg13_lv_pmos w=0.6u l=0.15u ; passes d into the output gate within a quarter
xnor_in_p nor_mid node vdd vdd sg13_lv_pmos w=1.6u l=0.15u ; two in series, rising q drives a few gates
xnor_reset_p q reset nor_mid vdd sg13_lv_pmos w=1.6u l=0.15u ; two in series, rising q drives a few gates
xnor_in_n q node vss vss sg13_lv_nmos w=0.6u l=0.13u ; falling q drives a few gates
xnor_reset_n q reset vss vss sg13_lv_nmos w=0.3u l=0.13u ; clears q
xkeep_q_p keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.2u ; weak feedback, long L for leakage
xkeep_en_p node en keep_p vdd sg13_lv_pmos w=0.3u l=0.2u ; feedback on only while en is low
xkeep_en_n node en_b keep_n vss sg13_lv_nmos w=0.2u l=0.13u ; feedback on only while en is low
xkeep_q_n keep_n q vss vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback
.ends mode_generator_latch_clear

* Inverting latch, transparent while en is high, output set by reset_b low
.subckt mode_generator_latch_set d q en en_b reset_b vdd vss
xpass_n node en d vss sg13_lv_nmos w=0.5u l=0.13u ; passes d into the output gate within a quarter
xpass_p node en_b d vdd sg13_lv_pmos w=0.6u l=0.15u ; passes d into the output gate within a quarter
xnand_in_p q node vdd vdd sg13_lv_pmos w=1u l=0.15u ; rising q drives a few gates
xnand_reset_p q reset_b vdd vdd sg13_lv_pmos w=0.45u l=0.15u ; sets q, not timed
xnand_in_n q node nand_mid vss sg13_lv_nmos w=1u l=0.13u ; two in series, falling q drives a few gates
xnand_reset_n nand_mid reset_b vss vss sg13_lv_nmos w=1u l=0.13u ; two in series, falling q drives a few gates
xkeep_q_p keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.2u ; weak feedback, long L for leakage
xkeep_en_p node en keep_p vdd sg13_lv_pmos w=0.3u l=0.2u ; feedback on only while en is low
xkeep_en_n node en_b keep_n vss sg13_lv_nmos w=0.2u l=0.13u ; feedback on only while en is low
xkeep_q_n keep_n q vss vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback
.ends mode_generator_latch_set

* Flop on the rising edge of clock, cleared by reset
.subckt mode_generator_flop d q clock clock_b reset reset_b vdd vss
xmaster d master clock_b clock reset_b vdd vss mode_generator_latch_set ; holds the complement, so it sets while the flop clears
xslave master q clock clock_b reset vdd vss mode_generator_latch_clear ; inverts again, so q follows d
.ends mode_generator_flop

* Inverter
.subckt mode_generator_inverter in out vdd vss wn=0.3u wp=0.45u lp=0.15u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xp out in vdd vdd sg13_lv_pmos w={wp} l={lp} ; width set per use
.ends mode_generator_inverter

* Two-input NAND
.subckt mode_generator_nand a b out vdd vss wn=0.6u wp=0.45u
xa_n out a mid vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xb_n mid b vss vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xa_p out a vdd vdd sg13_lv_pmos w={wp} l=0.15u ; width set per use
xb_p out b vdd vdd sg13_lv_pmos w={wp} l=0.15u ; width set per use
.ends mode_generator_nand

* AOI21, out = not(a + b.c)
.subckt mode_generator_aoi21 a b c out vdd vss wn=0.6u wp=0.9u
xa_n out a vss vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xb_n out b mid vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xc_n mid c vss vss sg13_lv_nmos w={wn} l=0.13u ; width set per use
xa_p out a top vdd sg13_lv_pmos w={wp} l=0.15u ; width set per use
xb_p top b vdd vdd sg13_lv_pmos w={wp} l=0.15u ; width set per use
xc_p top c vdd vdd sg13_lv_pmos w={wp} l=0.15u ; width set per use
.ends mode_generator_aoi21

* Output that changes on both clk edges
* Each latch holds the value for the quarter after its own edge, and the clk mux shows it, so every output edge is timed by the same mux.
* The rising-edge latch takes its input from phase_a and the falling-edge latch from phase_b, so each input has a whole clk period to settle.
.subckt mode_generator_both_edges_clear d_rising d_falling q clk_t clk_c reset vdd vss
xrising d_rising rising_q clk_c clk_t reset vdd vss mode_generator_latch_clear ; captures at the rising clk edge
xfalling d_falling falling_q clk_t clk_c reset vdd vss mode_generator_latch_clear ; captures at the falling clk edge
xrising_n q clk_t rising_q vss sg13_lv_nmos w=1u l=0.13u ; mux leg, sized for the first delay stage
xrising_p q clk_c rising_q vdd sg13_lv_pmos w=1.4u l=0.15u ; mux leg, sized for the first delay stage
xfalling_n q clk_c falling_q vss sg13_lv_nmos w=1u l=0.13u ; mux leg, sized for the first delay stage
xfalling_p q clk_t falling_q vdd sg13_lv_pmos w=1.4u l=0.15u ; mux leg, sized for the first delay stage
.ends mode_generator_both_edges_clear

* Same, output set by reset_b low
.subckt mode_generator_both_edges_set d_rising d_falling q clk_t clk_c reset_b vdd vss
xrising d_rising rising_q clk_c clk_t reset_b vdd vss mode_generator_latch_set ; captures at the rising clk edge
xfalling d_falling falling_q clk_t clk_c reset_b vdd vss mode_generator_latch_set ; captures at the falling clk edge
xrising_n q clk_t rising_q vss sg13_lv_nmos w=1u l=0.13u ; mux leg, sized for the first delay stage
xrising_p q clk_c rising_q vdd sg13_lv_pmos w=1.4u l=0.15u ; mux leg, sized for the first delay stage
xfalling_n q clk_c falling_q vss sg13_lv_nmos w=1u l=0.13u ; mux leg, sized for the first delay stage
xfalling_p q clk_t falling_q vdd sg13_lv_pmos w=1.4u l=0.15u ; mux leg, sized for the first delay stage
.ends mode_generator_both_edges_set

.subckt mode_generator vdd vss clk rst_n mode0 mode1 ref_en bias_en ck msp msn dclk

* buffer clk into aligned true and complement lines
* Both lines pass three stages, one of them a pass gate on the true side, so their edges line up without trimming.
xclk_in clk clk_in_b vdd vss mode_generator_inverter wn=1u wp=3.2u ; PMOS widened for equal rise and fall delay
xclk_c_pre clk_in_b clk_c_pre vdd vss mode_generator_inverter wn=0.7u wp=1.9u ; matches the pass gate on the true side, NMOS cut to 0.7u so clk_c rises within 3.2 ps of clk_t falling
xclk_t_pass_n clk_t_pre vdd clk_in_b vss sg13_lv_nmos w=0.8u l=0.13u ; always on, stands in for the inverter on the other side
xclk_t_pass_p clk_t_pre vss clk_in_b vdd sg13_lv_pmos w=1.3u l=0.15u ; always on, stands in for the inverter on the other side
xclk_t_out clk_t_pre clk_t vdd vss mode_generator_inverter wn=2u wp=4.6u ; drives about 40 fF of latch clock gates
xclk_c_out clk_c_pre clk_c vdd vss mode_generator_inverter wn=2u wp=4.6u ; drives about 40 fF of latch clock gates
* Weak back-to-back inverters pull the two lines into step.
xalign_tc clk_t clk_c vdd vss mode_generator_inverter wn=0.4u wp=0.6u ; weak, a fifth of the line drivers
xalign_ct clk_c clk_t vdd vss mode_generator_inverter wn=0.4u wp=0.6u ; weak, a fifth of the line drivers

* release reset on a falling clk edge
* rst_n clears at once, but it is released only after a falling edge, so the first active edge is always a rising one and the divider starts at quarter 0.
xrst_b rst_n rst vdd vss mode_generator_inverter ; minimum, drives one flop
xsync vdd sync_q clk_c clk_t rst rst_n vdd vss mode_generator_flop ; takes clk_c, so it releases on a falling clk edge
* The reset lines reach about 20 latches and must settle within half a clk period of the falling edge, so they are driven hard.
xreset_drive sync_q reset vdd vss mode_generator_inverter wn=1.5u wp=3u ; about 20 latch inputs
xreset_b_pre sync_q reset_b_pre vdd vss mode_generator_inverter wn=0.6u wp=1.2u ; drives the reset_b driver only
xreset_b_drive reset_b_pre reset_b vdd vss mode_generator_inverter wn=1.5u wp=3u ; about 20 latch inputs

* divide by two
xphase_a phase_b_n phase_a clk_t clk_c reset reset_b vdd vss mode_generator_flop ; rising clk edge
xphase_b phase_a phase_b clk_c clk_t reset reset_b vdd vss mode_generator_flop ; falling clk edge
xphase_a_inv phase_a phase_a_n vdd vss mode_generator_inverter wn=0.8u wp=1.2u ; drives the decode and a buffer
xphase_b_inv phase_b phase_b_n vdd vss mode_generator_inverter wn=0.8u wp=1.2u ; drives the decode and a buffer
xphase_a_buf phase_a_n phase_a_out vdd vss mode_generator_inverter wn=0.8u wp=1.2u ; drives the decode and two retime latches
xphase_b_buf phase_b_n phase_b_out vdd vss mode_generator_inverter wn=0.8u wp=1.2u ; drives the decode and two retime latches

* register the mode at the sample edge
* The register takes clk directly and loads only at the edge into quarter 0, where every mode shows (1,0), so the new mode is ready for the edge into quarter 1 even at ss_cold.
xmode0_inv mode0 mode0_n vdd vss mode_generator_inverter ; minimum, not timed
xmode1_inv mode1 mode1_n vdd vss mode_generator_inverter ; minimum, not timed
xrc_next_n0 rc_next mode0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of mode0_n and mode1
xrc_next_n1 rc_next mode1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of mode0_n and mode1
xrc_next_p0 rc_next_mid mode0_n vdd vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of mode0_n and mode1
xrc_next_p1 rc_next mode1 rc_next_mid vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of mode0_n and mode1
xrcr_next_n0 rcr_next mode1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of mode1_n and mode0
xrcr_next_n1 rcr_next mode0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of mode1_n and mode0
xrcr_next_p0 rcr_next_mid mode1_n vdd vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of mode1_n and mode0
xrcr_next_p1 rcr_next mode0 rcr_next_mid vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of mode1_n and mode0
xrc_load_n rc_d phase_a_n rc_next vss sg13_lv_nmos w=0.3u l=0.13u ; loads at the rising edge into quarter 0
xrc_load_p rc_d phase_a_out rc_next vdd sg13_lv_pmos w=0.45u l=0.15u ; loads at the rising edge into quarter 0
xrc_keep_n rc_d phase_a_out rc vss sg13_lv_nmos w=0.3u l=0.13u ; keeps the value at the rising edge into quarter 2
xrc_keep_p rc_d phase_a_n rc vdd sg13_lv_pmos w=0.45u l=0.15u ; keeps the value at the rising edge into quarter 2
xrcr_load_n rcr_d phase_a_n rcr_next vss sg13_lv_nmos w=0.3u l=0.13u ; loads at the rising edge into quarter 0
xrcr_load_p rcr_d phase_a_out rcr_next vdd sg13_lv_pmos w=0.45u l=0.15u ; loads at the rising edge into quarter 0
xrcr_keep_n rcr_d phase_a_out rcr vss sg13_lv_nmos w=0.3u l=0.13u ; keeps the value at the rising edge into quarter 2
xrcr_keep_p rcr_d phase_a_n rcr vdd sg13_lv_pmos w=0.45u l=0.15u ; keeps the value at the rising edge into quarter 2
xrc_reg rc_d rc clk_t clk_c reset reset_b vdd vss mode_generator_flop ; loads once a sample
xrcr_reg rcr_d rcr clk_t clk_c reset reset_b vdd vss mode_generator_flop ; loads once a sample
xreturn_n0 return_b rc vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of rc and rcr
xreturn_n1 return_b rcr vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR of rc and rcr
xreturn_p0 return_mid rc vdd vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of rc and rcr
xreturn_p1 return_b rcr return_mid vdd sg13_lv_pmos w=0.45u l=0.15u ; NOR of rc and rcr
xreturn_inv return_b return vdd vss mode_generator_inverter ; minimum, not timed

* decode the next quarter
* Before a rising clk edge phase_a alone tells quarter 0 from quarter 2 next, and before a falling edge phase_b alone tells quarter 1 from quarter 3.
* The latches invert, so each input is the complement of the value wanted after its edge.
xmsp_rising_nand phase_a_out rc msp_rising_b vdd vss mode_generator_nand wn=0.4u wp=0.45u ; small, a whole clk period to settle
xmsp_rising_inv msp_rising_b msp_rising vdd vss mode_generator_inverter ; minimum, not timed
* The edge into quarter 1 reads rcr_next from the pins, which hold the new mode from the sample edge to the middle of the sample, because the register output would arrive too late for that edge at ss_cold.
xmsp_falling_n1 msp_falling_b phase_b_out msp_falling_m1 vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.rc and not b.rcr_next
xmsp_falling_n2 msp_falling_m1 rc vss vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.rc and not b.rcr_next
xmsp_falling_n3 msp_falling_b phase_b_n msp_falling_m2 vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.rc and not b.rcr_next
xmsp_falling_n4 msp_falling_m2 rcr_next vss vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.rc and not b.rcr_next
xmsp_falling_p1 msp_falling_pu phase_b_out vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsp_falling_p2 msp_falling_pu rc vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsp_falling_p3 msp_falling_b phase_b_n msp_falling_pu vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsp_falling_p4 msp_falling_b rcr_next msp_falling_pu vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsp_falling_inv msp_falling_b msp_falling vdd vss mode_generator_inverter ; minimum, not timed
xmsn_rising_nand phase_a_out return msn_rising vdd vss mode_generator_nand wn=0.4u wp=0.45u ; small, a whole clk period to settle
xmsn_falling_n1 msn_falling phase_b_out msn_falling_m1 vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.(rc+rcr) and not b.rcr_next
xmsn_falling_n2 msn_falling_m1 return vss vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.(rc+rcr) and not b.rcr_next
xmsn_falling_n3 msn_falling phase_b_n msn_falling_m2 vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.(rc+rcr) and not b.rcr_next
xmsn_falling_n4 msn_falling_m2 rcr_next vss vss sg13_lv_nmos w=0.4u l=0.13u ; AOI of b.(rc+rcr) and not b.rcr_next
xmsn_falling_p1 msn_falling_pu phase_b_out vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsn_falling_p2 msn_falling_pu return vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsn_falling_p3 msn_falling phase_b_n msn_falling_pu vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed
xmsn_falling_p4 msn_falling rcr_next msn_falling_pu vdd sg13_lv_pmos w=0.6u l=0.15u ; AOI pull-up, not timed

* retime every output on both clk edges
xck_retime phase_a_out phase_b_out ck_mux clk_t clk_c reset vdd vss mode_generator_both_edges_clear ; clears to ck low
xdclk_retime phase_a_n phase_b_n dclk_mux clk_t clk_c reset_b vdd vss mode_generator_both_edges_set ; sets to dclk high
xmsp_retime msp_rising msp_falling msp_mux clk_t clk_c reset_b vdd vss mode_generator_both_edges_set ; sets to msp high
xmsn_retime msn_rising msn_falling msn_mux clk_t clk_c reset vdd vss mode_generator_both_edges_clear ; clears to msn low

* hold msn through the exit from both-on
* Leaving both-on releases a steer line at once, while every other change must first pull a line down, so the exit
* came about 250 ps early at ss_cold and the quad saw the new mode with the old data. While msp was high before the
* edge, which happens only at an exit from both-on, a delayed copy of msn holds msn high through the output gate's
* second term until q and qb have settled. At RC's return msp rises at the same edge, and its copy rises two stages
* after msn's has fallen, so the held level does not dip. A longer hold leaves the tails too little time off before
* RCR's quarter-1 swap, which then comes early.
xmsn_late1 msn_delay1 msn_late1 vdd vss mode_generator_inverter wn=0.15u wp=0.3u ; narrow, loads the chain little
xmsn_late2 msn_late1 msn_late2 vdd vss mode_generator_inverter ; minimum, one stage of the hold
xmsn_late3 msn_late2 msn_late vdd vss mode_generator_inverter ; minimum, one stage of the hold
xmsp_late1 msp_delay1 msp_late1 vdd vss mode_generator_inverter wn=0.15u wp=0.3u ; twin of msn's first hold stage
xmsp_late2 msp_late1 msp_late2 vdd vss mode_generator_inverter ; minimum, outlasts msn's copy
xmsp_late3 msp_late2 msp_late3 vdd vss mode_generator_inverter ; minimum, outlasts msn's copy
xmsp_late4 msp_late3 msp_late4 vdd vss mode_generator_inverter ; minimum, outlasts msn's copy
xmsp_late5 msp_late4 msp_late vdd vss mode_generator_inverter ; minimum, outlasts msn's copy
xhold_nand msn_late msp_late msn_hold_b vdd vss mode_generator_nand wn=0.3u wp=0.45u ; sets the end of the hold with the gate after it
xmsn_hold_gate bias_en msn_hold_b msn_held vdd vss mode_generator_nand wn=0.6u wp=0.45u ; high from ref_en to bias_en and through an exit

* delay the mode pair behind ck
* The chain matches the delay from ck to the data lines inside the switch cell, so data and mode pair reach the Gilbert quad together. It must be retuned whenever the cell's flop changes.
* With the cell's twin clocked-inverter slave, four stages put the mode swaps within about 25 ps of the data swaps at every corner.
* A rising edge leaves the last gate later than a falling one, so a swap of msp and msn reaches the cells with both low for a moment.
* With ref_en low the first stage holds msp and msn low, so the cells can turn both switches off in power-down.
xmsp_delay1 msp_mux ref_en msp_delay1 vdd vss mode_generator_nand wn=0.8u wp=0.9u ; first of four stages, double NMOS for the stack
xmsp_delay2 msp_delay1 msp_delay2 vdd vss mode_generator_inverter wn=0.25u wp=0.55u ; narrow, sets the last 10 to 15 ps of the delay
xmsp_delay3 msp_delay2 msp_delay3 vdd vss mode_generator_inverter wn=0.4u wp=0.9u ; four stages set the delay behind ck
xmsp_delay4 msp_delay3 msp_delay4 vdd vss mode_generator_inverter wn=0.4u wp=0.9u ; four stages set the delay behind ck
xmsp_gate msp_delay4 ref_en bias_en_b msp_pre vdd vss mode_generator_aoi21 wn=1.2u wp=3.6u ; same gate as ck, second term holds msp high while the bias comes up
xmsn_delay1 msn_mux ref_en msn_delay1 vdd vss mode_generator_nand wn=0.8u wp=0.9u ; first of four stages, double NMOS for the stack
xmsn_delay2 msn_delay1 msn_delay2 vdd vss mode_generator_inverter wn=0.25u wp=0.65u ; narrow, PMOS a little wider than msp's to win back the hold stage's load on msn's rise
xmsn_delay3 msn_delay2 msn_delay3 vdd vss mode_generator_inverter wn=0.5u wp=0.9u ; NMOS a little wider than msp's, for msn's rise
xmsn_delay4 msn_delay3 msn_delay4 vdd vss mode_generator_inverter wn=0.4u wp=0.9u ; four stages set the delay behind ck
xmsn_gate msn_delay4 ref_en msn_held msn_pre vdd vss mode_generator_aoi21 wn=1.2u wp=3.6u ; same gate as ck, second term holds msn high while the bias comes up and through an exit from both-on

* turn both switches on while the bias comes up
* From ref_en to bias_en the array's outputs and the cells' source nodes recharge from the outputs, so both
* switches of every pair are held on and the charge is drawn from outp and outn alike. The term enters the
* output gates, so msp and msn gain no stage. ref_en drives the device next to the output node, because with
* bias_en_b there the operating point of the timing deck did not converge at ss_cold.
xbias_en_inv bias_en bias_en_b vdd vss mode_generator_inverter ; minimum, not timed

* pass clk to ck during reset
* The cells' data latches have no reset, so ck follows clk while reset is asserted and any clock cycle in reset sets every cell latch to a rail.
* The mode pair and dclk go through the same gate with its second term off, to keep their delay equal to that of ck.
xck_gate ck_mux reset clk_t ck_pre vdd vss mode_generator_aoi21 wn=1.2u wp=3.6u ; wide PMOS so the series pull-up keeps pace with the NMOS
xdclk_gate dclk_mux vss vdd dclk_pre vdd vss mode_generator_aoi21 wn=1.2u wp=3.6u ; same gate as ck, second term off

* drive the lines to the 17 cells
* The three lines carry equal drivers and equal loads, so they keep their relative timing at every corner.
xck_drive ck_pre ck vdd vss mode_generator_inverter wn=4u wp=8u ; 17 cell inputs and the line, about 130 fF
xmsp_drive msp_pre msp vdd vss mode_generator_inverter wn=4u wp=8u ; 17 cell inputs and the line, about 130 fF
xmsn_drive msn_pre msn vdd vss mode_generator_inverter wn=4u wp=8u ; 17 cell inputs and the line, about 130 fF
xdclk_drive dclk_pre dclk vdd vss mode_generator_inverter wn=2u wp=4u ; pin and sequencer, about 50 fF
cwire_ck ck vss 60f ; ck line along the 17 cells, about 300 um
cwire_msp msp vss 60f ; msp line along the 17 cells, about 300 um
cwire_msn msn vss 60f ; msn line along the 17 cells, about 300 um
cwire_dclk dclk vss 30f ; dclk route to the pin and the sequencer

.ends mode_generator
