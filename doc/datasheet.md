# clugain datasheet

clugain is a programmable-gain differential amplifier for the baseband of a low-power receiver
on IHP SG13G2. It runs from the 1.2 V sg13_lv supply and gives 0 to 30 dB of gain in 1 dB steps,
set by three static gain pins in 6 dB steps and three static fine pins that add 0 to 5 dB. Two
stages of the same form share the gain. Each is an NMOS
differential pair with two tail sources, switched rsil degeneration between the two sources, an
rsil load, and a PMOS bleed source beside the load that a five-transistor CMFB amplifier
controls through a source follower. A constant-gm bias holds gm times R_B over corners, and its
reference sits at the tails' own drain voltage, so every gain step is a ratio of rsil resistors.
Stage 1 takes whole 6 dB steps up to 18 dB, because its gain divides the noise of stage 2, and
stage 2 takes the rest, 0 to 12 dB in 1 dB steps through a thermometer ladder of rsil branches.

```
           G2 G1 G0  F2 F1 F0
                   |
            +------v------+ sw1[2:0]        sw2[11:0]
            | clugain_dec |---------+----------------------+
            +-------------+         |                      |
                             +------v-------+       +------v-------+
  INP --[source 2x50 ohm]--->|clugain_stage1|-o1p-->|clugain_stage2|--> OUTP -+
  INN ---------------------->| 0/6/12/18 dB |-o1n-->| 0 to 12 dB   |--> OUTN -+- 2 pF (next stage)
                             +--^--------^--+   ^   +--^--------^--+          |
                           vbp1 |        | vbn  |  vbp2 |        | vbn         |
                                |        |   +--+--------------------+        |
                                |        |   |      clugain_dcoc     |<-------+ senses OUTP, OUTN
                                |        |   | integrator on 20 pF,  |<------ DCOC
                                |        |   | injector into o1p/o1n |
                                |        |   +-----------------------+
                             +--+--------+---+      +--+------------+
                   VCM ----->| clugain_cmfb1 |      | clugain_cmfb2 |<---- VCM
                             +---------------+      +---------------+
  IBIAS --> clugain_bias (constant gm, rsil, start-up) --> vbn to every tail
```

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, DC-coupled, common mode at VCM |
| OUTP, OUTN | output | differential output, common mode at VCM |
| G2, G1, G0 | input | static gain code, CMOS levels of VDD |
| F2, F1, F0 | input | static fine code, CMOS levels of VDD: adds 0 to 5 dB; tie low for the 6 dB steps alone |
| DCOC | input | static, CMOS level of VDD: high closes the DC-offset loop; tie low for a DC-coupled channel |
| VCM | input | common-mode reference, 0.70 V, draws no DC current |
| IBIAS | input | 10 uA reference current, sunk by the bias |
| VDD, VSS | supply | 1.2 V sg13_lv supply and ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VCM and input common mode | 0.70 V |
| IBIAS | 10 uA, from a PMOS mirror on VDD; it may arrive up to 20 us after VDD |
| Source | 50 ohm on each input |
| Load | 2 pF between OUTP and OUTN, or up to 4 pF from each output to ground |
| Gain, fine and DCOC pins | static, CMOS levels of VDD |

## Gain code

The setting is N = min(6 min(G, 5) + min(F, 5), 30) dB, so G gives 6 dB steps, F adds 0 to 5 dB,
codes 6 and 7 of either group count as 5, and the sum stops at 30 dB. Stage 1 takes
6 min(floor(N / 6), 3) dB and stage 2 the rest. The decoder turns the setting into
thermometer-coded switch lines, active high: sw1 has one line a 6 dB step of stage 1 and sw2 one
line a 1 dB step of stage 2. With F = 0 the settings are the six of the 6 dB steps:

| Code (G2 G1 G0) | Gain | Stage 1 | Stage 2 | sw1 | sw2 lines high |
|---|---|---|---|---|---|
| 0 (000) | 0 dB | 0 dB | 0 dB | 000 | none |
| 1 (001) | 6 dB | 6 dB | 0 dB | 001 | none |
| 2 (010) | 12 dB | 12 dB | 0 dB | 011 | none |
| 3 (011) | 18 dB | 18 dB | 0 dB | 111 | none |
| 4 (100) | 24 dB | 18 dB | 6 dB | 111 | sw2[5:0] |
| 5, 6, 7 | 30 dB | 18 dB | 12 dB | 111 | all twelve |

For example G = 2 and F = 3 give 15 dB (stage 1 at 12 dB, sw2[2:0] high), and G = 4 with F = 7
gives 29 dB (stage 1 at 18 dB, stage 2 at 11 dB). Three of the thirty 1 dB steps are carries,
5 to 6, 11 to 12 and 17 to 18 dB, where stage 1 steps up 6 dB while stage 2 steps down 5 dB, so
each carries stage 1's own 6 dB step error. Our rows hold the other 27 steps to 0.25 dB
(fine_steps) and the carries to the 0.5 dB of the 6 dB steps (carry_steps), and the least
bandwidth over all 31 settings to 25 MHz (bandwidth_all).

The table below gives every setting from the fine bench (.ac at 1 MHz and .noise at 1 MHz on
the whole channel, the pins driven through the decoder): its gain and step at tt, the worst step
error over the locked corners, the input noise and the -3 dB bandwidth.

<!-- the fine table below is typed out by make datasheet-table -->
Generated by `make datasheet-table` (curves/datasheet_table.py) from the fine bench of `signoff run signoff/clugain.toml` (OPEN), stage 1 extracted, other blocks schematic, 1 MHz. A step is the gain from the setting below.

