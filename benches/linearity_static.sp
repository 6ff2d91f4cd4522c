mmdac6 linearity, each cell's current at the operating points of codes 0 and 63
.include cells/mmdac6_core.spice
.include benches/core_fixture.spice

* clock stopped low and reset held, so the mode generator is cleared and shows NRZ
.param clock_pulses=0
vmode0 mode0_src 0 0
vmode1 mode1_src 0 0
vref_en ref_en_src 0 {vdd}
vbias_en bias_en_src 0 {vdd}
vprebias prebias_src 0 0

* every data pin at select x vdd
vselect select 0 0
bdata data 0 v = v(select) * {vdd}
ed_t0 d_t0_src 0 data 0 1
ed_t1 d_t1_src 0 data 0 1
ed_t2 d_t2_src 0 data 0 1
ed_t3 d_t3_src 0 data 0 1
ed_t4 d_t4_src 0 data 0 1
ed_t5 d_t5_src 0 data 0 1
ed_t6 d_t6_src 0 data 0 1
ed_t7 d_t7_src 0 data 0 1
ed_t8 d_t8_src 0 data 0 1
ed_t9 d_t9_src 0 data 0 1
ed_t10 d_t10_src 0 data 0 1
ed_t11 d_t11_src 0 data 0 1
ed_t12 d_t12_src 0 data 0 1
ed_t13 d_t13_src 0 data 0 1
ed_t14 d_t14_src 0 data 0 1
ed_b1 d_b1_src 0 data 0 1
ed_b0 d_b0_src 0 data 0 1

