Design notes
============

Each note is a failure we met while building the channel, with its cause and what we did about
it. Each figure says whether it comes from the schematic or from the channel with the drawn input
stage extracted (the other blocks from their schematics). "Run 1" is `signoff run
signoff/clugain.toml` of this revision, which CI repeats. Where a note names scratch runs, those
were one-off ngspice decks or copies of a bench with one thing changed; they are not in the
project.

Bias
----

**gm moved 10% with the supply.** The first beta multiplier had no cascodes, and DIBL at
L = 0.5 um moved gm by 10% between 1.08 and 1.32 V, so gm times R_B spread from 1.03 to 1.27 over
the corners (scratch runs). Cascodes on M1 and M2, biased from a weak diode, brought the spread of
M1's gm R_B to 0.95 to 1.02. The next note replaces that cascode.

**The self-cascoded diode left no room at 85 C.** M1's gate sat on the drain of its own cascode,
so that cascode had Vds = Vgs1 - Vds1. Vgs1 is only 0.28 V at ff, 85 C, 1.08 V (0.34 V at tt),
which is less than the saturation voltages of M1 and its cascode together (0.17 and 0.15 V). At
ss_cold M2 had 82 mV against a Vdsat of 95 mV, and at ss_hot_rbcs the cascode had 135 mV against
140 mV, down to 45 mV against 148 mV at ff_hot_low (schematic, scratch runs). The cascode gate came
from a long diode that moved from 0.48 V (tt) to 0.56 V (ss_hot_rbcs) and tracked nothing in the
core, and M2's drain sat at 0.13 to 0.24 V, not the 0.2 V the sheet claimed. M1 is now a plain
diode. Only M2 is cascoded (MC), and its gate comes from a replica of the core: MR1 (M1 at its
density) under MRC (MC at its density), fed from MP4, so M2's drain sits at Vgs1, 0.28 to 0.44 V.
That costs headroom above M2, so the PMOS mirror is eight times wider at the same L = 2 um, which
lowers its Vsg from 0.62 to 0.65 V to about 0.47 V at ss_cold and leaves MC 71 mV at ss_cold_rbcs
(31 mV with the mirror only four times wider).

The core's own gm R_B did not tighten much, because most of its spread is the beta multiplier's
move between weak and strong inversion, which saturation does not touch. M1's gm times R_B, the
latter read as V(R_B) / I(M2) (schematic, scratch runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - self-cascoded core
     - replica-biased core
   * - tt
     - 0.987
     - 1.010
   * - ss_cold
     - 0.963
     - 0.991
   * - ss_hot
     - 0.973
     - 0.993
   * - ss_hot_rbcs
     - 0.951
     - 0.971
   * - ff_cold_rwcs
     - 1.016
     - 1.046

Against tt, ss_hot_rbcs sits 3.6% low before and 3.9% low after. Note also that gm R_B rises 1.9%
from 1.08 to 1.32 V at tt, because MP1's drain sits at Vgs1 while MP2 is a diode (0.86 against
0.41 V of Vsd at tt), which is a quarter of the spread to ff_cold_rwcs. A cascode on MP1 would
remove it at the cost of one more branch.

**The cascoded core would not start.** A start-up that pushed IBIAS into M1's gate cannot start a
core whose cascode gate hangs on the mirror. MS now pulls the PMOS mirror gates down while the
core is off, and MX takes all of IBIAS once M1 conducts, which turns MS off.

**A start-up from core_n stalled at ss_cold.** To keep MX out of triode we tried a diode MX and
MS with its source on core_n, so that the running core turns MS off by itself. MS then only feeds
the M1 diode, core_n rises to about half of MX's Vgs, and the core sat at nanoamps for 25 us at
ss_cold (scratch run). A PMOS diode on ibias that holds MX in saturation fixed the margins but let
the core start without IBIAS at ss_cold, which hides whether the start-up works. We kept the
comparator: MX is a closed switch while the core runs (Vds of a few mV, by design), and MS is off
(at most 26 nA at ff_hot_low). From the first 5% of IBIAS every tail settles within 0.83 us
(ss_cold, IBIAS 20 us late) and within 0.61 us with IBIAS arriving with VDD (schematic,
`signoff sim signoff/clugain.toml startup --corner tt,ss_cold,ss_hot,ss_hot_rbcs,ff_cold_rwcs
--schematic`). With IBIAS left out the tails at ss_cold stay at 0.009% of half their design value
(schematic, startup_off bench).

**The tails did not copy vbn over corners.** The vbn diode sat at Vds = vbn (0.29 V at tt,
0.35 V at ss_cold) while the tails sit at VCM less their pair's Vgs (0.26 V at ss_cold_rbcs to
0.40 V at ff_hot_low). With a VA of about 2.5 V at any long L, that gave -3.5% (stage 1) and
-4.3% (stage 2) at ss_cold on the schematic. MREF now sits under MRP, a replica of the stage-1
pair (gate at VCM, 2.5 uA/um, L = 0.5 um, 10 um fingers), so its drain is the tails' drain. The
loop closes through MLS, a PMOS diode from MRP's drain (top) down to vbn, and MVB, one tail finger
as a diode on vbn. MP3 feeds 9/8 of a core branch, so MREF keeps 50 uA. Because vbn sees a diode
(MREF and MVB together) the 80 pF of tail gates make the only low pole: breaking MREF's gate from
vbn gives a loop gain of 16 to 17 dB, a crossover at 1.1 to 1.7 MHz and a phase margin of 93 to
95 deg at tt, ss_cold, ss_hot, ss_hot_rbcs, ff_cold_rwcs and ff_hot_low (schematic, scratch runs
of the gain bench's deck with an AC injection at MREF's gate).

