# clugain

clugain is a two-stage differential programmable-gain amplifier for the baseband of a low-power
receiver on IHP SG13G2. It runs from the 1.2 V sg13_lv supply (1.08 to 1.32 V, -40 to 85 C) and
gives 0 to 30 dB in 6 dB steps, set by three static gain pins. Each stage is an NMOS pair with
switched rsil degeneration between its two tail sources, an rsil load and a PMOS bleed beside the
load that a CMFB loop controls. A constant-gm bias holds gm times Rs over corners, so the gain
steps are ratios of rsil resistors.

```
                G2 G1 G0
                   |
            +------v------+ sw1[2:0]        sw2[1:0]
            | clugain_dec |---------+----------------------+
            +-------------+         |                      |
                             +------v-------+       +------v-------+
  INP --[source 2x50 ohm]--->|clugain_stage1|-o1p-->|clugain_stage2|--> OUTP -+
  INN ---------------------->| 0/6/12/18 dB |-o1n-->|  0/6/12 dB   |--> OUTN -+- 2 pF MIM (next stage)
                             +--^--------^--+       +--^--------^--+
                           vbp1 |        | vbn    vbp2 |        | vbn
                             +--+--------+---+      +--+------------+
                   VCM ----->| clugain_cmfb1 |      | clugain_cmfb2 |<---- VCM
                             +---------------+      +---------------+
  IBIAS, VCM --> clugain_bias (constant gm, rsil, start-up, reference at the tails' Vds) --> vbn to every tail
```

## Results

Every figure below comes from the run `signoff run signoff/clugain.toml` of this revision, which
CI repeats ("run 1" in doc/design_notes.rst). In that run the input stage clugain_stage1 is its
extracted layout (Magic, capacitance only), and the other blocks are their schematics (xschem
netlists with junction areas and estimated wire loads). signoff's table marks every row "on the
schematic" because not every block is extracted; its notes list the blocks simulated from their
schematics, and clugain_stage1 is not among them. The worst value over the five locked corners is
given, with the corner where it occurs. The datasheet, [doc/datasheet.md](doc/datasheet.md),
gives every row at every corner, the main curves, the model and the limits of use.

<!-- the summary below is typed out by make datasheet-table -->
<!-- end of the typed-out summary -->

max_gain misses its window, so `signoff run signoff/clugain.toml` ends SIGNOFF OPEN with that row
on signoff/pending, after three recorded attempts (doc/design_notes.rst, "Maximum gain sags at
slow and hot"): the top code of each stage follows the pair's gds as well as the resistor ratios,
and code 5 moves from 30.74 dB at ss_cold to 28.75 dB at ss_hot_rbcs. `signoff run
signoff/clugain_stage1.toml` ends SIGNOFF PASS, with its planted layout fault caught by LVS; the
drawn stage takes 17,267 um^2. The decoder's rows are judged once in the same run, on the RTL in
Icarus and on the routed block at the flow's slow and fast Liberty corners. The run's four
planted faults are caught: the swapped stage-2 switch lines by function_typ and by model_gain,
the start-up slip by bias_startup, and the decoder's missing default by logic_bench.

With the drawn stage's wiring resistance extracted too (`make rc-check`, not in CI), the stage's
worst step is 0.31 dB and the channel's 0.31 dB, both at ss_cold (doc/design_notes.rst).

In 300 fixed-seed mismatch samples with the stage extracted, code 5 gives a mean of 28.75 dB at
ss_hot_rbcs (lowest 28.47 dB) and 28.95 dB at ss_hot (lowest 28.64 dB), none below the 28 dB of
the yield row; the output common mode stays within 9.8 mV of VCM, and the untrimmed output offset
has a sigma of 18.9 mV at tt (0.59 mV referred to the input) (`signoff sim signoff/clugain.toml
mismatch --corner tt,ss_hot,ss_hot_rbcs --samples 300 -j 4`, from `make curves`).

HD3 at code 0 and 400 mVppd misses -40 dBc at one crossing beyond the locked corners (-37.3 dBc at
ff, 1.08 V, 85 C, low rsil; `make crossings`, stage 1 extracted). The cause, three attempts and a
split of code 0 between the stages that mends it are in doc/design_notes.rst; the case is on
signoff/pending.

The noise figure is the amplifier's own, because the benches use noiseless 50 ohm source
resistors. By hand (4kT times 100 ohm), the two sources add 1.4 nV/rtHz at 85 C (1.3 nV/rtHz at
27 C), so with a 50 ohm source on each input the channel gives about 4.4 nV/rtHz at ss_hot.

![Frequency response at code 5](doc/response.png)

The plot is made by `make plots` from the bandwidth bench of the same run (stage 1 extracted).

![Layout of the input stage](doc/clugain_stage1_layout.png)

The drawn input stage (layout/clugain_stage1.tcl): the long tails in eight rows at the bottom,
the common-centroid input pair at the centre with the switch row under it and the degeneration's
tracks running over both, RS0 at the left and RS1 and RS2 at the right in A B B A banks with end
dummies, the bleeds in their n-well above the pair and the load bank at the top right. Made by
`make layout-png` from `make layout`.

## Getting started

clugain needs the `signoff` sign-off tool, ngspice, xschem, Magic, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under
`$PDK_ROOT`, OpenVAF for the Verilog-A model, and Python with the klayout module for the rule
script. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off.

On a fresh clone, set up and run the whole channel at typical (the function bench):

```
make setup sim
```

Run the tests:

```
make test
```

`make rtl-sim` runs the decoder's testbench in Icarus, `make flow` takes the decoder through the
stock OpenROAD flow in build/flow (about 35 s), and `make dec-netlist` runs the flow and copies
its routed netlist, typed out as SPICE, to netlist/clugain_dec.spice. `make layout` draws the
input stage (build/layout/clugain_stage1.gds), `make rules` measures
LU.b and the wide-metal spacing rules on it, `make signoff` runs every row at every corner of both
configurations, `make crossings` runs the crossings beyond the locked corners (not in CI),
`make rc-check` runs the channel's gain bench and the drawn stage's row with the stage's wiring
resistance extracted at every locked corner (not in CI, about half an hour), and `bash .ci/run`
is what CI runs. `make model` compiles model/clugain.va with OpenVAF,
`make hd3-sweep` fits the model at tt and ss_hot_rbcs and writes its HD3 over code and level to
doc/hd3_sweep.csv and doc/hd3_sweep.png with the transistor checks, `make curves` makes the
datasheet's curves from runs of their own (about 20 minutes at -j 4, most of it the 900 mismatch
samples), and `make datasheet-table` types the datasheet's table out of the last whole runs of
both configurations.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, DC-coupled, common mode at VCM |
| OUTP, OUTN | output | differential output, common mode at VCM; the next stage may be 2 pF between OUTP and OUTN or up to 4 pF from each output to ground |
| G2, G1, G0 | input | static gain code, CMOS levels of VDD; codes 6 and 7 give 30 dB |
| VCM | input | common-mode reference, 0.70 V at every supply, draws no DC current |
| IBIAS | input | 10 uA reference current sunk by the bias |
| VDD, VSS | supply | 1.2 V sg13_lv supply and ground |

