# mmdac6 datasheet

mmdac6 is a 6-bit, 400 MS/s current-steering DAC hard macro on IHP SG13G2, made for the transmitter of a TV-band radio. It sinks 4 mA full scale differentially from two 50 ohm loads that you terminate off the macro to a rail called vterm here. Each of its 17 switch cells multiplies its data bit by a mode pair in a Gilbert-type latch, so one NMOS switch pair gives NRZ, return-to-complement (RC) or return-to-complement-with-reset (RCR) output. RC and RCR put usable images up to 800 MHz. Between bursts you can power the macro down, and its sequencer brings full-scale current back in a bounded time and tells you so on the ready pin.

The macro uses sg13_lv MOS, rppd resistors and cap_cmim capacitors only, on one supply.

```
 vref ──► reference ──vbp,vbpc──► bias ──vbn,vbc──► unit_array ──i_t[14:0],i_b[1:0]──► switch_cell x17 ──► outp,outn ──► 50 ohm to vterm
            ▲ ref_en,prebias        ▲ ref_en,bias_en   ▲ ref_en,bias_en (clamps)            ▲ d_t,d_b  ▲ ck,msp,msn
 rst_n,pd ──► sequencer ───────────────────────────────────────────────────► ready          │
                 ▲ dclk                                                                      │
 clk 800 MHz, mode[1:0], rst_n ──► mode_generator ──────────────────────────────────────────┘ ──► dclk (pin)
```

The reference forces vref across an rppd sense resistor, and the bias block copies that current into the unit array's gate lines. The array holds 63 unit sources of one LSB each, grouped as 15 thermometer units of 4 LSB, one of 2 LSB and one of 1 LSB. The mode generator divides the 800 MHz clk into the 400 MHz sample clock and the mode pair, and the sequencer, the only logic, steps the reference and bias out of power-down.

## Pins

The pins are those of the `mmdac6` subcircuit in `cells/mmdac6.spice`.

| pin | direction | function |
|---|---|---|
| vdd | supply | macro supply, analog and logic |
| vss | supply | ground |
| vref | input | 0.30 V reference voltage, into an OTA gate |
| clk | input | 800 MHz CMOS clock, 50% duty, both edges used |
| rst_n | input | reset, active low, clears the sequencer, the divider and the mode register and holds the macro powered down |
| pd | input | power-down request, active high, asynchronous |
| mode0, mode1 | input | output mode (mode1, mode0): 00 NRZ, 01 RC, 10 RCR, 11 taken as NRZ |
| d_t0 to d_t14 | input | thermometer data, 4 LSB each |
| d_b1 | input | binary data, 2 LSB |
| d_b0 | input | binary data, 1 LSB |
| outp | output | current output, sinks c LSB for code c |
| outn | output | current output, sinks 63 - c LSB for code c |
| dclk | output | 400 MHz data clock, launch data and mode on its rising edge |
| ready | output | high once full-scale current is released after a wake |

For code c you set d_t0 up to d_t(k-1) high, with k the integer part of c/4, and put the two low bits of c on d_b1 and d_b0. The 4 MSBs must be decoded to thermometer code off the macro.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| vref | 0.30 V |
| clk | 800 MHz, 50% duty |
| sample rate | 400 MS/s |
| output load | 50 ohm to vterm and 0.5 pF on each of outp and outn |
| vterm | 1.2 V nominal |

Every image figure was simulated with an exact 50% clk duty. The falling clk edge sets RCR's quarter-1 boundary, so a duty error moves that boundary by the same time and changes the RCR image.

Every figure below was simulated at the three corners of the table that follows. vterm moves with the corner, which takes the termination rail's own tolerance into the headroom.

| corner | process | vdd | temperature | vterm |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | 1.2 V |
| ss_cold | slow, worst-case passives | 1.08 V | -40 C | 1.14 V |
| ff_hot | fast, best-case passives | 1.32 V | 85 C | 1.26 V |

## Timing