Copy error of each tail, i_tail / (N i_vbn_ref) - 1, with N = 10, 16 and 1/4 (schematic,
`signoff sim signoff/clugain.toml gain --schematic`; the CMFB tails from the same decks, scratch
runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - stage 1
     - stage 2
     - CMFB
   * - tt
     - -0.11%
     - -0.77%
     - -3.9%
   * - ss_cold
     - -0.28%
     - -1.16%
     - -3.8%
   * - ss_hot
     - -0.09%
     - -0.80%
     - -4.3%
   * - ss_hot_rbcs
     - -0.15%
     - -0.84%
     - -5.0%
   * - ff_cold_rwcs
     - -0.08%
     - -0.73%
     - -3.1%

Stage 2's pair has 5 um fingers against stage 1's 10 um, so its tails sit 15 to 20 mV lower. The
CMFB tails sit 60 to 120 mV below MREF, because the CMFB amplifier's 2 um wide input devices have
a larger Vgs than the channel's pairs, and they copy 3 to 5% low. That needs the CMFB pair at the
pairs' Vgs. It moves only the CMFB amplifier's gm.

**The first level shift swung the wrong way.** An NMOS diode from top to vbn put top at vbn plus
its Vgs, both falling with temperature, from 0.93 V at ss_cold_rbcs to 0.63 V at ff_hot_low. MRP
needs top high when hot (its source rises as the pair's Vgs falls), and MP3 needs it low at
1.08 V, so either MRP (23 mV at ff_hot_low) or MP3 (22 mV at ss_cold_rbcs) fell short (scratch
runs). MLS is now a PMOS with its well on VDD. Its body effect grows as top falls, which lifts top
when hot, and both keep at least 77 mV at every corner and crossing.

**The bias core was too small to match.** In 300 samples at ss_hot_rbcs on the schematic, 7
gave less than 28 dB at code 5 (sigma 0.25 dB). With the bias devices' mismatch switched off, sigma fell to
0.017 dB (schematic, scratch runs), so nearly all of the spread came from the single-finger
reference device and the small core, which move every tail together. The core, its mirrors, the
start-up sink MX and the reference device are now four times wider at four times the current,
with R_B about a quarter as long, so the tails keep their current density. The extracted runs are in
the gain stages' notes below.

**The scaled bias converged only through the transient fallback at ss_cold.** The first scaled
core left the cascode bias branch at its old width, so it carried an eighth of a core branch
instead of half, and every operating point at ss_cold fell through gmin and source stepping to
ngspice's transient operating point. stage1_noise_hand, which refuses a failed operating point,
failed there. The cascode bias branch is now half a core branch (MP4 into the replica).

**Margins.** Vds - Vdsat of every bias device (PSP's vdss, PMOS by magnitude) is at least 110 mV
at the locked corners and 61 mV at the crossings, MX aside (schematic, scratch runs of the gain
bench's deck). The smallest are MC at ss_cold_rbcs (71 mV), M2 and MVB at ff_hot_low (71 and
61 mV), MP3 at ss_cold_rbcs (77 mV) and MRP at ff_hot_low (79 mV). The bias draws 0.18 mA from
VDD at tt (MP1 to MP4), and the channel takes 3.40 mW there (schematic, power bench).

**The core mirror's two halves sat at different Vds.** MP1's drain sits at M1's Vgs while MP2 is
a diode, so the 2 um mirror's current ratio moved 1.2 to 3.5% over the supply and took gm R_B, and
with it the top gain, along. At L = 8 um (1280u/8u for MP1 and MP2, MP3 and MP4 scaled with them
at the same W/L) the imbalance is 0.5 to 1.4% over 1.08 to 1.32 V (schematic, scratch operating
points), and code 5 moves from 30.14 to 30.06 dB at tt and from 31.50 to 31.32 dB at
ff_cold_rwcs (run 1, stage 1 extracted). The core's gate node now
carries 16 times the gate area, so start-up takes up to 3.4 us at ss_hot (1.1 us before), inside
the 10 us row. The lower core current at 1.32 V also lowers stage 2's bleed share at ff_cold_rwcs
from 19.2 to 16.6%, which lifts CMFB2's output towards VDD (see the CMFB notes).

**The vbn loop's stability was shown nowhere.** The replica loop that sets vbn (MREF under the
pair replica MRP, the level shift MLS and MVB) drives about 75 pF of tail and CMFB gates, and
its phase margin came only from scratch runs. The bias_loop bench breaks the loop at vbn inside
the whole channel: a copy of the simulated netlist moves MLS and MVB to a net of their own
behind a zero-volt source, and every gate on vbn stays as the load; the double injection of the
CM loops' bench gives the loop gain. It is a one-pole loop with 17 dB of DC gain, crossing over at
1.1 to 1.6 MHz with 90.5 to 92.5 deg of margin at the locked corners (locked row
bias_loop_phase_margin, `signoff sim signoff/clugain.toml bias_loop`, stage 1 extracted), so no
compensation is needed. Breaking the loop at node top instead gives the same figures to five
digits at tt (scratch run).

Gain stages
-----------

**Degeneration from the formula gave the wrong gains.** Rs sized from gm RL / (1 + n gm Rs) gave
1.8, 5.9 and 10.4 dB in stage 2. Each tail's output resistance (about 1.5 kohm in stage 2 and
2.5 kohm in stage 1, with the first release's tails at L = 0.5 um) shunts the degeneration, and
the pair's own output conductance at L = 0.5 um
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

**The stage-1 pole is below its budget.** On the schematic it was 120 MHz at tt and 105 MHz at
ss_hot against 150 MHz (bandwidth bench, f3db_stage1_mhz). With the stage extracted it is
111 MHz at tt and 98 MHz at ss_hot (run 1, with the long tails). The channel gives 30.2 MHz at
ss_hot (run 1), so the margin on the 25 MHz row is thinner than planned.

**The long tails no longer shunt the degeneration.** At L = 3 um the tails' ro is 3.8 to 5.3 kohm
at 0.5 mA, against 2.5 kohm at L = 0.5 um, so with the old lengths code 0 read -3.7 dB at tt
(schematic). We sized both stages' degeneration again by simulation, stage 1 on the drawn stage:
RS0 465 um, RS1 127.3 um and RS2 35.9 um, with the steps of stage 1 at 6.00, 5.97 and 5.92 dB at
tt, because step 2 to 3 grows by 0.2 to 0.25 dB at the cold corners, where the shorted top code
gains most. The worst 6 dB step over the locked corners fell from 0.40 dB (ff_cold_rwcs, first
release) to 0.24 dB (ss_hot, run 1).

The tails' ro is not the ten times half the code-0 degeneration that the plan asked for: it is
2.5 times (4.5 kohm against 1.75 kohm at tt). The kit's long NMOS at 6.25 uA per 9 um finger has
a VA of about 2.5 V whatever its length: at W/L of 16 to 32 its ro at 0.5 mA and Vds = 0.25 V
is 3.7 to 5.5 kohm for L from 1 to 8 um, and only in strong inversion, with Vdsat of 0.25 V,
does it grow with L (scratch runs of a 10:1 mirror). A cascode would need about 0.3 V with 50 mV
of margin on each device, and the tails have 0.2 V at ss_cold. What the ratio costs is the
tracking of ro against rsil over corners, at most 0.2 dB on code 0 in run 1.

**Maximum gain sags at slow and hot.** Code 5 gave 28.9 dB at ss_hot, and 7 of 300 mismatch
samples at ss_hot_rbcs fell below the 28 dB of the yield row. We split the loss of each stage
from tt with the gain formula, from the operating-point gm and gds of the pair and the bleed at
code 5 (schematic, scratch runs, before the bias was scaled):

.. list-table::
   :header-rows: 1

   * - Stage, corner
     - Loss from tt
     - gm R_B tracking
     - pair gds
     - bleed gds
   * - stage 1, ss_hot
     - -0.72 dB
     - -0.16 dB
     - -0.38 dB
     - -0.16 dB
   * - stage 1, ss_hot_rbcs
     - -0.89 dB
     - -0.57 dB
     - -0.05 dB
     - -0.22 dB
   * - stage 2, ss_hot
     - -0.47 dB
     - -0.17 dB
     - -0.33 dB
     - -0.13 dB
   * - stage 2, ss_hot_rbcs
     - -0.65 dB
     - -0.56 dB
     - -0.04 dB
     - -0.17 dB

The three terms of stage 2 add to more than its loss; the remainder (+0.16 and +0.12 dB) is
left unsplit. At ss_hot_rbcs the largest term is gm R_B tracking: the bias core's gm R_B falls
from 0.987 at tt to 0.951 there, and the pair's gm falls a further 3% against the core's. The
pair's gds costs most at ss_hot, where rsil is high. The spread of the samples came from the
bias (see the bias notes), so the fix went there. With the scaled bias and the input stage
extracted, 300 fixed-seed samples give (`signoff sim signoff/clugain.toml mismatch --corner C
--samples 300`):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean at code 5
     - Sigma
     - Lowest
     - Below 28 dB
     - Largest CM error
   * - ss_hot (before: schematic, old bias)
     - 28.93 dB
     - 0.28 dB
     - 28.06 dB
     - 0 of 300
     -
   * - ss_hot (extracted)
     - 29.01 dB
     - 0.127 dB
     - 28.55 dB
     - 0 of 300
     - 9.8 mV
   * - ss_hot_rbcs (before: schematic, old bias)
     - 28.6 dB
     -
     -
     - 7 of 300
     -
   * - ss_hot_rbcs (extracted)
     - 28.67 dB
     - 0.115 dB
     - 28.25 dB
     - 0 of 300
     - 10.3 mV

The extracted rows of the table are from the channel with the hand-written decoder netlist. With
the routed decoder in its place, the 300-sample run of `make curves` (`signoff sim
signoff/clugain.toml mismatch --corner tt,ss_hot,ss_hot_rbcs --samples 300 -j 2`) gives at
ss_hot a mean of 29.00 dB, sigma 0.15 dB, lowest 28.51 dB, and at ss_hot_rbcs 28.66 dB, 0.14 dB
and 28.21 dB, none below 28 dB, with the output common mode within 10.6 mV of VCM.

The first release left the corner loss alone. The second release holds code 5 to 29.5 to
30.5 dB at every locked corner (our row max_gain), which the circuit misses, so the row is on
signoff/pending with the attempts below and recorded out of reach (out_of_reach in
signoff/clugain.toml). The spread comes from the top code of each
stage: stage 1's sources are shorted there, so its gain is gm (RL || R_sense || ro || ro_bleed)
and the pair's gds alone is about 1/RL (1.08/RL at tt). At ss_hot_rbcs, for example, gm RL falls
0.49 dB from tt (gm R_B tracking 0.32 dB, the rest the pair against the core), and the pair's and
the bleed's gds cost 0.31 dB more (schematic, scratch operating points with the core of the first
release). Temperature dominates:
code 5 reads 30.74 dB at ss_cold and 28.94 dB at ss_hot (run 1).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Code 5, least and most over the locked corners
   * - 1
     - Tails at L = 3 um copying within 1.3%, degeneration re-sized
     - 28.62 dB (ss_hot_rbcs) to 31.55 dB (ff_cold_rwcs), schematic
   * - 2
     - Bias core cascoded from its replica, CMFB with its level shift (the circuits of run 1)
     - 28.75 dB (ss_hot_rbcs) to 31.50 dB (ff_cold_rwcs), run 1
   * - 3
     - Both pairs and the bias core at L = 1 um and the same W/L, which the plan allows only if
       the bandwidth keeps its margin
     - 29.87 dB (ss_hot_rbcs) to 32.92 dB (ff_cold_rwcs) over tt, ss_hot, ss_hot_rbcs and
       ff_cold_rwcs, and the bandwidth at ss_hot fell to 19.9 MHz; schematic, scratch run, not
       adopted
   * - 4
     - The bias core's PMOS mirror at L = 8 um, so its current ratio holds over the supply (see
       the bias notes)
     - 28.74 dB (ss_hot_rbcs) to 31.32 dB (ff_cold_rwcs) when adopted; 28.76 to 31.30 dB in run 1, with stage 2's fine ladder; adopted
   * - 5
     - R_B in the kit's rppd, whose lower temperature coefficient would flatten the temperature
       slope (the trial of the design review of the repaired release, RV14, not repeated here)
     - 28.86 to 30.13 dB, but stage 2's bleed share falls to 1% at ff_cold_rwcs and stage 1's
       rises to 75.5% at ss_hot_rbcs, outside the CMFB's 10 to 75% range

