Design review
=============

The plan of clugain was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked by hand. The plan
was fixed before the blocks were sized, and no requirement was eased. The second table holds the
cases of a later review of the plan; they were checked against the circuit as built. The third
holds the review of the landed channel (RV1 to RV5), the fourth the review of the drawn input
stage, the model and the logic (RV6 to RV13), the fifth the review of the second release's
plan (SR1 to SR5), and the sixth the review of the repaired release (RV14 to RV27), each with the
runs that answer it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The stage-1 pole left out stage 2's input, the long sense lines and the bleed drains. At
       0.2 mA a side and L = 0.5 um the channel gives 21 to 25 MHz at code 5 and ss_hot.
     - high
     - Stage 1 at 0.5 mA a side, both pairs and the bias core at L = 0.5 um, stage-1 pole budgeted
       with stage 2's input, load as a kit MIM, poles derated to 0.68 at ss_hot.
     - bandwidth row at every corner; stage-1 .ac at code 5 loaded by the transistor stage 2 at
       ss_hot (README, noise and bandwidth notes)
   * - DR2
     - With VCM fixed, the bleed share moves from 0 to 17% (ff, cold, 1.32 V) to 61 to 73% (ss,
       hot, 1.08 V). The bleed then leaves saturation on output peaks and the CMFB rails.
     - high
     - I_D RL set for a 10% floor at ff_cold_rwcs, bleeds sized for a 70% share at ss_hot_rbcs
       with Vdsat of 0.25 V or less, both extremes added to the corners.
     - every row at ss_hot_rbcs and ff_cold_rwcs; every bench prints the bleed currents
   * - DR3
     - A bias that never starts passes the start-up and power rows, because its tail current is
       "settled" from the first sample.
     - high
     - t_settle_us needs the tail current to pass half its design value first. Every bench
       prints the tail currents and is void when one is below half its design value. IBIAS comes
       from a PMOS mirror, with VDD or 20 us late.
     - bias_startup row at both delays; measure/bias.py in every bench
   * - DR4
     - CMFB poles at 3 times the crossover give 42 to 51 deg at ss_hot, and long sense lines put
       the stage-1 sense pole near 10 MHz.
     - medium
     - Non-dominant poles at 5 times the crossover, sense resistors 2 to 3 times RL, a low-gm
       amplifier and a MIM capacitor on the bleed gates.
     - cmfb1_phase_margin and cmfb2_phase_margin rows at every corner
   * - DR5
     - The gain formula left out the body effect, so Rs sized from gm alone gives a 6.8 dB step.
     - medium
     - Rs sized with n gm Rs at the typical operating point.
     - gain_steps and function rows
   * - DR6
     - At code 0 and 400 mVppd the tails enter triode at ss, bcs rsil, -40 C and 1.08 V.
     - medium
     - Tails sized for Vdsat of 0.12 V or less at that crossing; a cubic term per stage and code
       in the model.
     - crossings run (not yet done, on the pending list); model HD3 sweep (not yet built)
   * - DR7
     - A case statement without a default latches the decoder on codes 6 and 7.
     - medium
     - The RTL decoder decodes codes 6 and 7 in their own arm and has a default. Its testbench
       applies every ordered pair of codes and a power-up with codes 6 and 7 first, and the flow
       counts latches and flip-flops. The function bench applies 0, 6, 1, 7, 2, 5, 3, 4.
     - function rows; logic_bench, logic_reset, flow_sequential; planted fault
       tests/faults/decoder_no_default.patch
   * - DR8
     - .noise counts the two 50 ohm source resistors against the amplifier.
     - low
     - The benches use noiseless source resistors (noisy=0); the README states the source's
       share beside the figure.
     - noise row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The CMFB margin of stage 2 was to be shown with the 2 pF floating load, which carries no
       common-mode current. A next stage of 4 pF from each output to ground is the same
       differential load but puts the output CM pole near the crossover allowed by the plan.
     - medium
     - The cmfb bench breaks each loop at the bleed gates and runs stage 2's loop with both loads.
       pm2_deg is the lower margin. The output port allows up to 4 pF from each output to ground.
     - cmfb2_phase_margin row (bench/cmfb.sp, loops loop2_floating and loop2_grounded)
   * - R2-2
     - The drawn input stage has no configuration that runs DRC and LVS, so a spacing error or a
       miswired dummy in its layout would still simulate and be released.
     - high
     - clugain_stage1 gets its own configuration of kind analog, with its layout, its schematic,
       an extracted-netlist bench, zero DRC errors and an LVS match, and the planted layout fault
       attached to it.
     - signoff/clugain_stage1.toml (drc and lvs of the drawn stage, stage1_steps on its
       extracted netlist) and its fault tests/faults/stage1_pair_dummy_gate_open.patch, which LVS
       catches

