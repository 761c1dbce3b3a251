v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -700 0 1 {name=p1 lab=avdd}
C {iopin.sym} -520 0 0 1 {name=p2 lab=avss}
C {iopin.sym} 260 -330 0 1 {name=p3 lab=ibias}
C {iopin.sym} 2380 -560 0 0 {name=p4 lab=vbn}
C {iopin.sym} 2380 -510 0 0 {name=p5 lab=vbnc}
C {iopin.sym} 2380 -460 0 0 {name=p6 lab=vbp}
C {iopin.sym} 2380 -410 0 0 {name=p7 lab=vbpc}
C {iopin.sym} 2380 -360 0 0 {name=p8 lab=vbnf}
C {iopin.sym} 2380 -310 0 0 {name=p9 lab=vbnfc}
C {iopin.sym} 2380 -260 0 0 {name=p10 lab=vbpf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -500 0 0 {name=MPBF l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -220 0 0 {name=MNSFC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -100 0 0 {name=MNSF l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2860 -450 0 0 {name=CDPF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -600 0 0 {name=MPSD l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -500 0 0 {name=MPSDC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -220 0 0 {name=MNRF l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=2.65p ad=1.9p ps=17.12u pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3120 -100 0 0 {name=RRF w=0.5e-6 l=38e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3260 -230 0 0 {name=CDF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -600 0 0 {name=MPSG l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -500 0 0 {name=MPSGC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -220 0 0 {name=MNBF l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 3660 -230 0 0 {name=CDFC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2780 -500 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 2860 -700 0 1 {name=l102 lab=avdd}
C {lab_pin.sym} 2680 -220 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} 2780 -220 0 1 {name=l104 lab=avss}
C {lab_wire.sym} 2720 -160 0 1 {name=l105 lab=sink_f}
C {lab_pin.sym} 2680 -100 0 0 {name=l106 lab=ref_n}
C {lab_pin.sym} 2720 0 0 1 {name=l107 lab=avss}
C {lab_wire.sym} 2860 -420 0 1 {name=l108 lab=vbpf}
C {lab_pin.sym} 3120 -700 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 3180 -600 0 1 {name=l110 lab=avdd}
C {lab_pin.sym} 3080 -600 0 0 {name=l111 lab=vbp}
C {lab_wire.sym} 3120 -550 0 1 {name=l112 lab=src_d}
C {lab_pin.sym} 3180 -500 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 3080 -500 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 3260 0 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 3180 -220 0 1 {name=l116 lab=avss}
C {lab_wire.sym} 3120 -160 0 1 {name=l117 lab=deg_r}
C {lab_pin.sym} 3120 0 0 1 {name=l118 lab=avss}
C {lab_wire.sym} 3260 -300 0 1 {name=l119 lab=vbnf}
C {lab_pin.sym} 3520 -700 0 1 {name=l120 lab=avdd}
C {lab_pin.sym} 3580 -600 0 1 {name=l121 lab=avdd}
C {lab_pin.sym} 3480 -600 0 0 {name=l122 lab=vbp}
C {lab_wire.sym} 3520 -550 0 1 {name=l123 lab=src_g}
C {lab_pin.sym} 3580 -500 0 1 {name=l124 lab=avdd}
C {lab_pin.sym} 3480 -500 0 0 {name=l125 lab=vbpc}
C {lab_pin.sym} 3660 0 0 1 {name=l126 lab=avss}
C {lab_pin.sym} 3520 0 0 1 {name=l127 lab=avss}
C {lab_wire.sym} 3660 -300 0 1 {name=l128 lab=vbnfc}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -220 0 0 {name=MNIC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -100 0 0 {name=MNI l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -220 0 0 {name=MNSPC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -100 0 0 {name=MNSP l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 1 {name=MNSQC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 1 {name=MNSQ l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -600 0 1 {name=MPRS l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -500 0 0 {name=MPRC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 1 {name=MPBC l=2u w=4.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.53p ad=0.855p ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -600 0 0 {name=MPSN l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -500 0 0 {name=MPSNC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -600 0 0 {name=MPSM l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -500 0 0 {name=MPSMC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -220 0 1 {name=MNRC l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -100 0 0 {name=MNRS l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -220 0 0 {name=MNBC l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1000 -390 0 1 {name=CDN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 -270 0 0 {name=CDNC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -630 0 0 {name=CDP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 -450 0 0 {name=CDPC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 370 -220 0 1 {name=l1 lab=avss}
C {lab_wire.sym} 450 -160 0 0 {name=l2 lab=ref_n}
C {lab_pin.sym} -130 -220 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 770 -220 0 1 {name=l4 lab=avss}
C {lab_wire.sym} -20 -160 0 0 {name=l5 lab=sink_q}
C {lab_wire.sym} 660 -160 0 1 {name=l6 lab=sink_p}
C {lab_wire.sym} 200 -500 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 770 -500 0 1 {name=l8 lab=avdd}
C {lab_wire.sym} 660 -550 0 1 {name=l9 lab=rep_p}
C {lab_wire.sym} 840 -420 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1220 -500 0 0 {name=l11 lab=vbpc}
C {lab_pin.sym} 1390 -500 0 1 {name=l12 lab=avdd}
C {lab_pin.sym} 1150 -220 0 0 {name=l13 lab=avss}
C {lab_wire.sym} 1260 -550 0 1 {name=l14 lab=src_n}
C {lab_wire.sym} 1260 -160 0 1 {name=l15 lab=rep_n}
C {lab_wire.sym} 1220 -420 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1700 -600 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1700 -500 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 1870 -500 0 1 {name=l19 lab=avdd}
C {lab_wire.sym} 1740 -550 0 1 {name=l20 lab=src_m}
C {lab_wire.sym} 1860 -300 0 1 {name=l21 lab=vbnc}
N 260 -220 370 -220 {lab=avss}
N 260 -100 260 -70 {lab=avss}
N 260 -70 260 0 {lab=avss}
N 260 -250 260 -270 {lab=ibias}
N 260 -270 260 -330 {lab=ibias}
N 200 -270 260 -270 {lab=ibias}
N 260 -270 460 -270 {lab=ibias}
N 20 -220 200 -220 {lab=ibias}
N 200 -220 220 -220 {lab=ibias}
N 200 -220 200 -270 {lab=ibias}
N 460 -270 460 -220 {lab=ibias}
N 460 -220 620 -220 {lab=ibias}
N 260 -190 260 -160 {lab=ref_n}
N 260 -160 260 -130 {lab=ref_n}
N 180 -160 260 -160 {lab=ref_n}
N 260 -160 450 -160 {lab=ref_n}
N 450 -160 480 -160 {lab=ref_n}
N 20 -100 180 -100 {lab=ref_n}
N 180 -100 220 -100 {lab=ref_n}
N 180 -100 180 -160 {lab=ref_n}
N 480 -160 480 -100 {lab=ref_n}
N 480 -100 620 -100 {lab=ref_n}
N -20 -190 -20 -160 {lab=sink_q}
N -20 -160 -20 -130 {lab=sink_q}
N -20 -100 -20 -70 {lab=avss}
N -20 -70 -20 0 {lab=avss}
N -20 -220 -130 -220 {lab=avss}
N 660 -190 660 -160 {lab=sink_p}
N 660 -160 660 -130 {lab=sink_p}
N 660 -100 660 -70 {lab=avss}
N 660 -70 660 0 {lab=avss}
N 660 -220 770 -220 {lab=avss}
N -20 -530 -20 -700 {lab=avdd}
N -20 -500 -20 -530 {lab=avdd}
N -20 -470 -20 -420 {lab=vbpc}
N -20 -420 -20 -250 {lab=vbpc}
N 20 -500 40 -500 {lab=vbpc}
N 40 -500 200 -500 {lab=vbpc}
N 200 -500 260 -500 {lab=vbpc}
N 260 -500 620 -500 {lab=vbpc}
N 40 -500 40 -420 {lab=vbpc}
N 40 -420 -20 -420 {lab=vbpc}
N -20 -420 -360 -420 {lab=vbpc}
N -360 -480 -360 -700 {lab=avdd}
N 660 -630 660 -700 {lab=avdd}
N 660 -600 660 -630 {lab=avdd}
N 660 -570 660 -550 {lab=rep_p}
N 660 -550 660 -530 {lab=rep_p}
N 660 -500 770 -500 {lab=avdd}
N 660 -470 660 -420 {lab=vbp}
N 660 -420 660 -250 {lab=vbp}
N 660 -420 840 -420 {lab=vbp}
N 840 -420 860 -420 {lab=vbp}
N 860 -420 860 -600 {lab=vbp}
N 860 -600 700 -600 {lab=vbp}
N 860 -600 980 -600 {lab=vbp}
N 980 -600 1220 -600 {lab=vbp}
N 980 -660 980 -700 {lab=avdd}
N 1260 -630 1260 -700 {lab=avdd}
N 1260 -600 1260 -630 {lab=avdd}
N 1260 -570 1260 -550 {lab=src_n}
N 1260 -550 1260 -530 {lab=src_n}
N 1260 -500 1390 -500 {lab=avdd}
N 1260 -470 1260 -420 {lab=vbn}
N 1260 -420 1260 -250 {lab=vbn}
N 1260 -220 1150 -220 {lab=avss}
N 1260 -190 1260 -160 {lab=rep_n}
N 1260 -160 1260 -130 {lab=rep_n}
N 1260 -100 1260 -70 {lab=avss}
N 1260 -70 1260 0 {lab=avss}
N 1260 -420 1220 -420 {lab=vbn}
N 1220 -420 1080 -420 {lab=vbn}
N 1080 -420 1000 -420 {lab=vbn}
N 1080 -420 1080 -100 {lab=vbn}
N 1080 -100 1220 -100 {lab=vbn}
N 1000 -360 1000 0 {lab=avss}
N 1740 -630 1740 -700 {lab=avdd}
N 1740 -600 1740 -630 {lab=avdd}
N 1740 -570 1740 -550 {lab=src_m}
N 1740 -550 1740 -530 {lab=src_m}
N 1740 -500 1870 -500 {lab=avdd}
N 1740 -470 1740 -300 {lab=vbnc}
N 1740 -300 1740 -250 {lab=vbnc}
N 1300 -220 1680 -220 {lab=vbnc}
N 1680 -220 1700 -220 {lab=vbnc}
N 1680 -220 1680 -300 {lab=vbnc}
N 1680 -300 1740 -300 {lab=vbnc}
N 1740 -300 1860 -300 {lab=vbnc}
N 1860 -300 2180 -300 {lab=vbnc}
N 1740 -220 1740 -190 {lab=avss}
N 1740 -190 1740 0 {lab=avss}
N 2180 -240 2180 0 {lab=avss}
N -520 -700 -360 -700 {lab=avdd}
N -360 -700 -20 -700 {lab=avdd}
N -20 -700 660 -700 {lab=avdd}
N 660 -700 980 -700 {lab=avdd}
N 980 -700 1260 -700 {lab=avdd}
N 1260 -700 1740 -700 {lab=avdd}
N 1740 -700 2440 -700 {lab=avdd}
N -520 0 -20 0 {lab=avss}
N -20 0 260 0 {lab=avss}
N 260 0 660 0 {lab=avss}
N 660 0 1000 0 {lab=avss}
N 1000 0 1260 0 {lab=avss}
N 1260 0 1740 0 {lab=avss}
N 1740 0 2180 0 {lab=avss}
N 2180 0 2440 0 {lab=avss}
T {ibias stack: two diodes give the sinks matched drain voltages} 290 -336 0 0 0.2 0.2 {}
T {10 uA into each P line replica} 760 -106 0 0 0.2 0.2 {}
T {copy of a P tail stack: vbp gives 10 uA at the tails' drain voltage} 540 -606 0 1 0.2 0.2 {}
T {4.5/2: vbpc about 1.2 V below avdd} -130 -506 0 1 0.2 0.2 {}
T {10 uA into each N line replica} 1360 -606 0 0 0.2 0.2 {}
T {copy of an N tail stack: vbn gives 10 uA at the tails' drain voltage} 1290 -276 0 0 0.2 0.2 {}
T {1.5/2: vbnc near 1.12 V, 0.37 V across the tail sources} 1840 -226 0 0 0.2 0.2 {}
T {36 x 36 um: about 1.9 pF on each line} 890 -396 0 1 0.2 0.2 {}
T {every branch is forced by ibias, so no start-up circuit is needed} -520 40 0 0 0.2 0.2 {}
N 2720 -530 2720 -700 {lab=avdd}
N 2720 -500 2780 -500 {lab=avdd}
N 2720 -470 2720 -420 {lab=vbpf}
N 2720 -420 2720 -250 {lab=vbpf}
N 2680 -500 2660 -500 {lab=vbpf}
N 2660 -500 2660 -420 {lab=vbpf}
N 2660 -420 2720 -420 {lab=vbpf}
N 2720 -420 2860 -420 {lab=vbpf}
N 2860 -480 2860 -700 {lab=avdd}
N 2720 -700 2860 -700 {lab=avdd}
N 2720 -220 2780 -220 {lab=avss}
N 2720 -190 2720 -130 {lab=sink_f}
N 2720 -100 2720 -70 {lab=avss}
N 2720 -70 2720 0 {lab=avss}
N 3120 -630 3120 -700 {lab=avdd}
N 3120 -600 3180 -600 {lab=avdd}
N 3120 -570 3120 -530 {lab=src_d}
N 3120 -500 3180 -500 {lab=avdd}
N 3120 -470 3120 -300 {lab=vbnf}
N 3120 -300 3120 -250 {lab=vbnf}
N 3080 -220 3060 -220 {lab=vbnf}
N 3060 -220 3060 -300 {lab=vbnf}
N 3060 -300 3120 -300 {lab=vbnf}
N 3120 -300 3260 -300 {lab=vbnf}
N 3260 -300 3260 -260 {lab=vbnf}
N 3260 -200 3260 0 {lab=avss}
N 3120 -220 3180 -220 {lab=avss}
N 3120 -190 3120 -130 {lab=deg_r}
N 3120 -70 3120 0 {lab=avss}
N 3520 -630 3520 -700 {lab=avdd}
N 3520 -600 3580 -600 {lab=avdd}
N 3520 -570 3520 -530 {lab=src_g}
N 3520 -500 3580 -500 {lab=avdd}
N 3520 -470 3520 -300 {lab=vbnfc}
N 3520 -300 3520 -250 {lab=vbnfc}
N 3480 -220 3460 -220 {lab=vbnfc}
N 3460 -220 3460 -300 {lab=vbnfc}
N 3460 -300 3520 -300 {lab=vbnfc}
N 3520 -300 3660 -300 {lab=vbnfc}
N 3660 -300 3660 -260 {lab=vbnfc}
N 3660 -200 3660 0 {lab=avss}
N 3520 -220 3520 -190 {lab=avss}
N 3520 -190 3520 0 {lab=avss}
T {2.5/4 diode: vbpf puts the fold nodes 0.2 V above the mirror's saturation} 2560 -536 0 1 0.2 0.2 {}
T {4 of the fold sink's 9 fingers over 38 um of rppd: vbnf gives 2.3I in each sink} 2960 -276 0 1 0.2 0.2 {}
T {1/4 diode: vbnfc about 1.4 V, low_p 0.2 V above the sinks' saturation} 3360 -276 0 1 0.2 0.2 {}
