# Design notes

Each note records a design failure met on the way, with its cause and its fix. The figures come from hand runs of the block named, unless a note names a sign-off bench.

## Reference

**First-stage gain of 3.** A plain NMOS mirror behind the degenerated input pair gave a first-stage gain of 3 and 2.5 mV of systematic offset. The fix was a low-voltage cascoded load, a cascode on the second stage and a trimmed width of the second-stage device.

**Miller capacitor charged in power-down.** The Miller capacitor held 1.2 V in power-down, and recharging it at wake pushed vbp to vdd after prebias, which cost about 100 ns. Its plate is now held at vdd in power-down and precharged during prebias.

**OTA unbiased through prebias.** A 10 uA bias branch needed 25 to 40 ns to pull its gate line off the clamp at ss_cold. The branch now runs at 30 uA.

**OTA bias outside the plan's 30%.** The OTA's bias comes from a PMOS diode and an rppd resistor from vdd alone, so the supply, the diode's Vsg and the resistor all move its current the same way: the input-pair tail carries 19.4 uA at tt, 13.2 uA at ss_cold (-32%) and 26.8 uA at ff_hot (+38%), against the plan's 30% of its 20 uA design value (stability bench, which now prints the tail current for the ota_bias row). The supply alone moves the voltage across the resistor by about 17% and the resistor moves by about 10% at the corners, so a branch from vdd leaves only a few percent for the diode. Four changes were tried, each in the stability deck at the three corners and in the model's block run of the extracted array, whose operating point includes the reference (hand runs). (1) The resistor set 13 uA, and a quarter copy of the pass device, whose current is vref over the sense resistor, sank the other 16 uA from the same diode through an NMOS mirror. The tail moved by -23% and +26% around 20.0 uA and the phase margin rose to 77.9, 86.4 and 68.3 deg, but the block run's operating point at ss_cold no longer converged (plain Newton, gmin stepping, source stepping and the transient operating point all failed), although a sweep of vdd from 0 V reached the expected point; the wake bench at ss_cold failed on that block run. Copies of 2 to 6 um failed there, only 1.5 um (about 4 uA, too little to matter) converged, and putting the second stage's load on a line of its own did not help. (2) The same copy with 10 to 30 kohm in series with the sink converged at some sizes but failed at 18 of 24 neighbouring sizes of the copy, the bias resistor and the series resistor, so convergence was left to chance. (3) More degeneration on the copy, 0.2 or 0.3 V, converged on 14 of 15 sizes with 0.3 V, but the copy (24 um over a 36 um resistor, with 10 kohm in series with the sink) then sank only about 8 uA, which left -28.6% and +32.8%, and 0.2 V gave -25.5% and +28.6% but failed at ss_cold on 10 of 12 sizes. (4) The bias of the first attempt with ngspice's transient operating point ramping every source over 2 us: the block run's first point converged, with the sense node at 0.2994 V, but its second point, 0.2 V of vterm further on, did not converge from the first, where the kept circuit's does. That the block run's operating point is so hard to reach with the copy, while a sweep of vdd reaches it, suggests that the copy's loop leaves the operating point close to singular at ss_cold; this was not analysed further. None was kept, and the row stays open in the pending list.

**The phase margin read +280 deg for a loop with -80.** With the bias of the first attempt above, the planted small Miller capacitor gave a margin of +279.6 deg at tt, which the row would have passed: the continuous phase of the loop jumped by 360 deg where the gain fell fast between two points of the sweep. The stability deck now reads the principal phase at the crossover as a lag of 0 to 360 deg, which gave -80.4 deg there, and prints no margin unless the loop's phase at the start of the sweep lies between -95 and +10 deg, where that reading holds. With the kept bias the figures are the same as before (88.8 deg at ss_cold, hand run).

**Slew capped at 11 V/us.** When vbp is pulled down, the sense node cannot go below 0 V, so the 0.3 V input range capped the slew. The pass device and its 4 x Iref copies now have 0.1 V of rppd degeneration, which gives 22 V/us at ss_cold.

**Second-stage leakage.** The second-stage device leaked 136 nA at ff_hot in power-down. A minimum-length foot switch cut it. On this kit the minimum-length devices leak least (2.6 nA/um at L = 0.13 um against about 15 nA/um at 1 um), because the threshold of the low-voltage NMOS falls as L grows.

**Pass device at the saturation knee.** After degeneration the pass device sat at the knee at ss_cold. The vbpc diode was lengthened to 6 um and the upper resistor cut to 0.3 of the sense resistor.

**Full-scale spread of 2.3% from the OTA offset.** Over the 10 fixed-seed samples the full scale spread from 3.91 to 4.18 mA. Load current mismatch divided by the low Gm1 (39 uS) gave most of the 6.9 mV offset sigma, and the two tail sources times the 39 kohm degeneration resistor about 3 mV. Gm1 and the Miller capacitor were both raised about 2.5 times (7.4 kohm of degeneration, 1.25 pF), which keeps the crossover and the input-limited slew, and the loads (16u/3u) and the input pair (20u/2u) were made larger. The offset sigma is now 1.8 mV and the full-scale sigma 0.87% of the mean (fullscale bench, 10 samples at tt, schematic array).

**Systematic offset from high-overdrive loads.** Loads of 8u/6u and 6u/10u raised the mirror node to about 0.6 V, while stage1 stays at the second stage's Vgs. The unequal drain voltages of the input devices then gave +6 and +29 mV of systematic offset through channel-length modulation, and 12u/6u loads cost 6 degrees of phase margin at ff_hot through the mirror pole. The loads now stay near the old Vgs (16u/3u), and the inputs use L = 2 um.

**Ablation runs change the draws.** Turning one device's mismatch off (mm_ok=0) changed what the same seeds gave elsewhere, so an ablation run cannot give one block's share of a seed's spread. Shares were taken instead by dividing each sample's full scale by (1 + offset/vref).