| Setting | G, F | Gain at tt | Step at tt | Worst step error | Noise at tt | Worst noise | -3 dB at tt | Least -3 dB |
|---|---|---|---|---|---|---|---|---|
| 0 dB | 0, 0 | 0.18 dB |  |  | 36.52 nV/rtHz | 47.98 nV/rtHz (ss_hot) | 44.5 MHz | 31.6 MHz (ss_hot) |
| 1 dB | 0, 1 | 1.19 dB | 1.001 dB | 0.029 dB (ss_hot_rbcs) | 35.50 nV/rtHz | 46.55 nV/rtHz (ss_hot) | 43.5 MHz | 31.1 MHz (ss_hot) |
| 2 dB | 0, 2 | 2.19 dB | 1.001 dB | 0.026 dB (ss_hot_rbcs) | 34.68 nV/rtHz | 45.38 nV/rtHz (ss_hot) | 42.7 MHz | 30.7 MHz (ss_hot) |
| 3 dB | 0, 3 | 3.19 dB | 1.001 dB | 0.025 dB (ff_cold_rwcs) | 34.02 nV/rtHz | 44.43 nV/rtHz (ss_hot) | 42.1 MHz | 30.3 MHz (ss_hot) |
| 4 dB | 0, 4 | 4.19 dB | 1.001 dB | 0.024 dB (ff_cold_rwcs) | 33.49 nV/rtHz | 43.66 nV/rtHz (ss_hot) | 41.5 MHz | 30.0 MHz (ss_hot) |
| 5 dB | 0, 5 | 5.19 dB | 1.001 dB | 0.023 dB (ff_cold_rwcs) | 33.07 nV/rtHz | 43.05 nV/rtHz (ss_hot) | 40.9 MHz | 29.8 MHz (ss_hot) |
| 6 dB | 1, 0 | 6.21 dB | 1.019 dB (carry) | 0.061 dB (ff_cold_rwcs) | 17.53 nV/rtHz | 23.47 nV/rtHz (ss_hot) | 38.8 MHz | 28.0 MHz (ss_hot) |
| 7 dB | 1, 1 | 7.21 dB | 1.001 dB | 0.029 dB (ss_hot_rbcs) | 17.00 nV/rtHz | 22.71 nV/rtHz (ss_hot) | 38.3 MHz | 27.6 MHz (ss_hot) |
| 8 dB | 1, 2 | 8.21 dB | 1.001 dB | 0.026 dB (ss_hot_rbcs) | 16.57 nV/rtHz | 22.09 nV/rtHz (ss_hot) | 37.8 MHz | 27.4 MHz (ss_hot) |
| 9 dB | 1, 3 | 9.21 dB | 1.001 dB | 0.025 dB (ff_cold_rwcs) | 16.23 nV/rtHz | 21.58 nV/rtHz (ss_hot) | 37.4 MHz | 27.2 MHz (ss_hot) |
| 10 dB | 1, 4 | 10.21 dB | 1.001 dB | 0.024 dB (ff_cold_rwcs) | 15.95 nV/rtHz | 21.17 nV/rtHz (ss_hot) | 37.0 MHz | 27.0 MHz (ss_hot) |
| 11 dB | 1, 5 | 11.21 dB | 1.001 dB | 0.023 dB (ff_cold_rwcs) | 15.73 nV/rtHz | 20.84 nV/rtHz (ss_hot) | 36.6 MHz | 26.8 MHz (ss_hot) |
| 12 dB | 2, 0 | 12.16 dB | 0.948 dB (carry) | 0.097 dB (ss_cold) | 8.26 nV/rtHz | 11.12 nV/rtHz (ss_hot) | 39.3 MHz | 28.3 MHz (ss_hot) |
| 13 dB | 2, 1 | 13.16 dB | 1.001 dB | 0.029 dB (ss_hot_rbcs) | 7.98 nV/rtHz | 10.71 nV/rtHz (ss_hot) | 38.8 MHz | 28.0 MHz (ss_hot) |
| 14 dB | 2, 2 | 14.16 dB | 1.001 dB | 0.026 dB (ss_hot_rbcs) | 7.75 nV/rtHz | 10.36 nV/rtHz (ss_hot) | 38.4 MHz | 27.7 MHz (ss_hot) |
| 15 dB | 2, 3 | 15.16 dB | 1.001 dB | 0.025 dB (ff_cold_rwcs) | 7.56 nV/rtHz | 10.08 nV/rtHz (ss_hot) | 38.0 MHz | 27.6 MHz (ss_hot) |
| 16 dB | 2, 4 | 16.17 dB | 1.001 dB | 0.024 dB (ff_cold_rwcs) | 7.41 nV/rtHz | 9.85 nV/rtHz (ss_hot) | 37.7 MHz | 27.4 MHz (ss_hot) |
| 17 dB | 2, 5 | 17.17 dB | 1.001 dB | 0.023 dB (ff_cold_rwcs) | 7.29 nV/rtHz | 9.67 nV/rtHz (ss_hot) | 37.4 MHz | 27.3 MHz (ss_hot) |
| 18 dB | 3, 0 | 18.06 dB | 0.895 dB (carry) | 0.181 dB (ss_cold) | 3.98 nV/rtHz | 5.29 nV/rtHz (ss_hot) | 41.8 MHz | 29.8 MHz (ss_hot) |
| 19 dB | 3, 1 | 19.06 dB | 1.001 dB | 0.029 dB (ss_hot_rbcs) | 3.83 nV/rtHz | 5.05 nV/rtHz (ss_hot) | 41.3 MHz | 29.5 MHz (ss_hot) |
| 20 dB | 3, 2 | 20.06 dB | 1.001 dB | 0.026 dB (ss_hot_rbcs) | 3.70 nV/rtHz | 4.86 nV/rtHz (ss_hot) | 40.9 MHz | 29.4 MHz (ss_hot) |
| 21 dB | 3, 3 | 21.06 dB | 1.001 dB | 0.025 dB (ff_cold_rwcs) | 3.60 nV/rtHz | 4.70 nV/rtHz (ss_hot) | 40.7 MHz | 29.2 MHz (ss_hot) |
| 22 dB | 3, 4 | 22.07 dB | 1.001 dB | 0.024 dB (ff_cold_rwcs) | 3.52 nV/rtHz | 4.57 nV/rtHz (ss_hot) | 40.5 MHz | 29.2 MHz (ss_hot) |
| 23 dB | 3, 5 | 23.07 dB | 1.001 dB | 0.023 dB (ff_cold_rwcs) | 3.45 nV/rtHz | 4.46 nV/rtHz (ss_hot) | 40.3 MHz | 29.2 MHz (ss_hot) |
| 24 dB | 4, 0 | 24.07 dB | 1.001 dB | 0.023 dB (ff_cold_rwcs) | 3.40 nV/rtHz | 4.38 nV/rtHz (ss_hot) | 40.2 MHz | 29.2 MHz (ss_hot) |
| 25 dB | 4, 1 | 25.06 dB | 0.996 dB | 0.022 dB (ss_hot_rbcs) | 3.36 nV/rtHz | 4.31 nV/rtHz (ss_hot) | 40.1 MHz | 29.2 MHz (ss_hot) |
| 26 dB | 4, 2 | 26.06 dB | 0.996 dB | 0.021 dB (ss_hot) | 3.33 nV/rtHz | 4.25 nV/rtHz (ss_hot) | 40.0 MHz | 29.3 MHz (ss_hot) |
| 27 dB | 4, 3 | 27.05 dB | 0.996 dB | 0.021 dB (ss_hot) | 3.30 nV/rtHz | 4.21 nV/rtHz (ss_hot) | 39.9 MHz | 29.4 MHz (ss_hot) |
| 28 dB | 4, 4 | 28.05 dB | 0.996 dB | 0.020 dB (ss_hot) | 3.28 nV/rtHz | 4.18 nV/rtHz (ss_hot) | 39.8 MHz | 29.5 MHz (ss_hot) |
| 29 dB | 4, 5 | 29.05 dB | 0.996 dB | 0.022 dB (ss_cold) | 3.27 nV/rtHz | 4.15 nV/rtHz (ss_hot) | 39.7 MHz | 29.6 MHz (ss_hot) |
| 30 dB | 5, 0 | 30.04 dB | 0.996 dB | 0.027 dB (ss_cold) | 3.26 nV/rtHz | 4.13 nV/rtHz (ss_hot) | 39.7 MHz | 29.7 MHz (ss_hot) |
<!-- end of the typed-out fine table -->

