v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -1170 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=ibias}
C {iopin.sym} -600 -1110 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -1080 0 0 {name=p5 lab=vbnc}
C {iopin.sym} -600 -1050 0 0 {name=p6 lab=vbp}
C {iopin.sym} -600 -1020 0 0 {name=p7 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1000 0 0 {name=MNIC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -970 0 0 {name=l2 lab=ref_n}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=avss}
T {ibias stack: two diodes give the sinks matched drain voltages} 60 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MNI l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -930 0 0 {name=l5 lab=ref_n}
C {lab_pin.sym} 20 -870 0 0 {name=l6 lab=avss}
C {lab_pin.sym} -20 -900 0 0 {name=l7 lab=ref_n}
C {lab_pin.sym} 20 -900 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -1000 0 0 {name=MNSPC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -1030 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 520 -970 0 0 {name=l10 lab=sink_p}
C {lab_pin.sym} 480 -1000 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 520 -1000 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -900 0 0 {name=MNSP l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -930 0 0 {name=l13 lab=sink_p}
C {lab_pin.sym} 520 -870 0 0 {name=l14 lab=avss}
C {lab_pin.sym} 480 -900 0 0 {name=l15 lab=ref_n}
C {lab_pin.sym} 520 -900 0 0 {name=l16 lab=avss}
T {10 uA into each P line replica} 560 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -1000 0 0 {name=MNSQC l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -1030 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} 920 -970 0 0 {name=l18 lab=sink_q}
C {lab_pin.sym} 880 -1000 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 920 -1000 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -900 0 0 {name=MNSQ l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -930 0 0 {name=l21 lab=sink_q}
C {lab_pin.sym} 920 -870 0 0 {name=l22 lab=avss}
C {lab_pin.sym} 880 -900 0 0 {name=l23 lab=ref_n}
C {lab_pin.sym} 920 -900 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPRS l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 20 -570 0 0 {name=l26 lab=rep_p}
C {lab_pin.sym} -20 -600 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 20 -600 0 0 {name=l28 lab=avdd}
T {copy of a P tail stack: vbp gives 10 uA at the tails' drain voltage} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MPRC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -530 0 0 {name=l29 lab=rep_p}
C {lab_pin.sym} 20 -470 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} -20 -500 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 20 -500 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=MPBC l=2u w=4.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.53p ad=0.855p ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -630 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 520 -570 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 480 -600 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 520 -600 0 0 {name=l36 lab=avdd}
T {4.5/2: vbpc about 1.2 V below avdd} 560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPSN l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 20 -270 0 0 {name=l38 lab=src_n}
C {lab_pin.sym} -20 -300 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=l40 lab=avdd}
T {10 uA into each N line replica} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPSNC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 0 {name=l41 lab=src_n}
C {lab_pin.sym} 20 -170 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} -20 -200 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 20 -200 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPSM l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -330 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 420 -270 0 0 {name=l46 lab=src_m}
C {lab_pin.sym} 380 -300 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 420 -300 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPSMC l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 0 {name=l49 lab=src_m}
C {lab_pin.sym} 420 -170 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 380 -200 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 420 -200 0 0 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNRC l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l54 lab=rep_n}
C {lab_pin.sym} -20 0 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 20 0 0 0 {name=l56 lab=avss}
T {copy of an N tail stack: vbn gives 10 uA at the tails' drain voltage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNRS l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l57 lab=rep_n}
C {lab_pin.sym} 20 130 0 0 {name=l58 lab=avss}
C {lab_pin.sym} -20 100 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 20 100 0 0 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNBC l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 520 30 0 0 {name=l62 lab=avss}
C {lab_pin.sym} 480 0 0 0 {name=l63 lab=vbnc}
C {lab_pin.sym} 520 0 0 0 {name=l64 lab=avss}
T {1.8/2: vbnc near 1.08 V, 0.33 V across the tail sources} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1000 0 0 {name=CDN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1030 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1400 -970 0 0 {name=l66 lab=avss}
T {36 x 36 um: about 1.9 pF on each line} 1460 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -1000 0 0 {name=CDNC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1030 0 0 {name=l67 lab=vbnc}
C {lab_pin.sym} 1600 -970 0 0 {name=l68 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1800 -1000 0 0 {name=CDP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -1030 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 1800 -970 0 0 {name=l70 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2000 -1000 0 0 {name=CDPC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -1030 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 2000 -970 0 0 {name=l72 lab=vbpc}
T {every branch is forced by ibias, so no start-up circuit is needed} 0 -1100 0 0 0.2 0.2 {}
