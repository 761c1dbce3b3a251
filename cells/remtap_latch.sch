v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4/0.45 x2: starts the integration hard on the clock edge} 50 -10 0 0 0.2 0.2 {}
T {3/0.5 x2: 1.5 um2 per side for an 8 mV pair sigma} -450 -160 0 0 0.2 0.2 {}
T {matched to Minp, common-centroid} 550 -160 0 0 0.2 0.2 {}
T {2/0.45: regeneration gm below the input pair} -450 -310 0 0 0.2 0.2 {}
T {matched to Mcrossn_n} 550 -310 0 0 0.2 0.2 {}
T {2/0.4: restores the full swing} -450 -460 0 0 0.2 0.2 {}
T {matched to Mcrossp_n} 550 -460 0 0 0.2 0.2 {}
T {1/0.4: precharge within 0.5 ns at tt} -1450 -460 0 0 0.2 0.2 {}
T {matched} 1550 -460 0 0 0.2 0.2 {}
T {1/0.4: clears the integration nodes} -1450 -260 0 0 0.2 0.2 {}
T {matched} 1550 -260 0 0 0.2 0.2 {}
T {2/0.4: decp rises 0.3 ns after outn falls at tt} 2550 -460 0 0 0.2 0.2 {}
T {3/0.45: the later input drives the top device} 2550 -310 0 0 0.2 0.2 {}
T {same as the decp gate} 4050 -310 0 0 0.2 0.2 {}
T {4/0.4 x2: 0.25 V overdrive at ss_cold and 1.08 V} 5550 -460 0 0 0.2 0.2 {}
T {1/0.45: its gate swings to avdd} 5550 -310 0 0 0.2 0.2 {}
T {inp above inn pulls outn low first, so decp rises, decn falls and q rises} -1500 -640 0 0 0.2 0.2 {}
T {q rising is the slower edge, through both NAND gates and the dvdd PMOS} -1500 -610 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -870 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -840 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -810 0 0 {name=p4 lab=dvss}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=clka}
C {iopin.sym} -400 -750 0 0 {name=p6 lab=inp}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=inn}
C {iopin.sym} -400 -690 0 0 {name=p8 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mtail l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clka}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -150 0 0 {name=Minp l=0.5u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -180 0 0 {name=l4 lab=xn}
C {lab_pin.sym} -480 -120 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -520 -150 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -480 -150 0 0 {name=l7 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=Minn l=0.5u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -180 0 0 {name=l8 lab=xp}
C {lab_pin.sym} 520 -120 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 480 -150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 -150 0 0 {name=l11 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -300 0 0 {name=Mcrossn_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -330 0 0 {name=l12 lab=outn}
C {lab_pin.sym} -480 -270 0 0 {name=l13 lab=xn}
C {lab_pin.sym} -520 -300 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -480 -300 0 0 {name=l15 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=Mcrossn_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -330 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 520 -270 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 520 -300 0 0 {name=l19 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -450 0 0 {name=Mcrossp_n l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -480 0 0 {name=l20 lab=avdd}
C {lab_pin.sym} -480 -420 0 0 {name=l21 lab=outn}
C {lab_pin.sym} -520 -450 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -480 -450 0 0 {name=l23 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=Mcrossp_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -480 0 0 {name=l24 lab=avdd}
C {lab_pin.sym} 520 -420 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 480 -450 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 520 -450 0 0 {name=l27 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -450 0 0 {name=Mresetout_n l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1480 -480 0 0 {name=l28 lab=avdd}
C {lab_pin.sym} -1480 -420 0 0 {name=l29 lab=outn}
C {lab_pin.sym} -1520 -450 0 0 {name=l30 lab=clka}
C {lab_pin.sym} -1480 -450 0 0 {name=l31 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -450 0 0 {name=Mresetout_p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -480 0 0 {name=l32 lab=avdd}
C {lab_pin.sym} 1520 -420 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1480 -450 0 0 {name=l34 lab=clka}
C {lab_pin.sym} 1520 -450 0 0 {name=l35 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -250 0 0 {name=Mresetx_n l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1480 -280 0 0 {name=l36 lab=avdd}
C {lab_pin.sym} -1480 -220 0 0 {name=l37 lab=xn}
C {lab_pin.sym} -1520 -250 0 0 {name=l38 lab=clka}
C {lab_pin.sym} -1480 -250 0 0 {name=l39 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=Mresetx_p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -280 0 0 {name=l40 lab=avdd}
C {lab_pin.sym} 1520 -220 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 1480 -250 0 0 {name=l42 lab=clka}
C {lab_pin.sym} 1520 -250 0 0 {name=l43 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -450 0 0 {name=Mnandp_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -480 0 0 {name=l44 lab=avdd}
C {lab_pin.sym} 2520 -420 0 0 {name=l45 lab=decp}
C {lab_pin.sym} 2480 -450 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 2520 -450 0 0 {name=l47 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -450 0 0 {name=Mnandp_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -480 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 3020 -420 0 0 {name=l49 lab=decp}
C {lab_pin.sym} 2980 -450 0 0 {name=l50 lab=decn}
C {lab_pin.sym} 3020 -450 0 0 {name=l51 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -300 0 0 {name=Mnandp_top l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -330 0 0 {name=l52 lab=decp}
C {lab_pin.sym} 2520 -270 0 0 {name=l53 lab=stackp}
C {lab_pin.sym} 2480 -300 0 0 {name=l54 lab=decn}
C {lab_pin.sym} 2520 -300 0 0 {name=l55 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -150 0 0 {name=Mnandp_bottom l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -180 0 0 {name=l56 lab=stackp}
C {lab_pin.sym} 2520 -120 0 0 {name=l57 lab=avss}
C {lab_pin.sym} 2480 -150 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 2520 -150 0 0 {name=l59 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -450 0 0 {name=Mnandn_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -480 0 0 {name=l60 lab=avdd}
C {lab_pin.sym} 4020 -420 0 0 {name=l61 lab=decn}
C {lab_pin.sym} 3980 -450 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 4020 -450 0 0 {name=l63 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -450 0 0 {name=Mnandn_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -480 0 0 {name=l64 lab=avdd}
C {lab_pin.sym} 4520 -420 0 0 {name=l65 lab=decn}
C {lab_pin.sym} 4480 -450 0 0 {name=l66 lab=decp}
C {lab_pin.sym} 4520 -450 0 0 {name=l67 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -300 0 0 {name=Mnandn_top l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -330 0 0 {name=l68 lab=decn}
C {lab_pin.sym} 4020 -270 0 0 {name=l69 lab=stackn}
C {lab_pin.sym} 3980 -300 0 0 {name=l70 lab=decp}
C {lab_pin.sym} 4020 -300 0 0 {name=l71 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -150 0 0 {name=Mnandn_bottom l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -180 0 0 {name=l72 lab=stackn}
C {lab_pin.sym} 4020 -120 0 0 {name=l73 lab=avss}
C {lab_pin.sym} 3980 -150 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 4020 -150 0 0 {name=l75 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -450 0 0 {name=Mshiftp l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5520 -480 0 0 {name=l76 lab=dvdd}
C {lab_pin.sym} 5520 -420 0 0 {name=l77 lab=q}
C {lab_pin.sym} 5480 -450 0 0 {name=l78 lab=decn}
C {lab_pin.sym} 5520 -450 0 0 {name=l79 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -300 0 0 {name=Mshiftn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5520 -330 0 0 {name=l80 lab=q}
C {lab_pin.sym} 5520 -270 0 0 {name=l81 lab=dvss}
C {lab_pin.sym} 5480 -300 0 0 {name=l82 lab=decn}
C {lab_pin.sym} 5520 -300 0 0 {name=l83 lab=dvss}
C {capa.sym} -1500 150 0 0 {name=Cwire_outn value=2f}
C {lab_pin.sym} -1500 120 0 0 {name=l84 lab=outn}
C {lab_pin.sym} -1500 180 0 0 {name=l85 lab=avss}
C {capa.sym} -1300 150 0 0 {name=Cwire_outp value=2f}
C {lab_pin.sym} -1300 120 0 0 {name=l86 lab=outp}
C {lab_pin.sym} -1300 180 0 0 {name=l87 lab=avss}
C {capa.sym} -1100 150 0 0 {name=Cwire_xn value=1f}
C {lab_pin.sym} -1100 120 0 0 {name=l88 lab=xn}
C {lab_pin.sym} -1100 180 0 0 {name=l89 lab=avss}
C {capa.sym} -900 150 0 0 {name=Cwire_xp value=1f}
C {lab_pin.sym} -900 120 0 0 {name=l90 lab=xp}
C {lab_pin.sym} -900 180 0 0 {name=l91 lab=avss}
C {capa.sym} -700 150 0 0 {name=Cwire_decp value=2f}
C {lab_pin.sym} -700 120 0 0 {name=l92 lab=decp}
C {lab_pin.sym} -700 180 0 0 {name=l93 lab=avss}
C {capa.sym} -500 150 0 0 {name=Cwire_decn value=3f}
C {lab_pin.sym} -500 120 0 0 {name=l94 lab=decn}
C {lab_pin.sym} -500 180 0 0 {name=l95 lab=avss}
C {capa.sym} -300 150 0 0 {name=Cwire_clka value=3f}
C {lab_pin.sym} -300 120 0 0 {name=l96 lab=clka}
C {lab_pin.sym} -300 180 0 0 {name=l97 lab=avss}
C {capa.sym} -100 150 0 0 {name=Cwire_q value=5f}
C {lab_pin.sym} -100 120 0 0 {name=l98 lab=q}
C {lab_pin.sym} -100 180 0 0 {name=l99 lab=dvss}
