* mmdac6 macro
.subckt mmdac6 vdd vss vref clk rst_n pd mode0 mode1
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1
+ outp outn dclk ready

xcore vdd vss vref clk rst_n mode0 mode1
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1
+ ref_en prebias bias_en outp outn dclk
+ mmdac6_core

xsequencer vdd vss dclk rst_n pd ref_en prebias bias_en ready mmdac6_sequencer

* enable lines, about 200 um each from the sequencer to the reference, bias and array
cref_en ref_en vss 30f
cprebias prebias vss 15f
cbias_en bias_en vss 30f
.ends mmdac6
