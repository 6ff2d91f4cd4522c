mmdac6 reference and bias wake from power-down

* Feed the supply and vref, which drops to 0 V at 310 ns and returns at 410 ns for the slew
vdd vdd 0 {vdd}
.param tdrop=310n tstep=410n
.csparam tdrop={tdrop}
.csparam tstep={tstep}
vref_src vref_drive 0 pwl(0 0.3 {tdrop} 0.3 {tdrop + 100p} 0 {tstep} 0 {tstep + 100p} 0.3)
rref vref_drive vref 1k

* Step the enables as the sequencer does: prebias for 20 ns from the release, bias_en 100 ns after it
.param trelease=10n tedge=100p
.csparam trelease={trelease}
ven_src en_drive 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd})
ren en_drive ref_en 1k
vpre_src pre_drive 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd} {trelease + 20n} {vdd} {trelease + 20n + tedge} 0)
rpre pre_drive prebias 1k
vbias_src bias_drive 0 pwl(0 0 {trelease + 100n} 0 {trelease + 100n + tedge} {vdd})
rbias bias_drive bias_en 1k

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

.tran 10p 510n 0 200p
.control
set wr_singlescale
set wr_vecnames
echo "$&trelease $&tdrop $&tstep" > timing.txt
run
wrdata reference_wake.txt v(vbp) v(vbn) i(vterm_src) v(xref.sense) v(vref)
rusage everything
.endc

.end
