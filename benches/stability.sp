mmdac6 reference loop stability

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

* Place the reference with the whole bias block and the core's route load on vbp and vbpc
xref vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
cvbp_route vbp 0 25f
cvbpc_route vbpc 0 25f

* Load vbn and vbc with an array stand-in: 63 units, one switch, 50 ohm to vterm
xarray_source array_drain vbn 0 0 sg13_lv_nmos w=17u l=1u ng=4 m=63
xarray_cascode array_common vbc array_drain 0 sg13_lv_nmos w=8u l=0.4u ng=2 m=63
xarray_switch array_out vdd array_common 0 sg13_lv_nmos w=240u l=0.13u ng=48
rterm array_out term 50
vterm_src term 0 {vterm}
xvbn_decouple vbn 0 cap_cmim w=36.5u l=36.5u
xvbn_gate_lines vbn 0 cap_cmim w=64u l=64u
xvbc_gate_lines vbc 0 cap_cmim w=77u l=77u

* Break the loop at the sense-line resistor inside the reference
* The probe source is placed across that resistor. It carries no DC current into the OTA gate,
* so forcing its voltage is an exact series break, and the probe is part of this testbench only.
vprobe xref.sense_gate xref.sense dc 0 ac 1
iprobe 0 xref.sense dc 0 ac 0

.control
* Run voltage injection, then current injection
op
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g

* Combine both runs into the loop gain (Middlebrook)
let tv = -ac1.v(xref.sense)/ac1.v(xref.sense_gate)
let iy = -ac2.i(vprobe)
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)

* Report the crossover and the phase margin
* The margin is taken from the principal phase at the crossover, with the lag there read as 0 to 360 deg.
* The continuous phase cannot serve: where the gain falls fast between two points of the sweep it can
* jump by 360 deg, and a loop with a margin of -80 deg then showed +280. Reading the lag so holds only
* for a loop that is positive at its low end, with at most its first pole below the sweep's start, so
* the phase there must lie between -95 and +10 deg, or no margin is printed and the row fails.
let loop_principal = 180/pi*ph(loop)
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_principal when loop_db=0
let low_phase = loop_principal[0]
if phase_at_crossover > 0
  let pm = phase_at_crossover - 180
else
  let pm = 180 + phase_at_crossover
end
let fc_mhz = crossover/1e6
let dc_db = loop_db[0]
echo "loop_low_phase_deg = $&low_phase"
if low_phase < -95
  echo "stability: the loop's phase at the sweep's start is below -95 deg, no margin printed"
else
  if low_phase > 10
    echo "stability: the loop's phase at the sweep's start is above +10 deg, no margin printed"
  else
    echo "phase_margin_deg = $&pm"
  end
end
echo "loop_crossover_mhz = $&fc_mhz"
echo "loop_gain_db = $&dc_db"
* Report the OTA's input-pair tail current from the operating point, for the plan's 30% on the OTA bias
* The kit's sg13_lv_pmos holds its device as nsg13_lv_pmos, and ids of a PMOS is positive from source to drain.
setplot op1
let ota_tail_ua = 1e6*@n.xref.xtail_a.nsg13_lv_pmos[ids]
echo "ota_tail_ua = $&ota_tail_ua"
rusage everything
.endc

.end