A sample starts at the rising edge of the internal sample clock ck, the sample edge. Each sample has four quarters of 625 ps, one for each clk edge. dclk rises half a sample (1.25 ns) before the sample edge, so if you launch data and mode on the rising edge of dclk, you have 1.25 ns of setup and of hold, less your own launch delay.

| mode | quarter 0 | quarter 1 | quarter 2 | quarter 3 |
|---|---|---|---|---|
| NRZ | data | data | data | data |
| RC | data | data | complement | complement |
| RCR | data | complement | both switches on | both switches on |

Every mode starts a sample with data, so a mode change takes effect at a sample edge without a glitch. The mode register loads at the sample edge, but the decode of the quarter-1 edge reads the mode pins directly. mode0 and mode1 must therefore be stable from the sample edge until after the quarter-1 edge, 625 ps later, which a launch on the rising edge of dclk gives you.

### Reset

rst_n clears the divider, the mode register and the sequencer at once. Its release goes through a synchroniser that samples it on the falling clk edges. You should let rst_n rise on a rising clk edge or up to 200 ps after it, which keeps it at least 400 ps from the falling edges. Only the release on the rising edge itself has been simulated. The first sample edge after reset is the first rising clk edge after the falling edge that releases the synchroniser, and ck shows it about 0.5 ns later inside the macro (0.25 ns more at ss_cold). While reset is held, dclk stays high and ck follows clk, so that a few clk cycles in reset set every data latch of the switch cells to a rail.

### Power-down and wake

pd high clears the sequencer's outputs without a clock. The reference and bias shut down, every gate line is clamped, both switches of every cell turn off, and ready falls. You can then stop clk.

To wake the macro, you start clk with rst_n high and then release pd. The sequencer runs on dclk. A two-flop synchroniser takes the release of pd, and the sequencer then counts dclk cycles as follows.

| step | dclk cycles after the synchroniser | time at 400 MHz |
|---|---|---|
| prebias, the reference's pass device diode-connected | 0 to 8 | 0 to 20 ns |
| reference loop closed | 8 | 20 ns |
| bias_en, unit sources released | 40 | 100 ns |
| ready rises | 64 | 160 ns |

clk must run from before the release of pd until ready has risen, because every step is counted on dclk. After ready you can send samples. The wake times are measured figures, in the section on wake and ready below.

## Figures

The table lists every figure that the sign-off holds to a limit, with its worst corner and margin. The source says whether the figure comes from the model, from transistors (schematic blocks with the extracted array), or from the extracted array alone.

<!-- figures begin -->
Figures of CI run of 9db38f9, generated by `make results` from that run's `values.csv` files; do not edit.