Review of the landed channel
----------------------------

Figures marked extracted come from runs with the drawn input stage extracted and the other blocks
from their schematics; "run 1" is `signoff run signoff/clugain.toml` of the revision that answered each
finding (the power, step, margin and model figures marked run 1 are this revision's), which CI
repeats.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The leaf schematics were net-label sheets typed out by a sheet writer, with no wires and a
       second source for every size.
     - medium
     - Every leaf is drawn by hand in xschem with wires and the reason for each size beside the
       device; the .sch is the source and the writer is gone. The netlists hold the same devices
       (compared sorted), and every figure of a tt run stayed equal within 5e-8 relative
       (schematic).
     - make netlists; the tt run of the commit that drew the sheets
   * - RV2
     - The start-up time was counted from IBIAS at 95%, so a late IBIAS read 0 us; the note that
       the core starts by leakage at every corner was wrong at ss_cold.
     - medium
     - measure/startup.py counts from the first 5% of IBIAS. The startup_off bench leaves IBIAS
       out: at ss_cold the tails stay at 0.022% of half their design value (extracted, run 1),
       so only the start-up brings the core up there. The design note is corrected.
     - bias_startup (3.40 us worst, ss_hot with IBIAS with VDD, extracted, run 1) and our row
       bias_off_without_ibias; tests/test_startup.py
   * - RV3
     - Maximum gain had little margin at slow and hot: 7 of 300 samples below 28 dB at
       ss_hot_rbcs.
     - medium
     - The sag was split (design notes, schematic): the spread of the samples came from the
       bias, and most of the corner loss from the pair's gds and gm R_B tracking. The bias core, mirrors and
       reference device are four times wider at four times the current (R_B about a quarter as long); power at
       tt went from 3.22 mW (schematic, old bias) to 3.36 mW (extracted, the run of that revision). 300 samples, extracted, of this revision
       (`make curves`): ss_hot_rbcs mean 28.74 dB, sigma 0.10 dB, lowest 28.45 dB, none below 28 dB; ss_hot mean 28.92 dB,
       sigma 0.12 dB, lowest 28.59 dB.
     - mismatch_yield at ss_cold and ss_hot and our row mismatch_yield_rbcs (40 samples in CI);
       `signoff sim signoff/clugain.toml mismatch --corner ss_hot_rbcs --samples 300`
   * - RV4
     - The CMFB amplifier's tail has 45 mV of Vds margin at ss_hot_rbcs, so mismatch could lower
       the CM loop gain.
     - low
     - Sizes kept: the tail and input device share the headroom below the bleed gate, and
       widening the input devices to 4 um gives the tail 117 mV but leaves the input device
       12 mV (schematic, scratch operating points). Over 40 mismatch samples at ss_hot_rbcs (extracted, the run of that revision) pm1 stays within 76.0
       to 77.2 deg (76.7 nominal) and pm2 within 82.8 to 83.8 deg (83.3 nominal); over 300
       samples there the output CM error stays within 10.3 mV (extracted).
     - our rows cmfb1_margin_mismatch and cmfb2_margin_mismatch (40 samples, ss_hot_rbcs); the
       mismatch bench's CM check
   * - RV5
     - HD3 at code 0 and 400 mVppd was -37.9 dBc at ff, 1.08 V, 85 C, bcs rsil.
     - medium
     - Cause found, not mended: at 0 dB each pair's gate rises 100 mV on a peak while its source
       follows by about 90 mV and its drain falls 100 mV, so Vds falls by about 0.19 V against a
       DC margin Vds - Vdsat of 0.14 V where the threshold is lowest. Stage 1 alone gives
       -41.1 dBc there (schematic, scratch runs of bench/hd3.sp at that crossing). A mend moves the pair's operating point or the gain plan at code 0, which
       is a plan change for the drawn stage. Kept as our row hd3_code0 at every locked corner
       (worst -46.7 dBc at ss_hot_rbcs, extracted, run 1) and listed on signoff/pending with
       -36.2 dBc at the crossing (extracted, make crossings, the bench at 400 mVppd within 1%).
     - our row hd3_code0 (bench/hd3.sp at code 0); crossings/clugain_crossings.toml

Review of the drawn stage, the model and the logic
--------------------------------------------------

"Run 1" is `signoff run signoff/clugain.toml` of this revision, with the drawn input stage
extracted (capacitance only) and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV6
     - The top code was not a resistor ratio, the L = 0.5 um tails copied vbn 11 to 13% low at
       ss_cold, and each tail's ro was about half the code-0 degeneration, so code 0 read
       -0.77 dB at ss_cold.
     - high
     - Every vbn user (tails, CMFB tails, reference) at L = 3 um and one density, and the
       reference MREF under a replica of the stage-1 pair with its gate at VCM, so its drain sits
       at the tails' Vds. Every tail copies within 1.3% at the locked corners (schematic, scratch
       operating points). Both stages' degeneration re-sized for the long tails. The tails' ro
       stayed at 3.8 to 5.3 kohm, 2.5 times half the code-0 degeneration, not ten times: at
       6.25 uA per 9 um finger the kit's long NMOS has a VA of about 2.5 V at any L from 1 to
       8 um, and a cascode does not fit in the tails' 0.2 V at ss_cold (design notes). The
       pair's intrinsic gain was not raised (SR2 and max_gain below).
     - gain_steps (0.25 dB worst, ss_hot, run 1), function rows, our rows device_margin and
       max_gain
   * - RV7
     - The bias core left saturation (M2 at ss_cold, the cascode at 85 C) and its cascode gate
       tracked nothing in the core.
     - high
     - M1 is a plain diode, M2's cascode MC is biased from a replica of the core (MR1 under
       MRC), and the PMOS mirror is eight times wider. Every bias device keeps at least 110 mV at
       the locked corners (MC at ss_cold, the run of that revision; every device held by device_margin keeps 105 mV or more
       since, run 1) and 60 mV at the crossings (make crossings), the start-up
       devices aside, which are off or a closed switch while the core runs. The core's gm R_B
       spread did not tighten (design notes, Bias).
     - our row device_margin; bias_startup and bias_off_without_ibias
   * - RV8
     - The CMFB amplifier's margin hung on vbp: its input device sat at the edge at fs, 1.08 V,
       85 C, low rsil.
     - medium
     - The five-transistor amplifier drives the bleed gates through an NMOS source follower with
       a vbn sink, and its compensation moved to the amplifier's output. Every CMFB device keeps
       at least 57 mV (MP2 of clugain_cmfb2 at ff_cold_rwcs, in the run of that revision), and 105.9 mV
       since RV26 (run 1). The two CMFB cells draw about 55 uA against the 30 uA of the power budget
       (power 3.39 mW at tt, run 1).
     - our row device_margin; cmfb rows at every corner and over 40 samples at ss_hot_rbcs;
       mismatch rows; crossings fs_hot_low and sf_hot_low
   * - RV9
     - Wiring resistance in the switched degeneration took stage1_steps to 0.63 dB at
       ff_cold_rwcs.
     - high
     - The stage is redrawn with the long tails, wide sp and sn tracks, via arrays on every
       resistor end and switch stripe, each switch split in mirrored halves beside its resistors,
       and A B B A banks with end dummies. The tracks now add 1 to 2 ohm; the rest of the 8 to
       10 ohm at each resistor end is the kit's resistor head.
     - stage1_steps (signoff/clugain_stage1.toml); `make rc-check` at every locked corner
       (design notes)
   * - RV10
     - The model's poles were fitted at each stage's -3 dB point, so the model's bandwidth was
       10% high, and model_gain at 1 MHz could not see a wrong pole.
     - medium
     - Each pole is fitted by least squares to the stage's magnitude from 1 MHz to the channel's
       band edge at the code it serves. Our row model_bw holds the model's -3 dB bandwidth at
       code 5 within 5% of the transistors' (4.3% worst, tt, run 1), and the model bench
       prints both noises at 10 MHz.
     - our row model_bw; tests/test_model_fit.py (one-pole, two-pole and flat records)
   * - RV11
     - The worst pick behind the function rows was untested.
     - medium
     - measure/function.py takes the worst error in a function of its own.
     - tests/test_function.py: errors of both signs at two codes in both orders, an error past
       code 0, a missing and a garbled column
   * - RV12
     - Stale figures in the documents.
     - low
     - Every figure of the README, the datasheet, the design notes and this review was taken
       again from the runs of this revision, with the run named.
     - the runs named beside each figure
   * - RV13
     - The 'tool:' row on the kit's wide-metal rule named M1.e alone.
     - low
     - Each case was drawn on a small scratch layout and run through the kit's deck: it misses
       M1.e, M2.e to M5.e, M1.f and M2.f to M5.f wherever both lines are wide, and catches each
       with a narrow neighbour. The row names them all.
     - signoff/pending (kit_drc_wide_metal); layout/rule_check.py (make rules, in CI) and its
       test cases