## Unit array

**Cascode length.** A minimum-length cascode (8u/0.13u) was tried for its lower off current (18 nA a unit at ff_hot against 68 nA) and its lower overdrive. It needs vbc about 0.1 V higher than the bias block can give with its plain PMOS copy at ss_cold, which left the unit drains at 0.09 to 0.16 V, in triode, and raised the full-scale change over supply to about 3%. The array and the bias replicas use 8u/0.4u. The off current of the array flows from the termination rail through the outputs, not from the macro supply.

**vbc capacitor too large for the generator.** The kit's Magic MIM generator draws at most 30 um a side, so it cannot draw the schematic's 38 x 38 um vbc decoupling plates. Each plate is now two parallel 26.8 x 26.8 um capacitors, in the netlist and in the layout, with the same 2.2 pF.

**Weak vbn clamp.** A 4 um clamp held vbn at 79 mV with 350 uA pushed in at ss_cold. At 8 um with four fingers it holds 36 mV.

**Mismatch seeds ignored.** A second `.option seed=N` after the mismatch header was ignored in hand runs, and every seed gave the same draw. The header's own seed line must be the one that changes.

## Sequencer

**Outputs reported undriven.** Yosys `check -assert` reported the outputs as undriven after mapping because the Liberty cells had no port directions. The library is now loaded with `read_liberty -lib` before synthesis.

**Unknown outputs after reset.** With rst_n set low in its declaration, the flops' asynchronous clear never saw an edge in Icarus, and the outputs stayed unknown until the first dclk edge. The testbench now asserts reset from an unknown level.

**Ready lagged the current by 170 ns.** The sequencer raised ready 307 ns after the release of pd, while the output had settled 135 ns after it at every corner. ready now comes 64 dclk cycles after the synchroniser, 60 ns after bias_en, and the wake bench prints the margin between the settled current and ready.

## Benches

**Reset released inside the synchroniser's window.** The fixture released rst_n 150 ps after a falling clk edge, while the internal clk lines still lagged the pin by about 150 ps. At tt the synchroniser let go at 2.26 ns and at ff_hot at 3.39 ns, so every sample edge at ff_hot came one clk period after the benches' schedule. The data pins then changed 116 ps after the sampling edge, and the linearity windows at ff_hot straddled the output steps (DNL of 0.30 LSB at step 0). rst_n now rises on a rising clk edge, half a clk period from either falling edge. Every transient post script finds the synchroniser's release and the ck edges in its own waveforms and fails when the first sample edge or any edge of its record lies more than 500 ps from where the bench put it. The linearity post also fails when a code moves by more than 0.1 LSB between the two halves of its window.

**Ramp codes read while still ringing at ss_cold.** With the new settled-window check, the first CI run with the drawn array failed the ramp at ss_cold: four codes moved by up to 0.103 LSB between the halves of their window, which then ran from 40% to 90% of the sample. At ss_cold the ck edge comes about 250 ps late and the output step rings until about 55% of the sample. Each code is now read from 60% to 95%, where every corner is flat to within 0.06 LSB, and the check stays at 0.1 LSB.

## Simulation time

**A 50 ns slice of the core costs 21 CPU-minutes at ss_cold.** The first job of the design was to time a 50 ns transient of `mmdac6_core` at ss_cold on one thread, with an 800 MHz clock, RC mode and a full-scale tone (hand run, first-cut blocks of every leaf, `reltol=1e-4`, 5 ps output step). It took 1,278 s for 10,773 time points, which is 426 CPU-minutes a microsecond, seven times the plan's worst estimate. Two causes were found. The output step of the `.tran` line also caps the internal step in ngspice, and `reltol=1e-4` halves the step again. With a 25 ps cap the same slice took 14 minutes, and a 5 ns slice at tt took 62 s of transient with `reltol=1e-4` and 29 s with the default `reltol=1e-3`, whose outputs agreed with the tighter run within 1 mV on average. The benches therefore run with the default tolerance and an explicit maximum step, and the switch cells, which hold three quarters of the core's devices, are the place to cut device count.

**Macro decks spent most of their time factoring.** With the synthesised sequencer the macro's matrix has about 6,150 equations, and the default sparse ordering filled in about 60,000 entries. KLU and trapezoidal steps are now set for every bench of the macro configuration. The 64-code ramp at tt fell from 10.9 to 6.6 CPU-minutes and the three image runs at ss_cold from 27.5 to 14 CPU-minutes each, with the same figures (hand runs on the schematic array and the 34-transistor switch cell).

**Wake tail paid for the clock.** A wake run to 1.1 us with the clock running would cost over an hour at ss_cold. The clock now stops 200 ns after the release of pd, once ready is up, because a static NRZ code needs no clock. The tail then costs about 1,800 time points at a 500 ps maximum step, and the final value is the mean of a window that starts 1 us after the release.

**Power run over 25 CPU-minutes.** The power deck, which wakes the macro and then averaged 64 samples of the tone, took 25.6 CPU-minutes in the CI run of a02cac2, because it starts last and runs beside the nine images runs. It now averages 32 samples. In that run the first 32 samples gave 8.168 mW against 8.173 mW for all 64, because in RC mode every cell switches twice a sample whatever its data, and the next CI run took 22.1 CPU-minutes.

**Runs over 25 CPU-minutes again.** In the CI run of 151cd87 the power run took 28.9 CPU-minutes and six of the nine images runs 26 to 28, against 22.1 and at most 21.8 in the run before the model. Each model, wake and model_sfdr run started its three block runs side by side, so with signoff's eight bench runs in flight the machine held up to about twenty ngspice processes on eight cores, and every run's CPU time grew with the crowding (a model_sfdr sample took 2.2 CPU-minutes there against 1.4 on a quiet machine). The block runs now run one after another and the wake bench runs its transistor deck before them, so that each bench run holds one process except the images bench with its three. The power run averages 24 samples, which gave 8.163 mW against 8.168 mW for 32 in that run.

