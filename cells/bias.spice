* mmdac6 bias distribution

.subckt bias vdd vss vbp vbpc ref_en bias_en vbn vbc

* Invert ref_en and bias_en
xinv_ref_p ref_en_n ref_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum L leaks least on this kit
xinv_ref_n ref_en_n ref_en vss vss sg13_lv_nmos w=0.4u l=0.13u ; minimum L leaks least on this kit
xinv_bias_p bias_en_n bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum L leaks least on this kit
xinv_bias_n bias_en_n bias_en vss vss sg13_lv_nmos w=0.4u l=0.13u ; minimum L leaks least on this kit

* Copy 4 x Iref through the cascoded mirror
xvbn_res vdd vbn_source vss rppd w=2u l=12u m=4 ; four pass-device resistors
xvbn_mirror vbn_copy vbp vbn_source vdd sg13_lv_pmos w=96u l=0.5u ng=16 ; four pass-device units
xvbn_cascode vbn vbpc vbn_copy vdd sg13_lv_pmos w=96u l=0.5u ng=16 ; four reference cascode units, same Vds as the pass device

* Set vbn with four replica unit cells
xrep_source_1 rep_drain_1 vbn vss vss sg13_lv_nmos w=17u l=1u ng=4 ; array unit source
xrep_cascode_1 vbn vbc rep_drain_1 vss sg13_lv_nmos w=8u l=0.4u ng=2 ; array unit cascode
xrep_source_2 rep_drain_2 vbn vss vss sg13_lv_nmos w=17u l=1u ng=4 ; array unit source
xrep_cascode_2 vbn vbc rep_drain_2 vss sg13_lv_nmos w=8u l=0.4u ng=2 ; array unit cascode
xrep_source_3 rep_drain_3 vbn vss vss sg13_lv_nmos w=17u l=1u ng=4 ; array unit source
xrep_cascode_3 vbn vbc rep_drain_3 vss sg13_lv_nmos w=8u l=0.4u ng=2 ; array unit cascode
xrep_source_4 rep_drain_4 vbn vss vss sg13_lv_nmos w=17u l=1u ng=4 ; array unit source
xrep_cascode_4 vbn vbc rep_drain_4 vss sg13_lv_nmos w=8u l=0.4u ng=2 ; array unit cascode

* Set vbc from a plain 4 x Iref copy
xvbc_res vdd vbc_source vss rppd w=2u l=12u m=4 ; four pass-device resistors
xvbc_mirror vbc vbp vbc_source vdd sg13_lv_pmos w=96u l=0.5u ng=16 ; four pass-device units, no cascode for headroom
xvbc_diode vbc vbc vss vss sg13_lv_nmos w=5u l=0.2u ng=2 ; short channel, leaves 0.19 to 0.22 V on the unit drains

* Clamp the gate lines in power-down
xclamp_vbn vbn bias_en_n vss vss sg13_lv_nmos w=4u l=0.13u ; sinks the 4 x Iref copy until bias_en with under 50 mV
xclamp_vbc vbc ref_en_n vss vss sg13_lv_nmos w=2u l=0.13u ; vbc low until ref_en

* Model the local wiring
cwire_vbp vbp vss 30f ; vbp wiring across the two 96 um mirrors
cwire_vbn vbn vss 30f ; vbn wiring over the replicas and clamp
cwire_vbc vbc vss 30f ; vbc wiring over the replicas, diode and clamp

.ends bias
