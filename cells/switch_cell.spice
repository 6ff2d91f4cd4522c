* Switch cell

.subckt switch_cell vdd vss d ck msp msn ref_en src outp outn weight=4

* local clock complement
xck_inv_n ck_b ck vss vss sg13_lv_nmos w=1.0u l=0.13u ; drives the slave's two stacked pull-ups
xck_inv_p ck_b ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; drives the slave's two stacked pull-ups

* master latch, transparent while ck is low
xmaster_pass_n master_in ck_b d vss sg13_lv_nmos w=0.5u l=0.13u ; data has half a sample to settle
xmaster_pass_p master_in ck d vdd sg13_lv_pmos w=0.5u l=0.13u ; data has half a sample to settle
xmaster_inv_n master master_in vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives q's clocked inverter
xmaster_inv_p master master_in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; drives q's clocked inverter
xmaster_buffer_n master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives qb's clocked inverter
xmaster_buffer_p master_b master vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; drives qb's clocked inverter
xmaster_keep_p1 master_keep_p master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_p2 master_in ck_b master_keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_n2 master_in ck master_keep_n vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_n1 master_keep_n master vss vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is high

* slave latch, transparent while ck is high
* q and qb come from twin clocked inverters, so they change together. With qb from the storage node and q an
* inverter later, a 1-to-0 change held the released steer line low for one inverter delay and steered 56 ps
* later than a 0-to-1 change at tt, which gave the NRZ output its second harmonic. Both inputs are inverter
* outputs, because one reading master_in raced the opening master at the falling ck edge at ss_cold.
xslave_q_p1 slave_q_p master vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; stacked pull-up of q
xslave_q_p2 q ck_b slave_q_p vdd sg13_lv_pmos w=1.6u l=0.13u ; stacked pull-up of q
xslave_q_n2 q ck slave_q_n vss sg13_lv_nmos w=1.0u l=0.13u ; stacked pull-down of q
xslave_q_n1 slave_q_n master vss vss sg13_lv_nmos w=1.0u l=0.13u ; stacked pull-down of q
xslave_qb_p1 slave_qb_p master_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; twin of q's pull-up
xslave_qb_p2 qb ck_b slave_qb_p vdd sg13_lv_pmos w=1.6u l=0.13u ; twin of q's pull-up
xslave_qb_n2 qb ck slave_qb_n vss sg13_lv_nmos w=1.0u l=0.13u ; twin of q's pull-down
xslave_qb_n1 slave_qb_n master_b vss vss sg13_lv_nmos w=1.0u l=0.13u ; twin of q's pull-down
* clocked keepers, hold q and qb while ck is low and in power-down
* The mode pair swaps at the falling ck edge, where a weak keeper let the quad's gate charge pull q or qb off
* its rail and slowed that swap by 50 to 60 ps at ss_cold, so the keepers are clocked and not weak.
xslave_keep_q_p1 slave_keep_q_p qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; holds q high
xslave_keep_q_p2 q ck slave_keep_q_p vdd sg13_lv_pmos w=0.6u l=0.13u ; on while ck is low
xslave_keep_q_n2 q ck_b slave_keep_q_n vss sg13_lv_nmos w=0.4u l=0.13u ; on while ck is low
xslave_keep_q_n1 slave_keep_q_n qb vss vss sg13_lv_nmos w=0.4u l=0.13u ; holds q low
xslave_keep_qb_p1 slave_keep_qb_p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; holds qb high
xslave_keep_qb_p2 qb ck slave_keep_qb_p vdd sg13_lv_pmos w=0.6u l=0.13u ; on while ck is low
xslave_keep_qb_n2 qb ck_b slave_keep_qb_n vss sg13_lv_nmos w=0.4u l=0.13u ; on while ck is low
xslave_keep_qb_n1 slave_keep_qb_n q vss vss sg13_lv_nmos w=0.4u l=0.13u ; holds qb low

