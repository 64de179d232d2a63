# clugain datasheet

clugain is a programmable-gain differential amplifier for the baseband of a low-power receiver
on IHP SG13G2. It runs from the 1.2 V sg13_lv supply and gives 0 to 30 dB of gain in 6 dB steps,
set by three static gain pins. Two stages of the same form share the gain. Each is an NMOS
differential pair with two tail sources, switched rsil degeneration between the two sources, an
rsil load, and a PMOS bleed source beside the load that a five-transistor CMFB amplifier
controls. A constant-gm bias holds gm times R_B over corners, so every gain step is a ratio of
rsil resistors. Stage 1 takes the first 18 dB, because its gain divides the noise of stage 2.

```
                G2 G1 G0
                   |
            +------v------+ sw1[2:0]        sw2[1:0]
            | clugain_dec |---------+----------------------+
            +-------------+         |                      |
                             +------v-------+       +------v-------+
  INP --[source 2x50 ohm]--->|clugain_stage1|-o1p-->|clugain_stage2|--> OUTP -+
  INN ---------------------->| 0/6/12/18 dB |-o1n-->|  0/6/12 dB   |--> OUTN -+- 2 pF (next stage)
                             +--^--------^--+       +--^--------^--+
                           vbp1 |        | vbn    vbp2 |        | vbn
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
| Gain pins | static, CMOS levels of VDD |

## Gain code

The decoder turns the gain code into thermometer-coded switch lines, active high. Codes 6 and 7
give the 30 dB of code 5.

| Code (G2 G1 G0) | Gain | Stage 1 | Stage 2 | sw1 | sw2 |
|---|---|---|---|---|---|
| 0 (000) | 0 dB | 0 dB | 0 dB | 000 | 00 |
| 1 (001) | 6 dB | 6 dB | 0 dB | 001 | 00 |
| 2 (010) | 12 dB | 12 dB | 0 dB | 011 | 00 |
| 3 (011) | 18 dB | 18 dB | 0 dB | 111 | 00 |
| 4 (100) | 24 dB | 18 dB | 6 dB | 111 | 01 |
| 5, 6, 7 | 30 dB | 18 dB | 12 dB | 111 | 11 |

## Performance

TABLE

## Main curves

CURVES

## What changed from the published topology

The switched-degeneration receiver VGA was published for 1.8 V and higher supplies. At 1.2 V
(1.08 V at the low end) four things had to change.

**A bleed under CMFB.** In the original, each resistive load carries the whole tail current. At
1.08 V with the output common mode at 0.70 V, the load can drop only 0.38 V, which is too little
for the gm RL that the gain needs. Part of each load current is therefore bled through a PMOS
current source, and the CMFB loop drives the bleed's gates so that the output common mode sits
at VCM. The bleed's share moves with I_D RL over corners, from about 40% in stage 1 at
ff_cold_rwcs to about 70% at ss_hot_rbcs. Its noise is that of a current-source load on a
differential pair, 8kT 2gm3/(3gm1^2) referred to the input ("Noise, Lecture 11" by Nobuo Oki,
section "Noise in Differential Pairs (10)"), so each bleed has a low gm3/gm1, a long length and a
Vdsat of at most 0.25 V to stay saturated on the output peaks.

**No cascodes.** The cascodes of the original cost about 0.2 V of headroom that 1.08 V does not
have. At low frequency a cascode device adds almost no noise, but the capacitance at its source
raises its noise gain at high frequency ("Noise, Lecture 11", section "Cascode Stage (2)"),
which matters across a 30 MHz band. We dropped them and took the gain from rsil ratios.

**Two tails.** Each pair has a tail source on each side with the degeneration between the two
sources, so that no DC current flows in the degeneration and switching it moves no operating
point. With one tail, the noise of the tail current is common mode and cancels at a symmetric
output ("Noise, Lecture 11", section "Noise in Differential Pairs (6)"). With two, each tail's
noise current splits between the degeneration and the far side, so part of it becomes
differential. We budgeted 1 aV^2/Hz for it at tt and sized the tails long.

**A constant-gm bias.** The gain of a degenerated stage is gm RL_eff / (1 + n gm Rs). A beta
multiplier with an rsil resistor R_B sets gm = c / R_B, and both pairs and the core device share
one length and one current density, so gm Rs and gm RL_eff are ratios of rsil resistors and the
gain steps hold over process and temperature. Its start-up is fed from IBIAS, because at ss_cold
the core does not start by leakage.

## Noise technique

Stage 1 was sized from the differential-pair formula before any layout, and the formula is
checked against ngspice .noise at every corner (row stage1_noise_hand):

    vn^2 = 8kT (2/(3 gm1) + 2 gm3/(3 gm1^2)) + 4kT 2Rs + 8kT/(gm1^2 RL) + flicker terms

with gm1 the pair, gm3 the bleed, Rs half the degeneration and RL the load ("Noise, Lecture 11",
sections "Noise in Differential Pairs (4)" to "(10)"). The terms add in power because the sources
are independent ("Interference, lecture 6", section "Independent noise sources"). The flicker
terms come from each device's own drain noise at 1 Hz, scaled by 1/f.

NOISE

## Limits of use

LIMITS
