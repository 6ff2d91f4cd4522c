mmdac6 output current noise at a static full-scale code

* KLU cannot run a noise analysis, and the configuration's options select it for every deck.
* The sparse solver is set back here so that the .noise below runs.
.options sparse

* Feed the supply, vref and the control pins at their ready levels
vdd vdd 0 {vdd}
* The system's own vref noise is left out, and the post gives its gain to the output instead.
vref_src vref_drive 0 dc 0.3 ac 1
rref vref_drive vref 1k noisy=0
ven_src en_drive 0 {vdd}
ren en_drive ref_en 1k
vbias_src bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vpre_src pre_drive 0 0
rpre pre_drive prebias 1k

* Place the blocks in the core's order, with the core's wire loads
xreference vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
cvbp vbp 0 25f
cvbpc vbpc 0 25f
xarray vdd 0 vbn vbc ref_en bias_en
+ i_t0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_b0 i_b1
+ unit_array

* Steer every group to outp through the switch cell's own switch pair
* The switch gates sit at the rails that the cell's drivers give them at full scale.
xswitch_p_t0 outp vdd i_t0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t0 outn 0 i_t0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t1 outp vdd i_t1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t1 outn 0 i_t1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t2 outp vdd i_t2 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t2 outn 0 i_t2 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t3 outp vdd i_t3 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t3 outn 0 i_t3 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t4 outp vdd i_t4 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t4 outn 0 i_t4 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t5 outp vdd i_t5 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t5 outn 0 i_t5 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t6 outp vdd i_t6 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t6 outn 0 i_t6 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t7 outp vdd i_t7 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t7 outn 0 i_t7 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t8 outp vdd i_t8 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t8 outn 0 i_t8 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t9 outp vdd i_t9 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t9 outn 0 i_t9 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t10 outp vdd i_t10 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t10 outn 0 i_t10 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t11 outp vdd i_t11 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t11 outn 0 i_t11 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t12 outp vdd i_t12 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t12 outn 0 i_t12 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t13 outp vdd i_t13 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t13 outn 0 i_t13 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_t14 outp vdd i_t14 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_n_t14 outn 0 i_t14 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xswitch_p_b1 outp vdd i_b1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=2
xswitch_n_b1 outn 0 i_b1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=2
xswitch_p_b0 outp vdd i_b0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1
xswitch_n_b0 outn 0 i_b0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1

* Load the array outputs and the output bus as the core does
croute_t0 i_t0 0 12f
croute_t1 i_t1 0 12f
croute_t2 i_t2 0 12f
croute_t3 i_t3 0 12f
croute_t4 i_t4 0 12f
croute_t5 i_t5 0 12f
croute_t6 i_t6 0 12f
croute_t7 i_t7 0 12f
croute_t8 i_t8 0 12f
croute_t9 i_t9 0 12f
croute_t10 i_t10 0 12f
croute_t11 i_t11 0 12f
croute_t12 i_t12 0 12f
croute_t13 i_t13 0 12f
croute_t14 i_t14 0 12f
croute_b1 i_b1 0 12f
croute_b0 i_b0 0 12f
coutp outp 0 120f
coutn outn 0 120f

* Terminate both outputs as the benches do
* The loads are noiseless, so the output voltage is the macro's own current noise times the load.
vterm_src vterm 0 {vterm}
rload_p outp vterm 50 noisy=0
rload_n outn vterm 50 noisy=0
cload_p outp 0 0.5p
cload_n outn 0 0.5p

.control
* Record the full-scale current and the output noise of outp
op
let iout_ma = 1e3*(v(vterm) - v(outp))/50
echo "iout_ma = $&iout_ma"
noise v(outp, vterm) vref_src dec 20 1meg 200meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum
rusage everything
.endc

.end