Every step within stage 2 is within 0.03 dB of 1 dB at every locked corner, and the worst carry
is 0.18 dB (17 to 18 dB at ss_cold), inside the 0.5 dB of the 6 dB steps. The narrowest setting
is 11 dB at every locked corner (27.3 MHz at ss_hot, against 30.1 MHz at 30 dB), and the input
noise falls with each stage-1 step because stage 1's gain divides stage 2's noise.

## Performance

The table holds every row of the specification and the rows of our own, with its limit and its
worst figure at each locked corner. It comes from `signoff run signoff/clugain.toml -j 5` and
`signoff run signoff/clugain_stage1.toml -j 2`, both of the circuits of this revision. The first
ends SIGNOFF OPEN, because our row max_gain is missed, recorded out of reach and listed in
signoff/pending (see the limits of use); the second ends SIGNOFF PASS. In the
channel runs the input stage clugain_stage1 is its extracted layout (Magic, capacitance only),
and the other blocks are their schematics (xschem netlists with junction areas and estimated
wire loads); signoff itself labels these figures "schematic", because not every block is
extracted. The Source column says which view each figure comes from: the transistors (stage 1
extracted, the rest schematic), the model, the RTL or the routed decoder. A corner with several
points gives its worst, and names the point.

<!-- the table below is typed out by make datasheet-table -->
Generated by `make datasheet-table` (curves/datasheet_table.py) from build/signoff/clugain/spec/values.csv (`signoff run signoff/clugain.toml`, OPEN) and build/signoff/clugain_stage1/spec/values.csv (`signoff run signoff/clugain_stage1.toml`, PASS).

