# mmdac6

mmdac6 is a 6-bit, 400 MS/s current-steering DAC hard macro on IHP SG13G2 for the transmitter of a TV-band radio. It delivers 4 mA full scale differentially into two 50 ohm loads that are terminated off the macro to a 1.2 V rail. Each of its 17 switch cells multiplies its data bit by a mode pair in a Gilbert-type latch, so one NMOS switch pair gives NRZ, return-to-complement (RC) or return-to-complement-with-reset (RCR) output, and usable images reach 800 MHz. Between bursts the reference and bias shut down, and a sequencer brings full-scale current back in a bounded time.

The macro uses sg13_lv MOS, rppd and cap_cmim only, on one supply of 1.08 to 1.32 V, from -40 to 85 C.

```
 vref ──► reference ──vbp,vbpc──► bias ──vbn,vbc──► unit_array ──i_t[14:0],i_b[1:0]──► switch_cell x17 ──► outp,outn ──► 50 ohm to vterm
            ▲ ref_en,prebias        ▲ ref_en,bias_en   ▲ ref_en,bias_en (clamps)            ▲ d_t,d_b  ▲ ck,msp,msn
 rst_n,pd ──► sequencer ───────────────────────────────────────────────────► ready          │
                 ▲ dclk                                                                      │
 clk 800 MHz, mode[1:0], rst_n ──► mode_generator ──────────────────────────────────────────┘ ──► dclk (pin)
```

## Results

<!-- results begin -->
No run yet.
<!-- results end -->

## Figures and how they are measured

Every figure comes from ngspice with every analog block as transistors (schematic netlists with the kit's junction areas and estimated wire loads). The wake, power-down and power benches also simulate the sequencer as its synthesised standard cells. No block is drawn yet, so the INL and DNL rows are measured on the schematic array, not on the extracted one that the specification asks for.

| bench | circuit | what it does | figures |
|---|---|---|---|
| wake | macro | releases pd at 10 ns with a static full-scale NRZ code and runs to 400 ns | wake_ns, ready_ns |
| powerdown | macro | holds pd, clocks 4 cycles after reset, stops the clock and averages the supply current over 20 ns, failing if a storage node is off its rail | idd_ua |
| power | macro | wakes, then plays 64 samples of the full-scale tone in RC mode and averages both rails | power_mw, supply_mw |
| supply | core | static full-scale code at 1.08, 1.2 and 1.32 V | fs_change_pct |
| stability | reference and bias | Middlebrook loop break at the sense resistor | phase_margin_deg |
| linearity | core | 64-code ramp at 400 MS/s in NRZ mode | ifs_ma, inl_lsb, dnl_lsb |
| images | core | 128-sample tone in NRZ, RC and RCR, three parallel runs | rc_image_error_db, rcr_image_error_db |

ifs_ma is half the change of the differential output current from code 0 to code 63. The wake time is measured on the outp current smoothed over one sample, from the pd release to the last time it leaves a band of 0.5 LSB around its final value (the mean of the last 100 ns). Every bench prints the CPU time of its ngspice runs as cpu_s.

A 50 ns slice of the core cost 21 CPU-minutes at ss_cold in the first timing run, so every window is as short as its figure allows. The wake deck stops at 400 ns rather than the 1 us that was planned, so a wake time above about 290 ns cannot be measured and fails the run. The power deck averages 64 samples of the tone rather than 128.

## Set-up

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, two commands do all the set-up. The first runs every bench of the whole macro at the typical corner, and the second passes the tests:

```
make typical
make test
```

`make test` runs the measurement scripts' tests with pytest and the sequencer's Icarus testbench. It needs Python 3.11 or newer with the packages in `requirements.txt`. `.ci/run` installs those, builds from source, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and then runs `make test`.

While designing, you can run one bench at one corner:

```
make bench BENCH=linearity CORNER=ss_cold
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, the only macro supply |
| vref | input | 0.30 V reference from the system |
| clk | input | 800 MHz clock, both edges used, stopped in power-down |
| rst_n | input | reset, active low, holds the macro powered down |
| pd | input | power-down request, active high, asynchronous |
| mode[1:0] | input | 00 NRZ, 01 RC, 10 RCR, 11 taken as NRZ |
| d_t[14:0] | input | thermometer data, 4 LSB each |
| d_b[1:0] | input | binary data, 2 LSB and 1 LSB |
| dclk | output | 400 MHz data clock, data and mode launched on its rising edge |
| ready | output | high once full-scale current is released |
| outp, outn | output | current outputs, code c puts c LSB on outp and 63 - c LSB on outn |

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each leaf block, and the levels `mmdac6_core` and `mmdac6` |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks and their fixtures |
| `scripts/` | synthesis, measurement and report scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the sequencer testbench |
| `doc/` | design notes and the design review |
