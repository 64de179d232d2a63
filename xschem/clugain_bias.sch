v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain bias, constant-gm reference for every tail} -720 -680 0 0 0.4 0.4 {}
C {ipin.sym} -720 -480 0 0 {name=p1 lab=ibias}
C {opin.sym} 640 -380 0 0 {name=p2 lab=vbn}
C {iopin.sym} -720 -560 0 1 {name=p3 lab=vdd}
C {iopin.sym} -720 -80 0 1 {name=p4 lab=vss}

N -720 -560 -300 -560 {lab=vdd}
N -300 -560 -280 -560 {lab=vdd}
N -280 -560 0 -560 {lab=vdd}
N 0 -560 20 -560 {lab=vdd}
N 20 -560 280 -560 {lab=vdd}
N 280 -560 300 -560 {lab=vdd}
N 300 -560 520 -560 {lab=vdd}
N 520 -560 540 -560 {lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} -260 -500 0 1 {name=MP1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 0 0 {name=MP2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -500 0 0 {name=MP4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MP3 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N -280 -530 -280 -560 {lab=vdd}
N -280 -500 -300 -500 {lab=vdd}
N -300 -500 -300 -560 {lab=vdd}
N 0 -530 0 -560 {lab=vdd}
N 0 -500 20 -500 {lab=vdd}
N 20 -500 20 -560 {lab=vdd}
N 280 -530 280 -560 {lab=vdd}
N 280 -500 300 -500 {lab=vdd}
N 300 -500 300 -560 {lab=vdd}
N 520 -530 520 -560 {lab=vdd}
N 520 -500 540 -500 {lab=vdd}
N 540 -500 540 -560 {lab=vdd}
T {L = 2 um so the copies match} -480 -540 0 0 0.2 0.2 {}
T {mirror diode} 60 -540 0 0 0.2 0.2 {}
T {half the current, for the cascode gates} 300 -455 0 0 0.2 0.2 {}
T {copies the core current into MREF} 580 -540 0 0 0.2 0.2 {}

N -240 -500 -100 -500 {lab=core_p}
N -100 -500 -40 -500 {lab=core_p}
N -100 -500 -100 -440 {lab=core_p}
N -100 -440 0 -440 {lab=core_p}
N 0 -470 0 -440 {lab=core_p}
N 0 -440 0 -420 {lab=core_p}
N 0 -420 240 -420 {lab=core_p}
N 240 -420 240 -500 {lab=core_p}
N 0 -420 0 -370 {lab=core_p}
C {lab_wire.sym} 140 -420 0 0 {name=l1 lab=core_p}
N 480 -500 440 -500 {lab=core_p}
C {lab_pin.sym} 440 -500 0 0 {name=l2 lab=core_p}

N -280 -470 -280 -420 {lab=core_n}
N -280 -420 -280 -370 {lab=core_n}
N -280 -420 -440 -420 {lab=core_n}
N -440 -420 -480 -420 {lab=core_n}
N -440 -420 -440 -240 {lab=core_n}
N -440 -240 -320 -240 {lab=core_n}
C {lab_wire.sym} -340 -420 0 0 {name=l3 lab=core_n}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 -340 0 0 {name=MC1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -340 0 1 {name=MC2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
N -320 -340 -340 -340 {lab=cascode}
C {lab_pin.sym} -340 -340 0 0 {name=l4 lab=cascode}
N -280 -340 -20 -340 {lab=vss}
N -20 -340 0 -340 {lab=vss}
N -20 -340 -20 -240 {lab=vss}
N 40 -340 280 -340 {lab=cascode}
C {lab_wire.sym} 180 -340 0 0 {name=l5 lab=cascode}
T {holds the M1 drain near 0.2 V} -240 -390 0 0 0.2 0.2 {}
T {matches MC1, so the M2 drain follows} 60 -390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -240 0 1 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/rsil.sym} 0 -150 0 0 {name=RB w=0.5e-6 l=88.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -280 -310 -280 -270 {lab=drain_1}
C {lab_wire.sym} -280 -290 0 0 {name=l6 lab=drain_1}
N 0 -310 0 -270 {lab=drain_2}
C {lab_wire.sym} 0 -290 0 1 {name=l7 lab=drain_2}
N 40 -240 80 -240 {lab=core_n}
C {lab_pin.sym} 80 -240 2 0 {name=l8 lab=core_n}
N -280 -210 -280 -190 {lab=vss}
N -280 -190 -280 -80 {lab=vss}
N -280 -240 -260 -240 {lab=vss}
N -260 -240 -260 -190 {lab=vss}
N -260 -190 -280 -190 {lab=vss}
N 0 -240 -20 -240 {lab=vss}
N -20 -240 -20 -80 {lab=vss}
N 0 -210 0 -180 {lab=rb_top}
C {lab_wire.sym} 0 -195 0 1 {name=l9 lab=rb_top}
N 0 -120 0 -80 {lab=vss}
T {2.5 uA/um like
both input pairs} -180 -265 0 0 0.2 0.2 {}
T {four times M1} 60 -280 0 0 0.2 0.2 {}
T {sets 50 uA and the gm of M1} 20 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 260 -240 0 0 {name=MCB l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
N 280 -470 280 -340 {lab=cascode}
N 280 -340 280 -300 {lab=cascode}
N 280 -300 280 -270 {lab=cascode}
N 240 -240 220 -240 {lab=cascode}
N 220 -240 220 -300 {lab=cascode}
N 220 -300 280 -300 {lab=cascode}
N 280 -210 280 -190 {lab=vss}
N 280 -190 280 -80 {lab=vss}
N 280 -240 300 -240 {lab=vss}
N 300 -240 300 -190 {lab=vss}
N 300 -190 280 -190 {lab=vss}
T {long weak diode, four fingers
carrying 25 uA, for the cascode gates} 320 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=MREF l=3u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.38p ad=13.68p ps=93.64u pd=75.04u}
N 520 -470 520 -380 {lab=vbn}
N 520 -380 520 -300 {lab=vbn}
N 520 -300 520 -270 {lab=vbn}
N 520 -380 640 -380 {lab=vbn}
N 480 -240 460 -240 {lab=vbn}
N 460 -240 460 -300 {lab=vbn}
N 460 -300 520 -300 {lab=vbn}
N 520 -210 520 -190 {lab=vss}
N 520 -190 520 -80 {lab=vss}
N 520 -240 540 -240 {lab=vss}
N 540 -240 540 -190 {lab=vss}
N 540 -190 520 -190 {lab=vss}
T {eight tail fingers at 50 uA, L = 3 um like every vbn user} 580 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 -420 0 1 {name=MX l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -720 -480 -640 -480 {lab=ibias}
N -640 -480 -520 -480 {lab=ibias}
N -520 -480 -520 -450 {lab=ibias}
N -620 -300 -640 -300 {lab=ibias}
N -640 -300 -640 -480 {lab=ibias}
N -520 -390 -520 -370 {lab=vss}
N -520 -370 -520 -80 {lab=vss}
N -520 -420 -540 -420 {lab=vss}
N -540 -420 -540 -370 {lab=vss}
N -540 -370 -520 -370 {lab=vss}
N -580 -330 -580 -360 {lab=core_p}
C {lab_pin.sym} -580 -360 0 0 {name=l10 lab=core_p}
N -580 -270 -580 -250 {lab=vss}
N -580 -250 -580 -80 {lab=vss}
N -580 -300 -560 -300 {lab=vss}
N -560 -300 -560 -250 {lab=vss}
N -560 -250 -580 -250 {lab=vss}
T {takes IBIAS once M1 carries 2.5 uA} -680 -505 0 0 0.2 0.2 {}
T {pulls core_p down while the core is off} -720 -230 0 0 0.2 0.2 {}

N -720 -80 -580 -80 {lab=vss}
N -580 -80 -520 -80 {lab=vss}
N -520 -80 -280 -80 {lab=vss}
N -280 -80 -20 -80 {lab=vss}
N -20 -80 0 -80 {lab=vss}
N 0 -80 280 -80 {lab=vss}
N 280 -80 520 -80 {lab=vss}

T {With the core off nothing sinks IBIAS, so ibias rises and MS turns the mirror on.
Once the core runs, MX takes all of IBIAS and holds ibias near vss, which turns MS off.} -720 -20 0 0 0.2 0.2 {}
T {MC1 and MC2 hold the M1 and M2 drains level over the supply range. Without them,
DIBL at L = 0.5 um moves gm by about 10% between 1.08 and 1.32 V.} -720 40 0 0 0.2 0.2 {}
