v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clugain DC offset loop: senses the output, integrates its offset, injects the correction at stage 1's output} -1400 -1560 0 0 0.4 0.4 {}
C {ipin.sym} -2000 -1000 0 0 {name=p1 lab=outp}
C {ipin.sym} -2000 -860 0 0 {name=p2 lab=outn}
C {ipin.sym} -2000 -280 0 0 {name=p3 lab=dcoc}
C {opin.sym} 2940 -900 0 0 {name=p4 lab=o1p}
C {opin.sym} 3780 -900 0 0 {name=p5 lab=o1n}
C {ipin.sym} -1740 -140 0 0 {name=p6 lab=vbn}
C {ipin.sym} 3780 -700 0 1 {name=p7 lab=vcm}
C {iopin.sym} -2000 -1400 0 1 {name=p8 lab=vdd}
C {iopin.sym} -2000 0 0 1 {name=p9 lab=vss}

N -2000 -1400 -1320 -1400 {lab=vdd}
N -1320 -1400 -1160 -1400 {lab=vdd}
N -1160 -1400 -1140 -1400 {lab=vdd}
N -1140 -1400 -960 -1400 {lab=vdd}
N -960 -1400 -820 -1400 {lab=vdd}
N -820 -1400 -800 -1400 {lab=vdd}
N -800 -1400 -660 -1400 {lab=vdd}
N -660 -1400 -640 -1400 {lab=vdd}
N -640 -1400 -560 -1400 {lab=vdd}
N -560 -1400 -540 -1400 {lab=vdd}
N -540 -1400 2820 -1400 {lab=vdd}
N 2820 -1400 2840 -1400 {lab=vdd}
N 2840 -1400 3140 -1400 {lab=vdd}
N 3140 -1400 3160 -1400 {lab=vdd}
N 3160 -1400 3340 -1400 {lab=vdd}
N 3340 -1400 3360 -1400 {lab=vdd}
N 3360 -1400 3560 -1400 {lab=vdd}
N 3560 -1400 3580 -1400 {lab=vdd}

