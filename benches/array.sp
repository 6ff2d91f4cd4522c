mmdac6 unit array static output currents
.include cells/reference.spice
.include cells/bias.spice

* supply, termination and reference input through its source resistance
vsupply vdd 0 {vdd}
vtermination vterm 0 {vterm}
vreference vref_src 0 0.3
rreference vref_src vref 1k

* enables at their ready levels through the sequencer's drive impedance
vref_en ref_en_src 0 {vdd}
vbias_en bias_en_src 0 {vdd}
vprebias prebias_src 0 0
rref_en ref_en_src ref_en 1k
rbias_en bias_en_src bias_en 1k
rprebias prebias_src prebias 1k

* reference and bias feed vbn and vbc as in the core
xreference vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
xarray vdd 0 vbn vbc ref_en bias_en
+ i_t0 i_t1 i_t2 i_t3 i_t4 i_t5 i_t6 i_t7 i_t8 i_t9 i_t10 i_t11 i_t12 i_t13 i_t14 i_b0 i_b1
+ unit_array

* output loads, 50 ohm to the termination rail
rload_p outp vterm 50
rload_n outn vterm 50

* Hold every output at the full-scale code, where its switch pair holds it: the switch
* sizes of the switch cell, the outp switch on with its gate at vdd and the outn switch off.
* The array outputs then sit at the common-source level of a conducting switch at each
* corner and sample, and the sense sources read each output's current at the switch drain.
xon_t0 on_t0 vdd i_t0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t0 outn 0 i_t0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t0 outp on_t0 0
xon_t1 on_t1 vdd i_t1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t1 outn 0 i_t1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t1 outp on_t1 0
xon_t2 on_t2 vdd i_t2 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t2 outn 0 i_t2 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t2 outp on_t2 0
xon_t3 on_t3 vdd i_t3 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t3 outn 0 i_t3 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t3 outp on_t3 0
xon_t4 on_t4 vdd i_t4 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t4 outn 0 i_t4 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t4 outp on_t4 0
xon_t5 on_t5 vdd i_t5 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t5 outn 0 i_t5 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t5 outp on_t5 0
xon_t6 on_t6 vdd i_t6 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t6 outn 0 i_t6 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t6 outp on_t6 0
xon_t7 on_t7 vdd i_t7 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t7 outn 0 i_t7 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t7 outp on_t7 0
xon_t8 on_t8 vdd i_t8 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t8 outn 0 i_t8 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t8 outp on_t8 0
xon_t9 on_t9 vdd i_t9 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t9 outn 0 i_t9 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t9 outp on_t9 0
xon_t10 on_t10 vdd i_t10 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t10 outn 0 i_t10 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t10 outp on_t10 0
xon_t11 on_t11 vdd i_t11 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t11 outn 0 i_t11 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t11 outp on_t11 0
xon_t12 on_t12 vdd i_t12 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t12 outn 0 i_t12 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t12 outp on_t12 0
xon_t13 on_t13 vdd i_t13 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t13 outn 0 i_t13 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t13 outp on_t13 0
xon_t14 on_t14 vdd i_t14 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
xoff_t14 outn 0 i_t14 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=4
vsense_t14 outp on_t14 0
xon_b0 on_b0 vdd i_b0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1
xoff_b0 outn 0 i_b0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1
vsense_b0 outp on_b0 0
xon_b1 on_b1 vdd i_b1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=2
xoff_b1 outn 0 i_b1 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=2
vsense_b1 outp on_b1 0

.control
op
let i_t0 = i(vsense_t0)
let i_t1 = i(vsense_t1)
let i_t2 = i(vsense_t2)
let i_t3 = i(vsense_t3)
let i_t4 = i(vsense_t4)
let i_t5 = i(vsense_t5)
let i_t6 = i(vsense_t6)
let i_t7 = i(vsense_t7)
let i_t8 = i(vsense_t8)
let i_t9 = i(vsense_t9)
let i_t10 = i(vsense_t10)
let i_t11 = i(vsense_t11)
let i_t12 = i(vsense_t12)
let i_t13 = i(vsense_t13)
let i_t14 = i(vsense_t14)
let i_b0 = i(vsense_b0)
let i_b1 = i(vsense_b1)
echo "$&i_t0 $&i_t1 $&i_t2 $&i_t3 $&i_t4 $&i_t5 $&i_t6 $&i_t7 $&i_t8 $&i_t9 $&i_t10 $&i_t11 $&i_t12 $&i_t13 $&i_t14 $&i_b0 $&i_b1 " > array_currents.txt
rusage everything
.endc
.end