| Row | Conditions | Limit | tt | ss_cold | ss_hot | ss_hot_rbcs | ff_cold_rwcs | Met | Source |
|---|---|---|---|---|---|---|---|---|---|
| `function_typ` |  | at most 1 dB | 0.2071 | n/a | n/a | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `function_corners` |  | at most 2 dB | 0.2071 | 0.7193 | 1.157 | 1.283 | 1.27 | yes | stage 1 extracted, other blocks schematic |
| `gain_steps` |  | at most 0.5 dB | 0.1 | 0.1841 | 0.2504 | 0.1467 | 0.1853 | yes | stage 1 extracted, other blocks schematic |
| `bandwidth` |  | at least 25 MHz | 39.65 | 39.6 | 29.72 | 38.51 | 43.89 | yes | stage 1 extracted, other blocks schematic |
| `noise` |  | at most 8 nV/rtHz | 3.256 | 2.791 | 4.131 | 3.904 | 2.532 | yes | stage 1 extracted, other blocks schematic |
| `noise_stretch` |  | at most 5 nV/rtHz (stretch) | 3.256 | 2.791 | 4.131 | 3.904 | 2.532 | yes (stretch) | stage 1 extracted, other blocks schematic |
| `hd3` | vdd = 1.08 | at most -40 dBc | -58.31 | -58.93 | -57.7 | -54.13 | -59.07 | yes | stage 1 extracted, other blocks schematic |
| `hd3_stretch` | vdd = 1.08 | at most -46 dBc (stretch) | -58.31 | -58.93 | -57.7 | -54.13 | -59.07 | yes (stretch) | stage 1 extracted, other blocks schematic |
| `mismatch_yield` | 40 samples, mean | at least 0.95 | n/a | 1 | 1 | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `cmfb1_phase_margin` |  | at least 50 deg | 66.08 | 68.65 | 65.41 | 67.26 | 68.03 | yes | stage 1 extracted, other blocks schematic |
| `cmfb2_phase_margin` |  | at least 50 deg | 72.82 | 74.99 | 70.29 | 71.41 | 80.81 | yes | stage 1 extracted, other blocks schematic |
| `bias_loop_phase_margin` |  | at least 50 deg | 91.85 | 91.82 | 92.09 | 92.81 | 90.77 | yes | stage 1 extracted, other blocks schematic |
| `power` |  | at most 4 mW | 3.388 | n/a | n/a | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `bias_startup` | ibias_delay_us = 0, 20 | at most 10 us | 2.5 (ibias_delay_us=0) | 1.949 (ibias_delay_us=0) | 3.398 (ibias_delay_us=0) | 3.2 (ibias_delay_us=0) | 2.141 (ibias_delay_us=20) | yes | stage 1 extracted, other blocks schematic |
| `model_gain` |  | at most 0.3 dB | 0.02183 | 0.02467 | 0.02744 | 0.01635 | 0.0223 | yes | model against stage 1 extracted |
| `logic_bench` |  | at most 0 | 0 | n/a | n/a | n/a | n/a | yes | RTL, Icarus |
| `logic_reset` |  | at most 0 | 0 | n/a | n/a | n/a | n/a | yes | RTL, Icarus |
| `flow_violations` |  | at most 0 | 0 | n/a | n/a | n/a | n/a | yes | routed netlist, OpenROAD |
| `flow_setup_slack` |  | at least 0 ns | 4.836 | n/a | n/a | n/a | n/a | yes | routed netlist, OpenROAD |
| `flow_hold_slack` |  | at least 0 ns | 4.213 | n/a | n/a | n/a | n/a | yes | routed netlist, OpenROAD |
| `fine_steps` |  | at most 0.25 dB | 0.00444 | 0.02701 | 0.02691 | 0.02898 | 0.02737 | yes | stage 1 extracted, other blocks schematic |
| `carry_steps` |  | at most 0.5 dB | 0.1049 | 0.1808 | 0.1371 | 0.0264 | 0.06062 | yes | stage 1 extracted, other blocks schematic |
| `bandwidth_all` |  | at least 25 MHz | 36.64 | 38.25 | 26.82 | 35.36 | 41.77 | yes | stage 1 extracted, other blocks schematic |
| `dcoc_corner` |  | at most 10 kHz | 4.03 | 3.066 | 2.108 | 3.045 | 6.194 | yes | stage 1 extracted, other blocks schematic |
| `dcoc_gain_shift` |  | at most 0.1 dB | 0.04976 | 0.04272 | 0.05757 | 0.05516 | 0.04157 | yes | stage 1 extracted, other blocks schematic |
| `dcoc_noise` |  | at most 8 nV/rtHz | 3.279 | 2.812 | 4.164 | 3.93 | 2.553 | yes | stage 1 extracted, other blocks schematic |
| `mismatch_yield_rbcs` | 40 samples, mean | at least 0.95 | n/a | n/a | n/a | 1 | n/a | yes | stage 1 extracted, other blocks schematic |
| `cmfb1_margin_mismatch` | 40 samples, every one | at least 50 | n/a | n/a | n/a | 66.65 (sample 39) | n/a | yes | stage 1 extracted, other blocks schematic |
| `cmfb2_margin_mismatch` | 40 samples, every one | at least 50 | n/a | n/a | n/a | 70.7 (sample 34) | n/a | yes | stage 1 extracted, other blocks schematic |
| `hd3_code0` | vdd = 1.08; code = 0 | at most -40 dBc | -51.93 | -57.32 | -49.3 | -46.33 | -57.15 | yes | stage 1 extracted, other blocks schematic |
| `device_margin` |  | at least 50 mV | 141.6 | 111.3 | 116.7 | 105.4 | 105.9 | yes | stage 1 extracted, other blocks schematic |
| `signal_margin` |  | at least 0 mV | 41.57 | 75.48 | 18.98 | 26.65 | 60.39 | yes | stage 1 extracted, other blocks schematic |
| `offset_loop_phase_margin` |  | at least 60 deg | 88.68 | 88.77 | 89.17 | 89.27 | 88.1 | yes | stage 1 extracted, other blocks schematic |
| `mirror_loop_phase_margin` |  | at least 60 deg | 66.74 | 68.83 | 69.5 | 69.37 | 63.79 | yes | stage 1 extracted, other blocks schematic |
| `integrator_dc_gain` |  | at least 50 dB | 60.76 | 61.17 | 56.13 | 50.49 | 61.37 | yes | stage 1 extracted, other blocks schematic |
| `max_gain` |  | at least 29.5 dB and at most 30.5 dB | 30.04 | 30.74 | 28.87 | 28.74 | 31.29 | no | stage 1 extracted, other blocks schematic |
| `bias_off_without_ibias` | ibias_on = 0 | at most 0.02 | n/a | 0.0002146 | n/a | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `stage1_noise_hand` |  | at most 2 dB | 0.958 | 0.8044 | 1.112 | 1.129 | 0.7269 | yes | stage 1 extracted, other blocks schematic |
| `flow_sequential` |  | at most 0 | 0 | n/a | n/a | n/a | n/a | yes | routed netlist, OpenROAD |
| `model_bw` |  | at most 5 % | 2.984 | 3.127 | 2.179 | 2.266 | 2.562 | yes | model against stage 1 extracted |
| `model_noise` |  | at most 0.5 dB | 0.002216 | 0.001747 | 0.003808 | 0.002179 | 0.001488 | yes | model against stage 1 extracted |
| `model_hp` |  | at most 10 % | 2.55 | 2.233 | 1.783 | 1.423 | 3.396 | yes | model against stage 1 extracted |
| `dcoc_offset` | 40 samples, every one | at most 2 mV | n/a | 1.458 (sample 4) | 1.169 (sample 28) | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `bandwidth_dcoc` | dcoc = 1 | at least 25 MHz | 39.54 | 39.5 | 29.66 | 38.42 | 43.74 | yes | stage 1 extracted, other blocks schematic |
| `power_dcoc` | dcoc = 1 | at most 4 mW | 3.422 | n/a | n/a | n/a | n/a | yes | stage 1 extracted, other blocks schematic |
| `cmfb1_phase_margin_dcoc` | dcoc = 1 | at least 50 deg | 66.02 | 68.56 | 65.36 | 67.2 | 67.99 | yes | stage 1 extracted, other blocks schematic |
| `cmfb2_phase_margin_dcoc` | dcoc = 1 | at least 50 deg | 72.82 | 74.99 | 70.29 | 71.41 | 80.8 | yes | stage 1 extracted, other blocks schematic |
| `device_margin_dcoc` | dcoc = 1 | at least 50 mV | 141.6 | 111.3 | 113.8 | 81.07 | 87.88 | yes | stage 1 extracted, other blocks schematic |
| `signal_margin_dcoc` | dcoc = 1 | at least 0 mV | 40.99 | 75.42 | 10.81 | 21.84 | 59.79 | yes | stage 1 extracted, other blocks schematic |
| `stage1_steps` |  | at most 0.5 dB | 0.1008 | 0.183 | 0.2519 | 0.1471 | 0.1851 | yes | extracted |
| `drc` | clugain_stage1 | no violation | n/a | n/a | n/a | n/a | n/a | yes (no violation) | layout |
| `lvs` | clugain_stage1 | match | n/a | n/a | n/a | n/a | n/a | yes (16 devices and 11 ports match) | layout |
<!-- end of the typed-out table -->

Corners: tt is typical at 1.2 V and 27 C. ss_cold and ss_hot are the ss devices at 1.08 V, -40 C
and 85 C, with the kit's worst-case (highest) rsil and capacitors. ss_hot_rbcs is ss_hot with the
best-case (lowest) rsil. ff_cold_rwcs is the ff devices at 1.32 V and -40 C with the highest rsil
and the best-case capacitors. The mismatch rows take 40 fixed-seed samples. The decoder's rows (logic, flow) are judged once, on the
RTL in Icarus and on the routed block in OpenROAD at its own slow and fast Liberty corners.

## Main curves

Each plot names in its caption the command that made its runs; `make curves` repeats them and
draws the plots, and `make hd3-sweep` makes the HD3 plot and its CSV. The residual-offset
histogram was run on the circuits of this revision. The other plots and their figures below were
run on the revision before the offset loop was added, whose channel differs only by the absent
loop and its wire loads. Between the two whole runs the loop's presence, off at DCOC = 0, lowers
the gain at code 5 by 0.01 to 0.02 dB and the bandwidth at code 5 by 0.35 to 0.59 MHz over the
locked corners, so the curves below sit that much above this revision. Their transistor
runs take stage 1 extracted and the other blocks from their schematics; the HD3 plot's lines come
from the model fitted to such runs.