What is left is a slope with temperature and one with supply. At tt alone code 5 moves
-0.014 dB/K (30.94, 30.04 and 29.16 dB at -40, 27 and 85 C, from the design review), because the
pair's intrinsic gain falls from 23 to 17 while RL rises with rsil; and it moves about 0.8 dB from
1.08 to 1.32 V through the bleed's gds and the core mirror, of which the long mirror took 0.17 dB.
A longer pair does not help because the kit's ro at these densities grows little with L (see
the note on the long tails above), while the pair's capacitance grows fourfold. What would help
is a top code set by a resistor ratio with an intrinsic gain of at least four times the top gain,
which these devices do not give within the bandwidth. The specification's yield row, 28 dB or
more in 38 of 40 samples at ss_cold and ss_hot, is met. In 300 fixed-seed samples with the
stage extracted (`make curves`), code 5 gives a mean of 28.95 dB at ss_hot (sigma 0.12 dB, lowest
28.64 dB) and 28.75 dB at ss_hot_rbcs (sigma 0.10 dB, lowest 28.47 dB), against 29.00 and
28.66 dB in the first release: the repairs narrowed the spread of the samples but not the corner
loss.

**The CMFB amplifier had no headroom hot with low rsil.** In the first amplifier the bleed gates
were MB's drain, so MB and the tail MT shared about vbp - VCM + Vth, and vbp is lowest where the
bleed carries 75% of the stage current. At ss_hot_rbcs MB kept 43 mV and MT 17 mV, and at fs,
1.08 V, 85 C and bcs rsil MB kept 4 mV (schematic, scratch operating points at code 5). Widening
MA and MB to 4 um only moved the headroom from the tail to the input devices. A PMOS input pair
does not fit either, because its sources would sit near 0.70 V plus a PMOS Vsg of 0.45 V or more,
above the 1.08 V supply. The amplifier now drives the bleed gates through an NMOS source follower
MF with a vbn sink MS, so its output amp sits one Vgs of MF above vbp and MB's margin no longer
hangs on vbp. The compensation moved to amp, which is now the high-impedance node.

**The level shift squeezed the mirror at the top.** The follower raises amp towards VDD where the
bleed's share is lowest (ff, -40 C, 1.32 V), and there VDD - vbp is only 0.41 V. With a 40u/1u
follower and the old 6u/1u mirror, MP2 sat 22 mV inside triode at ff_cold_rwcs. MF is now
400u/2u, so it runs in weak inversion with a Vgs of 0.12 to 0.29 V over the corners, and MP1 and
MP2 are 24u/1u, also in weak inversion, which takes MP2's Vdsat down to 93 mV. MP2 now keeps
64 mV at ff_cold_rwcs, the lowest of all CMFB devices.

**The follower's pole at the bleed gates took the phase margin.** The follower's output pole is its
gm over the bleed gates (3.5 pF for stage 1, 5.7 pF for stage 2). With the 3 pF capacitor moved to
amp and the amplifier at its old tail current, the crossover stayed at 8 to 11 MHz and pm2 fell to 6 deg (scratch
runs of the cmfb bench). We gave the amplifier's tail one finger (6.25 uA), which lowers its gm,
gave the follower two fingers, which doubles its gm, and made CC 9.6 pF in clugain_cmfb1 and
10.8 pF in clugain_cmfb2. A 48u/2u mirror had put the mirror pole near 6 MHz and cost about 6 deg,
so the mirror is 24u/1u, the same W/L on a quarter of the gate area. At tt the follower pole is
about 21 MHz in loop 1 and 13 MHz in loop 2, 6.7 and 6.4 times the crossovers of 3.1 and 2.1 MHz,
and the mirror pole is about 47 MHz (hand estimates from the operating point's gm and cgg,
schematic). The sense and stage-output CM poles are unchanged from the first amplifier.

The follower costs current. Each CMFB now draws 20.7 uA at tt (6.4 uA in the amplifier and
14.3 uA in the follower, whose sink copies vbn 15% high at its Vds of 0.7 V), so the two draw
41 uA against the 30 uA of the power budget. The power row reads 3.46 mW at tt
(`signoff sim signoff/clugain.toml power --corner tt --schematic`, stage 1 from its schematic).
The supply balance in bench/probes.spice, bench/stage1.sp and bench/startup.sp counts MF as a
branch from VDD. At tt it gives 0.51246 mA for a stage-1 tail against 0.51245 mA read from the
device in an operating point (schematic).

The margins below are Vds - Vdsat at code 5, the lowest of either cell, from scratch operating
points on the schematic at the locked corners and the crossings:

