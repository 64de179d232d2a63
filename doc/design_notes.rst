Design notes
============

Each note is a failure we met while building the channel, with its cause and what we did about
it. Figures are from the schematic. Where a note names scratch runs, those were one-off ngspice
decks around a single block, with stand-ins for the blocks that did not exist yet; they are not
in the project.

Bias
----

**gm moved 10% with the supply.** The first beta multiplier had no cascodes, and DIBL at
L = 0.5 um moved gm by 10% between 1.08 and 1.32 V, so gm times R_B spread from 1.03 to 1.27 over
the corners (scratch runs). MC1 and MC2 now hold the drains of M1 and M2 level, biased from the
weak diode MCB, which brings the spread of M1's gm R_B to 0.95 to 1.02.

**The cascoded core would not start.** A start-up that pushed IBIAS into M1's gate cannot start a
core whose cascode gate hangs on the mirror. MS now pulls the PMOS mirror gates down while the
core is off, and MX takes all of IBIAS once M1 conducts, which turns MS off.

**The tails do not copy vbn exactly over corners.** The vbn diode sits at Vds = vbn (0.32 to
0.41 V) while a stage-1 tail sits at 0.20 to 0.32 V, so at L = 0.5 um the tails copy 12% low at
ss_cold and 3% high at ff_cold_rwcs (scratch runs). The pair's gm then tracks R_B within -8% to
+8% instead of the 2% of the step budget. The gain steps still hold in the sign-off run (0.35 dB
worst, at ff_cold_rwcs). This is open: longer or cascoded tails would fix it at the cost of
headroom.

Gain stages
-----------

**Degeneration from the formula gave the wrong gains.** Rs sized from gm RL / (1 + n gm Rs) gave
1.8, 5.9 and 10.4 dB in stage 2. Each tail's output resistance (about 1.5 kohm in stage 2 and
2.5 kohm in stage 1) shunts the degeneration, and the pair's own output conductance at L = 0.5 um
is comparable to 1/RL. We sized the branches by simulation at tt instead. Note also that PSP gives
n = 1 + gmb/gm of about 1.1 at these operating points, not the 1.2 to 1.3 of the plan.

**The first stage-2 switches were too resistive.** At 40 um they had 32 ohm (61 ohm at ss_hot),
17% of the 12 dB branch. They are now 160 um and 320 um at L = 0.13 um.

**Stage 1 barely reaches 18 dB.** The pair's output conductance (0.43 mS at Vds = 0.36 V) costs
more gain than RL itself, so code 3 reaches 18 dB only with the sources shorted by MS3 and the
sense resistors at 2.5 RL.

**One CMFB cell could not serve both stages.** With the sense resistors sized for stage 2
(3.45 kohm, 1.4 times stage 1's RL), stage 1 lost 1.6 dB and the channel missed function_typ at
tt (1.6 dB error at code 0). The CMFB is now two cells, clugain_cmfb1 with 6.2 kohm (2.5 RL of
stage 1) and clugain_cmfb2 with 3.45 kohm (3 RL of stage 2). The error at tt dropped to 0.11 dB.

**The stage-1 pole is below its budget.** It is 120 MHz at tt and 105 MHz at ss_hot against
150 MHz (bandwidth bench, f3db_stage1_mhz). The channel still gives 30.5 MHz at ss_hot, but the
margin on the 25 MHz row is thinner than planned.

**Maximum gain sags at ss_hot.** Code 5 gives 28.9 dB at ss_hot, and the worst of the 40
mismatch samples there gives 28.06 dB, only 0.06 dB above the yield row's 28 dB (mismatch bench of
the sign-off run). The constant-gm bias holds gm times R_B, but RL_eff also holds the output
conductance of the pair and the bleed, which the bias does not track; we have not yet split the
loss between them. The row is met, but the margin is small.

Benches
-------

**Decoder pins switch a few samples apart.** Going from code 0 to code 6, G2 and G1 cross the
threshold at slightly different times, so the record shows a code that was never applied for a
few nanoseconds. measure/function.py skips runs shorter than 50 ns as edges.

**ngspice cannot measure a noise analysis.** `meas noise` is refused, so the noise bench runs
.noise at 1 MHz alone and prints inoise_spectrum.

**The power-up decks solved an operating point at zero supply.** The function bench's first
operating point converged only through ngspice's transient fallback. The decks that power up
(function, power, startup) now start from zero with uic, as a real power-up does.

**The bias starts before a late IBIAS.** With IBIAS 20 us late, the core starts about 2 us after
VDD through the leakage into the start-up device's gate (ibias floats up while nothing sinks it),
so the start-up time counted from IBIAS is 0 at every corner. Start-up with IBIAS arriving with
VDD takes 0.05 to 0.24 us.

Crossings
---------

The crossings that the ranges allow beyond the locked corners were run once, outside CI, from a
scratch copy of signoff/clugain.toml whose corners were replaced by these three (all rows, every
bench, schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, rsil
     - Result
   * - ff_hot_low (fastest CMFB)
     - ff, 1.08 V, 85 C, bcs
     - every row met; pm1 69.7 deg, pm2 82.6 deg; HD3 at code 5 -49.7 dBc
   * - ss_cold_rbcs (tail headroom)
     - ss, 1.08 V, -40 C, bcs
     - every row met; HD3 at code 0 and 400 mVppd -57.1 dBc
   * - ff_cold_rbcs
     - ff, 1.32 V, -40 C, bcs
     - every row met; gain steps 0.33 dB

One case failed there: HD3 at code 0 and 400 mVppd is -37.9 dBc at ff_hot_low. No row of the
specification holds code 0 (the HD3 row is at 30 dB), so it stays on signoff/pending as a listed
case until the model's HD3 sweep covers code 0.