**Gain against frequency at every code**, tt and ss_hot (the bandwidth row's worst corner), from
`signoff run curves/clugain_curves.toml -j 4`. Code 5 has 40.2 MHz at tt and 30.1 MHz at ss_hot;
codes 6 and 7 lie on code 5.

![Gain against frequency](curves_gain.png)

**Input-referred noise against frequency** at code 5, from the same run (ngspice .noise, noiseless
source resistors). Flicker noise dominates below about 1 MHz. `make curves-plots` prints from the
same run: the density falls through 8 nV/rtHz at 82 kHz at tt and 125 kHz at ss_hot, and at
10 MHz it is 2.51 nV/rtHz at tt and 3.32 nV/rtHz at ss_hot.

![Input noise against frequency](curves_noise.png)

**HD3 against output level at every gain code, and against setting at 400 mVppd**, at 1 MHz and
1.08 V, from the model fitted at tt and at ss_hot_rbcs, the corner with the worst HD3
(`make hd3-sweep`; the numbers are in hd3_sweep.csv). Solid lines are the model, dashed lines
the stage benches' DC transfers in cascade, and the crosses the transistor hd3 bench at codes 0
and 5 and 400 mVppd:

| Corner | Code | Model | Transistors | Difference |
|---|---|---|---|---|
| tt | 0 | -52.4 dBc | -52.3 dBc | -0.2 dB |
| tt | 5 | -58.3 dBc | -58.3 dBc | +0.0 dB |
| ss_hot_rbcs | 0 | -46.8 dBc | -46.7 dBc | -0.1 dB |
| ss_hot_rbcs | 5 | -53.9 dBc | -54.1 dBc | +0.2 dB |

The sweep holds each check to 3 dB, and all four are met. No setting exceeds -40 dBc at
400 mVppd in the model. The worst is -46.6 dBc at 6 dB at ss_hot_rbcs, and HD3 peaks at 0, 6, 12
and 18 dB, where stage 2 sits at 0 dB, so stage 1's output carries the whole 400 mVppd. Only 0
and 30 dB were checked on transistors.

The model has one cubic term a stage, matched at 400 mVppd, so it grows at 2 dB a dB of level.
The transfers show the higher orders that come in above 400 mVppd: at 800 mVppd and code 0 they
give -26.1 dBc at tt where the model gives -40.4 dBc. The model is not fit for HD3 above
400 mVppd.

![HD3 against output level](hd3_sweep.png)

**Both CM loop gains** at tt and at the locked corner of least phase margin of each loop, from `signoff sim signoff/clugain.toml cmfb
--samples 0 -j 4`: the first stage's loop, and the second stage's with the load floating (2 pF
differential) and grounded (4 pF from each output).

![CM loop gains](curves_cmfb.png)

**The start-up transient** at ss_cold, where the core needs its start-up, with IBIAS arriving with
VDD and 20 us after it, from `signoff sim signoff/clugain.toml startup --corner ss_cold -j 4`.
Time is counted from the first 5% of the offered IBIAS.

![Start-up at ss_cold](curves_startup.png)

**Gain at code 5 and output offset over 300 mismatch samples** at tt, ss_hot and ss_hot_rbcs
(fixed seeds), from `signoff sim signoff/clugain.toml mismatch --corner tt,ss_hot,ss_hot_rbcs
--samples 300 -j 4`:

| Corner | Mean gain | Sigma | Lowest | Output CM from VCM |
|---|---|---|---|---|
| tt | 30.06 dB | 0.14 dB | 29.63 dB | -4.3 to +8.1 mV |
| ss_hot | 28.89 dB | 0.12 dB | 28.53 dB | -6.4 to +6.0 mV |
| ss_hot_rbcs | 28.76 dB | 0.11 dB | 28.43 dB | -6.9 to +5.7 mV |

No sample falls below the 28 dB of the yield row or leaves the 50 mV common-mode window, so the
yield is 1 at all three corners; ss_hot_rbcs has the least margin, 0.43 dB. The gain and
common-mode columns were tallied from the run's 300 sample records at each corner. Every sample at the
hot corners lies below the 29.5 dB of our row max_gain (the corner loss, not mismatch).

![Mismatch histograms](curves_mismatch.png)

## Offset loop

clugain is DC-coupled, and its untrimmed output offset at 30 dB has a sigma of about 18 mV
(limits of use). With DCOC high a loop holds the output's differential DC at the integrator's own
offset. The loop is sized for the channel's own offset, so an input offset of a few mV, as from a
previous stage, is not removed at 30 dB at every corner. The loop senses OUTP and OUTN through 150 kohm rhigh resistors, integrates their difference on 20 pF and
steers a degenerated NMOS pair that sinks current from stage 1's outputs, while PMOS returns
bring the pair's common-mode current back from VDD, so CMFB1 and the bleed's share do not see
it. The channel becomes a band-pass from the high-pass corner to its bandwidth. With DCOC low
every branch of the loop is off, the integrator's output is parked at VCM, and the channel is the
DC-coupled one of the rows above, with the loop's sense resistors and devices present.

The corner follows stage 2's gain, because the loop injects at stage 1's output, so it is lowest
at 0 to 18 dB and highest at 30 dB. The table gives the loop's figures at every locked corner.

<!-- the offset-loop table below is typed out by make datasheet-table -->
Generated by `make datasheet-table` (curves/datasheet_table.py) from the dcoc and dcoc_loop benches of `signoff run signoff/clugain.toml` (OPEN), stage 1 extracted, other blocks schematic, loop on.

| Corner | Corner at 0 dB | dcoc_corner (largest) | Peaking | dcoc_gain_shift | Noise, loop on | Rise | offset_loop_phase_margin | Loop gain at DC | integrator_dc_gain | mirror_loop_phase_margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.68 kHz | 4.03 kHz | 0.19 dB | 0.050 dB | 3.28 nV/rtHz | 0.024 nV/rtHz | 88.7 deg | 41.7 dB | 60.8 dB | 66.7 deg |
| ss_cold | 1.15 kHz | 3.07 kHz | 0.18 dB | 0.043 dB | 2.81 nV/rtHz | 0.021 nV/rtHz | 88.8 deg | 42.1 dB | 61.2 dB | 68.8 deg |
| ss_hot | 0.92 kHz | 2.11 kHz | 0.15 dB | 0.058 dB | 4.16 nV/rtHz | 0.032 nV/rtHz | 89.2 deg | 36.8 dB | 56.1 dB | 69.5 deg |
| ss_hot_rbcs | 1.30 kHz | 3.05 kHz | 0.15 dB | 0.055 dB | 3.93 nV/rtHz | 0.026 nV/rtHz | 89.3 deg | 31.0 dB | 50.5 dB | 69.4 deg |
| ff_cold_rwcs | 2.44 kHz | 6.19 kHz | 0.26 dB | 0.042 dB | 2.55 nV/rtHz | 0.020 nV/rtHz | 88.1 deg | 42.4 dB | 61.4 dB | 63.8 deg |
<!-- end of the typed-out offset-loop table -->

The residual output offset with the loop on is the integrator's own input offset, one to one.
Over 300 fixed-seed mismatch samples at code 5, read 600 us after a gain change from code 0,
its sigma is 0.48 mV at tt and 0.53 mV at ss_hot, with the largest sample at 1.44 and 1.61 mV,
against 17.8 mV of sigma with the loop off (limits of use) (`signoff sim signoff/clugain.toml dcoc_offset
--corner tt,ss_hot --samples 300 -j 2`, from `make curves`, stage 1 extracted, other blocks
schematic). Our row dcoc_offset holds every one of 40 samples at ss_cold and ss_hot to 2 mV.

![Residual offset with the loop on](curves_residual.png)

The loop's settling was run at every locked corner with a 1 mV offset applied at the input,
about 1.7 times the channel's own input-referred sigma, and read as the time after which the
output stays within 1 mV of its final value (`signoff sim signoff/clugain.toml dcoc_settle
--corner tt,ss_cold,ss_hot,ss_hot_rbcs,ff_cold_rwcs -j 2`, stage 1 extracted, other blocks
schematic). The gain change starts from the loop settled at code 0 with DCOC high (the output
moves by less than 0.01 uV in the 100 us before the change), and DCOC goes high with the
integrator parked at VCM.

| Event at code 5 unless stated | tt | ss_cold | ss_hot | ss_hot_rbcs | ff_cold_rwcs |
|---|---|---|---|---|---|
| Power-up, integrator at VSS | 291 us | 470 us | 498 us | 345 us | 224 us |
| Power-up, integrator at VDD | 291 us | 469 us | 497 us | 344 us | 223 us |
| Gain code 0 to 5, settling | 131 us | 179 us | 241 us | 164 us | 89 us |
| Gain code 0 to 5, largest excursion | 29.0 mV | 31.4 mV | 25.4 mV | 25.0 mV | 33.3 mV |
| DCOC 0 to 1, offset removed | 142 us | 195 us | 261 us | 179 us | 97 us |
| DCOC 0 to 1, offset before | 31.8 mV | 34.5 mV | 27.8 mV | 27.4 mV | 36.8 mV |
| DCOC 0 to 1, common-mode step | 16.4 mV | 13.9 mV | 15.8 mV | 16.6 mV | 16.2 mV |

From either rail the integrator first slews and then settles with the right sign. A gain change
while the loop runs moves the output by about the new gain times the input offset, less the
correction that the loop held at the old code, and the loop removes it with its own time
constant. Turning DCOC on steps the output common mode by about 16 mV while the injector and its
returns start, and the offset that the DC-coupled channel had goes in 0.1 to 0.3 ms. Turning
DCOC off parks the integrator at VCM, so the next turn-on starts from the loop's centre.

Note that the closed loop peaks slightly in the pass band (the Peaking column, near 30 to 60 kHz),
because the integrator's mirror and the sense resistors into its input pair add a few degrees of
lag there. The model's high-pass is first order and leaves the peak out.

## The Verilog-A model

model/clugain.va has the pins of the channel. Its setting is read from G2 G1 G0 and F2 F1 F0
against half of VDD, decoded as in the gain code table, and is static. Each stage is a noise
source at its input, a cubic transfer y = a (x + k x^3) and one pole, with a, k, the white level
and the flicker coefficient given per stage setting (stage 1 at its four, stage 2 at its
thirteen), and stage 1's pole also by what loads it, because stage 2's input changes with its
setting. The
outputs sit about VCM. OpenVAF compiles it (`make model`, build/model/clugain.osdi).

The model bench (`python3 -m model.fit`, a command bench of signoff/clugain.toml) fits the
parameters at its corner from block benches of stage 1 and of stage 2, each loaded by what
follows it. Gain, pole and input noise come from each stage's .noise run (its transfer from the
input source to the output, and its input-referred density at 100 kHz and 1 MHz), and the cubic
term from a DC transfer matched at 400 mVppd at the stage's output. Each pole is fitted by least
squares to the stage's magnitude from 1 MHz up to the channel's band edge at the code it serves,
so a stage that is not single-pole is right where the channel's bandwidth is decided. The bench
then runs the model in ngspice and holds it against a whole-channel transistor run that supplied
none of the parameters: its gain at 1 MHz at every code (row model_gain, 0.3 dB) and its -3 dB
bandwidth at code 5 (our row model_bw, 5%), and its input noise at code 5 at 1 and 10 MHz (our
row model_noise, 0.5 dB).