**Runs over 25 CPU-minutes in every crowded CI run.** In the CI runs of 973ca97 and 0b9f75f the power run took 29.2 and 27.6 CPU-minutes and most images runs 23 to 29, about twice their CPU time on a quiet machine, although every one of them held a single ngspice process after the block runs were serialised. The crowding itself costs CPU time on this machine: eight copies of one small deck took 1.43 times and sixteen copies 1.70 times the CPU seconds of one copy alone (hand runs of a 400-stage RC-diode line), so each run needs to stay near 12 CPU-minutes on a quiet machine to stay under 25 in CI. Two changes followed. The images bench now runs each mode's 128-sample record as two halves of 64 samples, three processes at a time, and joins them before taking the harmonic, which is the same record; at tt the halves took 6.8 to 8.1 CPU-minutes each beside about eight other processes, against 23 to 26 for a whole mode in CI. The power deck spent three quarters of its 16 CPU-minutes (quiet, at tt, for 9,600 time points of 28 ps) in the wake before ready, and a larger maximum step did not help: 200 ps and 500 ps gave the same 9,576 time points, because the clock edges set the step. The power bench now runs the core with its enables high, which needs no wake, and with the synthesised sequencer on a rail of its own so that its clock pins load dclk as in the macro, and takes the sequencer's own current from a run of the sequencer alone after ready. At tt the sum gave 8.1631 mW against 8.1626 mW from the whole-macro deck, whose figure it replaces (scratch run against the CI run of 0b9f75f), with 5.9 CPU-minutes for the RC core run and 2.2 for the sequencer run beside about nine other processes.

**The joined halves did not meet at the seam.** With a lead that held the code before the half, the second half's first three samples differed from the same samples of a whole record by 0.08, 0.07 and 0.03 LSB in NRZ, taken over whole samples, and by nothing over their settled part (0.4 to 0.9 of the sample). A lead that plays the four samples before the half left the seam at 0.04, 0.09 and 0.002 LSB in NRZ, RC and RCR at tt, against the bench's own limit of 0.1 LSB, so the difference is not the codes but the switching that a run has not yet done: after four samples the part of each sample where the gates switch is still settling. The first half of a whole record carried the same error. The lead is now eight samples, in the images and the power bench.

**The CPU-minutes of the crowded runs were elapsed minutes.** The deck benches, the images halves and the power runs report ngspice's total analysis time, and that figure is the elapsed time of the analysis, not its CPU time: at tt in the CI run of 6b2390a the six images halves reported 4,641 s of analysis time against 2,748 s of user and system time that getrusage counted for the same ngspice processes. The overruns of the notes above (the power run's 25.6, 28.9, 29.2 and 27.6 minutes and the images runs' 23 to 29) are therefore elapsed minutes, which include the time a run waited for a core, and their CPU time was lower; the split into halves and core runs was still needed to bring their elapsed time under 25 minutes. The README's table of run times now says which figure each bench prints. In the CI run of 6b2390a the longest run by CPU time was the wake bench at ff_hot with 15.6 minutes (getrusage), the longest elapsed analysis an images half with 14.1 minutes, and `time` over the whole CI run counted 354 CPU-minutes in 49.7 minutes of wall time.

**Extracted array four times the devices.** Magic extracts every finger as its own device, and the dummy ring as 216 devices with every terminal on vss, so the drawn array came out as 609 devices against 132 in the schematic. `scripts/reduce_extraction.py` drops the devices whose four terminals share one net, which is exact, and joins parallel fingers into one device with the sum of their junctions on each net, as the schematic draws them. Every capacitor of the extraction is kept. A 64-code ramp at tt gave 4.024 mA of full scale and an INL of 0.006 LSB on both netlists. It took 678 CPU-seconds on Magic's netlist, with about twelve other simulations on the machine, and 371 CPU-seconds on the reduced one, with about three (linearity bench, hand runs). The macro benches simulate the reduced netlist, and the array's own configuration simulates Magic's netlist as it is.

**Static linearity from operating points.** A mismatch sample's INL and DNL are DC figures, but the 64-code ramp spent 333 CPU-seconds on them (seed 1 at tt, hand run). Operating points of the core with its data held are cheap only if the cells' slave latches, which hold with ck low, can be set without a new parse. `.nodeset` on q and qb did not hold them: the operating points went through gmin stepping, and every cell came out at q = 1 whatever its data. Stepping the code inside one DC sweep kept the latches but failed to converge at most code changes, and the gmin stepping that followed made a 64-code sweep cost 424 s. The bench now pulls each qb to the complement of its data through a current of 1 mS times (1 - release), sweeps release from 0 to 1, and reads codes 0 and 63 at release = 1, where every gate is checked at its rail. Each cell's current is read from its switch pair, and the 64 levels are the sums of the cells that a code turns on. On seed 1 this gave an INL of 0.0578 LSB at code 41 and a DNL of 0.0429 LSB at step 55, the 64-code sweep 0.0578 and 0.0429, and the ramp 0.0574 and 0.0434 at the same code and step, for 13 CPU-seconds.

**A mismatch sample's operating points did not converge.** In the CI run of 73387ff, sample 9 of the linearity bench stopped at its operating points (gmin and source stepping failed, and the transient operating point stopped on a step too small), so the inl and dnl rows had no value there. A sample whose operating points do not converge now plays the 64-code ramp instead, and any other ngspice failure still fails. In the CI run of da76058 sample 9 took the ramp (7.5 CPU-minutes with the failed attempt, INL 0.076 LSB) and the other nine took 0.4 to 1.4 CPU-minutes.