| row | what | limit | worst | where | margin | source | status |
|---|---|---|---|---|---|---|---|
| wake_time | power-down release to within 0.5 LSB of the final full-scale current, static full-scale NRZ code, transistors with the sequencer | <= 500 ns | 137.3 ns | ff_hot | 73% | transistors, extracted array | met |
| powerdown_current | current from all macro supplies in power-down, clock stopped, sequencer powered, taken from a transient | <= 5 uA | 1.924 uA | ff_hot | 62% | transistors, extracted array | met |
| supply_sensitivity | full-scale current change as the macro supply moves from 1.08 to 1.32 V, at the corner's process and temperature | <= 1 % | 0.6785 % | ff_hot | 32% | transistors, extracted array | met |
| stability | phase margin of the reference loop (Miller OTA, pass device, rppd resistor) with its real load | >= 60 deg | 64.99 deg | ff_hot | 8% | transistors, schematic | met |
| full_scale | full-scale differential output current of the whole core, NRZ | 3.92 to 4.08 mA | 4.024 mA | tt | 1% | transistors, extracted array | met |
| function_corners | endpoint INL of a 64-code ramp through the whole core at 400 MS/s, nominal devices | <= 0.5 LSB | 0.002599 LSB | ss_cold | 99% | transistors, extracted array | met |
| inl | endpoint INL, untrimmed, worst of fixed-seed mismatch runs, with the extracted unit array | <= 0.5 LSB | 0.0836 LSB | tt sample 10 | 83% | transistors, extracted array | met |
| dnl | DNL, untrimmed, worst of fixed-seed mismatch runs, with the extracted unit array | <= 0.3 LSB | 0.05732 LSB | tt sample 7 | 81% | transistors, extracted array | met |
| rc_image | RC image at fs-f0 against the NRZ fundamental, less sinc(f/2fs)*sin(pi*f/2fs)/sinc(f0/fs) | -2 to 2 dB | 0.007123 dB | tt | 100% | transistors, extracted array | met |
| rcr_image | RCR image at 2fs-f0 against the NRZ fundamental, less 0.5*sinc(f/4fs)*sin(pi*f/4fs)/sinc(f0/fs) | -2 to 2 dB | -0.07375 dB | ss_cold | 96% | transistors, extracted array | met |
| power | power from the macro supply and the termination rail together, whole macro with the sequencer, RC mode, full-scale tone | <= 19 mW | 8.408 mW | tt | 56% | transistors, extracted array | met |
| sfdr | NRZ SFDR across the first Nyquist zone, model, with unit errors from the extracted array | >= 42 dBc | 48.24 dBc | tt sample 19 | 15% | model, unit currents of the extracted array | met, stretch |
| model_agreement | wake-up time of the real-number model against the transistors at the same corner, both from the wake bench | <= 15 % | 7.21 % | ff_hot | 52% | model against transistors | met |
| logic_bench | failed checks of the self-checking sequencer bench around the model | <= 0 | 0  | tt |  | model, logic only | met |
| logic_reset | sequencer outputs unknown after reset, Icarus | <= 0 | 0  | tt |  | model, logic only | met |
| flow_violations | detailed-route DRC violations of the sequencer in the kit's stock OpenROAD flow | <= 0 | 0  | tt |  | routed sequencer | met |
| flow_setup | worst setup slack of the routed sequencer, slow and fast corners, 5% derate | >= 0 ns | 1.056 ns | tt |  | routed sequencer | met |
| flow_hold | worst hold slack of the routed sequencer, slow and fast corners, 5% derate | >= 0 ns | 0.1261 ns | tt |  | routed sequencer | met |
| powerdown_total | power-down current from the macro supply and the termination rail together, clock stopped | <= 5 uA | 2.743 uA | ff_hot | 45% | transistors, extracted array | met |
| ready_after_settling | ready rises after the output current has settled within 0.5 LSB | >= 0 ns | 30.84 ns | ff_hot |  | transistors, extracted array | met |
| wake_glitch | net differential output charge from the release of pd to 1 ns after bias_en, before the array carries current, static full-scale NRZ code; the limit, set before the first run, is the charge of one LSB held for one sample | -0.16 to 0.16 pC | 0.08506 pC | ff_hot | 47% | transistors, extracted array | met |
| full_scale_spread | sigma over mean of the full-scale current over fixed-seed mismatch runs of the reference, bias and array | <= 0.01 | 0.008441  | tt, sigma/mean of 10 samples | 16% | transistors, extracted array | met |
| ota_bias | input-pair tail current of the reference's OTA, within 30% of its 20 uA design value over the corners, as the plan's reference section asks of the OTA's bias | 14 to 26 uA | 26.77 uA | ff_hot | -3% | transistors, schematic | missed, pending |
| model_wake | wake-up time of the real-number model alone, its parameters from the block runs at the same corner | <= 500 ns | 131 ns | ss_cold | 74% | model | met |
| noise_floor | highest output noise density from 1 to 200 MHz, .noise estimate at a static full-scale code, below the quantisation noise of an ideal 6-bit converter at 400 MS/s | <= -121 dBFS/Hz | -133.1 dBFS/Hz | ff_hot | 10% | transistors, extracted array | met |
| gate_timing | half the range of the switch-gate mid-level crossings about the clk pin's edges, every gate of the 17 cells through NRZ, RC and RCR with data and mode changes | <= 20 ps | 103.5 ps | ss_cold | -418% | transistors, extracted array | missed, pending |
| steer_spread | half the range of the steering instants, where gate_p and gate_n cross, about the clk pin's edges, every swap of the 17 cells through data changes, RC's complement and RCR's quarter 1 and mode swaps | <= 20 ps | 17.11 ps | ss_cold | 14% | transistors, extracted array | met |
| steer_direction | mean steering instant of p-to-n swaps less that of n-to-p swaps, whose difference puts a second harmonic on the output | -10 to 10 ps | -4.209 ps | ss_cold | 58% | transistors, extracted array | met |
| nrz_sfdr | NRZ SFDR over the first Nyquist zone from the images bench's 128-sample record of the 46.875 MHz tone, transistors with the extracted array; ideal 6-bit codes give 47.7 dBc | >= 45 dBc | 47.62 dBc | ff_hot | 6% | transistors, extracted array | met |
| model_image_difference | largest difference between the model's and the transistors' RC and RCR image errors at 46.875 MHz, the model's parameters from the array and cells runs of the same corner | <= 0.2 dB | 0.05171 dB | ss_cold | 74% | transistors, extracted array | met |
| model_sfdr_difference | difference between the model's and the transistors' NRZ SFDR over the first Nyquist zone at 46.875 MHz | <= 2 dB | 0.06159 dB | ff_hot | 97% | transistors, extracted array | met |
| gate_skew | worst cell-to-cell range of one switch-gate edge | <= 10 ps | 1.264 ps | ss_cold | 87% | transistors, extracted array | met |
| array_inl | endpoint INL over the 64 codes from the DC currents of the extracted array's 17 outputs, its bias lines and outputs held as the bias block and switch cells hold them, worst of 10 fixed-seed mismatch runs | <= 0.5 LSB | 0.08603 LSB | tt sample 5 | 83% | extracted array | met |
<!-- figures end -->

