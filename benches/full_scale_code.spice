* static full-scale code, NRZ
vmode0 mode0_src 0 0
vmode1 mode1_src 0 0
vd_t0 d_t0_src 0 {vdd}
vd_t1 d_t1_src 0 {vdd}
vd_t2 d_t2_src 0 {vdd}
vd_t3 d_t3_src 0 {vdd}
vd_t4 d_t4_src 0 {vdd}
vd_t5 d_t5_src 0 {vdd}
vd_t6 d_t6_src 0 {vdd}
vd_t7 d_t7_src 0 {vdd}
vd_t8 d_t8_src 0 {vdd}
vd_t9 d_t9_src 0 {vdd}
vd_t10 d_t10_src 0 {vdd}
vd_t11 d_t11_src 0 {vdd}
vd_t12 d_t12_src 0 {vdd}
vd_t13 d_t13_src 0 {vdd}
vd_t14 d_t14_src 0 {vdd}
vd_b1 d_b1_src 0 {vdd}
vd_b0 d_b0_src 0 {vdd}