## Noise technique

We sized stage 1 from the differential-pair formula of the specification, 8kT(2/(3gm1) +
2gm3/(3gm1^2)) + 4kT 2Rs + 8kT/(gm1^2 RL) plus the flicker terms, with gm1 the pair, gm3 the
bleed, Rs half the degeneration and RL the load. The stage1_noise bench reads these from the
operating point of the whole channel at code 5 and holds the hand figure within 2 dB of ngspice
.noise at stage 1's output, referred back by stage 1's gain (a row of our own,
stage1_noise_hand). The flicker terms are taken from each device's own 1 Hz drain noise.

<!-- the noise table below is typed out by make datasheet-table -->
<!-- end of the typed-out noise table -->

These figures come from the run above, with stage 1 extracted. The formula leaves out the sense resistors
(about 0.4 of the load term), the tails, the switches' channel noise, the excess thermal noise of
a short pair in moderate inversion, induced gate noise, stage 2 and the CMFB amplifiers, so it
reads about 10% low.

## What changed from the original topology

The switched-degeneration receiver VGA was published for 1.8 V and higher supplies, where the
resistive loads carry the whole tail current. At 1.08 V that leaves no headroom, so part of each
load current is bled through a PMOS current source whose gate the CMFB loop drives. The bleed's
share of the tail current moves from 42% in stage 1 and 20% in stage 2 at ff_cold_rwcs to 73%
and 63% at ss_hot_rbcs (gain bench on the schematic, before the input stage was drawn), and each bleed is sized to stay saturated
on +100 mV output peaks at the high end. The cascodes of the original
are dropped, because the pole at their source raises their noise gain at high frequency and they
cost headroom. Each stage has two tail sources with the degeneration between them, so that no
DC current flows in the degeneration.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, drawn by hand with wires; each .sch is the source of its netlist |
| rtl/ | the gain decoder in SystemVerilog and its testbench (rtl/tb/) |
| flow/ | the decoder's ORFS configuration, constraints and run script, and our timing and register reports |
| netlist/ | top level, estimated wire loads, and the routed decoder with the script that types it out |
| layout/ | the Magic script that draws clugain_stage1 from the kit's device generators, our rule script (LU.b and wide-metal spacing) and the PNG renderer |
| bench/ | one ngspice deck for each bench, and the pieces they include: the channel's fixture, the surround of load, source, VCM and IBIAS, the stage-1 block surround and the current probes |
| measure/ | Python measurements that turn a bench's output into figures (tone fit, HD3, loop gain, start-up, gain steps, noise, device margins) and the logic and flow figures |
| tests/ | pytest tests of the measurements and the rule script; tests/cases/ holds the small inputs we wrote, tests/faults/ the planted faults |
| model/ | the Verilog-A model of the channel, its fit from the stage benches (fit.py, the model bench) and its HD3 sweep (hd3_sweep.py) |
| curves/ | the configuration and decks of the datasheet's gain and noise curves, run by `make curves` and not by CI, the scripts that draw the datasheet's plots and type its table |
| signoff/ | the sign-off configurations (the channel, and the drawn input stage of kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossings beyond the locked corners, run by `make crossings` and not by CI |
| doc/ | the datasheet, design review, design notes, the plots, the HD3 sweep and the layout picture (made by `make layout-png`) |