The transistor figures come from ngspice with every analog block as transistors. The unit array is the drawn one, simulated from its extraction. The other analog blocks are schematics with the kit's junction areas and estimated wire loads, and the wake, power-down and power benches simulate the sequencer as its synthesised standard cells.

## Full-scale range

Full scale is vref over the rppd sense resistor, times the array's mirror ratio, so it follows the resistor's corner. The nominal full scale is 4.024 mA at tt, 3.661 mA at ss_cold (-9.0%) and 4.486 mA at ff_hot (+11.5%) (linearity bench, CI run of 719133b). Over 10 fixed-seed mismatch samples at tt it spreads from 3.975 to 4.085 mA, a sigma of 0.84% of the mean (fullscale bench, CI run of 719133b). One sample in ten lies above 4.08 mA. If your system needs full scale closer than this, you must trim vref.

Full scale is proportional to vref, 13.4 mA/V at tt. Noise on vref reaches the output with a gain of 12.2 mA/V at 10 MHz at tt (noise bench, CI run of 719133b), so 1 nV/sqrt(Hz) on vref gives about 12 pA/sqrt(Hz) at the output.

## Linearity

![INL and DNL over the mismatch samples](linearity.png)

The worst INL over the 10 samples is 0.084 LSB and the worst DNL is 0.057 LSB, against limits of 0.5 and 0.3 LSB (linearity bench, tt, CI run of 719133b). Each sample's levels are the sums of the cells' currents at the operating points of codes 0 and 63. A sample whose operating points do not converge plays the 64-code NRZ ramp at 400 MS/s instead, which sample 3 did in that run. The nominal ramp gives 0.0011 LSB at tt. The drawn array's own configuration gives a worst INL of 0.086 LSB over its 10 samples from the operating point of its 17 outputs (array bench, CI run of 719133b).

## Images

![Spectra of NRZ, RC and RCR](spectra.png)