C {sg13g2_pr/rhigh.sym} -1500 -1000 3 0 {name=RSP w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1700 -860 3 0 {name=RSN w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -2000 -1000 -1530 -1000 {lab=outp}
N -2000 -860 -1730 -860 {lab=outn}
N -1470 -1000 -840 -1000 {lab=ip}
C {lab_wire.sym} -1200 -1000 0 0 {name=l1 lab=ip}
N -1670 -860 -520 -860 {lab=in}
N -520 -860 -520 -1000 {lab=in}
C {lab_wire.sym} -1200 -860 0 0 {name=l2 lab=in}
T {150 kohm typ, 111 kohm at bcs:
keeps the integrator's gates
off the outputs} -1620 -960 0 0 0.2 0.2 {}
T {matches RSP} -1780 -840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -1150 0 1 {name=MF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -1320 -1180 -1320 -1400 {lab=vdd}
N -1320 -1120 -1320 -1070 {lab=gl}
C {lab_pin.sym} -1320 -1070 0 0 {name=l3 lab=gl}
N -1320 -1150 -1400 -1150 {lab=vss}
C {lab_pin.sym} -1400 -1150 0 0 {name=l4 lab=vss}
T {follower: lifts dd above gl,
so MI1 keeps its Vds
at ff, 85 C, 1.08 V} -1300 -1100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -1250 0 0 {name=MDU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1160 -1280 -1160 -1400 {lab=vdd}
N -1160 -1250 -1140 -1250 {lab=vdd}
N -1140 -1250 -1140 -1400 {lab=vdd}
N -1200 -1250 -1220 -1250 {lab=dcoc}
C {lab_pin.sym} -1220 -1250 0 0 {name=l5 lab=dcoc}
N -1160 -1220 -1160 -1150 {lab=dd}
T {off: dd to VDD} -1240 -1330 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -960 -1250 2 0 {name=CDD model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
N -960 -1280 -960 -1400 {lab=vdd}
N -960 -1220 -960 -1150 {lab=dd}
T {300 fF damps the follower
mirror's local loop
(it rang at 1.6 MHz)} -1060 -1340 0 0 0.2 0.2 {}

N -1280 -1150 -1160 -1150 {lab=dd}
N -1160 -1150 -960 -1150 {lab=dd}
N -960 -1150 -800 -1150 {lab=dd}
C {lab_wire.sym} -880 -1150 0 0 {name=l6 lab=dd}

C {sg13g2_pr/sg13_lv_pmos.sym} -780 -1250 0 1 {name=MLD l=63u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -1250 0 0 {name=MLO l=63u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
N -800 -1280 -800 -1400 {lab=vdd}
N -800 -1250 -820 -1250 {lab=vdd}
N -820 -1250 -820 -1400 {lab=vdd}
N -560 -1280 -560 -1400 {lab=vdd}
N -560 -1250 -540 -1250 {lab=vdd}
N -540 -1250 -540 -1400 {lab=vdd}
N -760 -1250 -660 -1250 {lab=gl}
N -660 -1250 -600 -1250 {lab=gl}
C {lab_wire.sym} -720 -1250 0 0 {name=l7 lab=gl}
N -800 -1220 -800 -1150 {lab=dd}
N -800 -1150 -800 -1030 {lab=dd}
N -560 -1220 -560 -1150 {lab=va}
N -560 -1150 -560 -1030 {lab=va}
T {MLD, MLO in strong inversion:
gm_load / gm_in 0.20 to 0.29} -480 -1300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -680 -1340 0 0 {name=MGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -660 -1370 -660 -1400 {lab=vdd}
N -660 -1340 -640 -1340 {lab=vdd}
N -640 -1340 -640 -1400 {lab=vdd}
N -700 -1340 -720 -1340 {lab=dcoc}
C {lab_pin.sym} -720 -1340 0 0 {name=l8 lab=dcoc}
N -660 -1310 -660 -1250 {lab=gl}
T {off: gl to VDD} -790 -1315 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -820 -1000 0 0 {name=MI1 l=5.6u w=140u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.1p ad=26.6p ps=212.12u pd=141.52u}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -1000 0 1 {name=MI2 l=5.6u w=140u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.1p ad=26.6p ps=212.12u pd=141.52u}
N -800 -1000 -560 -1000 {lab=vss}
C {lab_wire.sym} -680 -1000 0 0 {name=l9 lab=vss}
N -800 -970 -800 -920 {lab=si}
N -560 -970 -560 -920 {lab=si}
N -800 -920 -680 -920 {lab=si}
N -680 -920 -560 -920 {lab=si}
N -680 -920 -680 -170 {lab=si}
C {lab_wire.sym} -740 -920 0 0 {name=l10 lab=si}
T {784 um2 for a 0.35 mV offset (thick oxide mismatches 7 mV um); weak inversion for gm;
thick oxide: its source sits low enough for the tail,
and no gate leakage through the sense resistors} -1000 -960 0 0 0.2 0.2 {}
T {matches MI1} -500 -960 0 0 0.2 0.2 {}

N -560 -1150 -440 -1150 {lab=va}
N -440 -1150 2740 -1150 {lab=va}
C {lab_wire.sym} 0 -1150 0 0 {name=l11 lab=va}
N -440 -1150 -440 -200 {lab=va}

C {lab_pin.sym} -1960 -520 0 0 {name=l12 lab=vdd}
N -1960 -520 -1840 -520 {lab=vdd}
N -1840 -520 -1820 -520 {lab=vdd}
N -1820 -520 -1600 -520 {lab=vdd}
N -1600 -520 -1580 -520 {lab=vdd}
N -1580 -520 -1420 -520 {lab=vdd}
N -1420 -520 -1400 -520 {lab=vdd}
N -1400 -520 -1160 -520 {lab=vdd}
N -1160 -520 -1140 -520 {lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -420 0 0 {name=MINP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1860 -140 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1840 -450 -1840 -520 {lab=vdd}
N -1840 -420 -1820 -420 {lab=vdd}
N -1820 -420 -1820 -520 {lab=vdd}
N -2000 -280 -1900 -280 {lab=dcoc}
N -1880 -420 -1900 -420 {lab=dcoc}
N -1900 -420 -1900 -280 {lab=dcoc}
N -1900 -280 -1900 -140 {lab=dcoc}
N -1900 -140 -1880 -140 {lab=dcoc}
N -1840 -390 -1840 -280 {lab=dcob}
N -1840 -280 -1840 -170 {lab=dcob}
N -1840 -280 -1780 -280 {lab=dcob}
C {lab_pin.sym} -1780 -280 2 0 {name=l13 lab=dcob}
N -1840 -110 -1840 -60 {lab=vss}
N -1840 -60 -1840 0 {lab=vss}
N -1840 -140 -1820 -140 {lab=vss}
N -1820 -140 -1820 -60 {lab=vss}
N -1820 -60 -1840 -60 {lab=vss}
T {MINP, MINN: inverter,
dcob is DCOC's complement} -1980 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -1650 -160 3 1 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -1740 -140 -1680 -140 {lab=vbn}
N -1650 -180 -1650 -220 {lab=dcoc}
C {lab_pin.sym} -1650 -220 0 0 {name=l14 lab=dcoc}
N -1650 -140 -1650 0 {lab=vss}
N -1620 -140 -1500 -140 {lab=vbs}
N -1500 -140 -1440 -140 {lab=vbs}
C {lab_wire.sym} -1470 -140 0 0 {name=l15 lab=vbs}

C {sg13g2_pr/sg13_lv_nmos.sym} -1520 -110 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1540 -110 0 0 {name=l16 lab=dcob}
N -1500 -80 -1500 -40 {lab=vss}
N -1500 -40 -1500 0 {lab=vss}
N -1500 -110 -1480 -110 {lab=vss}
N -1480 -110 -1480 -40 {lab=vss}
N -1480 -40 -1500 -40 {lab=vss}
T {MSW passes vbn to vbs while DCOC is high;
MSD grounds vbs while it is low} -1760 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -420 0 0 {name=MBU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -1600 -450 -1600 -520 {lab=vdd}
N -1600 -420 -1580 -420 {lab=vdd}
N -1580 -420 -1580 -520 {lab=vdd}
N -1640 -420 -1660 -420 {lab=dcoc}
C {lab_pin.sym} -1660 -420 0 0 {name=l17 lab=dcoc}
N -1600 -390 -1600 -300 {lab=bp}
N -1600 -300 -1400 -300 {lab=bp}
T {off: bp to VDD} -1700 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1380 -420 0 1 {name=MBD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 -140 0 0 {name=MB1 l=3u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.493p ad=0.493p ps=3.58u pd=3.58u}
N -1400 -450 -1400 -520 {lab=vdd}
N -1400 -420 -1420 -420 {lab=vdd}
N -1420 -420 -1420 -520 {lab=vdd}
N -1360 -420 -1340 -420 {lab=bp}
N -1340 -420 -1200 -420 {lab=bp}
C {lab_wire.sym} -1270 -420 0 0 {name=l18 lab=bp}
N -1340 -420 -1340 -340 {lab=bp}
N -1340 -340 -1400 -340 {lab=bp}
N -1400 -390 -1400 -340 {lab=bp}
N -1400 -340 -1400 -300 {lab=bp}
N -1400 -300 -1400 -170 {lab=bp}
N -1400 -110 -1400 -60 {lab=vss}
N -1400 -60 -1400 0 {lab=vss}
N -1400 -140 -1380 -140 {lab=vss}
N -1380 -140 -1380 -60 {lab=vss}
N -1380 -60 -1400 -60 {lab=vss}
T {tail copy, 0.72 uA} -1370 -190 0 0 0.2 0.2 {}
T {fold diode} -1500 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -420 0 0 {name=MBM l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1160 -450 -1160 -520 {lab=vdd}
N -1160 -420 -1140 -420 {lab=vdd}
N -1140 -420 -1140 -520 {lab=vdd}
N -1160 -390 -1160 -220 {lab=bn}
N -1160 -220 -1160 -170 {lab=bn}
T {folds it down
to about 85 nA} -1110 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1180 -140 0 0 {name=MND l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
N -1200 -140 -1220 -140 {lab=bn}
N -1220 -140 -1220 -220 {lab=bn}
N -1220 -220 -1160 -220 {lab=bn}
N -1160 -110 -1160 -60 {lab=vss}
N -1160 -60 -1160 0 {lab=vss}
N -1160 -140 -1140 -140 {lab=vss}
N -1140 -140 -1140 -60 {lab=vss}
N -1140 -60 -1160 -60 {lab=vss}

N -1160 -220 -1000 -220 {lab=bn}
N -1000 -220 -880 -220 {lab=bn}
N -880 -220 -720 -220 {lab=bn}
C {lab_wire.sym} -1080 -220 0 0 {name=l19 lab=bn}

C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -140 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1000 -170 -1000 -220 {lab=bn}
N -1040 -140 -1060 -140 {lab=dcob}
C {lab_pin.sym} -1060 -140 0 0 {name=l20 lab=dcob}
N -1000 -110 -1000 -60 {lab=vss}
N -1000 -60 -1000 0 {lab=vss}
N -1000 -140 -980 -140 {lab=vss}
N -980 -140 -980 -60 {lab=vss}
N -980 -60 -1000 -60 {lab=vss}
T {off: bn to VSS} -1060 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -860 -140 0 0 {name=MFS l=4u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
N -880 -220 -880 -140 {lab=bn}
N -840 -170 -840 -190 {lab=gl}
N -840 -190 -800 -190 {lab=gl}
C {lab_pin.sym} -800 -190 2 0 {name=l21 lab=gl}
N -840 -110 -840 -60 {lab=vss}
N -840 -60 -840 0 {lab=vss}
N -840 -140 -820 -140 {lab=vss}
N -820 -140 -820 -60 {lab=vss}
N -820 -60 -840 -60 {lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 -140 0 0 {name=MIT l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
N -720 -220 -720 -140 {lab=bn}
N -680 -110 -680 -60 {lab=vss}
N -680 -60 -680 0 {lab=vss}
N -680 -140 -660 -140 {lab=vss}
N -660 -140 -660 -60 {lab=vss}
N -660 -60 -680 -60 {lab=vss}
T {hv, 16/4 and 32/4 in weak inversion:
the tail needs under 0.1 V} -960 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -320 -170 0 0 {name=MVR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -440 -200 -300 -200 {lab=va}
N -340 -170 -360 -170 {lab=dcob}
C {lab_pin.sym} -360 -170 0 0 {name=l22 lab=dcob}
N -300 -140 -300 -100 {lab=vcm}
C {lab_pin.sym} -300 -100 0 0 {name=l23 lab=vcm}
N -300 -170 -280 -170 {lab=vss}
N -280 -170 -280 0 {lab=vss}
T {off: va parked at VCM} -420 -260 0 0 0.2 0.2 {}

N -300 -200 -160 -200 {lab=va}
N -160 -200 20 -200 {lab=va}
N 20 -200 200 -200 {lab=va}
N 200 -200 380 -200 {lab=va}
N 380 -200 560 -200 {lab=va}
N 560 -200 740 -200 {lab=va}
N 740 -200 920 -200 {lab=va}
N 920 -200 1100 -200 {lab=va}
N 1100 -200 1280 -200 {lab=va}
N 1280 -200 1460 -200 {lab=va}
N 1460 -200 1640 -200 {lab=va}
N 1640 -200 1820 -200 {lab=va}
N 1820 -200 2000 -200 {lab=va}
N 2000 -200 2180 -200 {lab=va}
N 2180 -200 2360 -200 {lab=va}
N 2360 -200 2540 -200 {lab=va}
C {sg13g2_pr/cap_cmim.sym} -160 -100 0 0 {name=C1 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 -100 0 0 {name=C2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C3 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 -100 0 0 {name=C4 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C5 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -100 0 0 {name=C6 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=C7 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=C8 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 -100 0 0 {name=C9 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -100 0 0 {name=C10 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 -100 0 0 {name=C11 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 -100 0 0 {name=C12 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=C13 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 -100 0 0 {name=C14 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 -100 0 0 {name=C15 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2540 -100 0 0 {name=C16 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
N -160 -200 -160 -130 {lab=va}
N 20 -200 20 -130 {lab=va}
N 200 -200 200 -130 {lab=va}
N 380 -200 380 -130 {lab=va}
N 560 -200 560 -130 {lab=va}
N 740 -200 740 -130 {lab=va}
N 920 -200 920 -130 {lab=va}
N 1100 -200 1100 -130 {lab=va}
N 1280 -200 1280 -130 {lab=va}
N 1460 -200 1460 -130 {lab=va}
N 1640 -200 1640 -130 {lab=va}
N 1820 -200 1820 -130 {lab=va}
N 2000 -200 2000 -130 {lab=va}
N 2180 -200 2180 -130 {lab=va}
N 2360 -200 2360 -130 {lab=va}
N 2540 -200 2540 -130 {lab=va}
N -160 -70 -160 0 {lab=vss}
N 20 -70 20 0 {lab=vss}
N 200 -70 200 0 {lab=vss}
N 380 -70 380 0 {lab=vss}
N 560 -70 560 0 {lab=vss}
N 740 -70 740 0 {lab=vss}
N 920 -70 920 0 {lab=vss}
N 1100 -70 1100 0 {lab=vss}
N 1280 -70 1280 0 {lab=vss}
N 1460 -70 1460 0 {lab=vss}
N 1640 -70 1640 0 {lab=vss}
N 1820 -70 1820 0 {lab=vss}
N 2000 -70 2000 0 {lab=vss}
N 2180 -70 2180 0 {lab=vss}
N 2360 -70 2360 0 {lab=vss}
N 2540 -70 2540 0 {lab=vss}
T {XC1 to XC16: 20 pF in sixteen 29 x 29 um units, so the integrator's unity gain sits near 4 kHz} -160 -290 0 0 0.2 0.2 {}

T {DCOC high: MSW passes vbn to vbs and every tail copy runs. The integrator turns the offset of
outp against outn into va on 20 pF, and MJ1 against MJ2 (gate at VCM) steers the injector's
current: va high sinks more from o1p. MRP and MRN return the common-mode part from VDD.

DCOC low: MSD grounds vbs and MBN pulls bn to VSS, so every tail is off; MGU, MDU, MBU and
MRU pull gl, dd, bp and rd to VDD, which holds the PMOS devices off, and MVR parks va at VCM.} 200 -1000 0 0 0.2 0.2 {}

N 2740 -1150 2740 -700 {lab=va}
N 2740 -700 2800 -700 {lab=va}

C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -1250 0 1 {name=MRP l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
N 2840 -1280 2840 -1400 {lab=vdd}
N 2840 -1250 2820 -1250 {lab=vdd}
N 2820 -1250 2820 -1400 {lab=vdd}
N 2840 -1220 2840 -900 {lab=o1p}
N 2840 -900 2840 -730 {lab=o1p}
N 2840 -900 2940 -900 {lab=o1p}
T {4 times MRD:
returns the injector's
common-mode current} 2650 -1360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -1250 0 0 {name=MRD l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 3140 -1280 3140 -1400 {lab=vdd}
N 3140 -1250 3160 -1250 {lab=vdd}
N 3160 -1250 3160 -1400 {lab=vdd}
N 3100 -1250 3080 -1250 {lab=rd}
N 3080 -1250 3080 -1150 {lab=rd}
N 3140 -1220 3140 -1150 {lab=rd}
T {return diode} 3170 -1340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -1250 0 0 {name=MRU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 3340 -1280 3340 -1400 {lab=vdd}
N 3340 -1250 3360 -1250 {lab=vdd}
N 3360 -1250 3360 -1400 {lab=vdd}
N 3300 -1250 3280 -1250 {lab=dcoc}
C {lab_pin.sym} 3280 -1250 0 0 {name=l24 lab=dcoc}
N 3340 -1220 3340 -1150 {lab=rd}
T {off: rd to VDD} 3380 -1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -1250 0 0 {name=MRN l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.28p ad=6.08p ps=43.64u pd=35.04u}
N 3560 -1280 3560 -1400 {lab=vdd}
N 3560 -1250 3580 -1250 {lab=vdd}
N 3580 -1250 3580 -1400 {lab=vdd}
N 3560 -1220 3560 -900 {lab=o1n}
N 3560 -900 3560 -730 {lab=o1n}
N 3560 -900 3780 -900 {lab=o1n}
T {matches MRP} 3600 -1300 0 0 0.2 0.2 {}

N 2880 -1250 2900 -1250 {lab=rd}
N 2900 -1250 2900 -1150 {lab=rd}
N 2900 -1150 3080 -1150 {lab=rd}
N 3080 -1150 3140 -1150 {lab=rd}
N 3140 -1150 3340 -1150 {lab=rd}
N 3340 -1150 3500 -1150 {lab=rd}
N 3500 -1150 3500 -1250 {lab=rd}
N 3500 -1250 3520 -1250 {lab=rd}
C {lab_wire.sym} 3240 -1150 0 0 {name=l25 lab=rd}

C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -1000 0 0 {name=MRS l=3u w=5.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.734p ad=1.734p ps=10.88u pd=10.88u}
N 3140 -1030 3140 -1150 {lab=rd}
N 3100 -1000 3080 -1000 {lab=vbs}
C {lab_pin.sym} 3080 -1000 0 0 {name=l26 lab=vbs}
N 3140 -970 3140 -940 {lab=vss}
N 3140 -940 3140 -700 {lab=vss}
N 3140 -1000 3160 -1000 {lab=vss}
N 3160 -1000 3160 -940 {lab=vss}
N 3160 -940 3140 -940 {lab=vss}
T {tail copy that the return
mirrors, off with vbs} 3180 -930 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -700 0 0 {name=MJ1 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -700 0 1 {name=MJ2 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=7.6p ps=81.36u pd=40.76u}
N 2840 -700 3140 -700 {lab=vss}
N 3140 -700 3560 -700 {lab=vss}
C {lab_wire.sym} 3000 -700 0 0 {name=l27 lab=vss}
N 3600 -700 3780 -700 {lab=vcm}
T {long for low drain conductance at o1:
loop-on gain within 0.1 dB} 2880 -800 0 0 0.2 0.2 {}
T {matches MJ1} 3620 -760 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3200 -600 3 1 {name=RDEG w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2840 -670 2840 -600 {lab=jp}
N 2840 -600 3170 -600 {lab=jp}
N 2840 -600 2840 -170 {lab=jp}
N 3560 -670 3560 -600 {lab=jn}
N 3230 -600 3560 -600 {lab=jn}
N 3560 -600 3560 -170 {lab=jn}
C {lab_wire.sym} 3000 -600 0 0 {name=l28 lab=jp}
C {lab_wire.sym} 3400 -600 0 0 {name=l29 lab=jn}
T {7.8 kohm: the injector's transconductance
near 100 uS and its range} 2880 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -140 0 0 {name=MJT1 l=3u w=17.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.916p ad=3.306p ps=36.16u pd=18.16u}
N 2800 -140 2780 -140 {lab=vbs}
C {lab_pin.sym} 2780 -140 0 0 {name=l30 lab=vbs}
N 2840 -110 2840 -60 {lab=vss}
N 2840 -60 2840 0 {lab=vss}
N 2840 -140 2860 -140 {lab=vss}
N 2860 -140 2860 -60 {lab=vss}
N 2860 -60 2840 -60 {lab=vss}
T {tail copy of 12 uA} 2880 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -140 0 1 {name=MJT2 l=3u w=17.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.916p ad=3.306p ps=36.16u pd=18.16u}
N 3600 -140 3620 -140 {lab=vbs}
C {lab_pin.sym} 3620 -140 2 0 {name=l31 lab=vbs}
N 3560 -110 3560 -60 {lab=vss}
N 3560 -60 3560 0 {lab=vss}
N 3560 -140 3540 -140 {lab=vss}
N 3540 -140 3540 -60 {lab=vss}
N 3540 -60 3560 -60 {lab=vss}
T {matches MJT1} 3620 -200 0 0 0.2 0.2 {}

N -2000 0 -1840 0 {lab=vss}
N -1840 0 -1650 0 {lab=vss}
N -1650 0 -1500 0 {lab=vss}
N -1500 0 -1400 0 {lab=vss}
N -1400 0 -1160 0 {lab=vss}
N -1160 0 -1000 0 {lab=vss}
N -1000 0 -840 0 {lab=vss}
N -840 0 -680 0 {lab=vss}
N -680 0 -280 0 {lab=vss}
N -280 0 -160 0 {lab=vss}
N -160 0 20 0 {lab=vss}
N 20 0 200 0 {lab=vss}
N 200 0 380 0 {lab=vss}
N 380 0 560 0 {lab=vss}
N 560 0 740 0 {lab=vss}
N 740 0 920 0 {lab=vss}
N 920 0 1100 0 {lab=vss}
N 1100 0 1280 0 {lab=vss}
N 1280 0 1460 0 {lab=vss}
N 1460 0 1640 0 {lab=vss}
N 1640 0 1820 0 {lab=vss}
N 1820 0 2000 0 {lab=vss}
N 2000 0 2180 0 {lab=vss}
N 2180 0 2360 0 {lab=vss}
N 2360 0 2540 0 {lab=vss}
N 2540 0 2840 0 {lab=vss}
N 2840 0 3560 0 {lab=vss}
