mmdac6 wake from power-down, static full-scale code
.include cells/mmdac6_core.spice
.include cells/mmdac6.spice
.include benches/macro_fixture.spice

* release power-down once the divider runs
.param tpd=10n
.csparam tpd={tpd}
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 50p} 0)

* NRZ, every data pin high
.include benches/full_scale_code.spice

* stop the clock once ready is up
* A static NRZ code needs no clock once the cells hold it, and the settled tail then costs
* few time points. ready rises about 170 ns after the release, so the clock runs to 200 ns.
.param tclock_stop={tpd + 200n}
.param clock_pulses={ceil(tclock_stop/tclk)}
.csparam tclock_stop={clock_pulses*tclk}

* run to 1.1 us after the release, so the final window starts 1 us after it
.param tstop={tpd + 1.1u}
.tran 10p {tstop} 0 500p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tedge0 $&tpd $&tclock_stop" > timing.txt
wrdata wake.txt v(outp) v(outn) v(ready) v(xdut.bias_en) v(xdut.xcore.xmodes.sync_q) v(xdut.xcore.ck)
rusage everything
.endc
.end
