mmdac6 power in RC mode with a full-scale tone
.include cells/mmdac6_core.spice
.include cells/mmdac6.spice
.include benches/macro_fixture.spice
.include benches/tone_data.spice

* wake, then the tone from the first sample edge after ready, which rises near 180 ns
.param tpd=10n tsample=2.5n clock_pulses=0 record_samples=24
.param tfirst={tedge0 + 72*tsample}
.param tlaunch={tfirst - 0.5*tsample}
.csparam tfirst={tfirst}
.csparam record={record_samples*tsample}
.csparam vterm_level={vterm}
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 50p} 0)

* RC mode
vmode0 mode0_src 0 {vdd}
vmode1 mode1_src 0 0

.tran 10p {tfirst + (record_samples + 1)*tsample} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tedge0 $&tfirst $&record $&vterm_level" > timing.txt
wrdata power.txt i(vsupply) i(vtermination) v(ready) v(xdut.xcore.ck) v(xdut.xcore.xmodes.sync_q)
rusage everything
.endc
.end
