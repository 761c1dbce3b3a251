v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -1170 0 1 {name=p1 lab=avdd}
C {iopin.sym} -560 100 0 1 {name=p2 lab=avss}
C {iopin.sym} -500 -680 0 1 {name=p3 lab=inp}
C {iopin.sym} -500 -630 0 1 {name=p4 lab=inn}
C {iopin.sym} 3020 -265 0 0 {name=p5 lab=outp}
C {iopin.sym} 3200 -265 0 1 {name=p6 lab=outn}
C {iopin.sym} -500 -580 0 1 {name=p7 lab=vbn}
C {iopin.sym} -500 -530 0 1 {name=p8 lab=vbnc}
C {iopin.sym} -500 -480 0 1 {name=p9 lab=vbp}
C {iopin.sym} -500 -430 0 1 {name=p10 lab=vbpc}
C {iopin.sym} -500 -380 0 1 {name=p11 lab=vbnf}
C {iopin.sym} -500 -330 0 1 {name=p12 lab=vbnfc}
C {iopin.sym} -500 -280 0 1 {name=p13 lab=vbpf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -240 0 0 {name=MN1 l=0.8u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -240 0 1 {name=MN2 l=0.8u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -100 0 0 {name=MN1C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=MN1S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MN3 l=0.8u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -240 0 1 {name=MN4 l=0.8u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 -100 0 0 {name=MN3C l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 0 0 0 {name=MN3S l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=1.1p ad=1.1p ps=8.2u pd=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=MN5 l=0.8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -240 0 1 {name=MN6 l=0.8u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 -100 0 0 {name=MN5C l=0.5u w=14.4u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 0 0 0 {name=MN5S l=2u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -1070 0 0 {name=MP1S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -970 0 0 {name=MP1C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -830 0 0 {name=MP1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -830 0 1 {name=MP2 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -1070 0 0 {name=MP3S l=2u w=12u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 -970 0 0 {name=MP3C l=0.5u w=27.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=6.05p ad=6.05p ps=35.2u pd=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -830 0 0 {name=MP3 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -830 0 1 {name=MP4 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 110 -1070 0 0 {name=MP5S l=2u w=14.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=3.456p ad=2.736p ps=22.08u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 110 -970 0 0 {name=MP5C l=0.5u w=33u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=7.92p ad=6.27p ps=46.88u pd=35.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -830 0 0 {name=MP5 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.36u pd=15.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -830 0 1 {name=MP6 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.1p ad=2.85p ps=31.36u pd=15.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -130 0 1 {name=MNFP l=2u w=22.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X as=4.65p ad=4.65p ps=28.72u pd=28.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -130 0 0 {name=MNFN l=2u w=22.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X as=4.65p ad=4.65p ps=28.72u pd=28.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -970 0 1 {name=MNCP l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -970 0 0 {name=MNCN l=0.5u w=12u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -1070 0 1 {name=MPRP l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -1070 0 0 {name=MPMP l=0.4u w=6.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.176p ad=1.216p ps=14.16u pd=7.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -1070 0 0 {name=MPRN l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1070 0 1 {name=MPMN l=0.4u w=6.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.176p ad=1.216p ps=14.16u pd=7.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -330 0 0 {name=MPOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -330 0 1 {name=MPON l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RSP w=0.5e-6 l=16e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3720 0 0 1 {name=RSN w=0.5e-6 l=16e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -130 0 0 {name=l90 lab=avss}
C {lab_pin.sym} 3760 -130 0 1 {name=l91 lab=avss}
C {lab_wire.sym} 2500 -65 0 0 {name=l92 lab=deg_p}
C {lab_wire.sym} 3720 -65 0 1 {name=l93 lab=deg_n}
C {sg13g2_pr/rppd.sym} 2740 -200 0 0 {name=RLP w=0.5e-6 l=39e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3480 -100 0 1 {name=RLN w=0.5e-6 l=39e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3090 10 0 0 {name=MNCM l=2u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.884p ad=0.884p ps=5.88u pd=5.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} 2950 -235 0 0 {name=Cwire_outp value=5f}
C {capa.sym} 3270 -235 0 0 {name=Cwire_outn value=5f}
C {capa.sym} 2840 -490 0 0 {name=Cwire_fold_p value=9f}
C {capa.sym} 3380 -490 0 0 {name=Cwire_fold_n value=9f}
C {capa.sym} 2400 -490 0 0 {name=Cwire_low_p value=42f}
C {capa.sym} 3820 -490 0 0 {name=Cwire_low_n value=42f}
C {capa.sym} 1760 -140 0 0 {name=Cwire_tail_n1 value=11f}
C {capa.sym} -100 -140 0 0 {name=Cwire_tail_n3 value=24f}
C {capa.sym} 560 -140 0 0 {name=Cwire_tail_n5 value=17f}
C {capa.sym} 1320 -870 0 0 {name=Cwire_tail_p1 value=15f}
C {capa.sym} 440 -490 0 1 {name=Cwire_tail_p3 value=29f}
C {capa.sym} -120 -930 2 1 {name=Cwire_tail_p5 value=22f}
C {lab_pin.sym} 90 -1070 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 90 -970 0 0 {name=l2 lab=vbpc}
C {lab_pin.sym} -20 -830 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 280 -830 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 90 -100 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 130 -240 0 0 {name=l7 lab=avss}
C {lab_pin.sym} -20 -240 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 280 -240 0 1 {name=l9 lab=inn}
C {lab_pin.sym} -120 -960 0 1 {name=l10 lab=avss}
C {lab_pin.sym} -100 -110 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 690 -1070 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 690 -970 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 580 -830 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 880 -830 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 690 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 690 -100 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 730 -240 0 0 {name=l18 lab=avss}
C {lab_pin.sym} 580 -240 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 880 -240 0 1 {name=l20 lab=inn}
C {lab_pin.sym} 440 -460 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 560 -110 0 1 {name=l22 lab=avss}
C {lab_pin.sym} 1530 -1070 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1530 -970 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 1420 -830 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1720 -830 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 1530 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1530 -100 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 1570 -240 0 0 {name=l29 lab=avss}
C {lab_pin.sym} 1420 -240 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1720 -240 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 1320 -840 0 1 {name=l32 lab=avss}
C {lab_pin.sym} 1760 -110 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 2540 -970 0 1 {name=l34 lab=vbnfc}
C {lab_pin.sym} 2390 -970 0 0 {name=l35 lab=avss}
C {lab_pin.sym} 2540 -130 0 1 {name=l36 lab=vbnf}
C {lab_pin.sym} 2400 -460 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 2840 -460 0 1 {name=l38 lab=avss}
C {lab_pin.sym} 2700 -330 0 0 {name=l39 lab=vbpf}
C {lab_pin.sym} 2850 -330 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 2950 -205 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 3680 -970 0 0 {name=l42 lab=vbnfc}
C {lab_pin.sym} 3830 -970 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 3680 -130 0 0 {name=l44 lab=vbnf}
C {lab_pin.sym} 3820 -460 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 3380 -460 0 1 {name=l46 lab=avss}
C {lab_pin.sym} 3520 -330 0 1 {name=l47 lab=vbpf}
C {lab_pin.sym} 3370 -330 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 3270 -205 0 1 {name=l49 lab=avss}
C {lab_wire.sym} 100 -170 0 0 {name=l50 lab=tail_n3}
C {lab_wire.sym} 130 -50 0 1 {name=l51 lab=mid_n3}
C {lab_wire.sym} 100 -900 0 0 {name=l52 lab=tail_p5}
C {lab_wire.sym} 130 -1020 0 1 {name=l53 lab=mid_p5}
C {lab_wire.sym} 700 -170 0 0 {name=l54 lab=tail_n5}
C {lab_wire.sym} 730 -50 0 1 {name=l55 lab=mid_n5}
C {lab_wire.sym} 700 -900 0 0 {name=l56 lab=tail_p3}
C {lab_wire.sym} 730 -1020 0 1 {name=l57 lab=mid_p3}
C {lab_wire.sym} 1540 -170 0 0 {name=l58 lab=tail_n1}
C {lab_wire.sym} 1570 -50 0 1 {name=l59 lab=mid_n1}
C {lab_wire.sym} 1540 -900 0 0 {name=l60 lab=tail_p1}
C {lab_wire.sym} 1570 -1020 0 1 {name=l61 lab=mid_p1}
C {lab_wire.sym} 3440 -660 0 0 {name=l62 lab=fold_n}
C {lab_wire.sym} 2680 -620 0 0 {name=l63 lab=fold_p}
C {lab_wire.sym} 2460 -700 0 0 {name=l64 lab=low_p}
C {lab_wire.sym} 3660 -740 0 0 {name=l65 lab=low_n}
C {lab_wire.sym} 2680 -1070 0 0 {name=l66 lab=return_p}
C {lab_wire.sym} 3640 -1070 0 0 {name=l67 lab=return_n}
C {lab_wire.sym} 2740 -100 0 0 {name=l68 lab=load_cm}
C {sg13g2_pr/rppd.sym} 1460 -540 2 0 {name=RDN w=0.5e-6 l=34.62e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1680 -540 2 1 {name=RDP w=0.5e-6 l=34.62e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {capa.sym} 1530 -460 0 0 {name=Cwire_drain_n value=13f}
C {capa.sym} 1750 -460 0 0 {name=Cwire_drain_p value=13f}
C {lab_pin.sym} 130 -830 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 730 -830 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 1570 -830 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 1530 -430 0 1 {name=l72 lab=avss}
C {lab_pin.sym} 1750 -430 0 1 {name=l73 lab=avss}
C {lab_wire.sym} 1400 -420 0 0 {name=l74 lab=drain_n}
C {lab_wire.sym} 1620 -380 0 0 {name=l75 lab=drain_p}
N 130 -1100 130 -1170 {lab=avdd}
N 130 -1070 130 -1100 {lab=avdd}
N 130 -1040 130 -1020 {lab=mid_p5}
N 130 -1020 130 -1000 {lab=mid_p5}
N 130 -970 280 -970 {lab=avdd}
N 280 -970 280 -1170 {lab=avdd}
N 20 -860 20 -900 {lab=tail_p5}
N 20 -900 100 -900 {lab=tail_p5}
N 100 -900 130 -900 {lab=tail_p5}
N 130 -900 240 -900 {lab=tail_p5}
N 240 -900 240 -860 {lab=tail_p5}
N 130 -940 130 -900 {lab=tail_p5}
N 130 30 130 100 {lab=avss}
N 130 0 130 30 {lab=avss}
N 130 -70 130 -50 {lab=mid_n3}
N 130 -50 130 -30 {lab=mid_n3}
N 130 -100 280 -100 {lab=avss}
N 280 -100 280 100 {lab=avss}
N 20 -210 20 -170 {lab=tail_n3}
N 20 -170 100 -170 {lab=tail_n3}
N 100 -170 130 -170 {lab=tail_n3}
N 130 -170 240 -170 {lab=tail_n3}
N 240 -170 240 -210 {lab=tail_n3}
N 130 -130 130 -170 {lab=tail_n3}
N 20 -240 130 -240 {lab=avss}
N 130 -240 240 -240 {lab=avss}
N 20 -800 20 -760 {lab=tail_n3}
N 240 -800 240 -760 {lab=tail_n3}
N 240 -760 20 -760 {lab=tail_n3}
N 20 -760 -100 -760 {lab=tail_n3}
N -100 -760 -100 -170 {lab=tail_n3}
N -100 -170 20 -170 {lab=tail_n3}
N 20 -900 -120 -900 {lab=tail_p5}
N 20 -270 20 -420 {lab=drain_n}
N 240 -270 240 -380 {lab=drain_p}
N 730 -1100 730 -1170 {lab=avdd}
N 730 -1070 730 -1100 {lab=avdd}
N 730 -1040 730 -1020 {lab=mid_p3}
N 730 -1020 730 -1000 {lab=mid_p3}
N 730 -970 880 -970 {lab=avdd}
N 880 -970 880 -1170 {lab=avdd}
N 620 -860 620 -900 {lab=tail_p3}
N 620 -900 700 -900 {lab=tail_p3}
N 700 -900 730 -900 {lab=tail_p3}
N 730 -900 840 -900 {lab=tail_p3}
N 840 -900 840 -860 {lab=tail_p3}
N 730 -940 730 -900 {lab=tail_p3}
N 730 30 730 100 {lab=avss}
N 730 0 730 30 {lab=avss}
N 730 -70 730 -50 {lab=mid_n5}
N 730 -50 730 -30 {lab=mid_n5}
N 730 -100 880 -100 {lab=avss}
N 880 -100 880 100 {lab=avss}
N 620 -210 620 -170 {lab=tail_n5}
N 620 -170 700 -170 {lab=tail_n5}
N 700 -170 730 -170 {lab=tail_n5}
N 730 -170 840 -170 {lab=tail_n5}
N 840 -170 840 -210 {lab=tail_n5}
N 730 -130 730 -170 {lab=tail_n5}
N 620 -240 730 -240 {lab=avss}
N 730 -240 840 -240 {lab=avss}
N 620 -270 620 -310 {lab=tail_p3}
N 840 -270 840 -310 {lab=tail_p3}
N 840 -310 620 -310 {lab=tail_p3}
N 620 -310 500 -310 {lab=tail_p3}
N 500 -310 500 -520 {lab=tail_p3}
N 500 -520 500 -900 {lab=tail_p3}
N 500 -900 620 -900 {lab=tail_p3}
N 500 -520 440 -520 {lab=tail_p3}
N 620 -170 560 -170 {lab=tail_n5}
N 620 -800 620 -700 {lab=low_p}
N 840 -800 840 -740 {lab=low_n}
N 1570 -1100 1570 -1170 {lab=avdd}
N 1570 -1070 1570 -1100 {lab=avdd}
N 1570 -1040 1570 -1020 {lab=mid_p1}
N 1570 -1020 1570 -1000 {lab=mid_p1}
N 1570 -970 1720 -970 {lab=avdd}
N 1720 -970 1720 -1170 {lab=avdd}
N 1460 -860 1460 -900 {lab=tail_p1}
N 1460 -900 1540 -900 {lab=tail_p1}
N 1540 -900 1570 -900 {lab=tail_p1}
N 1570 -900 1680 -900 {lab=tail_p1}
N 1680 -900 1680 -860 {lab=tail_p1}
N 1570 -940 1570 -900 {lab=tail_p1}
N 1570 30 1570 100 {lab=avss}
N 1570 0 1570 30 {lab=avss}
N 1570 -70 1570 -50 {lab=mid_n1}
N 1570 -50 1570 -30 {lab=mid_n1}
N 1570 -100 1720 -100 {lab=avss}
N 1720 -100 1720 100 {lab=avss}
N 1460 -210 1460 -170 {lab=tail_n1}
N 1460 -170 1540 -170 {lab=tail_n1}
N 1540 -170 1570 -170 {lab=tail_n1}
N 1570 -170 1680 -170 {lab=tail_n1}
N 1680 -170 1680 -210 {lab=tail_n1}
N 1570 -130 1570 -170 {lab=tail_n1}
N 1460 -240 1570 -240 {lab=avss}
N 1570 -240 1680 -240 {lab=avss}
N 1460 -900 1320 -900 {lab=tail_p1}
N 1680 -170 1760 -170 {lab=tail_n1}
N 1460 -800 1460 -700 {lab=low_p}
N 1680 -800 1680 -740 {lab=low_n}
N 1460 -270 1460 -420 {lab=drain_n}
N 1680 -270 1680 -380 {lab=drain_p}
N 2500 -1100 2500 -1170 {lab=avdd}
N 2500 -1070 2500 -1100 {lab=avdd}
N 2500 -1040 2500 -1020 {lab=return_p}
N 2500 -1020 2500 -1000 {lab=return_p}
N 2500 -1020 2560 -1020 {lab=return_p}
N 2560 -1020 2560 -1070 {lab=return_p}
N 2500 -970 2390 -970 {lab=avss}
N 2500 -940 2500 -700 {lab=low_p}
N 2500 -700 2500 -520 {lab=low_p}
N 2500 -520 2500 -160 {lab=low_p}
N 2500 30 2500 100 {lab=avss}
N 2500 -130 2460 -130 {lab=avss}
N 2500 -100 2500 -30 {lab=deg_p}
N 2500 -520 2400 -520 {lab=low_p}
N 2740 -1100 2740 -1170 {lab=avdd}
N 2740 -1070 2740 -1100 {lab=avdd}
N 2540 -1070 2560 -1070 {lab=return_p}
N 2560 -1070 2680 -1070 {lab=return_p}
N 2680 -1070 2700 -1070 {lab=return_p}
N 2740 -1040 2740 -620 {lab=fold_p}
N 2740 -620 2740 -520 {lab=fold_p}
N 2740 -520 2740 -360 {lab=fold_p}
N 2740 -520 2840 -520 {lab=fold_p}
N 2740 -330 2850 -330 {lab=avdd}
N 2740 -300 2740 -265 {lab=outp}
N 2740 -265 2740 -230 {lab=outp}
N 2740 -265 2950 -265 {lab=outp}
N 2950 -265 3020 -265 {lab=outp}
N 3720 -1100 3720 -1170 {lab=avdd}
N 3720 -1070 3720 -1100 {lab=avdd}
N 3720 -1040 3720 -1020 {lab=return_n}
N 3720 -1020 3720 -1000 {lab=return_n}
N 3720 -1020 3660 -1020 {lab=return_n}
N 3660 -1020 3660 -1070 {lab=return_n}
N 3720 -970 3830 -970 {lab=avss}
N 3720 -940 3720 -740 {lab=low_n}
N 3720 -740 3720 -520 {lab=low_n}
N 3720 -520 3720 -160 {lab=low_n}
N 3720 30 3720 100 {lab=avss}
N 3720 -130 3760 -130 {lab=avss}
N 3720 -100 3720 -30 {lab=deg_n}
N 3720 -520 3820 -520 {lab=low_n}
N 3480 -1100 3480 -1170 {lab=avdd}
N 3480 -1070 3480 -1100 {lab=avdd}
N 3680 -1070 3660 -1070 {lab=return_n}
N 3660 -1070 3640 -1070 {lab=return_n}
N 3640 -1070 3520 -1070 {lab=return_n}
N 3480 -1040 3480 -660 {lab=fold_n}
N 3480 -660 3480 -520 {lab=fold_n}
N 3480 -520 3480 -360 {lab=fold_n}
N 3480 -520 3380 -520 {lab=fold_n}
N 3480 -330 3370 -330 {lab=avdd}
N 3480 -300 3480 -265 {lab=outn}
N 3480 -265 3480 -130 {lab=outn}
N 3480 -265 3270 -265 {lab=outn}
N 3270 -265 3200 -265 {lab=outn}
N 2740 -170 2740 -100 {lab=load_cm}
N 2740 -100 2740 -40 {lab=load_cm}
N 2740 -40 3050 -40 {lab=load_cm}
N 3050 -40 3110 -40 {lab=load_cm}
N 3110 -40 3480 -40 {lab=load_cm}
N 3480 -40 3480 -70 {lab=load_cm}
N 3110 -20 3110 -40 {lab=load_cm}
N 3070 10 3050 10 {lab=load_cm}
N 3050 10 3050 -40 {lab=load_cm}
N 3110 10 3110 40 {lab=avss}
N 3110 40 3110 100 {lab=avss}
N 20 -420 1400 -420 {lab=drain_n}
N 1400 -420 1460 -420 {lab=drain_n}
N 240 -380 1620 -380 {lab=drain_p}
N 1620 -380 1680 -380 {lab=drain_p}
N 620 -700 1460 -700 {lab=low_p}
N 1460 -700 2460 -700 {lab=low_p}
N 2460 -700 2500 -700 {lab=low_p}
N 840 -740 1680 -740 {lab=low_n}
N 1680 -740 3660 -740 {lab=low_n}
N 3660 -740 3720 -740 {lab=low_n}
N -560 -1170 130 -1170 {lab=avdd}
N 130 -1170 280 -1170 {lab=avdd}
N 280 -1170 730 -1170 {lab=avdd}
N 730 -1170 880 -1170 {lab=avdd}
N 880 -1170 1570 -1170 {lab=avdd}
N 1570 -1170 1720 -1170 {lab=avdd}
N 1720 -1170 2500 -1170 {lab=avdd}
N 2500 -1170 2740 -1170 {lab=avdd}
N 2740 -1170 3480 -1170 {lab=avdd}
N 3480 -1170 3720 -1170 {lab=avdd}
N 3720 -1170 4000 -1170 {lab=avdd}
N -560 100 130 100 {lab=avss}
N 130 100 280 100 {lab=avss}
N 280 100 730 100 {lab=avss}
N 730 100 880 100 {lab=avss}
N 880 100 1570 100 {lab=avss}
N 1570 100 1720 100 {lab=avss}
N 1720 100 2500 100 {lab=avss}
N 2500 100 3110 100 {lab=avss}
N 3110 100 3720 100 {lab=avss}
N 3720 100 4000 100 {lab=avss}
N 20 -830 130 -830 {lab=avdd}
N 130 -830 240 -830 {lab=avdd}
N 620 -830 730 -830 {lab=avdd}
N 730 -830 840 -830 {lab=avdd}
N 1460 -830 1570 -830 {lab=avdd}
N 1570 -830 1680 -830 {lab=avdd}
N 1460 -420 1460 -490 {lab=drain_n}
N 1460 -490 1460 -510 {lab=drain_n}
N 1460 -490 1530 -490 {lab=drain_n}
N 1680 -380 1680 -490 {lab=drain_p}
N 1680 -490 1680 -510 {lab=drain_p}
N 1680 -490 1750 -490 {lab=drain_p}
N 1460 -570 1460 -660 {lab=fold_n}
N 1460 -660 3440 -660 {lab=fold_n}
N 3440 -660 3480 -660 {lab=fold_n}
N 1680 -570 1680 -620 {lab=fold_p}
N 1680 -620 2680 -620 {lab=fold_p}
N 2680 -620 2740 -620 {lab=fold_p}
T {6/0.8: small gate area keeps vin and the taps light, pair offset sigma 4.5 mV} 1770 -246 0 0 0.2 0.2 {}
T {12/0.5: cascode near threshold, stack within 0.4 V} 1454 -106 0 1 0.2 0.2 {}
T {5/2: 0.29 V overdrive stretches each pair's turn-on} 1454 -6 0 1 0.2 0.2 {}
T {third pair, matched to MN1 and MN2} 330 -246 0 0 0.2 0.2 {}
T {10/0.8, wider than MN1: P3 comes on a little later, which flattens the crossover} 930 -246 0 0 0.2 0.2 {}
T {6 fingers against 5: I plus 20 percent} 300 -1076 0 0 0.2 0.2 {}
T {12/2: 0.30 V overdrive stretches each pair's turn-on} 1454 -1076 0 1 0.2 0.2 {}
T {27.5/0.5: cascode near threshold, stack within 0.4 V} 1454 -976 0 1 0.2 0.2 {}
T {12/0.4: gm matched to the NMOS pairs at the same current, pair offset sigma 2.9 mV} 1770 -836 0 0 0.2 0.2 {}
T {third pair, matched to MP1 and MP2} 930 -836 0 0 0.2 0.2 {}
T {6 fingers against 5: I plus 20 percent} 900 -6 0 0 0.2 0.2 {}
T {15/0.4, wider than MP1: N3 comes on a little later, which flattens the crossover} -70 -836 0 1 0.2 0.2 {}
T {22.5/2 on vbnf: 2.3I keeps a branch above its signal current at full drive} 2400 -136 0 1 0.2 0.2 {}
T {16 um, 0.2 V: degeneration cuts the sinks' share of offset} 2440 -6 0 1 0.2 0.2 {}
T {vbnfc holds low_p and low_n near 0.65 V, 0.2 V above the sinks' saturation} 2320 -976 0 1 0.2 0.2 {}
T {6.4/0.4 against 6/0.4: short for a fast return pole, the copy makes up for its lower drain} 2400 -1076 0 1 0.2 0.2 {}
T {4/0.4 on vbpf: fold nodes near avdd minus 0.65 V, 0.2 V above the mirror's saturation} 2920 -336 0 0 0.2 0.2 {}
T {20 kohm: output pole fast enough to settle a rail step before the clock} 2890 -192 0 0 0.2 0.2 {}
T {2.6/2: output common mode near 1.6 V at tt, 0.2 V of headroom for MPOP at ss_hot} 3210 0 0 0 0.2 0.2 {}
T {wire loads from the drawn preamp's extraction} -620 -270 0 0 0.2 0.2 {}
T {bodies on avdd: a well tied to its tail follows vin and kicks the tap} 1770 -806 0 0 0.2 0.2 {}
T {18 kohm: delays the NMOS pairs' path to match the PMOS pairs' folded path} 1850 -546 0 0 0.2 0.2 {}