.. list-table::
   :header-rows: 1

   * - Device
     - Lowest margin
     - Corner
   * - MP2 (mirror output)
     - 64 mV
     - ff_cold_rwcs, cmfb2
   * - MB (input on VCM)
     - 91 mV
     - fs_hot_low, cmfb1
   * - MT (tail)
     - 106 mV
     - ss_hot_rbcs
   * - MP1 (mirror diode)
     - 152 mV
     - ff_hot_low
   * - MA (input on the sense node)
     - 181 mV
     - fs_hot_low
   * - MS (follower sink)
     - 306 mV
     - ss_hot_rbcs, cmfb1
   * - MF (follower)
     - 322 mV
     - ff_cold_rwcs, cmfb2

The bleed's share of its stage runs from 22% (stage 2 at ff_cold_rwcs) to 76% (stage 1 at
ff_hot_low) over these corners. With extra current fed into the outputs to force the share down
to 8 to 10% at ff_cold_rwcs, MP2 still keeps 18 mV and the output common mode stays within 9 mV of
VCM, so the range covers 10 to 75%.

With stage 1 from its schematic, pm1 is 67.6 to 70.5 deg and pm2 70.0 to 78.2 deg over the locked
corners (`signoff sim signoff/clugain.toml cmfb --corner tt,ss_cold,ss_hot,ss_hot_rbcs,ff_cold_rwcs
--schematic`), and over 40 mismatch samples at each of those corners the lowest are 67.1 and
69.0 deg, both at ss_hot (69.5 and 71.2 deg at ss_hot_rbcs). At the crossings pm1 is 64.8 to 72.1
deg and pm2 65.8 to 77.3 deg, lowest at ff_hot_low (scratch copy of the crossings configuration
with fs_hot_low and sf_hot_low added). The output CM error over 40 samples is 2.1 to 12.4 mV at
ss_cold, -3.7 to 6.4 mV at ss_hot and -4.5 to 5.8 mV at ss_hot_rbcs (mismatch bench, schematic).
Its systematic part, up to 7 mV at ss_cold, comes from amp sitting well above the mirror node, so
MP2 and MB see a different Vds from MP1 and MA.

**The follower's body effect squeezed the mirror at the skews.** At sf, 1.32 V, -40 C and high
rsil (sf_cold_high) MP2 of clugain_cmfb2 kept 21.2 mV, because the follower MF's threshold rose
with vbp (its source near 0.9 V above its grounded body), so amp sat 114 mV below VDD. Wider or
longer followers and wider mirrors gained at most 29 mV, or took MB below 70 mV at fs_hot_low
(schematic, scratch operating points):

.. list-table::
   :header-rows: 1

   * - Change
     - MP2 at sf_cold_high
     - MB at fs_hot_low
   * - as built (400u/2u)
     - 21.2 mV
     - 94 mV
   * - MF 800u/4u, 1200u/6u, 1600u/8u
     - 37.0, 44.9, 50.1 mV
     - 83, 78, 74.7 mV
   * - mirror 48u/1u, 96u/1u
     - 26.2, 28.7 mV
     - 94, 95 mV
   * - MF 400u/2u in an isolbox, body on vbp
     - 107.5 mV
     - 36 mV
   * - MF 150u/2u in an isolbox, body on vbp (adopted)
     - 78.5 mV
     - 86 mV

