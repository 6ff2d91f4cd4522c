mmdac6 power-down current, clock stopped
.include cells/mmdac6_core.spice
.include cells/mmdac6.spice
.include benches/macro_fixture.spice

* power-down held, static full-scale code
vpd pd_src 0 {vdd}
.include benches/full_scale_code.spice

* stop the clock low after four cycles past reset
.param clock_pulses={ceil(trelease/tclk) + 4}
.param tstop_clock={clock_pulses*tclk}
.csparam twindow={tstop_clock + 40n}

.tran 10p {tstop_clock + 60n} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&twindow" > timing.txt
wrdata powerdown.txt i(vsupply) i(vtermination) v(xdut.xcore.xmodes.sync_q) v(xdut.xcore.xmodes.phase_a) v(xdut.xcore.xmodes.phase_b) v(xdut.xcore.xmodes.rc) v(xdut.xcore.xmodes.rcr) v(xdut.xcore.ck) v(xdut.xcore.msp) v(xdut.xcore.msn) v(dclk) v(xdut.ref_en) v(xdut.prebias) v(xdut.bias_en) v(ready)
wrdata powerdown_cell_t0.txt v(xdut.xcore.xcell_t0.master_in) v(xdut.xcore.xcell_t0.master) v(xdut.xcore.xcell_t0.master_b) v(xdut.xcore.xcell_t0.qb) v(xdut.xcore.xcell_t0.q) v(xdut.xcore.xcell_t0.steer_p_b) v(xdut.xcore.xcell_t0.steer_n_b) v(xdut.xcore.xcell_t0.gate_p) v(xdut.xcore.xcell_t0.gate_n)
wrdata powerdown_cell_t1.txt v(xdut.xcore.xcell_t1.master_in) v(xdut.xcore.xcell_t1.master) v(xdut.xcore.xcell_t1.master_b) v(xdut.xcore.xcell_t1.qb) v(xdut.xcore.xcell_t1.q) v(xdut.xcore.xcell_t1.steer_p_b) v(xdut.xcore.xcell_t1.steer_n_b) v(xdut.xcore.xcell_t1.gate_p) v(xdut.xcore.xcell_t1.gate_n)
wrdata powerdown_cell_t2.txt v(xdut.xcore.xcell_t2.master_in) v(xdut.xcore.xcell_t2.master) v(xdut.xcore.xcell_t2.master_b) v(xdut.xcore.xcell_t2.qb) v(xdut.xcore.xcell_t2.q) v(xdut.xcore.xcell_t2.steer_p_b) v(xdut.xcore.xcell_t2.steer_n_b) v(xdut.xcore.xcell_t2.gate_p) v(xdut.xcore.xcell_t2.gate_n)
wrdata powerdown_cell_t3.txt v(xdut.xcore.xcell_t3.master_in) v(xdut.xcore.xcell_t3.master) v(xdut.xcore.xcell_t3.master_b) v(xdut.xcore.xcell_t3.qb) v(xdut.xcore.xcell_t3.q) v(xdut.xcore.xcell_t3.steer_p_b) v(xdut.xcore.xcell_t3.steer_n_b) v(xdut.xcore.xcell_t3.gate_p) v(xdut.xcore.xcell_t3.gate_n)
wrdata powerdown_cell_t4.txt v(xdut.xcore.xcell_t4.master_in) v(xdut.xcore.xcell_t4.master) v(xdut.xcore.xcell_t4.master_b) v(xdut.xcore.xcell_t4.qb) v(xdut.xcore.xcell_t4.q) v(xdut.xcore.xcell_t4.steer_p_b) v(xdut.xcore.xcell_t4.steer_n_b) v(xdut.xcore.xcell_t4.gate_p) v(xdut.xcore.xcell_t4.gate_n)
wrdata powerdown_cell_t5.txt v(xdut.xcore.xcell_t5.master_in) v(xdut.xcore.xcell_t5.master) v(xdut.xcore.xcell_t5.master_b) v(xdut.xcore.xcell_t5.qb) v(xdut.xcore.xcell_t5.q) v(xdut.xcore.xcell_t5.steer_p_b) v(xdut.xcore.xcell_t5.steer_n_b) v(xdut.xcore.xcell_t5.gate_p) v(xdut.xcore.xcell_t5.gate_n)
wrdata powerdown_cell_t6.txt v(xdut.xcore.xcell_t6.master_in) v(xdut.xcore.xcell_t6.master) v(xdut.xcore.xcell_t6.master_b) v(xdut.xcore.xcell_t6.qb) v(xdut.xcore.xcell_t6.q) v(xdut.xcore.xcell_t6.steer_p_b) v(xdut.xcore.xcell_t6.steer_n_b) v(xdut.xcore.xcell_t6.gate_p) v(xdut.xcore.xcell_t6.gate_n)
wrdata powerdown_cell_t7.txt v(xdut.xcore.xcell_t7.master_in) v(xdut.xcore.xcell_t7.master) v(xdut.xcore.xcell_t7.master_b) v(xdut.xcore.xcell_t7.qb) v(xdut.xcore.xcell_t7.q) v(xdut.xcore.xcell_t7.steer_p_b) v(xdut.xcore.xcell_t7.steer_n_b) v(xdut.xcore.xcell_t7.gate_p) v(xdut.xcore.xcell_t7.gate_n)
wrdata powerdown_cell_t8.txt v(xdut.xcore.xcell_t8.master_in) v(xdut.xcore.xcell_t8.master) v(xdut.xcore.xcell_t8.master_b) v(xdut.xcore.xcell_t8.qb) v(xdut.xcore.xcell_t8.q) v(xdut.xcore.xcell_t8.steer_p_b) v(xdut.xcore.xcell_t8.steer_n_b) v(xdut.xcore.xcell_t8.gate_p) v(xdut.xcore.xcell_t8.gate_n)
wrdata powerdown_cell_t9.txt v(xdut.xcore.xcell_t9.master_in) v(xdut.xcore.xcell_t9.master) v(xdut.xcore.xcell_t9.master_b) v(xdut.xcore.xcell_t9.qb) v(xdut.xcore.xcell_t9.q) v(xdut.xcore.xcell_t9.steer_p_b) v(xdut.xcore.xcell_t9.steer_n_b) v(xdut.xcore.xcell_t9.gate_p) v(xdut.xcore.xcell_t9.gate_n)
wrdata powerdown_cell_t10.txt v(xdut.xcore.xcell_t10.master_in) v(xdut.xcore.xcell_t10.master) v(xdut.xcore.xcell_t10.master_b) v(xdut.xcore.xcell_t10.qb) v(xdut.xcore.xcell_t10.q) v(xdut.xcore.xcell_t10.steer_p_b) v(xdut.xcore.xcell_t10.steer_n_b) v(xdut.xcore.xcell_t10.gate_p) v(xdut.xcore.xcell_t10.gate_n)
wrdata powerdown_cell_t11.txt v(xdut.xcore.xcell_t11.master_in) v(xdut.xcore.xcell_t11.master) v(xdut.xcore.xcell_t11.master_b) v(xdut.xcore.xcell_t11.qb) v(xdut.xcore.xcell_t11.q) v(xdut.xcore.xcell_t11.steer_p_b) v(xdut.xcore.xcell_t11.steer_n_b) v(xdut.xcore.xcell_t11.gate_p) v(xdut.xcore.xcell_t11.gate_n)
wrdata powerdown_cell_t12.txt v(xdut.xcore.xcell_t12.master_in) v(xdut.xcore.xcell_t12.master) v(xdut.xcore.xcell_t12.master_b) v(xdut.xcore.xcell_t12.qb) v(xdut.xcore.xcell_t12.q) v(xdut.xcore.xcell_t12.steer_p_b) v(xdut.xcore.xcell_t12.steer_n_b) v(xdut.xcore.xcell_t12.gate_p) v(xdut.xcore.xcell_t12.gate_n)
wrdata powerdown_cell_t13.txt v(xdut.xcore.xcell_t13.master_in) v(xdut.xcore.xcell_t13.master) v(xdut.xcore.xcell_t13.master_b) v(xdut.xcore.xcell_t13.qb) v(xdut.xcore.xcell_t13.q) v(xdut.xcore.xcell_t13.steer_p_b) v(xdut.xcore.xcell_t13.steer_n_b) v(xdut.xcore.xcell_t13.gate_p) v(xdut.xcore.xcell_t13.gate_n)
wrdata powerdown_cell_t14.txt v(xdut.xcore.xcell_t14.master_in) v(xdut.xcore.xcell_t14.master) v(xdut.xcore.xcell_t14.master_b) v(xdut.xcore.xcell_t14.qb) v(xdut.xcore.xcell_t14.q) v(xdut.xcore.xcell_t14.steer_p_b) v(xdut.xcore.xcell_t14.steer_n_b) v(xdut.xcore.xcell_t14.gate_p) v(xdut.xcore.xcell_t14.gate_n)
wrdata powerdown_cell_b1.txt v(xdut.xcore.xcell_b1.master_in) v(xdut.xcore.xcell_b1.master) v(xdut.xcore.xcell_b1.master_b) v(xdut.xcore.xcell_b1.qb) v(xdut.xcore.xcell_b1.q) v(xdut.xcore.xcell_b1.steer_p_b) v(xdut.xcore.xcell_b1.steer_n_b) v(xdut.xcore.xcell_b1.gate_p) v(xdut.xcore.xcell_b1.gate_n)
wrdata powerdown_cell_b0.txt v(xdut.xcore.xcell_b0.master_in) v(xdut.xcore.xcell_b0.master) v(xdut.xcore.xcell_b0.master_b) v(xdut.xcore.xcell_b0.qb) v(xdut.xcore.xcell_b0.q) v(xdut.xcore.xcell_b0.steer_p_b) v(xdut.xcore.xcell_b0.steer_n_b) v(xdut.xcore.xcell_b0.gate_p) v(xdut.xcore.xcell_b0.gate_n)
rusage everything
.endc
.end