**The switch cell's fix cost a sixth more CPU.** The twin slave adds 10 transistors to each of the 17 cells, about 15% of the core's 1,191 transistors, and every core bench pays for it. No simulator setting cut the images halves without moving their figures: trtol 14 moved the sample means by 0.058 LSB, and longer maximum steps were slower (hand runs of a 12-sample slice at tt). The tone's second half plays the complement of its first, so RC and RCR now run only their first half, and their odd bins, where the images lie, are taken with the second half as the negative of the first. NRZ still runs both halves and checks the assumption in every run (README, bench windows). That takes two of the six images runs of each corner away.

## Switch cell

**Switch cell too costly to simulate.** The first switch cell used 82 transistors, with local buffers on ck, msp and msn, a split complementary pull-up network behind the Gilbert quad and a cross-coupled NAND gate driver. The 17 cells held three quarters of the core's devices, and a 64-code ramp cost 22 CPU-minutes at tt. The cell was redrawn with 34 transistors: a static transmission-gate flop, the Gilbert quad as a differential cascode voltage switch with weak cross-coupled PMOS loads, and one skewed inverter on each switch gate. Together with dropping the array's dummy ring from the simulated netlist, the same ramp costs 9.3 CPU-minutes (linearity bench, tt). In RCR both steer lines are pulled low against the weak loads, so both switches are on for the reset half, as intended.

**Glitch at a data edge.** When the mode pair and the flop output change at the same sample edge, a cell whose data changes shows its old data for about the flop's clock-to-output delay (about 150 ps in a single-cell hand run with the mode pair on ck's edge). The mode generator delays msp and msn behind ck by a chain that was matched to the first cell's clock-to-data path. The match has not been measured again with the 34-transistor cell. The images bench at tt puts both images within 0.21 dB of their ideal levels, so the remaining glitch does not move the rows.

**The 34-transistor cell misses the 20 ps edge target.** In a hand run with the mode generator, its rising gate edges lead the falling ones by about 210 ps at tt and 300 ps at ss_cold, so the edges spread from -130 to +159 ps about the quarter boundaries at tt, and at ss_cold the RC and RCR quarters are not settled at mid-quarter. The cause is the 0.8 um NMOS that discharges about 60 fF of switch gate, together with a msp and msn delay chain matched to the first cell's slower flop. The image rows still hold at every corner (CI run), but the target is open. The first cell met it (within 20 ps at every corner, cells within 7 ps) at twice the CPU cost.

**Rising gate edges lead falling ones.** A released steer line can rise only after the other line has fallen, through a 0.5 um load, and a 0.8 um NMOS then discharged about 60 fF of switch gate, so falls trailed rises by about 210 ps at tt. The gate-driver NMOS is now 4 um, the loads 1 um, the quad 2.4 um and the tails 3 um, which cut the spread about the boundaries from +-149 ps to +-85 ps at tt (timing bench). What remains has three parts. After a mode-pair swap the fall comes about 115 ps after the rise, because the released line must also charge the tail node through the quad. Falls out of RCR's both-on quarters need no such sequencing, so they come up to 140 ps earlier than swap falls. On a data edge the lead depends on whether q or qb moves first (61 against 92 ps). Split quad stacks with the mode devices on top gave 66 ps but slowed the swaps, cutting the load supply with msp and msn in the both-on quarters gave about 200 ps, complementary AOI22 pull-ups (40 transistors) gave 90 ps, and a four-stage msp/msn chain glitched where data and mode change together. A fifth attempt made q and qb change together in a differential slave latch and built each steer line as a static AOI22 with its own PMOS pull-up, with PMOS that hold an idle tail high and a shorter msp/msn chain (46 transistors). It reached +-18.7 ps at tt, but +-51.5 ps at ss_cold, and at ff_hot the gates crossed at only 55% of vdd. Its rise lead comes from a PMOS pull-up racing the NMOS quad, a ratio that does not track the corners, and the mode-pair edges then depend on a delay chain matched to the cell's clock-to-data path within a few picoseconds. It was not kept. A sixth attempt delayed every gate fall by a fixed gate delay after its rise (58 transistors) and gave +-52.5 ps at tt and +-94.2 ps at ss_cold, because the two-stage msp/msn chain brought the mode pair 45 to 80 ps ahead of the data. A seventh built each side as a transmission-gate multiplexer fed by local copies of msp and msn (62 transistors) and came closest, +-22.8 ps at tt, +-31.5 ps at ss_cold and +-19.9 ps at ff_hot, with the gates crossing at 68 to 71% of vdd. RCR exits that come with a data change still fell 15 to 20 ps late at ss_cold, and a smaller rise lead lowered the crossing toward 45%, so meeting 20 ps with a high crossing needs gate edges about twice as fast as the 31 ps of this cell. Neither was kept, and the target of 20 ps is still open (pending list). The same work found that clk_c rises earlier against the clk pin than clk_t, which makes msp fall 10 to 20 ps earlier at quarter-1 boundaries than at quarter-2 ones; a slower xclk_c_pre NMOS removes it (0.55 um made the ss_cold operating point fail). This is now mended in the kept cell with 0.7 um (see the note on clk_c below).

**Second harmonic from the slave latch.** The NRZ output of the images bench carried a second harmonic of -46.1 dBc at tt and -41.3 dBc at ss_cold, where the 6-bit codes give -66.7 dBc. The timing bench, which now prints each swap's steering instant (where gate_p and gate_n cross), found every cell steering 56 ps later at tt and 117 ps later at ss_cold on a 1-to-0 data change than on a 0-to-1 change. A probe of one cell at tt showed why. qb came from the slave's storage node 123 to 141 ps after ck, and q an inverter later (190 to 227 ps). On a 0-to-1 change the falling qb released steer_n_b first, and it rose 65 ps after q pulled steer_p_b down. On a 1-to-0 change q still held steer_p_b low after qb had pulled steer_n_b down, and steer_p_b rose 120 ps after it. Four changes were run in the timing bench at the three corners.