<!-- the model table below is typed out by make datasheet-table -->
Generated by `make datasheet-table` (curves/datasheet_table.py) from the model bench of `signoff run signoff/clugain.toml` (OPEN), model against stage 1 extracted.

| Corner | model_gain | Model bandwidth | Transistors' bandwidth | Model noise, 1 MHz | Transistors' noise, 1 MHz | Model noise, 10 MHz | Transistors' noise, 10 MHz | model_noise | Stage-1 pole, code 5 | Stage-2 pole, code 5 | Model high-pass, code 5 | Transistors' high-pass, code 5 | model_hp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.022 dB | 38.5 MHz | 39.7 MHz | 3.26 nV/rtHz | 3.26 nV/rtHz | 2.51 nV/rtHz | 2.51 nV/rtHz | 0.002 dB | 69 MHz | 53 MHz | 4.13 kHz | 4.03 kHz | 2.6% |
| ss_cold | 0.025 dB | 38.4 MHz | 39.6 MHz | 2.79 nV/rtHz | 2.79 nV/rtHz | 2.13 nV/rtHz | 2.13 nV/rtHz | 0.002 dB | 70 MHz | 52 MHz | 3.13 kHz | 3.07 kHz | 2.2% |
| ss_hot | 0.027 dB | 29.1 MHz | 29.7 MHz | 4.13 nV/rtHz | 4.13 nV/rtHz | 3.32 nV/rtHz | 3.32 nV/rtHz | 0.004 dB | 57 MHz | 38 MHz | 2.15 kHz | 2.11 kHz | 1.8% |
| ss_hot_rbcs | 0.016 dB | 37.6 MHz | 38.5 MHz | 3.90 nV/rtHz | 3.90 nV/rtHz | 2.98 nV/rtHz | 2.98 nV/rtHz | 0.002 dB | 72 MHz | 50 MHz | 3.09 kHz | 3.05 kHz | 1.4% |
| ff_cold_rwcs | 0.022 dB | 42.8 MHz | 43.9 MHz | 2.53 nV/rtHz | 2.53 nV/rtHz | 1.94 nV/rtHz | 1.94 nV/rtHz | 0.001 dB | 72 MHz | 62 MHz | 6.40 kHz | 6.19 kHz | 3.4% |
<!-- end of the typed-out model table -->