* set each cell's slave latch to its data
* With ck low the slave latch holds whatever the solver gives it. A current of 1 mS times 1 - release pulls qb
* to the complement of the data, and the second point of each sweep reads the circuit released, at release = 1.
vrelease release 0 0
bhold_t0 0 xdut.xcell_t0.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t0_src) - v(xdut.xcell_t0.qb))
bhold_t1 0 xdut.xcell_t1.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t1_src) - v(xdut.xcell_t1.qb))
bhold_t2 0 xdut.xcell_t2.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t2_src) - v(xdut.xcell_t2.qb))
bhold_t3 0 xdut.xcell_t3.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t3_src) - v(xdut.xcell_t3.qb))
bhold_t4 0 xdut.xcell_t4.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t4_src) - v(xdut.xcell_t4.qb))
bhold_t5 0 xdut.xcell_t5.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t5_src) - v(xdut.xcell_t5.qb))
bhold_t6 0 xdut.xcell_t6.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t6_src) - v(xdut.xcell_t6.qb))
bhold_t7 0 xdut.xcell_t7.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t7_src) - v(xdut.xcell_t7.qb))
bhold_t8 0 xdut.xcell_t8.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t8_src) - v(xdut.xcell_t8.qb))
bhold_t9 0 xdut.xcell_t9.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t9_src) - v(xdut.xcell_t9.qb))
bhold_t10 0 xdut.xcell_t10.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t10_src) - v(xdut.xcell_t10.qb))
bhold_t11 0 xdut.xcell_t11.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t11_src) - v(xdut.xcell_t11.qb))
bhold_t12 0 xdut.xcell_t12.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t12_src) - v(xdut.xcell_t12.qb))
bhold_t13 0 xdut.xcell_t13.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t13_src) - v(xdut.xcell_t13.qb))
bhold_t14 0 xdut.xcell_t14.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_t14_src) - v(xdut.xcell_t14.qb))
bhold_b1 0 xdut.xcell_b1.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_b1_src) - v(xdut.xcell_b1.qb))
bhold_b0 0 xdut.xcell_b0.qb i = (1 - v(release)) * 1m * ({vdd} - v(d_b0_src) - v(xdut.xcell_b0.qb))

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.ck) v(xdut.msp) v(xdut.msn) v(xdut.xcell_t0.gate_p) v(xdut.xcell_t0.gate_n)
+ @n.xdut.xcell_t0.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t0.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t1.gate_p) v(xdut.xcell_t1.gate_n) @n.xdut.xcell_t1.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t1.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t2.gate_p) v(xdut.xcell_t2.gate_n)
+ @n.xdut.xcell_t2.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t2.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t3.gate_p) v(xdut.xcell_t3.gate_n) @n.xdut.xcell_t3.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t3.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t4.gate_p) v(xdut.xcell_t4.gate_n)
+ @n.xdut.xcell_t4.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t4.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t5.gate_p) v(xdut.xcell_t5.gate_n) @n.xdut.xcell_t5.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t5.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t6.gate_p) v(xdut.xcell_t6.gate_n)
+ @n.xdut.xcell_t6.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t6.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t7.gate_p) v(xdut.xcell_t7.gate_n) @n.xdut.xcell_t7.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t7.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t8.gate_p) v(xdut.xcell_t8.gate_n)
+ @n.xdut.xcell_t8.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t8.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t9.gate_p) v(xdut.xcell_t9.gate_n) @n.xdut.xcell_t9.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t9.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t10.gate_p) v(xdut.xcell_t10.gate_n)
+ @n.xdut.xcell_t10.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t10.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t11.gate_p) v(xdut.xcell_t11.gate_n) @n.xdut.xcell_t11.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t11.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t12.gate_p) v(xdut.xcell_t12.gate_n)
+ @n.xdut.xcell_t12.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t12.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t13.gate_p) v(xdut.xcell_t13.gate_n) @n.xdut.xcell_t13.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t13.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t14.gate_p) v(xdut.xcell_t14.gate_n)
+ @n.xdut.xcell_t14.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t14.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_b1.gate_p) v(xdut.xcell_b1.gate_n) @n.xdut.xcell_b1.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_b1.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_b0.gate_p) v(xdut.xcell_b0.gate_n)
+ @n.xdut.xcell_b0.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_b0.xswitch_n.nsg13_lv_nmos[ids]
alter vselect dc=0
dc vrelease 0 1 1
wrdata code_0.txt v(outp) v(outn) v(xdut.ck) v(xdut.msp) v(xdut.msn) v(xdut.xcell_t0.gate_p)
+ v(xdut.xcell_t0.gate_n) @n.xdut.xcell_t0.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t0.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t1.gate_p) v(xdut.xcell_t1.gate_n)
+ @n.xdut.xcell_t1.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t1.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t2.gate_p) v(xdut.xcell_t2.gate_n) @n.xdut.xcell_t2.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t2.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t3.gate_p) v(xdut.xcell_t3.gate_n)
+ @n.xdut.xcell_t3.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t3.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t4.gate_p) v(xdut.xcell_t4.gate_n) @n.xdut.xcell_t4.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t4.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t5.gate_p) v(xdut.xcell_t5.gate_n)
+ @n.xdut.xcell_t5.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t5.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t6.gate_p) v(xdut.xcell_t6.gate_n) @n.xdut.xcell_t6.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t6.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t7.gate_p) v(xdut.xcell_t7.gate_n)
+ @n.xdut.xcell_t7.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t7.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t8.gate_p) v(xdut.xcell_t8.gate_n) @n.xdut.xcell_t8.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t8.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t9.gate_p) v(xdut.xcell_t9.gate_n)
+ @n.xdut.xcell_t9.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t9.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t10.gate_p) v(xdut.xcell_t10.gate_n) @n.xdut.xcell_t10.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t10.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t11.gate_p) v(xdut.xcell_t11.gate_n)
+ @n.xdut.xcell_t11.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t11.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t12.gate_p) v(xdut.xcell_t12.gate_n) @n.xdut.xcell_t12.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t12.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t13.gate_p) v(xdut.xcell_t13.gate_n)
+ @n.xdut.xcell_t13.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t13.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t14.gate_p) v(xdut.xcell_t14.gate_n) @n.xdut.xcell_t14.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t14.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_b1.gate_p) v(xdut.xcell_b1.gate_n)
+ @n.xdut.xcell_b1.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_b1.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_b0.gate_p) v(xdut.xcell_b0.gate_n) @n.xdut.xcell_b0.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_b0.xswitch_n.nsg13_lv_nmos[ids]
alter vselect dc=1
dc vrelease 0 1 1
wrdata code_63.txt v(outp) v(outn) v(xdut.ck) v(xdut.msp) v(xdut.msn) v(xdut.xcell_t0.gate_p)
+ v(xdut.xcell_t0.gate_n) @n.xdut.xcell_t0.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t0.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t1.gate_p) v(xdut.xcell_t1.gate_n)
+ @n.xdut.xcell_t1.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t1.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t2.gate_p) v(xdut.xcell_t2.gate_n) @n.xdut.xcell_t2.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t2.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t3.gate_p) v(xdut.xcell_t3.gate_n)
+ @n.xdut.xcell_t3.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t3.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t4.gate_p) v(xdut.xcell_t4.gate_n) @n.xdut.xcell_t4.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t4.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t5.gate_p) v(xdut.xcell_t5.gate_n)
+ @n.xdut.xcell_t5.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t5.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t6.gate_p) v(xdut.xcell_t6.gate_n) @n.xdut.xcell_t6.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t6.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t7.gate_p) v(xdut.xcell_t7.gate_n)
+ @n.xdut.xcell_t7.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t7.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t8.gate_p) v(xdut.xcell_t8.gate_n) @n.xdut.xcell_t8.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t8.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t9.gate_p) v(xdut.xcell_t9.gate_n)
+ @n.xdut.xcell_t9.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t9.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t10.gate_p) v(xdut.xcell_t10.gate_n) @n.xdut.xcell_t10.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t10.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t11.gate_p) v(xdut.xcell_t11.gate_n)
+ @n.xdut.xcell_t11.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t11.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t12.gate_p) v(xdut.xcell_t12.gate_n) @n.xdut.xcell_t12.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t12.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_t13.gate_p) v(xdut.xcell_t13.gate_n)
+ @n.xdut.xcell_t13.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_t13.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_t14.gate_p) v(xdut.xcell_t14.gate_n) @n.xdut.xcell_t14.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_t14.xswitch_n.nsg13_lv_nmos[ids] v(xdut.xcell_b1.gate_p) v(xdut.xcell_b1.gate_n)
+ @n.xdut.xcell_b1.xswitch_p.nsg13_lv_nmos[ids] @n.xdut.xcell_b1.xswitch_n.nsg13_lv_nmos[ids]
+ v(xdut.xcell_b0.gate_p) v(xdut.xcell_b0.gate_n) @n.xdut.xcell_b0.xswitch_p.nsg13_lv_nmos[ids]
+ @n.xdut.xcell_b0.xswitch_n.nsg13_lv_nmos[ids]
rusage everything
.endc
.end
