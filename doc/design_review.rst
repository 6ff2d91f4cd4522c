Design review
=============

The plan was read against the specification before any circuit was designed.
The reviewers worked concrete cases by hand (headroom, range, stability, start-up,
the sequencer's states and the CPU time of the longest run) and reported only the
faults that they could show with a failing case. Each fault below is fixed in the
plan, and the last column names the run that covers it with the figure that the
run gave.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, with its figure
   * - R1
     - Wake at ss_cold. The OTA slews its Miller node and vbp from their clamps at
       2 to 4 V/us, vbc on a 1 x Iref branch charges 30 pF of cascode gates, and
       vbn overshoots before vbc arrives. The sum is 400 to 740 ns against 500 ns.
     - serious
     - Prebias diode-connects the pass device at wake. The input pair is
       degenerated for 15 V/us or more. vbc comes from 4 x Iref and is released
       with ref_en, vbn with bias_en. Cascodes are short.
     - The wake row at every corner (``wake.wake_ns``). Wake time of 136.4 ns at tt, 136.6 ns at ss_cold and 137.3 ns at ff_hot, with the sequencer as transistors and the extracted array (CI run of 973ca97). The real-number model, whose reference loop includes the OTA's internal node and its level when prebias ends, gives 130.2, 131.0 and 127.4 ns from its block runs, within 7.2% of the transistors (row model_agreement, same run).
   * - R2
     - Supply sensitivity. The pass device's drain sits at vref, so its Vds moves
       with vdd while the mirror copies' Vds does not, which gives about 3% of
       full-scale change against 1%.
     - serious
     - A PMOS cascode on vbpc between the pass device and the resistor, so every
       device on vbp sees the same Vds.
     - The supply row at every corner (``supply.fs_change_pct``). Full-scale change of 0.62, 0.65 and 0.68% at tt, ss_cold and ff_hot (CI run of a02cac2).
   * - R3
     - Reference loop phase margin. vbp carries every mirror of 6 x Iref, and a
       second stage of about 10 uA puts p2 near the unity-gain frequency, which
       gives 40 to 52 degrees against 60.
     - serious
     - gm2 is at least 2.2 x unity-gain frequency x C(vbp), and the stability
       bench loads vbp with the whole bias block.
     - The stability row at every corner (``stability.phase_margin_deg``). Phase margin of 73.4 degrees at tt, 88.8 at ss_cold and 65.0 at ff_hot, after the redesign for R11 (CI run of a02cac2).
   * - R4
     - Undefined start state. The divider, mode register, retime flops and
       latches had no reset, so a power-down deck that stops the clock at once
       can leave a latch at its trip point (about 0.7 mA), and in Icarus a
       resetless Johnson counter stays unknown.
     - serious
     - rst_n resets the divider and the mode register. The power-down bench clocks
       4 cycles with pd high before it stops the clock and fails if a storage node
       is off its rail.
     - The power-down row (``powerdown.idd_ua``) and its rail check. Power-down current of 0.05 uA at tt, 0.01 uA at ss_cold and 1.65 uA at ff_hot, with all 149 listed storage nodes at a rail (CI run of a02cac2). The sequencer bench around the model counts every output that is unknown after reset and found none in 41,775 checks (row logic_reset, CI run of 973ca97).
   * - R5
     - CPU. A transient of about 1,500 PSP devices over 1 us with an 800 MHz clock
       may pass the 30-minute limit of one run, and fault reruns may pass CI's
       time limit.
     - serious
     - A 50 ns slice of the core at ss_cold is timed first and every window is
       sized from it. The images bench runs its three modes as parallel
       processes. Faults aim at short benches.
     - The CPU time printed by every bench (``cpu_s``), listed in the README. The first 50 ns slice of the core cost 21 CPU-minutes at ss_cold. After the switch cell was cut to 34 transistors the 64-code ramp costs 11 to 16 CPU-minutes, the wake deck about 43 to 59 and a whole CI run about 96 minutes (README). The wake deck stopped at 400 ns instead of 1 us to fit. Closed under R8 below.
   * - R6
     - Headroom at ss_cold. With body effect the switch Vgs is 0.72 to 0.75 V, so
       the common-source node falls to 0.33 to 0.36 V against 0.35 V needed, and a
       cascoded PMOS mirror over the vbc diode needs 1.21 V.
     - moderate
     - Switches sized for a Vgs of 0.70 V or less at ss_cold. Unit Vov of 0.13 V.
       vbc comes from a plain PMOS copy.
     - The supply and linearity rows at ss_cold. At ss_cold the full-scale change is 0.65%, and the ramp gives an INL of 0.005 LSB and a DNL of 0.005 LSB with nominal devices (CI run of a02cac2).
   * - R7
     - The power row is defined for the macro, but the images bench runs the core
       without the sequencer.
     - moderate
     - A power bench on the whole macro after wake, in RC mode with a full-scale
       tone.
     - The power row at tt (``power.power_mw``). Power of 8.17 mW at tt, 3.34 mW of it from the macro supply (CI run of cf052c2).

Review of the first cut
=======================

The first cut that landed was read as netlists and benches, and some of its
figures were run again on a scratch copy. Every row was met on the schematic at
the three corners. The findings below were repaired in the next pass, which
also drew the unit array. Figures in the last column come from the CI run
named in the README unless a cell names a hand run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, with its figure
   * - R8
     - CI time. The CI run took about 96 minutes and 638 CPU-minutes, and its
       longest run, the wake deck at ss_cold, took 85 CPU-minutes, which bounds
       CI's wall time whatever the cores.
     - serious
     - KLU and trapezoidal steps for every bench. The wake deck stops its clock
       200 ns after the release of pd, once ready is up, and runs on to 1.1 us
       with a 500 ps maximum step. The sequencer's ready count is cut to 64
       cycles (R13), which shortens the power deck's lead. The macro benches
       simulate the extracted array with its shorted dummies dropped and its
       fingers joined.
     - The CPU table of the CI run of cf052c2 (README of that run). 40.6 minutes of wall time and 368 CPU-minutes, the longest run 22.1 CPU-minutes (power at tt), wake runs of 11.6 to 15.2 and images runs of 18.7 to 21.8 CPU-minutes. The wake figures are unchanged (136.4 ns at tt against 135 ns before), now from a window 1 us after the release. With the model, the flow and the last two faults, the CI run of 973ca97 took 56.6 minutes and 516 CPU-minutes, and in its crowding the power run (29.2) and seven images runs (25.0 to 29.4 CPU-minutes) pass 25. These bench figures are ngspice's analysis times, which are elapsed times, so on a crowded machine they include the waits for a core (design notes). With each images mode run as two joined halves and the power bench split into core and sequencer runs, the CI run of 6b2390a took 49.7 minutes of wall time and 354 CPU-minutes by `time`; its longest run by CPU time was the wake bench at ff_hot (15.6 minutes, getrusage) and its longest analysis an images half (14.1 elapsed minutes).
   * - R9
     - Switch-gate timing. Gate edges spread from -130 to +159 ps about the
       quarter boundaries at tt against 20 ps, the RCR image error is -1.13 dB at
       ss_cold, and the output overshoots after mode changes.
     - serious
     - Gate-driver NMOS 0.8 to 4 um, loads, quad and tails wider, so falls follow
       rises sooner. A timing bench prints the spread, the cell skew and the
       overshoot at each corner.
     - The timing bench (rows gate_timing and gate_skew). Spread of +-85 ps at tt, +-155 ps at ss_cold and +-62 ps at ff_hot against +-20 ps, cells within 2.8 ps of each other (CI run of a02cac2). The spread is still open, with seven recorded attempts in the pending list, the closest +-22.8 ps at tt, +-31.5 ps at ss_cold and +-19.9 ps at ff_hot. The RCR image error at ss_cold is now -0.72 dB, against -1.13 dB before.
   * - R10
     - The fixture released rst_n 150 ps after a falling clk edge, inside the
       reset synchroniser's window, so at ff_hot every sample edge came one clk
       period late and the linearity windows straddled the output steps (DNL of
       0.30 LSB at step 0).
     - serious
     - rst_n rises on a rising clk edge, half a clk period from either falling
       edge, and the README states the rule. Every transient post script finds
       the synchroniser's release and the ck edges, prints them, and fails when
       an edge lies more than 500 ps from the bench's schedule. The linearity and
       supply posts fail when a window has not settled.
     - The linearity, images, power and wake posts. The synchroniser releases at 3.48 ns at tt, 3.63 ns at ss_cold and 3.39 ns at ff_hot, and the first sample edge follows at 4.27, 4.51 and 4.14 ns, every one within 250 ps of the schedule (CI run of a02cac2). The ramp at ff_hot now gives an INL of 0.0009 LSB and a DNL of 0.0009 LSB. Its first run read each code from 40% of its sample and failed at ss_cold, where four codes still rang by 0.10 LSB, so the window now starts at 60%.
   * - R11
     - Full-scale accuracy. Over the 10 seeds full scale spread from 3.91 to
       4.18 mA (2.3% sigma), from the reference's offset.
     - moderate
     - Gm1 and the Miller capacitor raised about 2.5 times, larger loads and
       input pair. The fullscale bench holds the sigma over the seeds to 1% of
       the mean (row full_scale_spread).
     - The fullscale bench over 10 seeds at tt (row full_scale_spread). Full scale from 3.975 to 4.085 mA, sigma 0.84% of the mean, OTA offset sigma 1.8 mV (CI run of a02cac2). Phase margin 73.4, 88.8 and 65.0 degrees at tt, ss_cold and ff_hot.
   * - R12
     - Power-down leakage through the outputs. At ff_hot the termination rail
       sent 3.55 uA into the off array beside 1.52 uA from vdd, 5.07 uA in all.
     - moderate
     - Both switches of every pair are off in power-down: msp and msn are held
       low and the steer lines high while ref_en is low. The powerdown bench
       prints the termination current and the sum, which a project row holds
       to 5 uA (row powerdown_total).
     - The powerdown bench at ff_hot (rows powerdown_current and powerdown_total). 1.65 uA from vdd and 0.84 uA from the termination rail, 2.49 uA in all (CI run of a02cac2).
   * - R13
     - ready rose 307 ns after the release of pd while the output had settled at
       135 ns, so every macro bench paid for 170 ns of lag.
     - moderate
     - ready comes 64 dclk cycles after the synchroniser, 60 ns after bias_en,
       which leaves about 30 ns over the settling measured at the worst corner.
       The wake bench prints that margin, and a project row holds it above zero
       (row ready_after_settling).
     - The wake bench (rows wake_time and ready_after_settling). Wake 136.4, 136.6 and 137.3 ns and ready 168.4, 168.9 and 168.1 ns after the release at tt, ss_cold and ff_hot, a margin of 31 to 32 ns (CI run of a02cac2).

Review of the drawn array's macro
=================================

The macro with the unit array drawn, the model, the sequencer's bench and flow
and the datasheet was read as netlists, benches and layout, run again on clean
clones and in part on scratch copies. Every locked row was met. The findings
below were repaired in the next pass. Figures in the last column come from the
CI run named in the README unless a cell names a hand run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, with its figure
   * - R14
     - A one-sided charge pulse at every wake. With the wake bench's static
       full-scale code, outp alone sank 5.5 mA about 9 ns after the release of
       pd, 1.39 pC up to bias_en at tt, while outn saw nothing.
     - moderate
     - The cause was confirmed in a hand run at tt: the array outputs sit at
       11 mV in power-down, and the switch that the data selects recharged them
       from outp when ref_en rose. Both switches of every pair are now held on
       from ref_en to bias_en by the mode generator, and the array outputs are
       pulled to vdd while prebias is high, so the recharge is common mode and
       comes from the supply. What was left, the overlap charge of the gates
       that fall as the cells leave both-on, is cancelled by an always-off
       device on the other output at each switch gate. The wake bench prints
       the net differential charge and the peak from the release to 1 ns after
       bias_en, against a project row of 0.16 pC (one LSB for one sample), set
       before the first run.
     - The wake bench (row wake_glitch). Net differential charge -0.016 pC at tt, -0.013 pC at ss_cold and +0.085 pC at ff_hot, peak -0.14, -0.10 and +0.26 mA (CI run of 719133b), against 1.39 pC and 5.55 mA at tt with neither fix (hand run), 0.283 pC with the both-on term alone (hand run) and -0.176 pC without the cancelling devices (CI run of da76058). Wake 136.4, 136.6 and 137.3 ns, unchanged.
   * - R15
     - gate_timing mixes the intended overlap of the rising and falling gate
       edges with the timing error that moves the images.
     - moderate
     - The timing bench also prints the steering instant of every swap of
       every cell, where gate_p and gate_n cross: half their range about the
       clk pin's edges, and the mean p-to-n instant less the mean n-to-p one,
       held by project rows of 20 ps and 10 ps. gate_timing stays pending as
       it is.
     - The timing bench (rows steer_spread and steer_direction). Steering spread +-7.0, +-17.1 and +-7.9 ps and direction -1.2, -4.2 and +0.5 ps at tt, ss_cold and ff_hot (CI run of 719133b; +-9.4, +-19.3 and +-10.5 ps in the CI run of cb4a66c, before msn was held through the exits from both-on). gate_timing, pending, gives +-61.7, +-103.5 and +-42.5 ps.
   * - R16
     - The model's images lay 0.39 and 0.99 dB below their ideal levels near
       47 MHz at tt, where the transistors gave +0.02 and -0.04 dB, because the
       model split a cell's current evenly between a gate's mean rise and the
       other's mean fall.
     - moderate
     - The model steers each cell's whole current at the instant that the cells
       block run measures for that cell, kind of change and direction, and its
       figures are read from its output as it steps. The images bench runs the
       model through the same tone at each corner from its own array and cells
       runs and prints the differences, held by project rows of 0.2 dB on the
       images and 2 dB on the NRZ SFDR.
     - The images bench (rows model_image_difference and model_sfdr_difference). RC within 0.013 dB, RCR within 0.052 dB and NRZ SFDR within 0.062 dB at every corner (CI run of 719133b, with a 20 ps step). Before msn was held through the exits from both-on, the exits with a data change swung toward the old data by more in the all-cells run than in the tone, and three attempts left RCR 0.17, 0.43 and 0.06 dB apart at tt, ss_cold and ff_hot (CI run of cb4a66c, design notes, model).
   * - R17
     - CI had too little headroom on a slower machine: 46.6 minutes and
       337 CPU-minutes alone, and a power bench at 26.0 of its 30 minutes.
     - serious
     - The linearity bench reads each mismatch seed from two operating points
       of the core with the cells' latches set to codes 0 and 63, because
       static INL and DNL are DC figures, and keeps the ramp for the nominal
       runs. The power bench runs only its RC core run and the sequencer in CI,
       side by side, and `make power-modes` adds NRZ and RCR. A command bench
       starts a further ngspice process only while fewer than the machine's
       cores run, and every command bench prints its wall time, which the
       README's CPU table shows beside its time-out.
     - The CPU table of the CI run and the side-by-side table in the README. The CI run of da76058 took 41.3 minutes and 260.5 CPU-minutes by `time` on this machine (the clean-clone run of 7e597c2 took 46.6 minutes and 337 CPU-minutes here in the review), and the mismatch seeds of the linearity bench took 0.4 to 1.4 CPU-minutes where the ramp takes 6. The CI run of cb4a66c, with the model's step responses, took 43.6 minutes and 277.0 CPU-minutes; its longest bench wall time was 20.3 of 45 minutes (images at ss_cold). The side-by-side table of the heaviest benches is in the README.
   * - R18
     - The transistors' NRZ output carried a second harmonic of -46.1 dBc at
       tt and -41.3 dBc at ss_cold at 46.875 MHz, where the codes give
       -66.7 dBc, because every cell steered 56 ps (tt) and 117 ps (ss_cold)
       later on a 1-to-0 data change than on a 0-to-1 change.
     - serious
     - A probe of one cell confirmed the mechanism: qb came from the slave's
       storage node and q an inverter later, so on a 1-to-0 change q still held
       the released steer line low. q and qb now come from twin clocked
       inverters, both fed by inverter outputs, with clocked keepers, and the
       msp and msn chain is two stages shorter to match the faster data path
       (design notes, switch cell). The images bench prints the NRZ SFDR and
       the second and third harmonics, held by a project row of 45 dBc.
     - The images bench (row nrz_sfdr). NRZ SFDR 47.65, 47.66 and 47.62 dBc with the second harmonic at -66.1, -65.9 and -66.5 dBc at tt, ss_cold and ff_hot (CI run of 719133b), against 47.69 and -66.72 dBc for the codes. At 184.4 MHz, 44.18 and 44.24 dBc at tt and ss_cold against 44.18 dBc for the codes (`make high-tone` on a clean clone of cb4a66c; 44.21 and 44.25 dBc on 3d8941b, before the cancelling devices of R14). The shorter msp and msn chain brings RCR's exits from both-on earlier against the swaps, so the RCR image error at ss_cold moved from -0.73 to -1.50 dB, and to -1.73 dB with the cancelling devices, figures read with a 50 ps step (F1).

Later findings
==============

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, with its figure
   * - F1
     - At a converged step the RCR image lay 2.28 dB low at ss_cold, as exits
       from both-on came 250 ps early.
     - moderate
     - msn held through the exit, a 20 ps step.
     - Images bench (row rcr_image), `make image-crossings`.
