mmdac6 wake from power-down, static full-scale code
.include cells/mmdac6_core.spice
.include cells/mmdac6.spice
.include benches/macro_fixture.spice

* release power-down once the divider runs
.param tpd=10n tstop=400n
.csparam tpd={tpd}
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 50p} 0)

* NRZ, every data pin high
.include benches/full_scale_code.spice

.param clock_pulses=0
.tran 10p {tstop} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tpd" > timing.txt
wrdata wake.txt v(outp) v(outn) v(ready)
rusage everything
.endc
.end