The model's bandwidth reads 3.3 to 4.3% low. The poles are those of the band fit, lower than
each stage's own -3 dB frequency (stage 1 reaches -3 dB near 110 MHz at tt), because stage 1
falls faster below its -3 dB point than one pole does. Stage 1 at code 0 rises by up to 1 dB
above 60 MHz, where the long tails' capacitance bypasses the degeneration; it is flat across the
band, so the model keeps its pole a hundred band edges up and does not show the rise. The
transistors' noise is the whole channel's .noise at code 5 in the model bench, with stage 1
extracted, and the noise at 10 MHz is not used by the fit.

The model's noise at 1 MHz is fitted from the stages' own .noise at 100 kHz and 1 MHz, so it
meets the channel's .noise at 1 MHz closely by construction; between and beyond the two fitting
points it follows white plus 1/f. With DCOC high the model adds a first-order high-pass to the differential signal, its corner at
each setting taken from the offset loop's crossover at the corner (bench/model_dcoc.sp), and our
row model_hp holds its closed-loop corner at code 5 to the transistors' within 10%. It leaves out
the loop's in-band peak and its settling. The model leaves out: the supply and its rejection, the
input common mode and the CMFB loops, offset and mismatch, the bias and its start-up, the higher orders
of the transfers above 400 mVppd, and any change of code while it runs.

## What changed from the published topology

The switched-degeneration receiver VGA was published for 1.8 V and higher supplies. At 1.2 V
(1.08 V at the low end) four things had to change.