* multiply data by the mode pair in the Gilbert quad
* The cross-coupled loads make the quad a static differential gate. In RCR both steer lines are pulled low together.
xtail_p tail_p msp vss vss sg13_lv_nmos w=3u l=0.13u ; carries either steer line's pull-down
xtail_n tail_n msn vss vss sg13_lv_nmos w=3u l=0.13u ; carries either steer line's pull-down
xquad_pp steer_p_b q tail_p vss sg13_lv_nmos w=2.4u l=0.13u ; steer_p_b low for d and msp
xquad_np steer_n_b qb tail_p vss sg13_lv_nmos w=2.4u l=0.13u ; steer_n_b low for not d and msp
xquad_pn steer_p_b qb tail_n vss sg13_lv_nmos w=2.4u l=0.13u ; steer_p_b low for not d and msn
xquad_nn steer_n_b q tail_n vss sg13_lv_nmos w=2.4u l=0.13u ; steer_n_b low for d and msn
xload_p steer_p_b steer_n_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; sets how soon the released line rises, weak against the quad so both lines can sit low
xload_n steer_n_b steer_p_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; sets how soon the released line rises, weak against the quad so both lines can sit low
* In power-down the mode pair is low, so nothing pulls the steer lines down. Both are pulled high and both switches turn
* off, which cuts the termination rail's leakage into the off array.
xrelease_p steer_p_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds steer_p_b at vdd in power-down, off otherwise
xrelease_n steer_n_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds steer_n_b at vdd in power-down, off otherwise

* drive the switch gates
* The released steer line rises only after the other one has fallen, so every rising gate edge leads its falling partner
* and the switches cross high. The pull-downs are wide, so the lead is set by the steer lines alone and stays short.
xdrive_p_p gate_p steer_p_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; rise into about 60 fF of switch gate
xdrive_p_n gate_p steer_p_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; discharges the switch gate within the steer lines' lead
xdrive_n_p gate_n steer_n_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; rise into about 60 fF of switch gate
xdrive_n_n gate_n steer_n_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; discharges the switch gate within the steer lines' lead

* steer the source current
* Every cell carries 20 um of switch gate a side, the unused part as a dummy with drain on src, so gate load and timing do not depend on weight.
xswitch_p outp gate_p src vss sg13_lv_nmos w=5u l=0.13u ng=2 m={weight} ; 5 um per LSB keeps Vgs under 0.70 V at ss_cold
xswitch_n outn gate_n src vss sg13_lv_nmos w=5u l=0.13u ng=2 m={weight} ; 5 um per LSB keeps Vgs under 0.70 V at ss_cold
xdummy_p src gate_p src vss sg13_lv_nmos w={5e-6*(4-weight)+0.5e-6} l=0.13u ng=2 ; gate load of the missing slices
xdummy_n src gate_n src vss sg13_lv_nmos w={5e-6*(4-weight)+0.5e-6} l=0.13u ng=2 ; gate load of the missing slices

* cancel the switches' drain overlap charge
* A falling gate pulls its overlap charge out of its own output, so a wake that left both-on into a full-scale code
* put -0.18 pC on the differential output at tt. Each gate also drives an always-off device on the other output: its
* source and drain both sit at the output, so no channel forms and it is overlap alone, which tracks the switch's.
* Three eighths of the switch width (three quarters of its drain overlap) balances the wake at the three corners,
* because full width overshot (+0.04 pC at tt) and loaded the gates enough for 19.8 ps of steering spread at ss_cold.
xneutral_p outn gate_p outn vss sg13_lv_nmos w={1.875e-6*weight} l=0.13u ; source and drain overlaps, 3/8 of the switch width
xneutral_n outp gate_n outp vss sg13_lv_nmos w={1.875e-6*weight} l=0.13u ; source and drain overlaps, 3/8 of the switch width
xneutral_dummy_p vdd gate_p vdd vss sg13_lv_nmos w={1.875e-6*(4-weight)+0.15e-6} l=0.13u ; overlap load of the missing slices
xneutral_dummy_n vdd gate_n vdd vss sg13_lv_nmos w={1.875e-6*(4-weight)+0.15e-6} l=0.13u ; overlap load of the missing slices

* local wires
cwire_gate_p gate_p vss 8f ; gate_p route across the switch fingers
cwire_gate_n gate_n vss 8f ; gate_n route across the switch fingers
cwire_src src vss 15f ; src route from the array edge to the switch pair

.ends switch_cell
