* mmdac6 macro bench fixture
.include benches/fixture.spice

* power-down request
rpd pd_src pd 100

xdut vdd 0 vref clk rst_n pd mode0 mode1
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1
+ outp outn dclk ready
+ mmdac6

* ready pin load
rready ready ready_pin 100
cready ready_pin 0 50f