With a 46.875 MHz full-scale tone, the RC image at fs - f0 lies within 0.008 dB of its ideal level at every corner, and the RCR image at 2fs - f0 lies +0.063 dB from its ideal level at tt, -0.074 dB at ss_cold and +0.061 dB at ff_hot, against a limit of 2 dB (images bench, CI run of 719133b). The records are simulated with a 20 ps maximum step, because a 50 ps step read the RCR image 0.55 dB high at ss_cold, and halving 20 ps moved no image error there by more than 0.031 dB (hand runs of the images bench at ss_cold on the circuit of 2c2869b, before the fix of the exits). A cell leaves RCR's both-on quarters by releasing a steer line at once, while every other change must first pull a line down, so the mode generator holds msn through each exit until the cell's data has settled (design notes, mode generator). The ideal levels, relative to the NRZ fundamental, are sinc(f/2fs)·sin(πf/2fs)/sinc(f0/fs) for RC (-2.94 dB) and 0.5·sinc(f/4fs)·sin(πf/4fs)/sinc(f0/fs) for RCR (-9.30 dB), with f the image frequency. The spectra have the resolution of the 128-sample record, 3.125 MHz.

The NRZ record is simulated as two halves of 64 samples, each led in by the 8 tone samples before it, and the halves are joined before the spectrum is taken; the bench fails if the two halves differ by more than 0.1 LSB over the sample where they meet. The tone's second half plays the complement of its first, so RC and RCR are simulated for their first half only, and their image bins, which are odd, are taken with the second half as the negative of the first. Every run checks this on its own NRZ record, whose fundamental from the first half alone must agree with the whole record's within 0.05 dB (at most 0.0001 dB in that run).

| corner | NRZ SFDR, first Nyquist zone | second harmonic | third harmonic |
|---|---|---|---|
| tt | 47.63 dBc | -66.04 dBc | -65.80 dBc |
| ss_cold | 47.64 dBc | -66.12 dBc | -64.21 dBc |
| ff_hot | 47.63 dBc | -66.63 dBc | -66.70 dBc |