**A bleed under CMFB.** In the original, each resistive load carries the whole tail current. At
1.08 V with the output common mode at 0.70 V, the load can drop only 0.38 V, which is too little
for the gm RL that the gain needs. Part of each load current is therefore bled through a PMOS
current source, and the CMFB loop drives the bleed's gates so that the output common mode sits
at VCM. The bleed's share moves with I_D RL over corners: in stage 2 it runs from 16.3% at
ff_cold_rwcs through 44.8% at tt to 64.7% at ss_hot_rbcs (gain bench of the run of the table,
stage 2 from its schematic). Stage 1's share is not probed, because its extracted devices are
renumbered. Its noise is that of a current-source load on a
differential pair, 8kT 2gm3/(3gm1^2) referred to the input ("Noise, Lecture 11" by Nobuo Oki,
section "Noise in Differential Pairs (10)"), so each bleed has a low gm3/gm1, a long length and a
Vdsat of at most 0.25 V (the plan's budget) to stay saturated on the output peaks.

**No cascodes.** The cascodes of the original cost about 0.2 V of headroom (by hand: a cascode's Vdsat
and its margin) that 1.08 V does not have. At low frequency a cascode device adds almost no noise, but the capacitance at its source
raises its noise gain at high frequency ("Noise, Lecture 11", section "Cascode Stage (2)"),
which matters across a 30 MHz band. We dropped them and took the gain from rsil ratios.

**Two tails.** Each pair has a tail source on each side with the degeneration between the two
sources, so that no DC current flows in the degeneration and switching it moves no operating
point. With one tail, the noise of the tail current is common mode and cancels at a symmetric
output ("Noise, Lecture 11", section "Noise in Differential Pairs (6)"). With two, each tail's
noise current splits between the degeneration and the far side, so part of it becomes
differential. We budgeted 1 aV^2/Hz for it at tt and sized the tails long: every user of vbn is
at L = 3 um, and the reference sits under a replica of the input pair with its gate at VCM, so it
sees the tails' own drain voltage and every tail copies it within 1.3%. The long tails' ro is
still only about 2.5 times half the code-0 degeneration, so the degeneration was sized with it.

**A constant-gm bias.** The gain of a degenerated stage is gm RL_eff / (1 + n gm Rs). A beta
multiplier with an rsil resistor R_B sets gm = c / R_B, and both pairs and the core device share
one length and one current density, so gm Rs and gm RL_eff are ratios of rsil resistors and the
gain steps hold over process and temperature. Its start-up is fed from IBIAS, because at ss_cold
the core does not start by leakage: without IBIAS its tails stay at 0.011% of half their design
value (row bias_off_without_ibias).

## Noise technique

Stage 1 was sized from the differential-pair formula before any layout, and the formula is
checked against ngspice .noise at every corner (row stage1_noise_hand):

    vn^2 = 8kT (2/(3 gm1) + 2 gm3/(3 gm1^2)) + 4kT 2Rs + 8kT/(gm1^2 RL) + flicker terms

with gm1 the pair, gm3 the bleed, Rs half the degeneration and RL the load ("Noise, Lecture 11",
sections "Noise in Differential Pairs (4)" to "(10)"). The terms add in power because the sources
are independent ("Interference, lecture 6", section "Independent noise sources"). The flicker
terms are 2K/(Cox WL f) for the pair and the bleeds, the latter referred by (gm3/gm1)^2, with K
from the kit's PSP flicker parameters (NFALW, NFBLW and NFCLW, scaled by the gate area and the
noise length offset, at the corner's oxide thickness) in PSP's strong-inversion form, so the
check does not lean on the simulator's own flicker figure, which the table prints beside it.

<!-- the noise table below is typed out by make datasheet-table -->
Generated by `make datasheet-table` (curves/datasheet_table.py) from the stage1_noise bench of `signoff run signoff/clugain.toml` (OPEN), stage 1 extracted, other blocks schematic, code 5, 1 MHz.

| Corner | gm1 | gm3 | gmb | RL_eff | Rs | Hand flicker | .noise flicker | Hand | .noise | Difference |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.20 mS | 3.08 mS | 0.85 mS | 1716 ohm | 1.5 ohm | 2.08 nV/rtHz | 2.16 nV/rtHz | 2.88 nV/rtHz | 3.21 nV/rtHz | 0.96 dB |
| ss_cold | 8.89 mS | 3.25 mS | 0.90 mS | 1525 ohm | 2.2 ohm | 1.87 nV/rtHz | 1.88 nV/rtHz | 2.52 nV/rtHz | 2.76 nV/rtHz | 0.80 dB |
| ss_hot | 6.04 mS | 2.67 mS | 0.65 mS | 2226 ohm | 2.9 ohm | 2.46 nV/rtHz | 2.56 nV/rtHz | 3.57 nV/rtHz | 4.06 nV/rtHz | 1.11 dB |
| ss_hot_rbcs | 7.79 mS | 3.37 mS | 0.85 mS | 1661 ohm | 2.6 ohm | 2.48 nV/rtHz | 2.62 nV/rtHz | 3.37 nV/rtHz | 3.84 nV/rtHz | 1.13 dB |
| ff_cold_rwcs | 9.32 mS | 2.67 mS | 0.91 mS | 1584 ohm | 1.0 ohm | 1.67 nV/rtHz | 1.70 nV/rtHz | 2.31 nV/rtHz | 2.51 nV/rtHz | 0.73 dB |
<!-- end of the typed-out noise table -->

The row's limit is 2 dB. The hand figure reads 0.7 to 1.1 dB low, because the formula leaves out
the sense resistors, the tails, the switches' channel noise, the excess thermal noise of a short
pair in moderate inversion, induced gate noise, stage 2 and the CMFB amplifiers. The .noise
figure here is stage 1's own, referred back by stage 1's gain; the channel's is in the table
above.

## Limits of use

**Untrimmed offset.** With DCOC low clugain is DC-coupled and has no offset trim. Over the 300
mismatch samples of the histogram run above (the revision before the offset loop), at code 5:

| Corner | Output offset, sigma | Largest of 300 | Referred to the input, sigma |
|---|---|---|---|
| tt | 17.8 mV | 62.8 mV | 0.56 mV |
| ss_hot | 15.8 mV | 55.5 mV | 0.57 mV |
| ss_hot_rbcs | 15.6 mV | 55.0 mV | 0.57 mV |

The input-referred figure divides each sample's output offset by its own gain at code 5
(`make curves-plots` prints these lines). Only code 5 was run for offset.

A receiver that needs less sets DCOC high (see the offset loop), cancels it after the channel,
or couples the channel in AC.

**Offset loop.** With DCOC high the channel is a band-pass: signals below the corner (0.9 to
6.2 kHz over the locked corners, up to 8.6 kHz at the crossings) are removed with the offset, and
the pass band peaks by up to 0.26 dB near 30 to 60 kHz. At code 5, after DCOC goes high or the
gain code changes, the output needs 0.09 to 0.26 ms to settle within 1 mV, and 0.22 to 0.50 ms
after a power-up (settling table). At code 0, where the loop gain is least, a start with the
integrator at a rail can take longer than 0.5 ms. The integrator's DC gain falls below 50 dB
(47.2 dB) at 85 C and 1.08 V with fast devices and low rsil, a crossing beyond the locked
corners, where the loop still keeps 28 dB of DC loop gain.

**Load.** The rows hold with 2 pF between OUTP and OUTN or up to 4 pF from each output to
ground (the next stage's input, a kit MIM capacitor in the benches); the second CM loop is judged
with both. A larger load lowers stage 2's pole, and so the bandwidth, and was not run.

**Source.** The benches drive the channel through noiseless 50 ohm resistors, so the noise rows
are the amplifier's own. By hand (4kT times 100 ohm), the two sources add 1.29 nV/rtHz at 27 C and
1.40 nV/rtHz at 85 C, so with 50 ohm on each input the channel gives about 3.5 nV/rtHz at tt and
4.4 nV/rtHz at ss_hot at 1 MHz.

**Signal level.** HD3 is judged at 400 mVppd at the output. Above it the stages' higher orders
come in (HD3 sweep above); at 800 mVppd and code 0 the stage transfers give -26.1 dBc at tt.

**Noise below 1 MHz.** The noise row is judged at 1 MHz. Flicker noise takes the density above
8 nV/rtHz below 82 kHz at tt (125 kHz at ss_hot).

**Gain code.** The gain and fine pins are static: the function bench switches them every 4 us
and judges each setting after it settles, but the transient of a change is not characterised.
Codes 6 and 7 of either pin group count as 5, and no setting goes above 30 dB, so G = 5 with any
F gives 30 dB.

**Beyond the locked corners.** `make crossings` (not run in CI), which runs HD3 on transistors
at codes 0 and 5 only, found two misses of the channel, both at code 0 and 400 mVppd with fast
NMOS, 1.08 V, 85 C and the lowest rsil: HD3 is -35.5 dBc at ff and
-39.0 dBc at fs against -40 dBc, and both pairs reach triode on the peaks (least Vds - Vdsat
-66.0 and -45.1 mV on stage 1's pair, row signal_margin). A split of code 0 between the stages
(stage 1 at -6 dB, stage 2 at +6 dB) mends it on the schematic, but needs a stage-1 setting
outside its 6 dB ladder (design notes). At the ff crossing HD3 at 6 dB also misses -40 dBc,
and 12 and 18 dB sit at the limit. Both code-0 misses are listed in signoff/pending, as are the
same margin with the offset loop on and the integrator's DC gain at the hot crossings (47.2 to
49.0 dB against 50 dB). Every device keeps at least 60.1 mV of Vds above its saturation voltage
at the crossings with no signal (52.7 mV with the loop on, over the loop's thin-oxide devices;
its thick-oxide devices are not in that row), and the bias
loop keeps at least 90.4 deg.

**Maximum gain over corners.** Code 5 gives 30.04 dB at tt but 28.74 dB at ss_hot_rbcs and
31.29 dB at ff_cold_rwcs, because the top code of each stage depends on the pair's intrinsic gain
and the bleed's output conductance as well as on resistor ratios. The specification's yield row
(28 dB or more) holds; our tighter row max_gain (29.5 to 30.5 dB) does not, and is recorded out of
reach with its five attempts (doc/records) and listed in signoff/pending.

**Rule checks.** The drawn stage passes the kit's KLayout DRC deck as sign-off runs it, which
leaves out two groups. The antenna rules were not run at all. The density rules are not run in
sign-off, because they are global minimum densities (35% on Metal1 to Metal5, 25% on TopMetal1 and
TopMetal2) that the chip meets with its fill: `make density-check` runs them on the stage and it
misses exactly those seven (M1.j to M5.j, TM1.c, TM2.c). LU.b and the wide-metal spaces, which the
kit's deck cannot judge here, are measured by our rule script (`make rules`): LU.b is 11.0 um,
counting only ties that metal joins to VSS.

**What is left out.** Only the input stage is drawn and extracted, and its sign-off extraction
holds capacitance only (with its wiring resistance too, the worst gain step is 0.31 dB, from
`make rc-check` on the revision before the fine ladder). Stage 2, both CMFB amplifiers and the bias are their schematics with estimated
wire loads, and the decoder is its routed netlist of kit cells, not its layout. There are no
pads, ESD or IO cells. Supply rejection, common-mode rejection, offset drift and ageing were not run.
IBIAS comes from a PMOS mirror in the benches, which is part of the bench, not of clugain.