Review of the second release's plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The fine steps 5 to 6, 11 to 12 and 17 to 18 dB are carries that inherit stage 1's 6 dB
       step error.
     - high
     - The 27 steps within stage 2 are held to 0.25 dB and the three carries to 0.5 dB, printed
       apart. The repairs above took the worst 6 dB step from 0.40 to 0.25 dB (run 1).
     - the fine bench's rows fine_steps and carry_steps (not built yet, on signoff/pending)
   * - SR2
     - Raising gm RL_eff alone does not make the top code a ratio.
     - high
     - Dropped. A longer pair (L = 1 um at the same W/L) was also tried on the schematic: the
       spread of code 5 over the corners stayed at 3.05 dB and the bandwidth at ss_hot fell to
       19.9 MHz, so it was not adopted.
     - our row max_gain (on signoff/pending, recorded out of reach with its attempts); bandwidth row
   * - SR3
     - An integrator whose gates sit on the outputs loads them below the bandwidth row.
     - high
     - The integrator is fed through poly resistors of 100 kohm or more.
     - the bandwidth row with the offset loop present and off; our row bandwidth_dcoc with it on;
       our row dcoc_gain_shift (1 MHz gain within 0.1 dB of the loop off at every setting)
   * - SR4
     - 100 um2 input devices do not close the 2 mV offset limit.
     - high
     - Input devices of 400 um2 or more, mirror loads in strong inversion, integrator gain of
       50 dB or more at ss_hot.
     - our row dcoc_offset (40 samples at ss_cold and ss_hot), our row integrator_dc_gain, and
       the 300-sample run of `make curves` (doc/curves_residual.png); the thick-oxide pair needed
       784 um^2 (PC13)
   * - SR5
     - The injector's common-mode current would push stage 1's bleed share past the CMFB's range.
     - medium
     - The injector's common-mode current returns from VDD through a source that DCOC switches,
       and its devices join the device-margin row.
     - our rows device_margin_dcoc, signal_margin_dcoc, cmfb1_phase_margin_dcoc and
       cmfb2_phase_margin_dcoc at every locked corner, and the same at the crossings

