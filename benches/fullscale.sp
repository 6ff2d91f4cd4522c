mmdac6 full-scale current of the reference, bias and array

* Feed the supply, vref and the control pins at their ready levels
vdd vdd 0 {vdd}
vref_src vref_drive 0 0.3
rref vref_drive vref 1k
ven_src en_drive 0 {vdd}
ren en_drive ref_en 1k
vbias_src bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vpre_src pre_drive 0 0
rpre pre_drive prebias 1k

* Place the blocks in the core's order, so that each draws the core's mismatch
xreference vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
xarray vdd 0 vbn vbc ref_en bias_en
+ common common common common common common common common common common common common common common common
+ common common
+ unit_array

* Steer every unit through one switch stand-in and 50 ohm to vterm
xswitch out vdd common 0 sg13_lv_nmos w=240u l=0.13u ng=48
rterm out term 50
vterm_src term 0 {vterm}

.control
* Take the full scale and the OTA offset from the operating point
op
let ifs_ma = -1e3*i(vterm_src)
let offset_mv = 1e3*(v(xreference.sense) - v(vref))
echo "ifs_ma = $&ifs_ma"
echo "offset_mv = $&offset_mv"
rusage everything
.endc

.end