The tone's own 6-bit codes give 47.69 dBc, with the second harmonic at -66.72 dBc, so the NRZ output is within 0.1 dB of what its codes allow at every corner (images bench, CI run of 719133b). Before the switch cell's slave latch was changed, the same record gave 46.1 dBc at tt and 41.3 dBc at ss_cold, each set by the second harmonic (design review, R18). At 184.4 MHz (59 cycles in 128 samples), where the second harmonic aliases to 31.25 MHz, the NRZ SFDR is 44.18 dBc at tt and 44.24 dBc at ss_cold against 44.18 dBc for the codes, with the second harmonic at -58.5 and -60.7 dBc (`make high-tone` on a clean clone of cb4a66c, with the images bench's earlier 50 ps step; it was not run again on the current circuit and step).

## Wake and ready

![Wake from power-down at each corner](wake.png)

| corner | output within 0.5 LSB | ready | ready after settling |
|---|---|---|---|
| tt | 136.4 ns | 168.4 ns | 32.0 ns |
| ss_cold | 136.6 ns | 168.9 ns | 32.3 ns |
| ff_hot | 137.3 ns | 168.1 ns | 30.9 ns |

Times are from the release of pd, with a static full-scale NRZ code (wake bench, CI run of 719133b). The output current is smoothed over one sample, and its final value is the mean over 100 ns that start 1 us after the release. The limit is 500 ns at every corner. ready rises at least 30.8 ns after the output has settled, so you can start sending samples on ready without further delay.

Both switches of every cell are held on from the release of the reference to that of the bias lines, and the array outputs are precharged from the supply, so the recharge at wake is common mode. Each switch gate also drives an always-off device on the other output, which cancels three quarters of the overlap charge that the gates pull out of one output as the cells leave both-on. From the release of pd to 1 ns after bias_en the outputs carry a net differential charge of -0.016 pC at tt, -0.013 pC at ss_cold and +0.085 pC at ff_hot, with a peak of at most 0.26 mA (wake bench, CI run of 719133b), against 0.16 pC, one LSB held for one sample. Without the cancelling devices the charge was -0.176 pC at tt (CI run of da76058).

## Power

| mode | macro supply | termination rail | total | corner |
|---|---|---|---|---|
| RC, full-scale tone | 3.58 mW | 4.83 mW | 8.41 mW | tt |
| NRZ, full-scale tone | 1.81 mW | 4.83 mW | 6.64 mW | tt |
| RCR, full-scale tone | 6.70 mW | 4.83 mW | 11.54 mW | tt |
| sequencer alone, clocked, ready high | 0.103 mW | | | tt |

The power bench averages both rails over 24 samples of a full-scale 46.875 MHz tone at tt. In CI it runs the core once in RC mode with the sequencer's enables held high, and beside it the synthesised sequencer on its own, woken and clocked at 400 MHz; the macro supply figure adds the sequencer's 103 uW, and the dclk load of the sequencer is on the core run (CI run of 719133b). The NRZ and RCR rows come from `make power-modes`, which adds those core runs, on the circuit of da76058 (a work tree of 73387ff whose circuit is the same), before the switch cell's overlap cancellers, which raised the RC power from 8.26 to 8.41 mW; `make power-modes` was not run again. The RC power was 8.16 mW in the CI run of 5bc70d8, before the switch cell's twin slave latch and clocked keepers. The limit is 19 mW at tt, and the row binds RC mode. RC and RCR switch every cell in every sample whatever its data, while NRZ switches a cell only when its data changes; the mode generator and its clock lines run in every mode. RCR draws the most from the macro supply. A likely cause is that in its reset halves both steer lines of every cell are held low against their weak PMOS loads (design notes, switch cell), which draws current for the whole half; that share was not measured on its own. The termination rail carries the full-scale current in every mode, so its share is the same in all three.

## Power-down current

| corner | macro supply | termination rail | total |
|---|---|---|---|
| tt | 0.170 uA | 0.016 uA | 0.186 uA |
| ss_cold | 0.017 uA | 0.0001 uA | 0.017 uA |
| ff_hot | 1.914 uA | 0.819 uA | 2.733 uA |

The current is taken with pd high, the clock stopped after 4 cycles and the sequencer powered, averaged over 20 ns (powerdown bench, CI run of 719133b). The termination rail's share is leakage from vterm through the off switches and the off array into vss, about a third of the total at ff_hot. The switch cells' clocked keepers and the array outputs' precharge devices came with a rise of the macro supply's share at ff_hot from 1.65 uA (CI run of 5bc70d8) to 1.91 uA (CI run of cb4a66c), and it is 1.92 uA in the CI run of 719133b. The limit of 5 uA holds for the macro supply alone and for the sum with the termination rail, and ff_hot is the worst corner of both.

## Output noise floor

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The noise floor below is therefore an estimate from a small-signal `.noise` analysis at a static full-scale code, with every group steered to outp through its switch device into 50 ohm to vterm. It leaves out the noise of the clock and data paths, the jitter of the sample edge and any noise that the switching folds into the band. The 50 ohm loads and the vref source are noiseless in this analysis, so the figures are the macro's own current noise.

| corner | at 10 MHz | at 100 MHz | highest, 1 to 200 MHz | mean, 1 to 200 MHz |
|---|---|---|---|---|
| tt | 475 pA/sqrt(Hz) | 120 pA/sqrt(Hz) | -134.4 dBFS/Hz | -141.7 dBFS/Hz |
| ss_cold | 363 pA/sqrt(Hz) | 188 pA/sqrt(Hz) | -135.8 dBFS/Hz | -140.5 dBFS/Hz |
| ff_hot | 570 pA/sqrt(Hz) | 115 pA/sqrt(Hz) | -133.1 dBFS/Hz | -140.3 dBFS/Hz |

Full scale here is a sine with a differential peak of 4 mA, so 0 dBFS is (4 mA)²/2 (noise bench, CI run of 719133b). The reference's OTA gives most of the noise, because its input noise reaches the output times the full-scale mirror ratio of 63. The noise falls above a few tens of MHz, where the reference loop and the bias lines filter it. The floor lies more than 12 dB below the quantisation noise of an ideal 6-bit converter at 400 MS/s (about -121 dBFS/Hz).

## Real-number model

You can simulate the macro in a system testbench with `model/mmdac6_model.sv`, which contains the sequencer RTL `rtl/mmdac6_sequencer.sv` itself. The model has the macro's logic pins, and its outputs outp_current and outn_current are reals in amperes, the current that each output pin sinks from its load. It needs SystemVerilog real ports (Icarus Verilog 13 serves) and a parameter file `mmdac6_model_parameters.svh` on its include path. `make model-parameters CORNER=tt` writes that file for one corner from three short transistor runs of the reference, bias, extracted array and switch cells, and each line of it names the run that made it.

The model wakes as the circuit does, from the same sequencer, and its wake time agrees with the transistors within the figures of the model_agreement row above. Each cell moves its whole current with the output's step response that the cells block run measured for that kind of change (a data swap, a mode swap on either clk edge, entering or leaving RCR's both-on quarters) and that direction, its charge at the instant measured for that cell, and splits it evenly while both gates are on. The responses come from a run in which all 17 cells change together. It leaves out clock jitter and noise.