Review of the repaired release
------------------------------

Figures come from `signoff run signoff/clugain.toml` of this revision ("run 1"), with the input
stage extracted and the other blocks from their schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV14
     - max_gain misses at ss_hot_rbcs (28.75 dB) and ff_cold_rwcs (31.50 dB): code 5 falls
       -0.014 dB/K with the pair's intrinsic gain and moves 0.8 dB over the supply through the
       bleed's gds and the core mirror, whose halves sit at different Vds.
     - medium
     - The core's PMOS mirror is 1280u/8u (imbalance 0.5 to 1.4% over the supply); code 5 is
       28.74 to 31.32 dB. The row keeps its limits and is recorded out of reach with five
       attempts (out_of_reach in signoff/clugain.toml); the specification's yield row holds.
     - max_gain (signoff/pending, printed with its best figure); mismatch_yield and
       mismatch_yield_rbcs
   * - RV15
     - The HD3 bench is judged at 388 to 391 mVppd; at fs, 1.08 V, 85 C, low rsil and code 0 the
       row reads -40.4 dBc where 400 mVppd gives -39.67 dBc.
     - high
     - bench/hd3.sp rescales its input once from the measured fundamental (second pass within
       0.2%), and measure/hd3.py refuses a record more than 1% off. Every HD3 figure was taken
       again. The mend, code 0 split between the stages, waits until the specification is built.
     - hd3, hd3_stretch, hd3_code0; tests/test_hd3.py (390 mVppd refused); hd3_code0 at the
       crossings (signoff/pending, `make crossings`)
   * - RV16
     - device_margin is a static point without the pairs; under 400 mVppd at code 0 and
       ss_hot_rbcs stage 1's pair keeps 32 mV.
     - medium
     - The margins bench adds a transient at codes 0 and 5 at 400 mVppd (rescaled as in the hd3
       bench) and takes each pair, tail and bleed's least Vds - Vdsat over a settled period.
     - our row signal_margin (at least 0 mV, every locked corner); device_margin unchanged;
       tests/test_margins.py
   * - RV17
     - No bleed range is left for the offset loop, and one-hot fine taps need 490 um switches.
     - medium
     - Taken into the plan of the fine gain and the offset loop (thermometer ladder, switched
       return of the injector's common-mode current).
     - the fine bench at every locked corner; our rows device_margin_dcoc and
       cmfb1_phase_margin_dcoc with the loop on
   * - RV18
     - LU.b passes only by counting two p+ strips beside the input pair that no metal joins to
       VSS; with the joined ring alone the pair's N+ lies 36.15 um from a tie.
     - high
     - A Metal3 strap on each side joins both strips to the VSS ring. The rule script counts a
       tie only where metal joins its contacts to vss, and `make rules` runs on every drawn block.
     - `make rules` (LU.b 11.0 um, in CI); tests/cases/rules/lu_b_tie_floating.txt and
       lu_b_tie_bare.txt, refused; signoff run signoff/clugain_stage1.toml (PASS)
   * - RV19
     - The MIM generator clamps an 80 um side to 30 um with a log line only, and the CMFB
       capacitors exceed MIM.g's 5,625 um2.
     - medium
     - The layout target fails on any generator line that refuses a size. The capacitors become
       repeated 30 by 30 um units when the CMFBs are drawn; they are single devices in the
       schematics until then.
     - the Makefile's layout target; the CMFB layout (not drawn yet)
   * - RV20
     - The wide-metal 'tool:' row is true for all ten rules it names.
     - low
     - Kept, with that cause.
     - signoff/pending (kit_drc_wide_metal); `make rules`
   * - RV21
     - The rc-check keeps every wiring resistor at its 27 C value.
     - low
     - Not done yet: the table is to be taken again, scaled per corner and with ss_hot, when
       more blocks are drawn.
     - `make rc-check` (not in CI)
   * - RV22
     - The noise tests pass any value below 1e-12 V2/Hz; a halved pair, degeneration or load term
       and a flipped flicker sign survive them, and half of the hand figure is ngspice's flicker.
     - high
     - Absolute tolerance zero and hand-worked values; a band-edge test with unequal stage
       records; the hand flicker from the kit's PSP flicker parameters and the gate area; five
       planted slips applied to a copy, each failing a test; the model's noise held to the channel.
     - tests/test_noise_slips.py; tests/test_stage1_noise.py, test_flicker.py,
       test_model_fit.py; our rows model_noise and stage1_noise_hand
   * - RV23
     - The vbn replica loop's phase margin is shown only in scratch runs; the documents say only
       "clean" of the DRC.
     - medium
     - The bias_loop bench breaks the loop at vbn inside the channel, with every vbn gate as its
       load (90.5 to 92.5 deg, bias_loop bench). The datasheet says that the antenna rules were
       not run and that the density rules miss without fill (`make density-check`).
     - the locked row bias_loop_phase_margin at every locked corner and at the crossings;
       tests/test_bias_loop.py
   * - RV24
     - Figures in the README and the review table name runs they did not come from.
     - low
     - The README's summary and noise tables and the datasheet's tables are typed out of the
       final runs by curves/datasheet_table.py, each naming its run; the HD3 sweep was run again.
     - `make datasheet-table`; tests/test_datasheet_table.py; `make hd3-sweep`
   * - RV25
     - The route from the drawn stage to stage 2 and CMFB1 lost its wire load with the
       extraction (ss_hot bandwidth 30.21 against 30.10 MHz with it).
     - low
     - clugain_stage1_route (30 fF on o1p and o1n, 20 fF on the inputs, 10 fF on bleed1) in the
       channel and in the stage's surround.
     - bandwidth (30.10 MHz at ss_hot); stage1_steps
   * - RV26
     - At sf, 1.32 V, -40 C, high rsil CMFB2's MP2 keeps 21 mV of Vds - Vdsat, because the
       follower's threshold rises with vbp.
     - medium
     - The follower MF sits in a kit isolbox with its body on vbp (150u/2u), three sink fingers
       and larger compensation keep the phase margin. MP2 keeps 72.3 mV at sf_cold_high with the
       long core mirror.
     - device_margin at the crossings sf_cold_high and fs_cold_high (`make crossings`); cmfb and
       mismatch rows
   * - RV27
     - The settling bench's later runs kept the power-up's hold of the integrator at VDD, and
       device_margin_dcoc holds no thick-oxide device.
     - medium
     - The deck was mended and rerun, and the datasheet and row descriptions corrected.
     - the dcoc_settle bench at the five locked corners

Plan changes
------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - PC1
     - The bias core at 12.5 uA a branch with a single-finger reference device spread the tail
       currents enough to put 7 of 300 samples below 28 dB at ss_hot_rbcs (RV3).
     - medium
     - The bias runs at four times the current, with the core, its mirrors, the cascode bias
       branch, the start-up sink MX and the reference device four times wider (which keeps their
       voltages) and R_B about a quarter as long (88.9 um against 358 um); the start-up device MS is unchanged, and the tails'
       current density is unchanged.
     - mismatch rows; power (3.39 mW at tt, extracted, run 1)
   * - PC2
     - Left at its old width, the cascode bias branch (MP4 and MCB) ran at an eighth of a core
       branch instead of a half, and every operating point at ss_cold converged only through
       ngspice's transient fallback.
     - low
     - MP4 and MCB (since replaced by the core replica, RV7) scaled with the rest, which brings back the cascode voltage and lets gmin
       stepping converge at ss_cold.
     - every bench at ss_cold; stage1_noise_hand at ss_cold (0.80 dB, extracted, run 1)
   * - PC3
     - A start-up slip that holds the core off (the start-up device's drain on core_n) also stops
       the bias taking IBIAS, so the mirror delivered nothing, the start-up measure found no
       start and the run was void. A void run hides which row the slip breaks.
     - medium
     - Start-up counts from the first 5% of the reference current offered to the IBIAS mirror,
       and a core that never starts is given the record's length after that start (24 us or
       more) as its start-up time, a lower bound that fails the 10 us row. A core that starts
       and then dies still voids the run. With IBIAS offered 20 us late the time grows from
       0.43 to 0.45 us at ss_cold (extracted, `signoff sim signoff/clugain.toml startup
       --corner ss_cold,tt`).
     - bias_startup; planted fault tests/faults/bias_startup_on_core_n.patch; tests/test_startup.py
   * - PC4
     - The vbn reference needs the tails' Vds, which is VCM less the pair's Vgs, and the bias had
       no VCM (RV6).
     - medium
     - clugain_bias gains a port vcm (gates only, no DC current) for the pair replica MRP above
       MREF. Its wire load gains 10 fF on vcm.
     - gain and function rows; the tails' copy error (design notes, Bias)
   * - PC5
     - A level shift in the CMFB (RV8) costs current: each cell draws 20.7 uA at tt, 41 uA for
       both against the 30 uA of the budget.
     - low
     - Accepted: the power row holds (3.39 mW at tt, run 1, against 4 mW). A one-finger
       follower would need about 20 pF of compensation per loop to keep its pole five times
       above the crossover.
     - power row
   * - PC6
     - The long tails (720 um at L = 3 um each) double the drawn stage's area.
     - low
     - Accepted: 17,267 um2 against 8,641 um2 (signoff run signoff/clugain_stage1.toml). The
       tails' drain capacitance lifts stage 1's gain above 60 MHz at code 0, where stage 2's pole
       already sets the channel's band.
     - bandwidth row; model_bw (a stage flat over the band keeps its pole above it)
   * - PC7
     - The plan puts every ladder switch in its branch's ratio, which would give the always-on
       0 dB resistor RS0 a switch tied on. That switch lowers stage 2's 0 dB by up to 0.075 dB
       (ss_hot_rbcs), which codes 0 to 3 at F = 0 would carry, and moves no step by more than
       0.011 dB.
     - low
     - RS0 keeps no switch, so stage 2's 0 dB is the first release's resistor at every corner;
       the twelve switched branches keep one Ron / R of 2% at tt (scratch block bench of stage 2).
     - fine_steps, carry_steps and gain_steps at every locked corner
   * - PC8
     - The ladder needs 6.5 mm of 1 um rsil against 0.37 mm in the two-branch stage, because the
       low steps are small conductances (8.23 kohm for 0 to 1 dB), so stage 2 will be well above
       the 20,000 um^2 estimated for it.
     - low
     - Accepted while stage 2 is undrawn. The area is counted again when it is drawn; a 0.5 um
       rsil halves it at a cost in matching.
     - none until stage 2 is drawn
   * - PC9
     - The plan's slip for the fine gain is a wrong stage-2 entry in the decoder's table. The
       channel simulates the routed netlist, which a patch to the RTL does not change unless the
       flow runs inside the fault, so only the logic bench sees such a slip.
     - low
     - Both slips are planted: the decoder's wrong 9 dB entry, caught by logic_bench, and a
       slipped decimal point in one half of a ladder branch, caught by fine_steps on the fine
       bench.
     - tests/faults/decoder_fine_entry.patch; tests/faults/stage2_ladder_branch_length.patch
   * - PC10
     - The function bench applied the eight gain codes only, so no fine setting reached the
       whole channel through the decoder in a transient.
     - medium
     - It now applies fourteen codes (G, F): the eight gain codes at F = 0, five fine settings
       with the carries 5 to 6 and 17 to 18 dB taken directly and F = 6 and 7, and G = 5 with
       F = 3. Each is judged against its own nominal gain, and the run grows from 42 to 66 us.
     - function_typ and function_corners
   * - PC11
     - The plan gives clugain_dcoc no VCM, but the injector's second gate needs a reference at the
       integrator's working level that draws no current, and the loop needs a place to be broken
       for its phase margin.
     - medium
     - clugain_dcoc takes vcm as a ninth port (a gate only), and clugain_channel takes the sense
       inputs senp and senn as ports that clugain ties to OUTP and OUTN, as it ties the bleed gates
       for the CM loops.
     - our rows offset_loop_phase_margin and dcoc_corner at every setting and locked corner
   * - PC12
     - A fully differential integrator needs its own CM loop, and its thin-oxide pair at the
       output's 0.7 V leaves its mirror no headroom at 1.08 V.
     - medium
     - The integrator is single-ended: a thick-oxide pair into a PMOS mirror whose gate line a
       follower lifts, on 20 pF in sixteen units, driving one gate of the injector against VCM.
       No CM loop is left inside the block; the follower mirror is a local loop, with a row.
     - our rows mirror_loop_phase_margin, device_margin_dcoc and integrator_dc_gain
   * - PC13
     - The kit's thick-oxide NMOS mismatches 7 mV um, not the 3.9 mV um of the plan's thin one, so
       400 um^2 input devices leave a worst sample of 1.99 mV in 40 at ss_hot.
     - high
     - The pair is 784 um^2 (140/5.6 um) and the mirror 0.7/63 um.
     - our row dcoc_offset; doc/curves_residual.png
   * - PC14
     - The mirror's pole and the sense resistors into the input pair's gates add a few degrees of
       lag near ten times the corner, so the closed loop peaks in the pass band.
     - low
     - Accepted at 0.15 to 0.26 dB near 30 to 60 kHz over the locked corners (run 1), with the
       integrator's current and capacitor doubled to lift the mirror's pole; stated in the
       datasheet.
     - the dcoc bench's peaking figure (printed, no row)
