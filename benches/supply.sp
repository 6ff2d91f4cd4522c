mmdac6 full-scale current against the macro supply
.include cells/mmdac6_core.spice
.include benches/core_fixture.spice

* enables at their ready levels, static full-scale code
vref_en ref_en_src 0 {vdd}
vbias_en bias_en_src 0 {vdd}
vprebias prebias_src 0 0
.include benches/full_scale_code.spice

.param clock_pulses=0
.csparam vterm_level={vterm}
.tran 10p 20n 0 50p

* run at each supply and average the outp current over the last 8 ns
* Each half of the window is kept too, so that the post script can show the current has settled.
.control
alterparam vdd=1.08
reset
run
meas tran vout avg v(outp) from=12n to=20n
meas tran vfirst avg v(outp) from=12n to=16n
meas tran vsecond avg v(outp) from=16n to=20n
let drift_low = (vfirst - vsecond)/50
let ifs_low = (vterm_level - vout)/50
rusage everything
alterparam vdd=1.2
reset
run
meas tran vout avg v(outp) from=12n to=20n
meas tran vfirst avg v(outp) from=12n to=16n
meas tran vsecond avg v(outp) from=16n to=20n
let drift_mid = (vfirst - vsecond)/50
let ifs_mid = (vterm_level - vout)/50
rusage everything
alterparam vdd=1.32
reset
run
meas tran vout avg v(outp) from=12n to=20n
meas tran vfirst avg v(outp) from=12n to=16n
meas tran vsecond avg v(outp) from=16n to=20n
let drift_high = (vfirst - vsecond)/50
let ifs_high = (vterm_level - vout)/50
let ifs_all = vector(3)
let ifs_all[0] = tran1.ifs_low
let ifs_all[1] = tran2.ifs_mid
let ifs_all[2] = ifs_high
let fs_change_pct = 100*(vecmax(ifs_all) - vecmin(ifs_all))/tran2.ifs_mid
let ifs_low_ma = 1e3*tran1.ifs_low
let ifs_mid_ma = 1e3*tran2.ifs_mid
let ifs_high_ma = 1e3*ifs_high
echo "ifs_108_ma = $&ifs_low_ma"
echo "ifs_120_ma = $&ifs_mid_ma"
echo "ifs_132_ma = $&ifs_high_ma"
echo "fs_change_pct = $&fs_change_pct"
echo "$&tran1.drift_low $&tran2.drift_mid $&drift_high $&tran2.ifs_mid" > settle.txt
rusage everything
.endc
.end
