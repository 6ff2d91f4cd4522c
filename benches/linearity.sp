mmdac6 linearity, 64-code ramp at 400 MS/s
.include cells/mmdac6_core.spice
.include benches/core_fixture.spice

* ramp timing
.param tsample=2.5n
.param tfirst={tedge0 + 4*tsample}
.csparam tfirst={tfirst}
.param tlaunch={tfirst - 0.5*tsample}

* mode and enables at their ready levels
vmode0 mode0_src 0 0
vmode1 mode1_src 0 0
vref_en ref_en_src 0 {vdd}
vbias_en bias_en_src 0 {vdd}
vprebias prebias_src 0 0

* thermometer data, one step each
vd_t0 d_t0_src 0 pulse(0 {vdd} {tlaunch + 4*tsample} 50p 50p 1 2)
vd_t1 d_t1_src 0 pulse(0 {vdd} {tlaunch + 8*tsample} 50p 50p 1 2)
vd_t2 d_t2_src 0 pulse(0 {vdd} {tlaunch + 12*tsample} 50p 50p 1 2)
vd_t3 d_t3_src 0 pulse(0 {vdd} {tlaunch + 16*tsample} 50p 50p 1 2)
vd_t4 d_t4_src 0 pulse(0 {vdd} {tlaunch + 20*tsample} 50p 50p 1 2)
vd_t5 d_t5_src 0 pulse(0 {vdd} {tlaunch + 24*tsample} 50p 50p 1 2)
vd_t6 d_t6_src 0 pulse(0 {vdd} {tlaunch + 28*tsample} 50p 50p 1 2)
vd_t7 d_t7_src 0 pulse(0 {vdd} {tlaunch + 32*tsample} 50p 50p 1 2)
vd_t8 d_t8_src 0 pulse(0 {vdd} {tlaunch + 36*tsample} 50p 50p 1 2)
vd_t9 d_t9_src 0 pulse(0 {vdd} {tlaunch + 40*tsample} 50p 50p 1 2)
vd_t10 d_t10_src 0 pulse(0 {vdd} {tlaunch + 44*tsample} 50p 50p 1 2)
vd_t11 d_t11_src 0 pulse(0 {vdd} {tlaunch + 48*tsample} 50p 50p 1 2)
vd_t12 d_t12_src 0 pulse(0 {vdd} {tlaunch + 52*tsample} 50p 50p 1 2)
vd_t13 d_t13_src 0 pulse(0 {vdd} {tlaunch + 56*tsample} 50p 50p 1 2)
vd_t14 d_t14_src 0 pulse(0 {vdd} {tlaunch + 60*tsample} 50p 50p 1 2)

* binary data, bit 1 every 4 samples and bit 0 every 2
vd_b1 d_b1_src 0 pulse(0 {vdd} {tlaunch + 2*tsample} 50p 50p {2*tsample - 50p} {4*tsample})
vd_b0 d_b0_src 0 pulse(0 {vdd} {tlaunch + tsample} 50p 50p {tsample - 50p} {2*tsample})

.param clock_pulses=0
.tran 10p {tfirst + 66*tsample} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tedge0 $&tfirst" > timing.txt
wrdata linearity.txt v(outp) v(outn) v(xdut.ck) v(xdut.xmodes.sync_q)
rusage everything
.endc
.end