1. q and qb from twin clocked inverters on the master's two nodes, with a weak static keeper. Data swaps then steered within 1.2 to 1.8 ps of each other in both directions, but the mode pair, delayed by a chain matched to the old flop, steered 80 to 170 ps after the data, so the steering instants spread +-53.1, +-85.0 and +-39.3 ps at tt, ss_cold and ff_hot.
2. The same with the msp and msn chain two inverters shorter. The spread fell to +-18.1, +-32.7 and +-15.1 ps. The swaps at quarter 2 still came 50 to 60 ps late at ss_cold, because ck falls at that boundary and leaves q and qb held by the weak keeper alone, while the quad's gate charge pulls on them.
3. Clocked keepers as strong as the clocked inverters. The spread was +-19.1 ps at tt and +-10.7 ps at ff_hot, but at ss_cold every cell glitched at the falling ck edge. qb's clocked inverter read master_in, which the opening master changes before ck_b closes the slave's pull-up.
4. qb's clocked inverter reads master_b, an inverter after master, so both inputs of the slave change at least an inverter after master_in, and the clocked keepers are 0.6 and 0.4 um. This cell was kept (46 transistors). The steering instants spread +-8.8, +-16.4 and +-6.8 ps, p-to-n swaps steer -3.1, -6.3 and -1.4 ps after n-to-p ones, and the data swaps alone differ by 0.2, 0.3 and 0.1 ps.

With the wake's both-on term added to the mode generator's output gates (note on the one-sided charge at every wake, under Model), the timing deck's operating point at ss_cold no longer converged (gmin and source stepping failed, and the transient operating point stopped on a step too small). With ref_en on the gate's device next to the output and bias_en_b below it, it converges. The first stage after the NAND in the msp and msn chain is now half width, which moves the mode pair 10 to 15 ps later. The kept circuit gives +-9.8, +-17.3 and +-9.4 ps of steering spread and -0.6, -3.2 and +0.5 ps of direction at tt, ss_cold and ff_hot (hand runs of the timing bench).

With the mode pair now close to the data, a cell that leaves RCR's both-on quarters with a data change shows its old data for a moment, because leaving both-on releases a steer line at once, while a swap must first pull the other line down. In the timing bench's record the output dips by 0.9 mA at tt and 3.3 mA at ss_cold for about 150 ps before it steps (hand runs). The old chain, which brought the mode pair 80 to 170 ps after the data, had no such dip, but missed the steering rows by far. Output drivers for msp and msn with a strong PMOS and a weak NMOS (2 and 10 um), so that the pair rises early and falls late, removed the dip at tt, but the steering spread rose to +-19.9 ps at tt and +-37.2 ps at ss_cold, so they were not kept. The mode generator now holds msn through every exit from both-on until q and qb have settled (note on the RCR image under Mode generator).

**Overlap charge at the exit from both-on (R14).** With both switches held on through the wake and the outputs precharged, -0.18 pC was left on the differential output at tt, because the gates that fall as the cells leave both-on at bias_en pull their overlap charge out of one output only. Each gate now also drives an always-off NMOS whose source and drain sit on the other output, so every gate edge moves the same charge on both outputs. At full size (half the switch width, so its two overlaps match the switch's drain overlap) the wake charge was +0.037 pC at tt, and the steering spread at ss_cold rose from +-17.3 to +-19.8 ps, because every gate carries about 5 fF more. At three eighths of the switch width the wake charge is -0.016, -0.006 and +0.078 pC at tt, ss_cold and ff_hot, and the spread at ss_cold +-19.3 ps (hand runs of the wake and timing benches). The same devices cancel the feedthrough of every data and mode swap, so the output now steps 13 ps after the gates cross at tt, where it stepped 54 ps after them (the wake bench's cells run). A three-quarter-width second stage in the msp and msn chain, tried to win back timing margin, moved both ends of the spread together (+-18.8 ps at ss_cold) and was not kept.

**Operating point lost on a small resize.** With that second stage at three-quarter width, the timing deck's operating point at ss_cold failed again (gmin and source stepping, then the transient operating point, singular at floating array nodes and the reference's cascode foot). 1 Tohm from every node to ground (ngspice's rshunt, in the configuration's simulator options) made the same deck converge. It adds at most 1.2 pA at each node, a few nA over the core, against the 1.9 uA that power-down draws, so every bench now runs with it.

**Termination leakage in power-down.** One switch of each pair stayed on in power-down, so the termination rail sent 3.55 uA at ff_hot through it into the off array, on top of 1.52 uA from vdd. msp and msn are now both held low while ref_en is low, and two 0.3 um PMOS in each cell pull both steer lines high, so both switches are off. The sum at ff_hot fell to 2.51 uA (1.66 uA from vdd, 0.84 uA from the termination, hand runs of the powerdown bench).

## Mode generator

**RCR image 2.28 dB low at ss_cold with a converged step.** The images bench took its records with a 50 ps maximum step, which read the RCR image 0.55 dB high at ss_cold. With 20 ps the RCR image error was -2.279 dB there and with 10 ps -2.309 dB, while RC moved from -0.0083 to -0.0080 dB (hand runs of the images bench at ss_cold), so the row failed and the bench now steps 20 ps. The timing bench's summed output showed the cause. Swaps, entries into both-on and data changes moved the output 1,367 to 1,403 ps after their clk edges, but an exit from both-on without a data change moved it at 1,126 ps, because the exit releases a steer line at once, while every other change must first pull a line down. An exit with a data change swung 77 to 81% of its step toward the old data before it stepped, because msn fell before q and qb had changed. msn's fall is now held back while msp was high before the edge, which happens only at an exit from both-on. A delayed copy of msn, ANDed with a delayed copy of msp, enters the output gate's second term, which already holds msn high from ref_en to bias_en. At RC's return msp rises at the same edge, and its copy comes two stages after msn's, so the held level does not dip. The attempts were run with the timing bench at ss_cold:

