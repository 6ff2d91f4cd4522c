* mmdac6 bench fixture

* supplies and reference input
vsupply vdd 0 {vdd}
vtermination vterm 0 {vterm}
vreference vref_src 0 0.3
rreference vref_src vref 1k

* 800 MHz clock through the source impedance
.param tclk=1.25n
* The deck sets clock_pulses, 0 for a free-running clock.
vclock clk_src 0 pulse(0 {vdd} 0 30p 30p {tclk/2 - 30p} {tclk} {clock_pulses})
rclock clk_src clk 50

* reset release and first sample edge
* rst_n crosses half supply at 2.5 ns, on a rising clk edge and half a clk period from either
* falling edge, so the synchroniser takes it at the falling edge of 3.14 ns at every corner.
* The first sample edge is then the clk edge of 3.765 ns, which ck shows about 0.5 ns later at tt.
.param trelease=2.475n tedge0=4.27n
.csparam tedge0={tedge0}
vreset rst_n_src 0 pulse(0 {vdd} {trelease} 50p 50p 1 2)
rreset rst_n_src rst_n 100

* data and mode source impedances
rd_t0 d_t0_src d_t0 100
rd_t1 d_t1_src d_t1 100
rd_t2 d_t2_src d_t2 100
rd_t3 d_t3_src d_t3 100
rd_t4 d_t4_src d_t4 100
rd_t5 d_t5_src d_t5 100
rd_t6 d_t6_src d_t6 100
rd_t7 d_t7_src d_t7 100
rd_t8 d_t8_src d_t8 100
rd_t9 d_t9_src d_t9 100
rd_t10 d_t10_src d_t10 100
rd_t11 d_t11_src d_t11 100
rd_t12 d_t12_src d_t12 100
rd_t13 d_t13_src d_t13 100
rd_t14 d_t14_src d_t14 100
rd_b0 d_b0_src d_b0 100
rd_b1 d_b1_src d_b1 100
rmode0 mode0_src mode0 100
rmode1 mode1_src mode1 100

* output loads, 50 ohm to the termination rail and 0.5 pF
rload_p outp vterm 50
rload_n outn vterm 50
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* data clock pin load
rdclk dclk dclk_pin 50
cdclk dclk_pin 0 50f
