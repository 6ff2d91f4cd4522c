// Stand-in set of round values for the sequencer logic bench, not taken from a block run

// reference and bias lines
vterm = 1.2;
reference_current = 63.5e-6;
output_voltage = 1.0;
prebias_level = 1.0;
prebias_tau_ns = 0.1;
loop_tau_ns = 3.0;
node_tau_ns = 3.0;
slew_per_ns = 1.0;
handover_level = 1.0;
vbc_final = 0.65;
vbc_capacitance = 5e-12;
vbn_final = 0.4;
vbn_capacitance = 5e-12;
unit_threshold = 0.0;

// clock tree
dclk_delay_ns = 0.4;

// thermometer cells, 4 LSB each
cell_current[0] = 254e-6;
cell_current[1] = 254e-6;
cell_current[2] = 254e-6;
cell_current[3] = 254e-6;
cell_current[4] = 254e-6;
cell_current[5] = 254e-6;
cell_current[6] = 254e-6;
cell_current[7] = 254e-6;
cell_current[8] = 254e-6;
cell_current[9] = 254e-6;
cell_current[10] = 254e-6;
cell_current[11] = 254e-6;
cell_current[12] = 254e-6;
cell_current[13] = 254e-6;
cell_current[14] = 254e-6;

// d_b[1], 2 LSB
cell_current[15] = 127e-6;

// d_b[0], 1 LSB
cell_current[16] = 63.5e-6;

// output conductance, a few nS a cell
cell_conductance[0] = 4e-9;
cell_conductance[1] = 4e-9;
cell_conductance[2] = 4e-9;
cell_conductance[3] = 4e-9;
cell_conductance[4] = 4e-9;
cell_conductance[5] = 4e-9;
cell_conductance[6] = 4e-9;
cell_conductance[7] = 4e-9;
cell_conductance[8] = 4e-9;
cell_conductance[9] = 4e-9;
cell_conductance[10] = 4e-9;
cell_conductance[11] = 4e-9;
cell_conductance[12] = 4e-9;
cell_conductance[13] = 4e-9;
cell_conductance[14] = 4e-9;
cell_conductance[15] = 2e-9;
cell_conductance[16] = 1e-9;

// gate delays after the clk edge
cell_rise_ns[0] = 0.4;
cell_rise_ns[1] = 0.4;
cell_rise_ns[2] = 0.4;
cell_rise_ns[3] = 0.4;
cell_rise_ns[4] = 0.4;
cell_rise_ns[5] = 0.4;
cell_rise_ns[6] = 0.4;
cell_rise_ns[7] = 0.4;
cell_rise_ns[8] = 0.4;
cell_rise_ns[9] = 0.4;
cell_rise_ns[10] = 0.4;
cell_rise_ns[11] = 0.4;
cell_rise_ns[12] = 0.4;
cell_rise_ns[13] = 0.4;
cell_rise_ns[14] = 0.4;
cell_rise_ns[15] = 0.4;
cell_rise_ns[16] = 0.4;
cell_fall_ns[0] = 0.4;
cell_fall_ns[1] = 0.4;
cell_fall_ns[2] = 0.4;
cell_fall_ns[3] = 0.4;
cell_fall_ns[4] = 0.4;
cell_fall_ns[5] = 0.4;
cell_fall_ns[6] = 0.4;
cell_fall_ns[7] = 0.4;
cell_fall_ns[8] = 0.4;
cell_fall_ns[9] = 0.4;
cell_fall_ns[10] = 0.4;
cell_fall_ns[11] = 0.4;
cell_fall_ns[12] = 0.4;
cell_fall_ns[13] = 0.4;
cell_fall_ns[14] = 0.4;
cell_fall_ns[15] = 0.4;
cell_fall_ns[16] = 0.4;