1. The hold as an OAI21 first stage, fed by copies taken at the mode multiplexer. The exits stepped at 1,528 ps and every mode swap came 50 to 100 ps late (steering spread 65.2 ps), because the first stage's stacked PMOS slowed the falls of msp and msn.
2. The hold in a NAND second stage, with copies taken at the multiplexer or after the first stage, at several widths. The exits landed at 1,378 to 1,395 ps, but the mode swaps stayed 20 to 45 ps late (steering spread 26 to 32 ps).
3. The hold through the output gate's second term, with the chain untouched. The exits landed at 1,377 to 1,387 ps and the RCR image error at ss_cold was -0.046 dB (a hand run of the images bench), but the steering spread was 23.6 ps. Where an exit came late, msn stayed low for only about 400 ps before the next quarter-1 swap, whose tails had not yet charged, so that swap came 17 ps earlier than after a long low (with a 250 ps longer hold, 125 ps earlier). Wider msn and msp drivers made it worse (33.0 ps).
4. A shorter hold (three copy stages in place of five), so that msn falls just after q and qb have settled and stays low for about 500 ps. The exits step at 1,262 to 1,265 ps, about 110 ps before the swaps, with no swing toward the old data, and the quarter-1 swaps after an exit come within 5 ps of the others. The copy's load slowed msn's rise by about 5 ps, which widened the gap between RC's two swaps, so msn's second and third stages are a little wider than msp's. Kept: steering spread 17.1 ps at ss_cold (19.3 before), 7.0 ps at tt and 7.9 ps at ff_hot, and RCR image errors of +0.063 dB at tt and -0.074 dB at ss_cold (hand runs of the timing and images benches). At 1.08 and 1.32 V and -40 and 85 C the RCR image error lies between -0.074 and +0.162 dB for typical, slow and fast transistors, the worst at slow transistors, 1.32 V and 85 C (`make image-crossings` on 3feea1b, `doc/image_crossings.md`).

**clk_c rose ahead of clk_t.** With the xclk_c_pre NMOS at 0.8 um, clk_c rose 5.5, 14.2 and 2.2 ps before clk_t fell at tt, ss_cold and ff_hot, and msp fell 8.9, 17.6 and 7.1 ps apart at the two kinds of quarter boundary (timing deck with msp, msn, clk_t and clk_c saved, hand runs). 0.6 um overshot to -11.5, -15.5 and -9.9 ps. The NMOS is now 0.7 um: the lines cross within 1.8, 1.5 and 3.2 ps, msp falls within 2.6, 5.0 and 2.7 ps at the two boundaries, and the timing bench's edge spread moved by less than 0.4 ps (85.2, 154.4 and 61.4 ps).

**Decode too slow for a quarter.** Flop delay plus next-quarter decode took longer than 625 ps, so RCR quarters came out wrong. The rising-edge latch now reads only phase_a and the falling-edge latch only phase_b, which gives each a whole clk period.

**Clock skew between quarters.** True and complement clk came from two and three stages, which put 20 to 50 ps between the rising-edge and falling-edge quarters. A pass gate now stands in for the missing stage, and the skew is 3 to 5 ps.

**First RCR sample wrong at ss_cold.** The mode register, clocked by the retimed ck, was too late for the quarter-1 edge. It is now clocked by clk, and quarter 1 reads the mode pins.

**Reset released late at ss_cold.** The internal reset took 670 ps after the falling edge, so the divider started one clk period late. Stronger drivers release it about 250 ps before the next rising edge.

**Operating point failed at ss_cold.** A node between two off NMOS in an AOI21 with both inputs of one term grounded had no DC path. The unused term is tied to the rails.

**Cell latches metastable after the operating point.** The switch cells' latches have no reset, and at ss_cold both gates were high at the first sample. ck now follows clk while reset is held, so any clock cycle in reset sets every cell latch to a rail.

## Model

**Binary weights swapped in the model.** The array block run joined the array's outputs in the cells' order (..., b1, b0), but the array's ports end i_b0, i_b1, so the 2-LSB cell got the 1-LSB current. The model's ramp showed an INL of 1 LSB at code 2 with every device nominal. The deck now lists the outputs in the array's own port order.

**Gates held a stale level.** The model steered each gate by comparing the wanted level with the gate's present value, and at tt a gate settles 0.83 to 0.91 ns after its clk edge, longer than a quarter. A change still pending from one edge then hid the next one, and RCR showed both switches off in quarter 1 (284 failures of the sequencer bench with the tt parameters). Each gate now keeps the last level scheduled and compares with that.

**The reference dipped after prebias at ss_cold.** When prebias ends, the reference current falls to half its final value within 4 ns at ss_cold before the loop restores it, because the OTA's internal node is not at its balance level. A loop that started its internal node at balance missed the record by 10% rms, so the hand-over level of the internal node is now a fitted parameter, and the fit misses by 2% at ss_cold and 1% at tt.

**SFDR lost 9 dB at 180 MHz.** Each sample's window opened at the sample edge, while the gates switch about 0.87 ns later, so every window held a third of the previous code and the record was filtered by a first-order average that takes 9 dB from a 180 MHz tone but nothing from a low spur. The window now opens at the cells' mean gate delay, and the nominal SFDR at 180 MHz went from 39.0 to 48.0 dBc, against 48.3 dBc for the ideal 6-bit codes.