| figure | value | source |
|---|---|---|
| wake, model against transistors | 130.2 against 136.4 ns at tt, 131.0 against 136.6 ns at ss_cold, 127.4 against 137.3 ns at ff_hot (error 4.5, 4.1 and 7.2%) | wake bench, CI run of 719133b |
| ready after the pd release, model | 165.5 ns at tt, 165.7 ns at ss_cold, 165.4 ns at ff_hot | wake bench, CI run of 719133b |
| RC and RCR image errors at 46.875 MHz, model against transistors | RC +0.020, +0.012 and +0.016 dB against +0.007, -0.005 and +0.002 dB; RCR +0.115, -0.022 and +0.105 dB against +0.063, -0.074 and +0.061 dB at tt, ss_cold and ff_hot | images bench, CI run of 719133b |
| NRZ SFDR at 46.875 MHz, model against transistors | 47.68, 47.68 and 47.68 dBc against 47.65, 47.66 and 47.62 dBc at tt, ss_cold and ff_hot | images bench, CI run of 719133b |
| NRZ SFDR over four tones from 12 to 180 MHz, worst tone | 48.2 to 48.4 dBc over 20 mismatch samples at tt, worst at 180.4 MHz, against 48.3 dBc for ideal 6-bit codes | model_sfdr bench, CI run of 719133b |
| the same without the code's quantisation | 52.2 to 71.5 dBc | model_sfdr bench, CI run of 719133b |
| INL and DNL of the model's ramp | at most 0.090 and 0.085 LSB over the same 20 samples | model_sfdr bench, CI run of 719133b |
| INL and DNL over 1,000 mismatch samples, the model before it steered at measured instants | every seed within 0.5 and 0.3 LSB, worst 0.19 and 0.11 LSB | `make records` on a clean clone of 151cd87 ([model records](model_records.md)), not run again |

## Sequencer

The sequencer is synthesised to the kit's standard cells, and the wake, power and power-down benches simulate that netlist as transistors. The same netlist goes through the kit's stock OpenROAD flow. A self-checking testbench runs the RTL inside the real-number model through every step and every order of pd, rst_n, clock stops and mode changes that you can give it.

| figure | value | source |
|---|---|---|
| failed checks of the sequencer testbench | 0 of 41,775 | sequencer bench, CI run of 719133b |
| outputs unknown after reset | 0 | sequencer bench, CI run of 719133b |
| detailed-route violations | 0 | flow bench, CI run of 719133b |
| worst setup slack, 5% derate | 1.056 ns at the slow corner (1.900 ns at the fast one) | flow bench, CI run of 719133b |
| worst hold slack, 5% derate | 0.126 ns at the fast corner (0.299 ns at the slow one) | flow bench, CI run of 719133b |

The flow places the synthesised netlist as it is and adds its own clock-tree and port buffers (12 cells), which the transistor benches do not simulate. Its parasitics are the flow's own extraction at nominal RC for both corners.

## Sign-off CPU time

The CI run of 9db38f9 took 25.6 minutes of wall time on an 8-core machine, and `time` over the whole run counted 165.7 CPU-minutes for every process it started. No run took more than 8.5 CPU-minutes (the wake bench at ff_hot, getrusage) and no ngspice analysis more than 7.6 minutes of elapsed time (the wake bench at ff_hot), against the 25 that the project allows a run. The README lists the time of every run.
