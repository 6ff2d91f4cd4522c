* mmdac6 reference current

.subckt reference vdd vss vref ref_en prebias vbp vbpc

* Invert ref_en and prebias
xinv_en_p ref_en_n ref_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum L leaks least on this kit
xinv_en_n ref_en_n ref_en vss vss sg13_lv_nmos w=0.4u l=0.13u ; minimum L leaks least on this kit
xinv_pre_p prebias_n prebias vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum L leaks least on this kit
xinv_pre_n prebias_n prebias vss vss sg13_lv_nmos w=0.4u l=0.13u ; minimum L leaks least on this kit

* Bias the OTA from an rppd branch
xbias_diode pbias pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=6 ; six 4u/1u units at 30 uA, so pbias settles in a few ns at wake
xbias_res pbias bias_foot vss rppd w=0.5u l=44.6u ; about 23 kohm sets 30 uA at tt
xbias_enable bias_foot ref_en vss vss sg13_lv_nmos w=2u l=0.13u ; drop of a few mV beside the resistor

* Compare vref with the sense tap
xtail_a source_a pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; four bias units, 20 uA sets the slew current
xtail_b source_b pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; four bias units, 20 uA sets the slew current
xdegen source_a source_b vss rppd w=0.5u l=14u ; about 7.4 kohm sets Gm1 near 100 uS, low enough that tail mismatch adds under 1 mV of offset
xin_ref mirror vref source_a source_a sg13_lv_pmos w=20u l=2u ng=4 ; own well, no body effect at the 0.3 V input, long for matching and equal currents at unequal drains
xin_sense stage1 sense_gate source_b source_b sg13_lv_pmos w=20u l=2u ng=4 ; matches the reference input
xsense_res sense sense_gate vss rppd w=0.5u l=2u ; about 1.1 kohm in the sense line, where the stability testbench breaks the loop
xload_diode load_a mirror vss vss sg13_lv_nmos w=16u l=3u ng=4 ; twice the area of 12u/2u at nearly the same Vgs, because load mismatch over Gm1 dominates the offset
xload_out load_b mirror vss vss sg13_lv_nmos w=16u l=3u ng=4 ; matches the diode
xload_casc_a mirror load_cg load_a vss sg13_lv_nmos w=16u l=1u ng=4 ; low Vov fits under the 0.31 V Miller node at ff_hot
xload_casc_b stage1 load_cg load_b vss sg13_lv_nmos w=16u l=1u ng=4 ; keeps the first-stage gain up behind the degenerated pair

* Bias the load cascodes
xload_cg_src load_cg pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; two bias units, 10 uA
xload_cg_diode load_cg load_cg vss vss sg13_lv_nmos w=2u l=3u ; high Vov leaves 0.12 to 0.24 V across the load devices

* Drive vbp from the second stage
xstage2 stage2_mid stage1 stage2_foot vss sg13_lv_nmos w=16u l=1u ng=8 ; 45 uA, width trimmed for zero systematic offset at tt
xstage2_enable stage2_foot ref_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; minimum-L foot cuts the stage leakage at ff_hot from 72 nA to a few nA
xstage2_cascode vbp load_cg stage2_mid vss sg13_lv_nmos w=24u l=0.5u ng=4 ; holds the second-stage Vds near the load Vds as vdd moves
xstage2_load vbp pbias vdd vdd sg13_lv_pmos w=36u l=1u ng=9 ; nine bias units, 45 uA, gm2 for p2 above twice the crossover
xzero stage1 zero_mid vss rppd w=1u l=15u ; about 3.9 kohm puts the Miller zero in the left half plane, well above the crossover
xmiller_switch_a zero_mid ref_en miller_series vss sg13_lv_nmos w=4u l=0.13u ; a few hundred ohm in series with the zero resistor
xmiller_switch_b miller_series prebias_n miller vss sg13_lv_nmos w=4u l=0.13u ; opens the Miller path while prebias charges the capacitor
xmiller vbp miller cap_cmim w=29u l=29u ; about 1.25 pF, scaled with Gm1 so that the crossover and the input-limited slew stay

* Set Iref through the pass device, cascode and resistors
xpass pass_drain vbp pass_source vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; Vov near 0.17 V at Iref, unit of every vbp mirror
xpass_res vdd pass_source vss rppd w=2u l=12u ; 0.1 V of degeneration halves the pass-stage gain, which doubles the slew within the 0.3 V input range
xcascode top vbpc pass_drain vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; same density as the bias block cascodes
xres_top top sense vss rppd w=2u l=10.9u ; 0.3 of the sense resistor, sets the prebias current near Iref at ss_cold
xres_sense sense vss vss rppd w=2u l=36.28u ; 4.72 kohm with heads, 0.30 V / 63.5 uA

* Generate the cascode gate
xcasc_diode vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=6u ; high Vov leaves 0.21 to 0.47 V across the pass device
xcasc_res vbpc casc_foot vss rppd w=0.5u l=80u ; about 41 kohm, a few uA
xcasc_enable casc_foot ref_en vss vss sg13_lv_nmos w=1u l=0.13u ; small drop beside the resistor

* Prebias the loop at wake
* While prebias is high the pass device is diode-connected into its resistors and both Miller plates
* sit at their balance levels, so the OTA takes over with vbp and the Miller capacitor near final.
xpre_diode_n vbp prebias top vss sg13_lv_nmos w=16u l=0.13u ; about 1 kohm at ss_cold, NMOS only because a PMOS half leaks more
xpre_miller stage1 prebias mirror vss sg13_lv_nmos w=4u l=0.13u ; holds the Miller node at the load diode level
xpre_miller_cap miller prebias mirror vss sg13_lv_nmos w=4u l=0.13u ; charges the Miller capacitor to vbp less the balance level
xpre_casc_a vbpc prebias casc_pull vss sg13_lv_nmos w=2u l=0.13u ; pulls vbpc low so the cascode conducts at once
xpre_casc_b casc_pull ref_en vss vss sg13_lv_nmos w=2u l=0.13u ; no path to the vbpc clamp if prebias comes first

* Clamp every line in power-down
xclamp_vbp vbp ref_en vdd vdd sg13_lv_pmos w=2u l=0.13u ; pass device and every mirror off
xclamp_miller miller ref_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; keeps the Miller capacitor empty, so it needs no charge at wake
xclamp_vbpc vbpc ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u ; cascodes off
xclamp_pbias pbias ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u ; OTA currents off
xclamp_mirror mirror ref_en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; OTA NMOS gates low
xclamp_stage1 stage1 ref_en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; OTA NMOS gates low
xclamp_load_cg load_cg ref_en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; load cascodes off until the tails have charged the Miller node

* Model the local wiring
cwire_vbp vbp vss 20f ; vbp wiring over the pass device, switches and clamp
cwire_vbpc vbpc vss 10f ; vbpc wiring over the cascode and generator

.ends reference