**Ramp levels moved at a code change.** A gate that rises 40 ps before its window opens lends a little charge to the previous sample, so the last sample of code 63, before the jump to the first tone, read 0.27 LSB low. The ramp now reads each code from the samples that are not beside a change.

**The model fault gave no figure at ff_hot.** With the Miller capacitor a hundred times too large, the reference current at ff_hot jumps to 2.16 times its final value when prebias ends and then slews down slowly, and the loop fit, whose hand-over level stopped at 1.5 and slew at 0.001 per ns, missed the record by 62% rms, so the model bench failed instead of printing a wake time. The hand-over grid now reaches 2.5 and the slew grid 0.0001 per ns, and the faulted model wakes in 767 to 4048 ns at the three corners while the good circuit's figures are unchanged.

**Runs timed out in a crowded CI run.** A CI run of 78bd645 made while three helper jobs also simulated on the machine stopped the wake run at ff_hot, the three images runs and the power run at signoff's 30 minutes of wall time. The wake, images and power benches now have 45 minutes, and the CI runs after it were made with nothing else simulating (except `make records` at the lowest priority beside the run of 973ca97).

**Icarus traps.** `cell` is a keyword of the configuration syntax, so a loop variable of that name gave nothing but syntax errors. `$isunknown` of a concatenation returned 1 for a fully known value in Icarus 13, which made every output NaN, so the model tests `^{gate_p, gate_n} === 1'bx` instead.

**Images 0.4 to 1 dB low in the model.** The model split a cell's current evenly from a gate's mean rise to the other's mean fall, which took 0.39 dB from the RC image and 0.99 dB from the RCR image near 47 MHz at tt, where the transistors give +0.02 and -0.04 dB. Each cell now steers its whole current at the instant the cells run measures for that cell, that kind of change (data swap, mode swap on a rising or a falling clk edge, both-on entry, both-on exit with or without a data change) and that direction. A swap steers where the gates cross. Entering or leaving both-on moves half the current while one gate alone moves, and the moving gate's mid-level crossing lies 76 ps before the output's step on entry and 50 ps after it on exit at tt, so those instants are taken from the output's step, less the output's delay after the gates' crossing at the swaps (53 ps at tt). With the switch cell of 7e597c2 the model gives RC and RCR image errors of -0.001 and -0.102 dB at tt, -0.011 and -0.805 dB at ss_cold and -0.000 and +0.069 dB at ff_hot, against the transistors' +0.023 and -0.030, -0.021 and -0.729, +0.012 and +0.095 dB, and an NRZ SFDR of 47.3, 41.5 and 47.7 dBc at 46.875 MHz, against 46.1, 41.3 and 47.7 dBc.

**Quarter means hid the steered model's images.** Quarter windows that open at one mean instant cut through changes that steer up to 150 ps apart, so the tone records read the RCR image 1.9 dB low at 47 MHz and their quarter checks failed by 7 LSB. The model's figures are now read from its output as it steps, exactly integrated, as the images bench reads the transistors'.

**dclk missed its edge at ss_cold.** The cells run matched each dclk edge to the clk edge just before it, and at ss_cold the dclk pin lags by 0.66 ns, more than a quarter, so no edge matched and the model bench stopped. Each dclk edge is now matched to the last rising clk edge.

**One-sided charge at every wake (R14).** In power-down both switches of every pair are off, and the array's outputs and the cells' source nodes leak down to 11 mV. When ref_en rose, the switch that the data selected turned on first and recharged them from its own output: with the wake bench's full-scale code, outp sank 1.39 pC with a 5.5 mA peak 9 ns after the release of pd and outn nothing (tt, hand run of the wake deck with the nodes saved). The mode generator now holds msp and msn high from ref_en to bias_en, so both switches are on while the bias comes up, and the slow part of the recharge (65%) is shared exactly. The fast part still went through whichever gate rose first, because the source node follows the higher gate, and 20 ps of lead gave 0.28 pC net. The array's outputs are therefore pulled to vdd while prebias is high, by one small PMOS on each, and the differential charge from the release to 1 ns after bias_en fell to -0.18 pC with a -1.6 mA peak. What was left is the overlap charge of the switches whose gates fall when the cells leave both-on, now cancelled in the switch cell (note on overlap charge at the exit from both-on, under Switch cell).

**The cells run stopped at ss_cold on the exit dip.** The search for the output's steps took each stretch's level as the mean of its second half, and at ss_cold the dip of a cell leaving both-on with a data change (note on the second harmonic, under Switch cell) fell inside the both-on stretch before it, which then read -0.53 mA for 0 mA. The step check failed, and the wake bench stopped at ss_cold. The level is now the median of the second half, and the search converged at tt and ss_cold on the same records (hand runs of the parameter step). It also needed up to 12 passes at tt where 6 were allowed, so 20 are allowed.

**The model's RCR image 0.14 to 0.47 dB below the transistors'.** In the clean-clone CI run of da76058 the model's RCR image error was -0.491, -1.975 and -0.056 dB at tt, ss_cold and ff_hot, where the transistors gave -0.263, -1.503 and +0.079 dB. The RCR image lies at 753 MHz, where the shape of each output step matters and not only its charge. The model stepped each cell's current at one instant, while the transistors' output overshoots by 4 to 15% of the step for about 150 ps after every swap and exit, dips by up to 9% before the swaps and takes about 200 ps to settle after an entry into both-on. Each kind of change and direction now plays the output's step response from the cells run. A response is the output around the change, normalised to its step on a 10 ps grid, from the middle of the stretch before the step to the middle of the stretch after it, at most 600 ps either side and never before the change's clk edge, and it ends where the output stays within 0.1% of its levels. Its charge-equivalent instant is placed on the change's steering instant, so every change keeps its charge where it was. The model adds each cell's step times its kind's response into the 10 ps grid steps that it covers, each grid step holding the response's exact mean, and the cell's gates, with its output conductance, land once the response has ended. `model_compare.held_bins` now sums the steps that lie on whole picoseconds by FFT, which keeps the spectrum exact at the larger number of steps.

