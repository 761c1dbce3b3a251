v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -1170 0 1 {name=p1 lab=avdd}
C {iopin.sym} -560 0 0 1 {name=p2 lab=avss}
C {iopin.sym} -500 -680 0 1 {name=p3 lab=inp}
C {iopin.sym} -500 -630 0 1 {name=p4 lab=inn}
C {iopin.sym} 2720 -365 0 0 {name=p5 lab=outp}
C {iopin.sym} 2900 -365 0 1 {name=p6 lab=outn}
C {iopin.sym} -500 -580 0 1 {name=p7 lab=vbn}
C {iopin.sym} -500 -530 0 1 {name=p8 lab=vbnc}
C {iopin.sym} -500 -480 0 1 {name=p9 lab=vbp}
C {iopin.sym} -500 -430 0 1 {name=p10 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -340 0 0 {name=MN1 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -340 0 1 {name=MN2 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -200 0 0 {name=MN1C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -100 0 0 {name=MN1S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MN3 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -340 0 1 {name=MN4 l=0.8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 -200 0 0 {name=MN3C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 -100 0 0 {name=MN3S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -340 0 0 {name=MN5 l=0.8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -340 0 1 {name=MN6 l=0.8u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 -200 0 0 {name=MN5C l=0.5u w=14.4u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 -100 0 0 {name=MN5S l=2u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -1070 0 0 {name=MP1S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -970 0 0 {name=MP1C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -830 0 0 {name=MP1 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -830 0 1 {name=MP2 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -1070 0 0 {name=MP3S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -970 0 0 {name=MP3C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -830 0 0 {name=MP3 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -830 0 1 {name=MP4 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 110 -1070 0 0 {name=MP5S l=2u w=14.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 110 -970 0 0 {name=MP5C l=0.5u w=33u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=7.92p ad=6.27p ps=46.88u pd=35.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -830 0 0 {name=MP5 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -830 0 1 {name=MP6 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -100 0 1 {name=MNFP l=2u w=11u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X as=2.24p ad=2.24p ps=16.48u pd=16.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -100 0 0 {name=MNFN l=2u w=11u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X as=2.24p ad=2.24p ps=16.48u pd=16.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -970 0 1 {name=MNCP l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -970 0 0 {name=MNCN l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -1070 0 1 {name=MPRP l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -1070 0 0 {name=MPMP l=0.4u w=12.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.392p ad=2.432p ps=21.32u pd=14.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1070 0 0 {name=MPRN l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1070 0 1 {name=MPMN l=0.4u w=12.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=3.392p ad=2.432p ps=21.32u pd=14.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -430 0 0 {name=MPOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -430 0 1 {name=MPON l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2440 -300 0 0 {name=RLP w=0.5e-6 l=52e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3180 -200 0 1 {name=RLN w=0.5e-6 l=52e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2790 -90 0 0 {name=MNCM l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} 2650 -335 0 0 {name=Cwire_outp value=3f}
C {capa.sym} 2970 -335 0 0 {name=Cwire_outn value=3f}
C {capa.sym} 2540 -590 0 0 {name=Cwire_fold_p value=3f}
C {capa.sym} 3080 -590 0 0 {name=Cwire_fold_n value=3f}
C {capa.sym} 2100 -590 0 0 {name=Cwire_low_p value=3f}
C {capa.sym} 3520 -590 0 0 {name=Cwire_low_n value=3f}
C {capa.sym} 1760 -240 0 0 {name=Cwire_tail_n1 value=2f}
C {capa.sym} -100 -240 0 0 {name=Cwire_tail_n3 value=2f}
C {capa.sym} 560 -240 0 0 {name=Cwire_tail_n5 value=2f}
C {capa.sym} 1320 -870 0 0 {name=Cwire_tail_p1 value=5f}
C {capa.sym} 440 -590 0 1 {name=Cwire_tail_p3 value=5f}
C {capa.sym} -120 -930 2 1 {name=Cwire_tail_p5 value=5f}
C {lab_pin.sym} 90 -1070 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 90 -970 0 0 {name=l2 lab=vbpc}
C {lab_pin.sym} -20 -830 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 280 -830 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 90 -100 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 90 -200 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 130 -340 0 0 {name=l7 lab=avss}
C {lab_pin.sym} -20 -340 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 280 -340 0 1 {name=l9 lab=inn}
C {lab_pin.sym} -120 -960 0 1 {name=l10 lab=avss}
C {lab_pin.sym} -100 -210 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 690 -1070 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 690 -970 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 580 -830 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 880 -830 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 690 -100 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 690 -200 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 730 -340 0 0 {name=l18 lab=avss}
C {lab_pin.sym} 580 -340 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 880 -340 0 1 {name=l20 lab=inn}
C {lab_pin.sym} 440 -560 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 560 -210 0 1 {name=l22 lab=avss}
C {lab_pin.sym} 1530 -1070 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1530 -970 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 1420 -830 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1720 -830 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 1530 -100 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1530 -200 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 1570 -340 0 0 {name=l29 lab=avss}
C {lab_pin.sym} 1420 -340 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1720 -340 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 1320 -840 0 1 {name=l32 lab=avss}
C {lab_pin.sym} 1760 -210 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 2240 -970 0 1 {name=l34 lab=vbnc}
C {lab_pin.sym} 2090 -970 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 2240 -100 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 2100 -560 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 2540 -560 0 1 {name=l38 lab=avss}
C {lab_pin.sym} 2400 -430 0 0 {name=l39 lab=vbpc}
C {lab_pin.sym} 2550 -430 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 2650 -305 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 3380 -970 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 3530 -970 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 3380 -100 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 3520 -560 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 3080 -560 0 1 {name=l46 lab=avss}
C {lab_pin.sym} 3220 -430 0 1 {name=l47 lab=vbpc}
C {lab_pin.sym} 3070 -430 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 2970 -305 0 1 {name=l49 lab=avss}
C {lab_wire.sym} 100 -270 0 0 {name=l50 lab=tail_n3}
C {lab_wire.sym} 130 -150 0 1 {name=l51 lab=mid_n3}
C {lab_wire.sym} 100 -900 0 0 {name=l52 lab=tail_p5}
C {lab_wire.sym} 130 -1020 0 1 {name=l53 lab=mid_p5}
C {lab_wire.sym} 700 -270 0 0 {name=l54 lab=tail_n5}
C {lab_wire.sym} 730 -150 0 1 {name=l55 lab=mid_n5}
C {lab_wire.sym} 700 -900 0 0 {name=l56 lab=tail_p3}
C {lab_wire.sym} 730 -1020 0 1 {name=l57 lab=mid_p3}
C {lab_wire.sym} 1540 -270 0 0 {name=l58 lab=tail_n1}
C {lab_wire.sym} 1570 -150 0 1 {name=l59 lab=mid_n1}
C {lab_wire.sym} 1540 -900 0 0 {name=l60 lab=tail_p1}
C {lab_wire.sym} 1570 -1020 0 1 {name=l61 lab=mid_p1}
C {lab_wire.sym} 3140 -520 0 0 {name=l62 lab=fold_n}
C {lab_wire.sym} 2380 -480 0 0 {name=l63 lab=fold_p}
C {lab_wire.sym} 2160 -700 0 0 {name=l64 lab=low_p}
C {lab_wire.sym} 3360 -740 0 0 {name=l65 lab=low_n}
C {lab_wire.sym} 2380 -1070 0 0 {name=l66 lab=return_p}
C {lab_wire.sym} 3340 -1070 0 0 {name=l67 lab=return_n}
C {lab_wire.sym} 2440 -200 0 0 {name=l68 lab=load_cm}
N 130 -1100 130 -1170 {lab=avdd}
N 130 -1070 130 -1100 {lab=avdd}
N 130 -1040 130 -1020 {lab=mid_p5}
N 130 -1020 130 -1000 {lab=mid_p5}
N 130 -970 280 -970 {lab=avdd}
N 280 -970 280 -1170 {lab=avdd}
N 20 -830 20 -860 {lab=tail_p5}
N 240 -830 240 -860 {lab=tail_p5}
N 20 -860 20 -900 {lab=tail_p5}
N 20 -900 100 -900 {lab=tail_p5}
N 100 -900 130 -900 {lab=tail_p5}
N 130 -900 240 -900 {lab=tail_p5}
N 240 -900 240 -860 {lab=tail_p5}
N 130 -940 130 -900 {lab=tail_p5}
N 130 -70 130 0 {lab=avss}
N 130 -100 130 -70 {lab=avss}
N 130 -170 130 -150 {lab=mid_n3}
N 130 -150 130 -130 {lab=mid_n3}
N 130 -200 280 -200 {lab=avss}
N 280 -200 280 0 {lab=avss}
N 20 -310 20 -270 {lab=tail_n3}
N 20 -270 100 -270 {lab=tail_n3}
N 100 -270 130 -270 {lab=tail_n3}
N 130 -270 240 -270 {lab=tail_n3}
N 240 -270 240 -310 {lab=tail_n3}
N 130 -230 130 -270 {lab=tail_n3}
N 20 -340 130 -340 {lab=avss}
N 130 -340 240 -340 {lab=avss}
N 20 -800 20 -760 {lab=tail_n3}
N 240 -800 240 -760 {lab=tail_n3}
N 240 -760 20 -760 {lab=tail_n3}
N 20 -760 -100 -760 {lab=tail_n3}
N -100 -760 -100 -270 {lab=tail_n3}
N -100 -270 20 -270 {lab=tail_n3}
N 20 -900 -120 -900 {lab=tail_p5}
N 20 -370 20 -520 {lab=fold_n}
N 240 -370 240 -480 {lab=fold_p}
N 730 -1100 730 -1170 {lab=avdd}
N 730 -1070 730 -1100 {lab=avdd}
N 730 -1040 730 -1020 {lab=mid_p3}
N 730 -1020 730 -1000 {lab=mid_p3}
N 730 -970 880 -970 {lab=avdd}
N 880 -970 880 -1170 {lab=avdd}
N 620 -830 620 -860 {lab=tail_p3}
N 840 -830 840 -860 {lab=tail_p3}
N 620 -860 620 -900 {lab=tail_p3}
N 620 -900 700 -900 {lab=tail_p3}
N 700 -900 730 -900 {lab=tail_p3}
N 730 -900 840 -900 {lab=tail_p3}
N 840 -900 840 -860 {lab=tail_p3}
N 730 -940 730 -900 {lab=tail_p3}
N 730 -70 730 0 {lab=avss}
N 730 -100 730 -70 {lab=avss}
N 730 -170 730 -150 {lab=mid_n5}
N 730 -150 730 -130 {lab=mid_n5}
N 730 -200 880 -200 {lab=avss}
N 880 -200 880 0 {lab=avss}
N 620 -310 620 -270 {lab=tail_n5}
N 620 -270 700 -270 {lab=tail_n5}
N 700 -270 730 -270 {lab=tail_n5}
N 730 -270 840 -270 {lab=tail_n5}
N 840 -270 840 -310 {lab=tail_n5}
N 730 -230 730 -270 {lab=tail_n5}
N 620 -340 730 -340 {lab=avss}
N 730 -340 840 -340 {lab=avss}
N 620 -370 620 -410 {lab=tail_p3}
N 840 -370 840 -410 {lab=tail_p3}
N 840 -410 620 -410 {lab=tail_p3}
N 620 -410 500 -410 {lab=tail_p3}
N 500 -410 500 -620 {lab=tail_p3}
N 500 -620 500 -900 {lab=tail_p3}
N 500 -900 620 -900 {lab=tail_p3}
N 500 -620 440 -620 {lab=tail_p3}
N 620 -270 560 -270 {lab=tail_n5}
N 620 -800 620 -700 {lab=low_p}
N 840 -800 840 -740 {lab=low_n}
N 1570 -1100 1570 -1170 {lab=avdd}
N 1570 -1070 1570 -1100 {lab=avdd}
N 1570 -1040 1570 -1020 {lab=mid_p1}
N 1570 -1020 1570 -1000 {lab=mid_p1}
N 1570 -970 1720 -970 {lab=avdd}
N 1720 -970 1720 -1170 {lab=avdd}
N 1460 -830 1460 -860 {lab=tail_p1}
N 1680 -830 1680 -860 {lab=tail_p1}
N 1460 -860 1460 -900 {lab=tail_p1}
N 1460 -900 1540 -900 {lab=tail_p1}
N 1540 -900 1570 -900 {lab=tail_p1}
N 1570 -900 1680 -900 {lab=tail_p1}
N 1680 -900 1680 -860 {lab=tail_p1}
N 1570 -940 1570 -900 {lab=tail_p1}
N 1570 -70 1570 0 {lab=avss}
N 1570 -100 1570 -70 {lab=avss}
N 1570 -170 1570 -150 {lab=mid_n1}
N 1570 -150 1570 -130 {lab=mid_n1}
N 1570 -200 1720 -200 {lab=avss}
N 1720 -200 1720 0 {lab=avss}
N 1460 -310 1460 -270 {lab=tail_n1}
N 1460 -270 1540 -270 {lab=tail_n1}
N 1540 -270 1570 -270 {lab=tail_n1}
N 1570 -270 1680 -270 {lab=tail_n1}
N 1680 -270 1680 -310 {lab=tail_n1}
N 1570 -230 1570 -270 {lab=tail_n1}
N 1460 -340 1570 -340 {lab=avss}
N 1570 -340 1680 -340 {lab=avss}
N 1460 -900 1320 -900 {lab=tail_p1}
N 1680 -270 1760 -270 {lab=tail_n1}
N 1460 -800 1460 -700 {lab=low_p}
N 1680 -800 1680 -740 {lab=low_n}
N 1460 -370 1460 -520 {lab=fold_n}
N 1680 -370 1680 -480 {lab=fold_p}
N 2200 -1100 2200 -1170 {lab=avdd}
N 2200 -1070 2200 -1100 {lab=avdd}
N 2200 -1040 2200 -1020 {lab=return_p}
N 2200 -1020 2200 -1000 {lab=return_p}
N 2200 -1020 2260 -1020 {lab=return_p}
N 2260 -1020 2260 -1070 {lab=return_p}
N 2200 -970 2090 -970 {lab=avss}
N 2200 -940 2200 -700 {lab=low_p}
N 2200 -700 2200 -620 {lab=low_p}
N 2200 -620 2200 -130 {lab=low_p}
N 2200 -70 2200 0 {lab=avss}
N 2200 -100 2200 -70 {lab=avss}
N 2200 -620 2100 -620 {lab=low_p}
N 2440 -1100 2440 -1170 {lab=avdd}
N 2440 -1070 2440 -1100 {lab=avdd}
N 2240 -1070 2260 -1070 {lab=return_p}
N 2260 -1070 2380 -1070 {lab=return_p}
N 2380 -1070 2400 -1070 {lab=return_p}
N 2440 -1040 2440 -620 {lab=fold_p}
N 2440 -620 2440 -480 {lab=fold_p}
N 2440 -480 2440 -460 {lab=fold_p}
N 2440 -620 2540 -620 {lab=fold_p}
N 2440 -430 2550 -430 {lab=avdd}
N 2440 -400 2440 -365 {lab=outp}
N 2440 -365 2440 -330 {lab=outp}
N 2440 -365 2650 -365 {lab=outp}
N 2650 -365 2720 -365 {lab=outp}
N 3420 -1100 3420 -1170 {lab=avdd}
N 3420 -1070 3420 -1100 {lab=avdd}
N 3420 -1040 3420 -1020 {lab=return_n}
N 3420 -1020 3420 -1000 {lab=return_n}
N 3420 -1020 3360 -1020 {lab=return_n}
N 3360 -1020 3360 -1070 {lab=return_n}
N 3420 -970 3530 -970 {lab=avss}
N 3420 -940 3420 -740 {lab=low_n}
N 3420 -740 3420 -620 {lab=low_n}
N 3420 -620 3420 -130 {lab=low_n}
N 3420 -70 3420 0 {lab=avss}
N 3420 -100 3420 -70 {lab=avss}
N 3420 -620 3520 -620 {lab=low_n}
N 3180 -1100 3180 -1170 {lab=avdd}
N 3180 -1070 3180 -1100 {lab=avdd}
N 3380 -1070 3360 -1070 {lab=return_n}
N 3360 -1070 3340 -1070 {lab=return_n}
N 3340 -1070 3220 -1070 {lab=return_n}
N 3180 -1040 3180 -620 {lab=fold_n}
N 3180 -620 3180 -520 {lab=fold_n}
N 3180 -520 3180 -460 {lab=fold_n}
N 3180 -620 3080 -620 {lab=fold_n}
N 3180 -430 3070 -430 {lab=avdd}
N 3180 -400 3180 -365 {lab=outn}
N 3180 -365 3180 -230 {lab=outn}
N 3180 -365 2970 -365 {lab=outn}
N 2970 -365 2900 -365 {lab=outn}
N 2440 -270 2440 -200 {lab=load_cm}
N 2440 -200 2440 -140 {lab=load_cm}
N 2440 -140 2750 -140 {lab=load_cm}
N 2750 -140 2810 -140 {lab=load_cm}
N 2810 -140 3180 -140 {lab=load_cm}
N 3180 -140 3180 -170 {lab=load_cm}
N 2810 -120 2810 -140 {lab=load_cm}
N 2770 -90 2750 -90 {lab=load_cm}
N 2750 -90 2750 -140 {lab=load_cm}
N 2810 -90 2810 -60 {lab=avss}
N 2810 -60 2810 0 {lab=avss}
N 20 -520 1460 -520 {lab=fold_n}
N 1460 -520 3140 -520 {lab=fold_n}
N 3140 -520 3180 -520 {lab=fold_n}
N 240 -480 1680 -480 {lab=fold_p}
N 1680 -480 2380 -480 {lab=fold_p}
N 2380 -480 2440 -480 {lab=fold_p}
N 620 -700 1460 -700 {lab=low_p}
N 1460 -700 2160 -700 {lab=low_p}
N 2160 -700 2200 -700 {lab=low_p}
N 840 -740 1680 -740 {lab=low_n}
N 1680 -740 3360 -740 {lab=low_n}
N 3360 -740 3420 -740 {lab=low_n}
N -560 -1170 130 -1170 {lab=avdd}
N 130 -1170 280 -1170 {lab=avdd}
N 280 -1170 730 -1170 {lab=avdd}
N 730 -1170 880 -1170 {lab=avdd}
N 880 -1170 1570 -1170 {lab=avdd}
N 1570 -1170 1720 -1170 {lab=avdd}
N 1720 -1170 2200 -1170 {lab=avdd}
N 2200 -1170 2440 -1170 {lab=avdd}
N 2440 -1170 3180 -1170 {lab=avdd}
N 3180 -1170 3420 -1170 {lab=avdd}
N 3420 -1170 3700 -1170 {lab=avdd}
N -560 0 130 0 {lab=avss}
N 130 0 280 0 {lab=avss}
N 280 0 730 0 {lab=avss}
N 730 0 880 0 {lab=avss}
N 880 0 1570 0 {lab=avss}
N 1570 0 1720 0 {lab=avss}
N 1720 0 2200 0 {lab=avss}
N 2200 0 2810 0 {lab=avss}
N 2810 0 3420 0 {lab=avss}
N 3420 0 3700 0 {lab=avss}
T {12/0.8: near weak inversion, pair offset sigma 3.2 mV} 1770 -346 0 0 0.2 0.2 {}
T {12/0.5: cascode near threshold, stack within 0.4 V} 1454 -206 0 1 0.2 0.2 {}
T {5/2: 0.29 V overdrive stretches each pair's turn-on} 1454 -106 0 1 0.2 0.2 {}
T {third pair, matched to MN1 and MN2} 330 -346 0 0 0.2 0.2 {}
T {20/0.8, wider than MN1: P3 comes on a little later, which flattens the crossover} 930 -346 0 0 0.2 0.2 {}
T {6 fingers against 5: I plus 20 percent} 300 -1076 0 0 0.2 0.2 {}
T {12/2: 0.30 V overdrive stretches each pair's turn-on} 1454 -1076 0 1 0.2 0.2 {}
T {27.5/0.5: cascode near threshold, stack within 0.4 V} 1454 -976 0 1 0.2 0.2 {}
T {32/0.4: gm matched to the NMOS pairs, pair offset sigma 1.8 mV, own n-well} 1770 -836 0 0 0.2 0.2 {}
T {third pair, matched to MP1 and MP2} 930 -836 0 0 0.2 0.2 {}
T {6 fingers against 5: I plus 20 percent} 900 -106 0 0 0.2 0.2 {}
T {40/0.4, wider than MP1: N3 comes on a little later, which flattens the crossover} -70 -836 0 1 0.2 0.2 {}
T {11 fingers: 2.2I keeps the fold cascode on under a full P pair side} 2100 -106 0 1 0.2 0.2 {}
T {holds low_p and low_n near 0.34 V} 2020 -976 0 1 0.2 0.2 {}
T {MPMP and MPMN 12.8 against 12: make up for their 0.25 V drain} 2100 -1076 0 1 0.2 0.2 {}
T {4/0.4: keeps the fold nodes near avdd minus 0.25 V and the outputs light} 2620 -436 0 0 0.2 0.2 {}
T {26.5 kohm: gain 4.5 and 190 MHz into the latch} 2590 -292 0 0 0.2 0.2 {}
T {1.8/2: output common mode near 1.65 V at tt} 2910 -100 0 0 0.2 0.2 {}
T {estimated wire loads, the P tails with about 3 fF of their own n-well} -620 -370 0 0 0.2 0.2 {}