MF now sits in its own p-well (the kit's isolbox, sized round its active until the cell is drawn)
with its body on vbp, so its Vgs at sf_cold_high falls from 0.307 to 0.249 V and barely moves at
fs_hot_low (0.124 to 0.116 V). Without gmb the follower's output pole falls and the loop gain rises
0.8 dB, which cost about 9 deg, so the sink MS has three 6.25 uA fingers and CC is 11.2 pF (CMFB1)
and 12.6 pF (CMFB2). With the long core mirror too, MP2 keeps 72.3 mV at sf_cold_high and 105.9 mV
at ff_cold_rwcs (`signoff sim ... margins`, stage 1 extracted). The two CMFB cells now draw about
55 uA at tt against the 30 uA of the budget; the power row holds (3.44 mW at tt, power bench).

**The margins were a static point.** device_margin holds every bias, tail, bleed and CMFB device
at code 5 with no signal, which says nothing of the pairs under the 400 mVppd of the HD3 row. The
margins bench now also runs a 1 MHz transient at codes 0 and 5, rescaled once to 400 mVppd within
1%, and takes the least Vds - Vdsat of each pair, tail and bleed over the last of three periods
(the switches work in triode and stay out). Our row signal_margin holds it at 0 mV or more. The
least is on stage 1's pair at code 0 everywhere but ss_cold, where it is stage 2's tail; the
crossings ff_hot_low and fs_hot_low miss (both pairs reach triode on the code-0 peaks, as in the
note below).

**HD3 at code 0 reaches triode in both pairs.** At 0 dB and 400 mVppd each pair's gate rises by
100 mV on a peak, its source follows by about 90 mV through the large degeneration, and its drain
falls by 100 mV, so Vds falls by about 0.19 V. At ff, 1.08 V, 85 C and bcs rsil (ff_hot_low) the
DC margin Vds - Vdsat of the stage-1 pair is 0.14 V, small because the threshold is lowest there.
At the locked corners our row hd3_code0 holds it within -40 dBc (worst -46.7 dBc at ss_hot_rbcs,
run 1), but not at that crossing (-36.2 dBc), nor at fs_hot_low (-39.7 dBc), with the bench's
output held to 400 mVppd within 1% (`make crossings`, stage 1 extracted). Three attempts, each at
ff_hot_low on the schematic with the hd3 bench's deck of the time, which left the output 2 to 3%
short of 400 mVppd (scratch runs):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - HD3 at code 0
   * - 1
     - Long tails and re-sized degeneration (the circuits of run 1)
     - -37.6 dBc, stage 1 alone -40.6 dBc
   * - 2
     - Code 0 split as stage 1 at -6 dB (RS0 of 1 to 2 mm) and stage 2 at +6 dB
     - -46.7 to -47.8 dBc, stage 1 alone -54.6 to -57.6 dBc
   * - 3
     - Code 0 split as stage 1 at +6 dB and stage 2 at -6 dB (longer stage-2 RS0)
     - -23.0 dBc, because stage 1 must then give 800 mVppd

Attempt 2 meets the limit with margin, because stage 1's output swing halves. It is not adopted
here: stage 1's setting at -6 dB lies outside its four 6 dB settings, which the locked row
stage1_steps holds from code 0 to code 3, so it needs a fourth switch line in the drawn stage or a
stage-2 setting above 12 dB, and changes the decoder's table and the model's code map. It belongs
with the rework of stage 2 for the fine gain. The case stays on signoff/pending with the
crossings run's figure.

Fine gain
---------

**Stage 2's fine steps needed switches that track each other.** The switches' resistance rises
1.9 times from tt to ss_hot against 1.35 times for rsil, so a switch that takes a different share
of each branch moves the steps over corners, and one-hot taps would need about 490 um of switch
each. We made stage 2's degeneration a thermometer ladder of twelve rsil branches beside RS0,
each with its switch in the middle and sized for an on-resistance of 2% of its branch at tt
(7.98 to 94.62 um, 373 um in all, against 480 um in the two-branch stage). Every branch then
keeps one share at each corner, from 1.47% at ff_cold_rwcs to 3.35% at ss_hot_rbcs (scratch
block bench of stage 2 with its bias and CM loop, the voltage across each switch).

**Equal 1 dB steps are not equal conductances.** The gain is 1 / (D / a + 1 / A0) with
D = 1 + n gm Rs, so we sized the branches by simulation at tt, from 8.23 kohm for 0 to 1 dB down
to 673 ohm for 11 to 12 dB. In the same scratch block bench the steps are 1 dB within 0.005 dB at
tt and within 0.029 dB at every locked corner, and 0, 6 and 12 dB stay within 0.001 dB of the
two-branch stage at tt, with the bandwidth, noise and HD3 at 12 dB moving by at most 0.07 MHz,
0.02 nV/rtHz and 0.01 dB. The cost is 6.5 mm of 1 um rsil in the ladder, against 0.37 mm in the
two-branch stage, because the low steps are small conductances; stage 2 will be well above the
20,000 um^2 estimated for it when it is drawn.

**RS0 has no switch.** A switch tied on in the same 2% ratio changed no step by more than
0.011 dB, but it lowered stage 2's 0 dB by up to 0.075 dB (ss_hot_rbcs), which codes 0 to 3 at
F = 0 would see (scratch block bench). Without it stage 2's 0 dB setting is the resistor of the
first release at every corner.

Offset loop
-----------

The offset loop (xschem/clugain_dcoc.sch) senses OUTP and OUTN through 150 kohm rhigh resistors,
integrates their difference on 20 pF and steers a degenerated NMOS pair that sinks current from
stage 1's outputs. A thick-oxide input pair, a PMOS mirror lifted by a follower and sixteen
29 x 29 um MIM units make the integrator; the injector runs on two 12 uA tail copies, and PMOS
returns bring its common-mode current back from VDD so that CMFB1 never sees it. With DCOC low
every branch is off and the integrator's output is parked at VCM.

**A thin-oxide integrator pair sat too high for its own mirror.** The kit's thin-oxide NMOS at
L = 10 um and 20 to 40 nA has a Vgs of only 0.05 to 0.2 V, so with its gates at the output's
0.7 V its source sat at 0.50 to 0.66 V, above the mirror's diode at VDD - Vsg (0.47 to 0.65 V at
1.08 V, strong inversion being needed for the mirror's offset share). The thick-oxide NMOS puts
the source at 0.10 to 0.30 V, and it draws no gate current through the sense resistors
(scratch decks of the device at each corner).

**The diode side of the pair still lost its Vds at ff, 85 C, 1.08 V.** Its drain sits at the
mirror's diode, 0.47 V there, over a source at 0.31 V and a Vdsat of 0.12 V, while a lower
source would take the tail below 50 mV of margin at ss_cold (the two trade exactly over the
pair's W/L). An NMOS follower (XMF) now drives the mirror's gate line from the diode side, so the
drain sits one follower Vgs above the gates and the pair keeps 0.18 V at that crossing (scratch
runs of the channel).

**The lifted mirror rang at 1.6 MHz.** The follower and the mirror form a local loop whose second
pole (the follower into the mirror's gates) was close to its crossover; at ff_cold_rwcs the diode
node peaked 64 dB and the channel's response showed a 0.3 dB spike at 1.6 MHz with the loop on.
300 fF on the diode node (XCDD) removes the spike (scratch runs); the local loop's margin is a row
of its own.

**The mirror's pole peaked the pass band.** With 85 nA in the integrator the mirror's pole sat
near 80 kHz and its lag made the closed loop peak 0.25 dB near 35 kHz at tt. The pole grows with
the square of the current at a set Vov, so we doubled the integrator's current and its capacitor
(10 to 20 pF) and shortened the mirror. The in-band peak is now 0.15 to 0.26 dB near 30 to 60 kHz
over the locked corners (run 1), the rest coming from the sense resistors into the larger input
pair and the 300 fF that damps the mirror's local loop.

**The loop's injector lowered the in-band gain by 0.10 dB.** At L = 1 um the injector's drain
conductance on stage 1's outputs took 0.10 dB off the 1 MHz gain at code 0 and ss_hot with the
loop on (scratch runs). At L = 4 um (W = 40 um) the largest shift over the 31 settings is
0.058 dB at ss_hot (run 1, our row dcoc_gain_shift).

**The returns ran out of Vds on the code-0 swing.** At ss_hot_rbcs and code 0 stage 1's outputs
swing 0.1 V up at 400 mVppd, and the PMOS returns at 16/4 um went 14.5 mV into triode (the
margins bench with the loop on). At 32/4 um, with their diode at 8/4, the loop's least margin
under signal is 10.8 mV at ss_hot, on the injector (run 1, our row signal_margin_dcoc).

**The channel lost its operating point with the loop off.** With DCOC low the integrator's
nodes floated on nothing but leakage, and the gain bench's operating point failed in gmin and
source stepping. Pull devices now hold every gate line of the loop at a rail while it is off
(XMBU, XMRU, XMGU, XMDU, XMBN) and park the integrator's output at VCM (XMVR), which also starts
each turn-on from the loop's centre. With the loop on, ngspice still reaches some operating points
only through its transient fallback: setting 22 at ss_hot in the loop-gain decks, which now carry
a 1e12 to 1e14 ohm shunt on every node, and one mismatch sample of the residual-offset bench in run 1,
whose 600 us transient settles the loop whatever its start.

**Thick oxide mismatches nearly twice as much as thin.** The kit gives the thick-oxide NMOS
7 mV um of Vt mismatch against 3.9 mV um for the thin one, so 400 um^2 pairs left an output
offset sigma of 0.68 mV and a worst sample of 1.99 mV in 40 at ss_hot (signoff sim of the
dcoc_offset bench, 40 samples). At 784 um^2 (140/5.6) and with the mirror at 0.7/63 um the worst
of 40 samples is 1.17 mV at ss_hot and 1.46 mV at ss_cold (run 1), and over 300 samples the sigma
is 0.48 mV at tt and 0.53 mV at ss_hot, largest 1.61 mV (the residual run of `make curves`).

**A loop of the wrong sign still has an operating point.** With the injector's drains swapped,
the operating point balances the loop (or parks it near a rail), so an offset read from .op would
not catch the slip. The residual-offset bench steps the gain code from 0 to 5 and reads the
output 600 us later: the product gives 0.1 mV at ss_hot without mismatch, the swapped injector
91 mV (tests/faults/dcoc_injector_swapped.patch).

Benches
-------

**HD3 was judged below 400 mVppd.** The hd3 bench set its input from the small-signal gain, so
compression left the output at 388 to 391 mVppd, and measure/hd3.py accepted 10%. At fs, 1.08 V,
85 C and low rsil the deck gave -40.4 dBc at code 0, a pass, where at 399.3 mVppd it gives
-39.67 dBc. The bench now measures the fundamental over four periods of a first transient,
rescales the input once and runs again; the second pass lands within 0.2% of 400 mVppd (399.3 and
400.0 mVppd at codes 0 and 5 at fs_hot_low, `signoff sim crossings/clugain_crossings.toml hd3
--corner fs_hot_low`), and the measure refuses a record more than 1% off. Every HD3 figure in the
documents is from the rescaled bench.

**The noise tests passed any value.** Every test of a density in V^2/Hz compared with
pytest.approx and a relative tolerance alone, whose default absolute tolerance of 1e-12 passes
anything below 1e-12, and one expected value was built with the function under test. A pair,
degeneration or load term halved, or the flicker term's sign flipped, passed every test. The
tests now give abs=0 and hand-worked values, the band edges are tested with unequal stage
records, and tests/test_noise_slips.py applies each of five planted slips
(tests/cases/noise_slips) to a copy of the project and requires a noise test to fail. Half of
the hand figure of stage1_noise_hand was ngspice's own flicker figure, so the row could not catch
a wrong flicker term either: the hand figure now takes the flicker from the kit's PSP parameters
(NFALW, NFBLW, NFCLW, LINTNOI, ALPNOI and the oxide of the corner) and each group's gate area, in
PSP's strong-inversion form phit q^2 NF(N) / (Cox^2 f) with N = Cox Id / (q gm). At tt it gives
2.08 nV/rtHz for the pair and bleeds against ngspice's 2.17 nV/rtHz (stage1_noise bench, stage 1
extracted). The model's input noise is now a row of our own too (model_noise: 1 and 10 MHz at
code 5 within 0.5 dB of the channel; 0.004 dB at tt and 0.003 dB at ss_hot_rbcs, model bench).

**The route loads went with the extraction.** When stage 1 was extracted it lost its wire-load
subcircuit, and with it the load of the route to stage 2, CMFB1's sense resistors, the input pins
and the bleed line, which extraction of the stage alone does not see. clugain_stage1_route puts
30 fF on o1p and o1n, 20 fF on the inputs and 10 fF on bleed1 back, in the channel and in the
stage's surround: the bandwidth at ss_hot goes from 30.21 to 30.10 MHz (`signoff sim
signoff/clugain.toml bandwidth --corner ss_hot`, stage 1 extracted).

**Decoder pins switch a few samples apart.** Going from code 0 to code 6, G2 and G1 cross the
threshold at slightly different times, so the record shows a code that was never applied for a
few nanoseconds. measure/function.py skips runs shorter than 50 ns as edges.

**ngspice cannot measure a noise analysis.** `meas noise` is refused, so the noise bench runs
.noise at 1 MHz alone and prints inoise_spectrum.

**The power-up decks solved an operating point at zero supply.** The function bench's first
operating point converged only through ngspice's transient fallback. The decks that power up
(function, power, startup) now start from zero with uic, as a real power-up does.

**The core does not start by leakage at every corner.** An earlier note said that with IBIAS
20 us late the core starts about 2 us after VDD through leakage into the start-up device's gate.
That holds at tt, ss_hot, ss_hot_rbcs and ff_cold_rwcs, but not at ss_cold: with IBIAS left out
for 25 us the tails there stay at 0.011% of half their design value (extracted, run 1, row
bias_off_without_ibias). The start-up time read 0 us at every corner because it was counted from
IBIAS at 95%, after the core had settled on the rising IBIAS. It is now counted from the first 5%
of IBIAS: at ss_cold with IBIAS 20 us late the core settles 0.97 us after that (extracted,
run 1); with IBIAS arriving with VDD it takes 0.12 to 1.09 us, the longest at ss_hot.

Drawing the input stage
-----------------------

**Two p+ strips counted as ties that no metal joined to VSS.** LU.b passed only because the
strips under and over the input pair were taken as substrate ties, while their Metal1 met only
the end dummies' stripes. With the metal-joined ring alone the pair's N+ lay 36.15 um from a tie
(275 um^2 beyond 20 um). LVS cannot see this, because Magic joins every p-tap to the substrate
node, and the rule script counted every p+ area outside a well as a tie. A Metal3 strap on each
side of the pair now runs through the gaps beside MS3, with via stacks onto the ring's top strip
and onto both strips; the straps keep off the dummies' gate combs, so that a dummy gate left open
still shows in LVS. The rule script counts a p+ area only where one of its contacts reaches the
vss label through metal and vias, and it refuses a floating tie and a bare tie
(tests/cases/rules). LU.b is now 11.0 um (`make rules`). The straps add 0.9 fF to each of sp and sn
(about 355 fF each) and under 0.05 fF to each output, and the stage's area stays 17,267 um^2.

**The MIM generator clamps a size without an error.** The kit's capacitor generator draws a side
above 30 um at 30 um and says so only in a log line ("Capacitor width must be <= 30.0"). The
layout target now fails on any such line, so the CMFB capacitors will be drawn as repeated units
of at most 30 by 30 um.

**Density and antenna rules.** Sign-off runs the kit's DRC without the density rules (the
stage's configuration does not set density) and never runs the antenna rules. `make
density-check` runs the drawn stage with density on: it misses exactly the seven global minimum
densities, M1.j to M5.j (35%) and TM1.c and TM2.c (25%), which the chip meets with its fill and a block
without fill cannot. The antenna rules were not run.

**Magic reports success after a script error.** Magic exits 0 when a Tcl command of the script
fails, and it loads a stale .mag of the same name and paints over it. The Makefile starts each
layout run from an empty folder and treats a log line starting with Error, or a missing GDS
(written last), as a failed build.

**The generators place a cell by its bounding box.** The box reaches 0.18 um (poly) or 0.37 um
(gate contact) below the diffusion and takes 0.31 um of well around a PMOS, so devices placed by
their box landed off the rows. The script offsets each placement so that the diffusion's lower
left corner lands where it is meant to.

**End dummies broke the wide-metal space on Metal1.** The Metal1 combs of the end dummies of two
facing rows stood 0.2 um apart, beside lines wider than 0.3 um over more than 1 um, where M1.e
asks 0.22 um. The kit's DRC deck passed it; our rule script (make rules) found it. The combs are
now joined into one plate, and the script reports no violation. Small scratch layouts run
through the kit's deck the way signoff runs it show that the deck misses every wide-metal space
where both lines are wide, because each line's own wide copy shields the gap: M1.e (0.5 um
lines 0.20 um apart), Mn.e on Metal2 to Metal5 (0.5 um lines 0.22 um apart), and M1.f and Mn.f
(11 um lines 0.5 um apart over 12 um). A narrow line at the same space beside a wide one is
caught. The rule script finds all of them.

**Device probes lost their names in the extracted netlist.** Extraction renumbers the devices
(X0, X1, ...) and splits each finger into a device of its own, so the benches' probes of the
stage-1 tail and bleed by instance name failed. The stage-1 tail current is now taken from the
supply balance (VDD current less IBIAS, the bias branches, the CMFB tails and the stage-2
tails). On the schematic at tt the balance gives 0.5030407 mA against 0.5030401 mA read from
the tail devices themselves (scratch run of the gain bench). The noise bench finds the stage-1
devices by their connections, which works on the schematic and on the extracted netlist alike
(tests/test_stage1_points.py).

**The stage was redrawn for the long tails and the wiring resistance.** The tails grew to
720u/3u (80 fingers of 9 um), so they are now eight rows of four 5-finger units, A B A B over
B A B A in four pairs with end dummies, and two Metal3 risers join their four gate plates. In
the first drawing, with resistance extracted (a copy of signoff/clugain_stage1.toml with
parasitics = "rc"), 11 ohm lay between each resistor end and the pair sources and 14 to 23 ohm
between each switch and its resistors, which took the worst step from 0.40 to 0.63 dB at
ff_cold_rwcs. We moved the switch row right under the input pair and ran the degeneration's Metal2
tracks over it, with sp and sn 1.8 um wide next to the resistor heads and the switch nodes
1.5 um wide below them, so each resistor end drops onto its track through a two-column via
array. RS2 and RS1 sit right of the pair and RS0 left of it, with their sp and sn ends nearest
the centre. MS2 and MS1 are each split into two mirrored halves, one on either side of their own
bank, so that both switch nodes see the same diffusion and track (d1p and d1n now differ by
2% in wiring capacitance). The banks are A B B A with a dummy segment at each end. A dummy has
its two heads joined over its body and is tied to vss (vdd in the load bank), so netgen drops it
as a shorted device. The stage now takes 17,427 um^2 (8,641 um^2 before), most of it the tails.
Every size is a variable at the top of layout/clugain_stage1.tcl, and at resistor lengths 40%
shorter and 40% longer the script still gives a layout that passes the kit's DRC, LVS and
make rules (scratch runs).

**Most of the wiring resistance left is in the resistor heads.** `make rc-check` runs the
stage's row with parasitics = "rc" (layout/clugain_stage1_rc.toml). In its netlist each resistor
end is 8.0 to 9.3 ohm from the pair sources, and each switch (fingers joined) 8.4 to 9.9 ohm
from its resistor ends; MS3's terminals are 1.3 and 1.4 ohm from the pair sources. About 7.3 ohm of that is the head itself, whose three contacts Magic
counts at 17 ohm each, where the kit's model puts 4.5 ohm at each end of a 1 um rsil and
leaves it out once the wires carry the contacts. The tracks add 1 to 2 ohm. A series segment
costs two heads, so we kept the fewest segments that an A B B A bank allows (two for each RS2
half).

**The steps with the re-sized lengths.** The long tails no longer shunt the degeneration, so
with the old lengths the drawn stage's worst step was 1.26 to 1.65 dB over the locked corners
(capacitance only). With RS0, RS1 and RS2 sized again on the drawn stage (see the gain stages'
notes) the stage alone gives, as |step - 6 dB| for steps 0-1, 1-2 and 2-3 (`signoff run
signoff/clugain_stage1.toml`, extracted with capacitance only, and `make rc-check`, with
resistance too):

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance only
     - With resistance
   * - tt
     - 0.02, 0.04, 0.07 dB
     - 0.06, 0.04, 0.01 dB
   * - ss_cold
     - 0.01, 0.10, 0.17 dB
     - 0.07, 0.09, 0.31 dB
   * - ss_hot
     - 0.15, 0.14, 0.24 dB
     - 0.13, 0.15, 0.21 dB
   * - ss_hot_rbcs
     - 0.15, 0.12, 0.14 dB
     - 0.12, 0.13, 0.10 dB
   * - ff_cold_rwcs
     - 0.17, 0.11, 0.15 dB
     - 0.23, 0.11, 0.30 dB

The worst step with resistance is 0.31 dB (ss_cold, step 2 to 3), against 0.63 dB in the first
drawing. The wiring moves a step by at most 0.15 dB, the most on step 2 to 3 at the cold corners,
where code 2 loses about 0.1 dB to the heads of RS2 and RS1. The channel's own gain bench with
the stage's resistance extracted (`make rc-check`, layout/clugain_rc.toml) gives a worst step of
0.31 dB, also at ss_cold. The steps are from the stage alone, loaded by the second stage's input.

Gain decoder
------------

The decoder (rtl/clugain_dec.sv) turns each pin group into dB with a case statement that has
its own arm for codes 6 and 7 and a default, holds the sum to 30 dB, and looks the switch lines
up in a table of the 31 settings that has a default too. A table per setting keeps the fine
code's slip (tests/faults/decoder_fine_entry.patch, one wrong 9 dB entry) a one-line change that
the logic bench catches. flow/run.sh takes it through the stock OpenROAD flow for ihp-sg13g2 in build/flow, with a
100 MHz virtual clock, 2 ns input and output delays, a 5% derate, and the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners. The switch lines are loaded with the gate capacitance of
the switches they drive plus the estimated wires of clugain_dec_wires. We took the gate
capacitance from the PSP operating point (Cgg, gate at the supply, source and drain at 0.35 V)
at ff, -40 C and 1.32 V, the largest of the corners we read (scratch ngspice run):

.. list-table::
   :header-rows: 1

   * - Line
     - Switch
     - Cgg
     - Wire
     - set_load
   * - sw1[0]
     - 20 um
     - 14 fF
     - 40 fF
     - 55 fF
   * - sw1[1]
     - 80 um
     - 58 fF
     - 40 fF
     - 100 fF
   * - sw1[2]
     - 400 um
     - 289 fF
     - 40 fF
     - 330 fF
   * - sw2[11:0]
     - 7.98 to 94.62 um
     - up to 68 fF, scaled by width from 320 um
     - 60 fF
     - 295 fF

Every ladder line keeps the load of the first release's largest stage-2 line (320 um, 231 fF
and 60 fF of wire), which bounds each of the ladder's switches.

With the fine code the routed block has 42 cells (555 um^2 with 13 buf_8 and 8 buf_1 on the
ports) in the same 140 um die, no violation and no latch, with 4.836 ns of setup slack at the
slow corner and 4.213 ns of hold slack at the fast corner (flow bench, run 1). The lines are
static. In the first release the channel's figures did not move when the routed netlist replaced
a hand-written one (function 0.182 dB and gain steps 0.095 dB at tt, before and after). netlist/routed_to_spice.py
types the flow's 6_final.v out as SPICE of the kit's cells, and the [[rebuilt]] entry of
signoff/clugain.toml compares the committed file with the one that the flow bench writes.

**A copy of the platform's global-route script with a 0.3 layer adjustment had no reason.** With
the platform's own script (adjustment 0.05) `make flow` gives the same routed netlist, no route
violation, and the same slacks (4.787 ns setup at slow, 4.249 ns hold at fast), so the copy is gone.

**The stock flow stops on the planted fault before it counts a latch.** Yosys's Verilog front end
refuses a latch inferred in an always_comb block ("Latch inferred for signal"), so the RTL with
tests/faults/decoder_no_default.patch never reaches the latch count. On a scratch copy with the
same patch and always_comb written as always @*, the flow synthesised five sg13g2_dllrq_1
latches, flow/registers.tcl counted them, and measure/flow.py failed on the outputs that had no
timed path. We keep always_comb.

**The slang front end turns the missing default into loops.** On the same faulty RTL, read_slang
in Yosys gives no error and no latch but combinational loops through the switch lines, which a
latch count does not see. The flow uses the default Verilog front end.

Model
-----

The model (model/clugain.va) is fitted at each corner by the model bench (model/fit.py) from
block benches of stage 1 and stage 2, each loaded by what follows it, and held to a
whole-channel .ac run that supplied none of its parameters.

**One stage-1 pole a stage-1 code is off by up to two times with the fine code.** Stage 2's input
changes with its setting, and stage 1's pole with it: at tt the fitted pole falls from 227 to
111 MHz over stage 2's settings 0 to 5 with stage 1 at 0 dB, and from 130 to 69 MHz over 0 to
12 dB with stage 1 at 18 dB (model bench, scratch copy of the fit). The model therefore takes
stage 1's pole per channel setting (31 values, exactly the pairs of stage settings that occur),
stage 2's gain, pole, cubic term and noise per stage-2 setting (13), and stage 1's other
parameters per stage-1 code (4), 112 parameters in all; fit.py writes them as the model card.
Stage 2's pole at setting k is fitted up to the channel's band edge at 18 + k dB, the one
stage-1 code that every k meets. The bench compares 35 settings with the transistors (all 31,
codes 6 and 7 at F = 0, and F = 7 at G = 4 and 7).

**Every operating point of the model's transistor benches went through gmin stepping.** The
direct solve failed at every one of the 31 stage-1 settings and 35 channel settings, which took
the bench from 22 s to 85 s at tt. `.option noopiter` skips the direct solve in those benches,
the gains moved by less than 1e-6 dB, and the bench takes about 62 s at tt (scratch runs of
`signoff sim signoff/clugain.toml model --corner tt -j 1`).

**A polynomial fit of the DC transfer misplaces the cubic term.** The sweep runs to 880 mVppd at
the stage's output, past the knee where the pairs reach triode, and a polynomial of the whole
sweep bends to that knee. On the stage-1 DC records of the model bench at tt (the run of the
datasheet's table), a degree-7 fit gives HD3 at 400 mVppd of -55.2 dBc at code 0 where the
spline of the same record gives -64.9 dBc (within 1.5 dB at codes 1 to 3; a scratch script over
the run's files). The cubic term is the one that gives the spline's own HD3 for the tone that maps
to 400 mVppd at the stage's output (model/fit.py, cubic_term). Against the hd3 bench at
codes 0 and 5 and 400 mVppd the whole model is within 0.2 dB at tt and ss_hot_rbcs
(`make hd3-sweep`).

**One cubic term does not hold above 400 mVppd.** The model's HD3 grows at 2 dB a dB of level,
while the stage transfers in cascade rise faster above 400 mVppd: at 800 mVppd and code 0 the
transfers give -26.1 dBc at tt and the model -40.4 dBc (doc/hd3_sweep.csv). The specification
asks for a cubic term, so the model stays as it is, and the datasheet says it is not fit for HD3
above 400 mVppd.

**The poles were fitted at each stage's -3 dB point.** Stage 1 is not single-pole: at tt it
loses 1.1 dB by 40 MHz, where one pole at its own -3 dB frequency (121 MHz) loses 0.5 dB
(schematic, the model bench's stage records). In the first release the model's bandwidth at
code 5 read 44.4 MHz against 40.4 MHz on transistors at tt, and model_gain, at 1 MHz only,
could not see it. Each pole is now fitted by least squares to the stage's magnitude from 1 MHz
up to the channel's band edge at the code it serves, which is where the channel's bandwidth is
decided, and our row model_bw holds the model's -3 dB bandwidth at code 5 within 5% of the
transistors' (2.8 to 4.3% in run 1, the model low). The same fit up to each stage's own -3 dB
frequency still gave 44.0 against 41.2 MHz, 6.8% (schematic, `signoff sim signoff/clugain.toml
model --corner tt --schematic`). What is left is the single-pole shape itself, and the stage-2
bench being driven through 50 ohm instead of stage 1's output: the two stage records in cascade
give 40.8 MHz against the channel's 41.2 MHz at tt.

**A stage that rises across the band had no -3 dB point.** With the long tails, stage 1 at code 0
gains up to 1 dB above 60 MHz, where the tails' drain capacitance bypasses the degeneration, and
falls 3 dB only beyond the 1 GHz end of its record, so the first model bench run failed at four
of five corners. The fit no longer needs the stage's own -3 dB point when it is given the band
edge, and a stage that is flat across the band keeps its pole a hundred band edges up.

**The routed netlist was checked before it was built.** The first whole run of the channel with
the model failed its [[rebuilt]] check, because build/flow/clugain_dec.spice is written by the
flow bench inside the run and did not exist when the check ran. CI and `make signoff` now run
`make flow` before `signoff run`; the next whole run passed the check.

Crossings
---------

`make crossings` runs the shortest bench of each block once at the crossings that the ranges
allow beyond the locked corners, from crossings/clugain_crossings.toml, which CI does not run.

The run of this revision, with the offset loop present, misses the same two rows at the same
crossings: HD3 at code 0 gives -35.5 dBc at ff_hot_low and -39.0 dBc at fs_hot_low, and the
signal margin -66.0 and -45.1 mV there (-66.7 and -45.6 mV with the loop on). With the loop on,
its corner stays at or below 8.6 kHz (ff_cold_rbcs), its phase margin at or above 88.0 deg and
the mirror's at or above 63.5 deg, its 1 MHz gain shift at or below 0.05 dB, the device margin at
or above 52.7 mV (sf_cold_high, thin-oxide devices only) and both CM loops at or above
62.2 deg. The integrator's DC gain falls to 47.2, 48.6 and 49.0 dB at ff_hot_low, fs_hot_low and
sf_hot_low, below our 50 dB, where the offset loop keeps 28.3 dB or more of DC loop gain; it is
on signoff/pending.

The table below is the run of the fine gain's revision, before the offset loop (input stage
extracted; start-up is the longer
of IBIAS with VDD and 20 us late; the device margin names the device with the least, the
signal margin the device with the least over a period at 400 mVppd):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, rsil
     - Result
   * - ff_hot_low (fastest CMFB)
     - ff, 1.08 V, 85 C, bcs
     - HD3 at code 0 -36.2 dBc and signal margin -65.3 mV (stage 1's pair at code 0), both
       missed (see the gain stages' notes); HD3 at code 5 -50.7 dBc, stage-1 steps 0.21 dB,
       channel steps 0.21 dB, fine steps 0.020 dB, carries 0.18 dB, least bandwidth 40.7 MHz,
       pm1 62.4 deg, pm2 66.3 deg, bias loop 92.9 deg, start-up 3.22 us, device margin 60 mV
       (MVB of the bias)
   * - ss_cold_rbcs (tail headroom)
     - ss, 1.08 V, -40 C, bcs
     - every row met; HD3 at code 0 -55.5 dBc, at code 5 -58.3 dBc, stage-1 steps 0.22 dB,
       fine steps 0.019 dB, carries 0.25 dB, least bandwidth 51.4 MHz, pm1 70.0 deg,
       pm2 75.3 deg, start-up 2.05 us, device margin 71 mV (MC of the bias), signal margin
       47 mV (stage 2's tail)
   * - ff_cold_rbcs (passives against transistors)
     - ff, 1.32 V, -40 C, bcs
     - every row met; HD3 at code 0 -65.7 dBc, stage-1 steps 0.16 dB, channel steps 0.16 dB,
       fine steps 0.022 dB, carries 0.06 dB, least bandwidth 56.0 MHz, pm1 68.4 deg,
       pm2 78.3 deg, device margin 133 mV (MP2 of clugain_cmfb2)
   * - fs_hot_low (bias cascode, CMFB input)
     - fs, 1.08 V, 85 C, bcs
     - HD3 at code 0 -39.7 dBc and signal margin -44.5 mV (stage 1's pair at code 0), both
       missed; HD3 at code 5 -52.2 dBc, stage-1 steps 0.21 dB, fine steps 0.022 dB, carries
       0.16 dB, least bandwidth 35.9 MHz, pm1 66.6 deg, pm2 70.7 deg, start-up 3.13 us, device
       margin 78 mV (MVB)
   * - sf_hot_low
     - sf, 1.08 V, 85 C, bcs
     - every row met; HD3 at code 0 -45.0 dBc, signal margin 3.3 mV (stage 1's pair at code 0),
       stage-1 steps 0.15 dB, fine steps 0.023 dB, least bandwidth 36.1 MHz, pm1 66.5 deg,
       pm2 70.5 deg, start-up 3.27 us, device margin 115 mV (MVB)
   * - sf_cold_high (CMFB output highest)
     - sf, 1.32 V, -40 C, wcs
     - every row met; stage-1 steps 0.13 dB, fine steps 0.023 dB, least bandwidth 37.7 MHz,
       pm1 71.4 deg, pm2 83.1 deg, bias loop 90.8 deg, device margin 72 mV (MP2 of
       clugain_cmfb2)
   * - fs_cold_high (CMFB output highest)
     - fs, 1.32 V, -40 C, wcs
     - every row met; stage-1 steps 0.16 dB, fine steps 0.023 dB, least bandwidth 37.5 MHz,
       pm1 71.2 deg, pm2 82.9 deg, bias loop 90.4 deg, device margin 158 mV (MP2 of
       clugain_cmfb2)

The bias loop keeps at least 90.4 deg at every crossing. The start-up of up to 3.27 us at the hot
crossings is inside the 10 us row and above the 2 us target of the plan.
