v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -1170 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -1140 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 -1110 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -1080 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -1050 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -1020 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -990 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -600 -960 0 0 {name=p9 lab=vbp}
C {iopin.sym} -600 -930 0 0 {name=p10 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1000 0 0 {name=MN1 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=fold_n}
C {lab_pin.sym} 20 -970 0 0 {name=l2 lab=tail_n1}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=avss}
T {12/0.8: near weak inversion, pair offset sigma 3.2 mV} 60 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MN2 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -930 0 0 {name=l5 lab=fold_p}
C {lab_pin.sym} 20 -870 0 0 {name=l6 lab=tail_n1}
C {lab_pin.sym} -20 -900 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 -900 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=MN1C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -830 0 0 {name=l9 lab=tail_n1}
C {lab_pin.sym} 20 -770 0 0 {name=l10 lab=mid_n1}
C {lab_pin.sym} -20 -800 0 0 {name=l11 lab=vbnc}
C {lab_pin.sym} 20 -800 0 0 {name=l12 lab=avss}
T {12/0.5: cascode near threshold, stack within 0.4 V} 60 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MN1S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -730 0 0 {name=l13 lab=mid_n1}
C {lab_pin.sym} 20 -670 0 0 {name=l14 lab=avss}
C {lab_pin.sym} -20 -700 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 20 -700 0 0 {name=l16 lab=avss}
T {5/2: 0.29 V overdrive stretches each pair's turn-on} 60 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -1000 0 0 {name=MN3 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -1030 0 0 {name=l17 lab=fold_n}
C {lab_pin.sym} 520 -970 0 0 {name=l18 lab=tail_n3}
C {lab_pin.sym} 480 -1000 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 520 -1000 0 0 {name=l20 lab=avss}
T {third pair, matched to MN1 and MN2} 560 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -900 0 0 {name=MN4 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -930 0 0 {name=l21 lab=fold_p}
C {lab_pin.sym} 520 -870 0 0 {name=l22 lab=tail_n3}
C {lab_pin.sym} 480 -900 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 520 -900 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -800 0 0 {name=MN3C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -830 0 0 {name=l25 lab=tail_n3}
C {lab_pin.sym} 520 -770 0 0 {name=l26 lab=mid_n3}
C {lab_pin.sym} 480 -800 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 520 -800 0 0 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -700 0 0 {name=MN3S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -730 0 0 {name=l29 lab=mid_n3}
C {lab_pin.sym} 520 -670 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 480 -700 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 520 -700 0 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1000 0 0 {name=MN5 l=0.8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1030 0 0 {name=l33 lab=tail_p3}
C {lab_pin.sym} 1020 -970 0 0 {name=l34 lab=tail_n5}
C {lab_pin.sym} 980 -1000 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 1020 -1000 0 0 {name=l36 lab=avss}
T {20/0.8, wider than MN1: P3 comes on a little later, which flattens the crossover} 1060 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -900 0 0 {name=MN6 l=0.8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -930 0 0 {name=l37 lab=tail_p3}
C {lab_pin.sym} 1020 -870 0 0 {name=l38 lab=tail_n5}
C {lab_pin.sym} 980 -900 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 1020 -900 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -800 0 0 {name=MN5C l=0.5u w=14.4u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -830 0 0 {name=l41 lab=tail_n5}
C {lab_pin.sym} 1020 -770 0 0 {name=l42 lab=mid_n5}
C {lab_pin.sym} 980 -800 0 0 {name=l43 lab=vbnc}
C {lab_pin.sym} 1020 -800 0 0 {name=l44 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -700 0 0 {name=MN5S l=2u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -730 0 0 {name=l45 lab=mid_n5}
C {lab_pin.sym} 1020 -670 0 0 {name=l46 lab=avss}
C {lab_pin.sym} 980 -700 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1020 -700 0 0 {name=l48 lab=avss}
T {6 fingers against 5: I plus 20 percent} 1060 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -430 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 20 -370 0 0 {name=l50 lab=mid_p1}
C {lab_pin.sym} -20 -400 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 20 -400 0 0 {name=l52 lab=avdd}
T {12/2: 0.30 V overdrive stretches each pair's turn-on} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l53 lab=mid_p1}
C {lab_pin.sym} 20 -270 0 0 {name=l54 lab=tail_p1}
C {lab_pin.sym} -20 -300 0 0 {name=l55 lab=vbpc}
C {lab_pin.sym} 20 -300 0 0 {name=l56 lab=avdd}
T {27.5/0.5: cascode near threshold, stack within 0.4 V} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 0 {name=l57 lab=tail_p1}
C {lab_pin.sym} 20 -170 0 0 {name=l58 lab=low_p}
C {lab_pin.sym} -20 -200 0 0 {name=l59 lab=inp}
C {lab_pin.sym} 20 -200 0 0 {name=l60 lab=tail_p1}
T {32/0.4: gm matched to the NMOS pairs, pair offset sigma 1.8 mV, own n-well} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 0 {name=l61 lab=tail_p1}
C {lab_pin.sym} 20 -70 0 0 {name=l62 lab=low_n}
C {lab_pin.sym} -20 -100 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 20 -100 0 0 {name=l64 lab=tail_p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MP3S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -430 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 520 -370 0 0 {name=l66 lab=mid_p3}
C {lab_pin.sym} 480 -400 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 520 -400 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MP3C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -330 0 0 {name=l69 lab=mid_p3}
C {lab_pin.sym} 520 -270 0 0 {name=l70 lab=tail_p3}
C {lab_pin.sym} 480 -300 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 520 -300 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP3 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -230 0 0 {name=l73 lab=tail_p3}
C {lab_pin.sym} 520 -170 0 0 {name=l74 lab=low_p}
C {lab_pin.sym} 480 -200 0 0 {name=l75 lab=inp}
C {lab_pin.sym} 520 -200 0 0 {name=l76 lab=tail_p3}
T {third pair, matched to MP1 and MP2} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP4 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -130 0 0 {name=l77 lab=tail_p3}
C {lab_pin.sym} 520 -70 0 0 {name=l78 lab=low_n}
C {lab_pin.sym} 480 -100 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 520 -100 0 0 {name=l80 lab=tail_p3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP5S l=2u w=14.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -430 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l82 lab=mid_p5}
C {lab_pin.sym} 980 -400 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 1020 -400 0 0 {name=l84 lab=avdd}
T {6 fingers against 5: I plus 20 percent} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP5C l=0.5u w=33u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=7.92p ad=6.27p ps=46.88u pd=35.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -330 0 0 {name=l85 lab=mid_p5}
C {lab_pin.sym} 1020 -270 0 0 {name=l86 lab=tail_p5}
C {lab_pin.sym} 980 -300 0 0 {name=l87 lab=vbpc}
C {lab_pin.sym} 1020 -300 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP5 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 0 {name=l89 lab=tail_p5}
C {lab_pin.sym} 1020 -170 0 0 {name=l90 lab=tail_n3}
C {lab_pin.sym} 980 -200 0 0 {name=l91 lab=inp}
C {lab_pin.sym} 1020 -200 0 0 {name=l92 lab=tail_p5}
T {40/0.4, wider than MP1: N3 comes on a little later, which flattens the crossover} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP6 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -130 0 0 {name=l93 lab=tail_p5}
C {lab_pin.sym} 1020 -70 0 0 {name=l94 lab=tail_n3}
C {lab_pin.sym} 980 -100 0 0 {name=l95 lab=inn}
C {lab_pin.sym} 1020 -100 0 0 {name=l96 lab=tail_p5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -700 0 0 {name=MNFP l=2u w=11u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X as=2.24p ad=2.24p ps=16.48u pd=16.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -730 0 0 {name=l97 lab=low_p}
C {lab_pin.sym} 1620 -670 0 0 {name=l98 lab=avss}
C {lab_pin.sym} 1580 -700 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 1620 -700 0 0 {name=l100 lab=avss}
T {11 fingers: 2.2I keeps the fold cascode on under a full P pair side} 1660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -700 0 0 {name=MNFN l=2u w=11u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X as=2.24p ad=2.24p ps=16.48u pd=16.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -730 0 0 {name=l101 lab=low_n}
C {lab_pin.sym} 2020 -670 0 0 {name=l102 lab=avss}
C {lab_pin.sym} 1980 -700 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 2020 -700 0 0 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -800 0 0 {name=MNCP l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -830 0 0 {name=l105 lab=return_p}
C {lab_pin.sym} 1620 -770 0 0 {name=l106 lab=low_p}
C {lab_pin.sym} 1580 -800 0 0 {name=l107 lab=vbnc}
C {lab_pin.sym} 1620 -800 0 0 {name=l108 lab=avss}
T {holds low_p and low_n near 0.34 V} 1660 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -800 0 0 {name=MNCN l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -830 0 0 {name=l109 lab=return_n}
C {lab_pin.sym} 2020 -770 0 0 {name=l110 lab=low_n}
C {lab_pin.sym} 1980 -800 0 0 {name=l111 lab=vbnc}
C {lab_pin.sym} 2020 -800 0 0 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1000 0 0 {name=MPRP l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1030 0 0 {name=l113 lab=avdd}
C {lab_pin.sym} 1620 -970 0 0 {name=l114 lab=return_p}
C {lab_pin.sym} 1580 -1000 0 0 {name=l115 lab=return_p}
C {lab_pin.sym} 1620 -1000 0 0 {name=l116 lab=avdd}
T {MPMP and MPMN 12.8 against 12: make up for their 0.25 V drain} 1660 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -900 0 0 {name=MPMP l=0.4u w=12.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.392p ad=2.432p ps=21.32u pd=14.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -930 0 0 {name=l117 lab=avdd}
C {lab_pin.sym} 1620 -870 0 0 {name=l118 lab=fold_p}
C {lab_pin.sym} 1580 -900 0 0 {name=l119 lab=return_p}
C {lab_pin.sym} 1620 -900 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1000 0 0 {name=MPRN l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -1030 0 0 {name=l121 lab=avdd}
C {lab_pin.sym} 2020 -970 0 0 {name=l122 lab=return_n}
C {lab_pin.sym} 1980 -1000 0 0 {name=l123 lab=return_n}
C {lab_pin.sym} 2020 -1000 0 0 {name=l124 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -900 0 0 {name=MPMN l=0.4u w=12.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.392p ad=2.432p ps=21.32u pd=14.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -930 0 0 {name=l125 lab=avdd}
C {lab_pin.sym} 2020 -870 0 0 {name=l126 lab=fold_n}
C {lab_pin.sym} 1980 -900 0 0 {name=l127 lab=return_n}
C {lab_pin.sym} 2020 -900 0 0 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MPOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -330 0 0 {name=l129 lab=fold_p}
C {lab_pin.sym} 1620 -270 0 0 {name=l130 lab=outp}
C {lab_pin.sym} 1580 -300 0 0 {name=l131 lab=vbpc}
C {lab_pin.sym} 1620 -300 0 0 {name=l132 lab=avdd}
T {4/0.4: keeps the fold nodes near avdd minus 0.25 V and the outputs light} 1660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MPON l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -330 0 0 {name=l133 lab=fold_n}
C {lab_pin.sym} 2020 -270 0 0 {name=l134 lab=outn}
C {lab_pin.sym} 1980 -300 0 0 {name=l135 lab=vbpc}
C {lab_pin.sym} 2020 -300 0 0 {name=l136 lab=avdd}
C {sg13g2_pr/rppd.sym} 1620 -170 0 0 {name=RLP w=0.5e-6 l=52e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -200 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 1620 -140 0 0 {name=l138 lab=load_cm}
T {26.5 kohm: gain 4.5 and 190 MHz into the latch} 1680 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -170 0 0 {name=RLN w=0.5e-6 l=52e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -200 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 2020 -140 0 0 {name=l140 lab=load_cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -70 0 0 {name=MNCM l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -100 0 0 {name=l141 lab=load_cm}
C {lab_pin.sym} 1620 -40 0 0 {name=l142 lab=avss}
C {lab_pin.sym} 1580 -70 0 0 {name=l143 lab=load_cm}
C {lab_pin.sym} 1620 -70 0 0 {name=l144 lab=avss}
T {1.8/2: output common mode near 1.65 V at tt} 1660 -90 0 0 0.2 0.2 {}
C {capa.sym} 2600 -1000 0 0 {name=Cwire_outp value=3f}
C {lab_pin.sym} 2600 -1030 0 0 {name=l145 lab=outp}
C {lab_pin.sym} 2600 -970 0 0 {name=l146 lab=avss}
C {capa.sym} 2720 -1000 0 0 {name=Cwire_outn value=3f}
C {lab_pin.sym} 2720 -1030 0 0 {name=l147 lab=outn}
C {lab_pin.sym} 2720 -970 0 0 {name=l148 lab=avss}
C {capa.sym} 2840 -1000 0 0 {name=Cwire_fold_p value=3f}
C {lab_pin.sym} 2840 -1030 0 0 {name=l149 lab=fold_p}
C {lab_pin.sym} 2840 -970 0 0 {name=l150 lab=avss}
C {capa.sym} 2960 -1000 0 0 {name=Cwire_fold_n value=3f}
C {lab_pin.sym} 2960 -1030 0 0 {name=l151 lab=fold_n}
C {lab_pin.sym} 2960 -970 0 0 {name=l152 lab=avss}
C {capa.sym} 2600 -900 0 0 {name=Cwire_low_p value=3f}
C {lab_pin.sym} 2600 -930 0 0 {name=l153 lab=low_p}
C {lab_pin.sym} 2600 -870 0 0 {name=l154 lab=avss}
C {capa.sym} 2720 -900 0 0 {name=Cwire_low_n value=3f}
C {lab_pin.sym} 2720 -930 0 0 {name=l155 lab=low_n}
C {lab_pin.sym} 2720 -870 0 0 {name=l156 lab=avss}
C {capa.sym} 2840 -900 0 0 {name=Cwire_tail_n1 value=2f}
C {lab_pin.sym} 2840 -930 0 0 {name=l157 lab=tail_n1}
C {lab_pin.sym} 2840 -870 0 0 {name=l158 lab=avss}
C {capa.sym} 2960 -900 0 0 {name=Cwire_tail_n3 value=2f}
C {lab_pin.sym} 2960 -930 0 0 {name=l159 lab=tail_n3}
C {lab_pin.sym} 2960 -870 0 0 {name=l160 lab=avss}
C {capa.sym} 2600 -800 0 0 {name=Cwire_tail_n5 value=2f}
C {lab_pin.sym} 2600 -830 0 0 {name=l161 lab=tail_n5}
C {lab_pin.sym} 2600 -770 0 0 {name=l162 lab=avss}
C {capa.sym} 2720 -800 0 0 {name=Cwire_tail_p1 value=5f}
C {lab_pin.sym} 2720 -830 0 0 {name=l163 lab=tail_p1}
C {lab_pin.sym} 2720 -770 0 0 {name=l164 lab=avss}
C {capa.sym} 2840 -800 0 0 {name=Cwire_tail_p3 value=5f}
C {lab_pin.sym} 2840 -830 0 0 {name=l165 lab=tail_p3}
C {lab_pin.sym} 2840 -770 0 0 {name=l166 lab=avss}
C {capa.sym} 2960 -800 0 0 {name=Cwire_tail_p5 value=5f}
C {lab_pin.sym} 2960 -830 0 0 {name=l167 lab=tail_p5}
C {lab_pin.sym} 2960 -770 0 0 {name=l168 lab=avss}
T {estimated wire loads, the P tails with about 3 fF of their own n-well} 2600 -1080 0 0 0.2 0.2 {}
