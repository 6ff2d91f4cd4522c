* Switch cell

.subckt switch_cell vdd vss d ck msp msn ref_en src outp outn weight=4

* local clock complement
xck_inv_n ck_b ck vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives four transmission and feedback gates
xck_inv_p ck_b ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; drives four transmission and feedback gates

* master latch, transparent while ck is low
xmaster_pass_n master_in ck_b d vss sg13_lv_nmos w=0.5u l=0.13u ; data has half a sample to settle
xmaster_pass_p master_in ck d vdd sg13_lv_pmos w=0.5u l=0.13u ; data has half a sample to settle
xmaster_inv_n master master_in vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the slave pass gate only
xmaster_inv_p master master_in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; drives the slave pass gate only
xmaster_keep_p1 master_keep_p master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_p2 master_in ck_b master_keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_n2 master_in ck master_keep_n vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is high
xmaster_keep_n1 master_keep_n master vss vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is high

* slave latch, transparent while ck is high
xslave_pass_n qb ck master vss sg13_lv_nmos w=0.8u l=0.13u ; sets the ck to q delay
xslave_pass_p qb ck_b master vdd sg13_lv_pmos w=0.8u l=0.13u ; sets the ck to q delay
xslave_inv_n q qb vss vss sg13_lv_nmos w=1.0u l=0.13u ; drives three quad gates
xslave_inv_p q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; drives three quad gates
xslave_keep_p1 slave_keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is low
xslave_keep_p2 qb ck slave_keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ; weak feedback, on while ck is low
xslave_keep_n2 qb ck_b slave_keep_n vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is low
xslave_keep_n1 slave_keep_n q vss vss sg13_lv_nmos w=0.2u l=0.13u ; weak feedback, on while ck is low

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

* local wires
cwire_gate_p gate_p vss 8f ; gate_p route across the switch fingers
cwire_gate_n gate_n vss 8f ; gate_n route across the switch fingers
cwire_src src vss 15f ; src route from the array edge to the switch pair

.ends switch_cell