The differences below (model less transistors) come from the block runs and records that the CI run of da76058 left at each corner, run again through the model without ngspice.

| corner | RC image, before | RC image, after | RCR image, before | RCR image, after | NRZ SFDR, before | NRZ SFDR, after |
|---|---|---|---|---|---|---|
| tt | -0.019 dB | +0.017 dB | -0.227 dB | -0.103 dB | +0.05 dB | +0.05 dB |
| ss_cold | -0.024 dB | +0.020 dB | -0.471 dB | -0.276 dB | +0.03 dB | +0.02 dB |
| ff_hot | -0.017 dB | +0.013 dB | -0.135 dB | -0.045 dB | +0.06 dB | +0.05 dB |

What remains at ss_cold comes from the exits from both-on with a data change. In the cells run every cell changes its data at those exits together, and the output first swings toward the old data by 0.87 of its step at ss_cold (0.21 at tt) before it steps. In the tone only the cells whose bit changes do so. Fitted over every exit of the aligned records to the LSB weight of each sort of cell, the transistors carry 6.6 and 4.6 fC per LSB more charge toward the new data than the model at the exits with a data change toward outp and toward outn, and under 0.7 fC per LSB at the other exits (ss_cold). The early swing of a cell is therefore smaller when few cells change their data together, which points at a path that the cells share, such as the msp, msn or ck lines. The cells run cannot tell that part from the cell's own, because all its cells change together. Played as plain exits instead, the exits with a data change give RCR image errors of +0.013, -0.433 and +0.107 dB at tt, ss_cold and ff_hot, so the transistors lie between the two at every corner, 73, 79 and 38% of the way toward the cells run's exits. Separating the two parts needs a cells run in which only some of the cells change their data at an exit from both-on.

The wake is unchanged (130.2, 131.0 and 127.4 ns from the CI run's model-bench block runs), and so is model_sfdr's static linearity. Its SFDR moved by at most 0.013 dB on three of the CI run's mismatch samples. The model's CPU grew, because Icarus pays for every grid step that a response covers. The images bench's three model runs took 3.8 to 7.1 s against 1.3 to 2.4 s, and model_sfdr's stream 54 to 74 s against 26 to 32 s, while its spectra fell from 17 s to 2.5 to 5.5 s (this machine, with other jobs running).

**Exits with a data change from a run where few cells change (third attempt on the model's RCR image, not kept).** A hand run of the cells deck at each corner, on the block-run folders that the CI run of cb4a66c left, gave only t0, t1, t2, b0 and b1 the schedule's data (15 LSB, near the bench tone's mean code step of 14.6 LSB) and held six thermometer cells at 1 and six at 0, so that the held cells' outputs cancel; its total output stood within 2% of 15/63 of the all-cells run in every settled quarter, so no correction for the held cells was needed. The ck line was the same in both runs within 10 mV. The changing cells' gates dip less at the exits with a data change (the gate that stays high falls to 0.94 V against 0.89 V at ss_cold), the output's early swing toward the old data falls from 0.80 to 0.63 of the step at ss_cold, and those exits steer 27 to 29 ps (tt), 39 to 49 ps (ss_cold) and 20 ps (ff_hot) earlier. The plain exits from both-on also come 14 to 16 ps earlier in that run, while swaps and entries move by less than 7 ps. Played in the model in place of the all-cells run's exits with a data change, with the instants of every cell shifted by the change of the five cells' mean, they give RCR differences of 0.076, 0.292 and 0.007 dB at tt, ss_cold and ff_hot (against 0.17, 0.43 and 0.06 dB), on the CI run's records; RC stays within 0.022 dB and the NRZ SFDR within 0.06 dB. Taking the plain exits from that run as well gives 0.33 dB at ss_cold, and taking every kind from it 0.45 dB. So the output's response at an exit depends on how many cells move at once, which one response for each kind cannot carry, and the row is still missed at ss_cold. It was not kept, because it does not meet the row and would add a fourth block run to every model bench while CI stands at 43.6 of its 45 minutes. Closing the row needs a model whose exit timing depends on the number of cells that move together, fitted from two cells runs with different numbers of changing cells. The row closed once msn was held through the exits from both-on (note on the RCR image, under Mode generator), because the exits no longer swing toward the old data: with a 20 ps step the RCR difference is 0.051, 0.052 and 0.043 dB at tt, ss_cold and ff_hot (CI run of 719133b, the same figures as hand runs of the images bench on 3feea1b).

**The cells run stopped at ss_cold on a quarter-long stretch.** With the switch cell's overlap cancellers the output overshoots by a fifth after a swap at ss_cold, and the stretch between a swap and the both-on entry a quarter later never settles: the median of its second half read -3.04 mA where the swap settles at -3.68 mA, because the entry's edge had already started, and the step search stopped on its settling check (images and wake benches at ss_cold, hand runs). Each stretch's level is now the schedule's level for its quarter times the output's level on that side, read from the longest stretch at that level (a whole NRZ sample), and the check lets the output stand a fifth of a step off its level at a window's end, where it stood 10.5% off after the overshoot. At tt the steering instants moved by at most 2 ps. With the cancellers, the model's RCR image errors are -0.528 dB at tt and -2.168 dB at ss_cold against the transistors' -0.355 and -1.733 dB (hand runs of the images bench's records through the model), so the difference is 0.17 and 0.44 dB, and the cells run's exits with a data change at ss_cold steer 130 ps after its swaps.
