v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain bias, constant-gm reference for every tail} -900 -760 0 0 0.4 0.4 {}
C {ipin.sym} -900 -440 0 0 {name=p1 lab=ibias}
C {ipin.sym} -900 -520 0 0 {name=p2 lab=vcm}
C {opin.sym} 440 -340 0 0 {name=p3 lab=vbn}
C {iopin.sym} -900 -640 0 1 {name=p4 lab=vdd}
C {iopin.sym} -900 -80 0 1 {name=p5 lab=vss}

N -900 -640 -600 -640 {lab=vdd}
N -600 -640 -580 -640 {lab=vdd}
N -580 -640 -320 -640 {lab=vdd}
N -320 -640 -300 -640 {lab=vdd}
N -300 -640 -120 -640 {lab=vdd}
N -120 -640 -100 -640 {lab=vdd}
N -100 -640 120 -640 {lab=vdd}
N 120 -640 140 -640 {lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} -560 -580 0 1 {name=MP1 l=8u w=1280u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=246.2p ad=243.2p ps=1349.24u pd=1328.64u}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -580 0 0 {name=MP2 l=8u w=1280u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=246.2p ad=243.2p ps=1349.24u pd=1328.64u}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -580 0 0 {name=MP4 l=8u w=640u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=124.6p ad=121.6p ps=684.92u pd=664.32u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -580 0 0 {name=MP3 l=8u w=1440u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=276.6p ad=273.6p ps=1515.32u pd=1494.72u}
N -580 -610 -580 -640 {lab=vdd}
N -580 -580 -600 -580 {lab=vdd}
N -600 -580 -600 -640 {lab=vdd}
N -320 -610 -320 -640 {lab=vdd}
N -320 -580 -300 -580 {lab=vdd}
N -300 -580 -300 -640 {lab=vdd}
N -120 -610 -120 -640 {lab=vdd}
N -120 -580 -100 -580 {lab=vdd}
N -100 -580 -100 -640 {lab=vdd}
N 120 -610 120 -640 {lab=vdd}
N 120 -580 140 -580 {lab=vdd}
N 140 -580 140 -640 {lab=vdd}
T {L = 8 um holds the mirror ratio
with MP1 and MP2 at different Vds.
Wide for a low Vsg that leaves
room for the cascode} -760 -708 0 0 0.2 0.2 {}
T {mirror diode} -290 -610 0 0 0.2 0.2 {}
T {half a branch
for the replica} -90 -610 0 0 0.2 0.2 {}
T {9/8 of a branch: MREF's 50 uA
and MVB's finger} 150 -610 0 0 0.2 0.2 {}

N -540 -580 -450 -580 {lab=core_p}
N -450 -580 -360 -580 {lab=core_p}
N -450 -580 -450 -520 {lab=core_p}
N -450 -520 -320 -520 {lab=core_p}
N -320 -550 -320 -520 {lab=core_p}
N -320 -520 -320 -430 {lab=core_p}
C {lab_wire.sym} -400 -520 0 0 {name=l1 lab=core_p}
N -160 -580 -180 -580 {lab=core_p}
C {lab_pin.sym} -180 -580 0 0 {name=l2 lab=core_p}
N 80 -580 60 -580 {lab=core_p}
C {lab_pin.sym} 60 -580 0 0 {name=l3 lab=core_p}

C {sg13g2_pr/sg13_lv_nmos.sym} -340 -400 0 0 {name=MC l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
N -360 -400 -380 -400 {lab=cascode}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=cascode}
N -320 -400 -300 -400 {lab=vss}
N -300 -400 -300 -240 {lab=vss}
N -320 -370 -320 -270 {lab=drain_2}
C {lab_wire.sym} -320 -320 0 1 {name=l6 lab=drain_2}
T {holds the M2 drain at the
replica's M1 Vgs, 0.28 to 0.44 V} -290 -470 0 0 0.2 0.2 {}

N -580 -550 -580 -290 {lab=core_n}
N -580 -290 -580 -270 {lab=core_n}
N -580 -290 -500 -290 {lab=core_n}
N -500 -290 -500 -240 {lab=core_n}
N -540 -240 -500 -240 {lab=core_n}
N -500 -240 -360 -240 {lab=core_n}
C {lab_wire.sym} -580 -420 0 0 {name=l7 lab=core_n}

C {sg13g2_pr/sg13_lv_nmos.sym} -560 -240 0 1 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -240 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/rsil.sym} -320 -150 0 0 {name=RB w=0.5e-6 l=88.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -580 -240 -600 -240 {lab=vss}
N -600 -240 -600 -190 {lab=vss}
N -600 -190 -580 -190 {lab=vss}
N -580 -210 -580 -190 {lab=vss}
N -580 -190 -580 -80 {lab=vss}
N -320 -210 -320 -180 {lab=rb_top}
C {lab_wire.sym} -320 -195 0 1 {name=l8 lab=rb_top}
N -320 -120 -320 -80 {lab=vss}
N -320 -240 -300 -240 {lab=vss}
N -300 -240 -300 -80 {lab=vss}
T {2.5 uA/um like
both input pairs} -760 -260 0 0 0.2 0.2 {}
T {four times M1} -290 -280 0 0 0.2 0.2 {}
T {sets 50 uA and the gm of M1} -290 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -140 -400 0 0 {name=MRC l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -240 0 0 {name=MR1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
N -120 -550 -120 -470 {lab=cascode}
N -120 -470 -120 -430 {lab=cascode}
N -160 -400 -180 -400 {lab=cascode}
N -180 -400 -180 -470 {lab=cascode}
N -180 -470 -120 -470 {lab=cascode}
C {lab_wire.sym} -120 -500 0 1 {name=l9 lab=cascode}
N -120 -400 -100 -400 {lab=vss}
N -100 -400 -100 -240 {lab=vss}
N -120 -370 -120 -300 {lab=replica}
N -120 -300 -120 -270 {lab=replica}
N -160 -240 -180 -240 {lab=replica}
N -180 -240 -180 -300 {lab=replica}
N -180 -300 -120 -300 {lab=replica}
C {lab_wire.sym} -120 -335 0 1 {name=l11 lab=replica}
N -120 -240 -100 -240 {lab=vss}
N -100 -240 -100 -190 {lab=vss}
N -100 -190 -120 -190 {lab=vss}
N -120 -210 -120 -190 {lab=vss}
N -120 -190 -120 -80 {lab=vss}
T {replica of MC
at its density} -90 -430 0 0 0.2 0.2 {}
T {replica of M1
at its density} -90 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MRP l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MREF l=3u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.38p ad=13.68p ps=93.64u pd=75.04u}
N 120 -550 120 -500 {lab=top}
N 120 -500 120 -430 {lab=top}
N 120 -500 320 -500 {lab=top}
N 320 -500 320 -470 {lab=top}
C {lab_wire.sym} 220 -500 0 0 {name=l12 lab=top}
N 80 -400 60 -400 {lab=vcm}
C {lab_pin.sym} 60 -400 0 0 {name=l13 lab=vcm}
N 120 -400 140 -400 {lab=vss}
N 140 -400 140 -240 {lab=vss}
N 120 -370 120 -270 {lab=ref_drain}
C {lab_wire.sym} 120 -320 0 1 {name=l15 lab=ref_drain}
N 80 -240 60 -240 {lab=vbn}
C {lab_pin.sym} 60 -240 0 0 {name=l16 lab=vbn}
N 120 -240 140 -240 {lab=vss}
N 140 -240 140 -190 {lab=vss}
N 140 -190 120 -190 {lab=vss}
N 120 -210 120 -190 {lab=vss}
N 120 -190 120 -80 {lab=vss}
T {replica of the input pair: gate at VCM,
2.5 uA/um, 10 um fingers like stage 1,
so its source is the tails' drain} 150 -470 0 0 0.2 0.2 {}
T {eight tail fingers at 50 uA,
L = 3 um like every vbn user} 150 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MLS l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MVB l=3u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=18.68u pd=18.68u}
N 320 -440 340 -440 {lab=vdd}
N 340 -440 340 -640 {lab=vdd}
N 140 -640 340 -640 {lab=vdd}
N 320 -410 320 -390 {lab=vbn}
N 280 -440 260 -440 {lab=vbn}
N 260 -440 260 -390 {lab=vbn}
N 260 -390 320 -390 {lab=vbn}
N 320 -390 320 -340 {lab=vbn}
N 320 -340 320 -300 {lab=vbn}
N 320 -340 440 -340 {lab=vbn}
N 320 -300 320 -270 {lab=vbn}
N 280 -240 260 -240 {lab=vbn}
N 260 -240 260 -300 {lab=vbn}
N 260 -300 320 -300 {lab=vbn}
N 320 -240 340 -240 {lab=vss}
N 340 -240 340 -190 {lab=vss}
N 340 -190 320 -190 {lab=vss}
N 320 -210 320 -190 {lab=vss}
N 320 -190 320 -80 {lab=vss}
T {level shift from vbn up to the replica's drain;
well on VDD, so its body effect lifts the drain
when hot and leaves room for MP3 when cold} 360 -470 0 0 0.2 0.2 {}
T {one tail finger} 360 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -860 -300 0 0 {name=MX l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -300 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -900 -440 -840 -440 {lab=ibias}
N -840 -440 -740 -440 {lab=ibias}
N -840 -440 -840 -330 {lab=ibias}
N -740 -440 -740 -300 {lab=ibias}
N -740 -300 -720 -300 {lab=ibias}
N -880 -300 -900 -300 {lab=core_n}
C {lab_pin.sym} -900 -300 0 0 {name=l18 lab=core_n}
N -840 -300 -820 -300 {lab=vss}
N -820 -300 -820 -250 {lab=vss}
N -820 -250 -840 -250 {lab=vss}
N -840 -270 -840 -250 {lab=vss}
N -840 -250 -840 -80 {lab=vss}
N -680 -330 -680 -360 {lab=core_p}
C {lab_pin.sym} -680 -360 0 0 {name=l19 lab=core_p}
N -680 -300 -660 -300 {lab=vss}
N -660 -300 -660 -250 {lab=vss}
N -660 -250 -680 -250 {lab=vss}
N -680 -270 -680 -250 {lab=vss}
N -680 -250 -680 -80 {lab=vss}
T {takes IBIAS once
M1 carries 2.5 uA} -900 -220 0 0 0.2 0.2 {}
T {pulls core_p down
while the core is off} -740 -220 0 0 0.2 0.2 {}

N -900 -80 -840 -80 {lab=vss}
N -840 -80 -680 -80 {lab=vss}
N -680 -80 -580 -80 {lab=vss}
N -580 -80 -320 -80 {lab=vss}
N -320 -80 -300 -80 {lab=vss}
N -300 -80 -120 -80 {lab=vss}
N -120 -80 120 -80 {lab=vss}
N 120 -80 320 -80 {lab=vss}

T {With the core off nothing sinks IBIAS, so ibias rises and MS turns the mirror on. Once the core
runs, MX takes all of IBIAS and holds ibias near vss, which turns MS off. MX is then a closed switch.} -900 -20 0 0 0.2 0.2 {}
T {M1 is a plain diode: a cascode inside its loop would need Vgs1 above both saturation voltages,
which it is not at 85 C. M2 is cascoded to M1's Vgs by the replica MRC over MR1, so the core keeps its
current over the supply range without a device near triode.} -900 40 0 0 0.2 0.2 {}
T {MREF copies the core at the tails' own Vds: MRP sits on it as the input pair sits on its tails,
and MLS closes the loop to vbn like a diode, so vbn stays one pole at 80 pF of tail gates.} -900 120 0 0 0.2 0.2 {}
