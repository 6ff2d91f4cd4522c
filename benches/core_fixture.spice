* mmdac6 core bench fixture
.include benches/fixture.spice

* enables through the sequencer's drive impedance
rref_en ref_en_src ref_en 1k
rbias_en bias_en_src bias_en 1k
rprebias prebias_src prebias 1k

xdut vdd 0 vref clk rst_n mode0 mode1
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1
+ ref_en prebias bias_en outp outn dclk
+ mmdac6_core
