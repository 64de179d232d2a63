Design review
=============

The plan of clugain was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked by hand. The plan
was fixed before the blocks were sized, and no requirement was eased. The second table holds the
cases of a later review of the plan; they were checked against the circuit as built.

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
     - The decoder is combinational standard cells. The function bench applies 0, 6, 1, 7, 2, 5,
       3, 4. The logic bench, power-up test and latch count come with the RTL decoder.
     - function rows; logic_bench and logic_reset (not yet built)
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
     - not built yet: the layout and its configuration are on signoff/pending
