v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -780 -640 0 1 {name=p1 lab=avdd}
C {iopin.sym} -780 0 0 1 {name=p2 lab=avss}
C {iopin.sym} 2660 -600 0 0 {name=p3 lab=dvdd}
C {iopin.sym} 2660 -40 0 0 {name=p4 lab=dvss}
C {iopin.sym} -720 -420 0 1 {name=p5 lab=clka}
C {iopin.sym} -720 -370 0 1 {name=p6 lab=inp}
C {iopin.sym} -720 -320 0 1 {name=p7 lab=inn}
C {iopin.sym} 2840 -350 0 0 {name=p8 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 -60 0 0 {name=Mtail l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=Minp l=0.5u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -200 0 1 {name=Minn l=0.5u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -340 0 1 {name=Mcrossn_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -340 0 0 {name=Mcrossn_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -520 0 1 {name=Mcrossp_n l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -520 0 0 {name=Mcrossp_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -230 -520 0 1 {name=Mresetout_n l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -520 0 0 {name=Mresetout_p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -490 -520 0 1 {name=Mresetx_n l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 -520 0 0 {name=Mresetx_p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -520 0 0 {name=Mnandp_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -520 0 1 {name=Mnandp_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -340 0 1 {name=Mnandp_top l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -200 0 0 {name=Mnandp_bottom l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -520 0 1 {name=Mnandn_a l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -520 0 0 {name=Mnandn_b l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -340 0 0 {name=Mnandn_top l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -200 0 1 {name=Mnandn_bottom l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -520 0 0 {name=Mshiftp l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -200 0 0 {name=Mshiftn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} -140 -410 0 0 {name=Cwire_outn value=2f}
C {capa.sym} 640 -410 0 1 {name=Cwire_outp value=2f}
C {capa.sym} -460 -240 0 0 {name=Cwire_xn value=1f}
C {capa.sym} 960 -240 0 1 {name=Cwire_xp value=1f}
C {capa.sym} 1760 -350 0 0 {name=Cwire_decp value=2f}
C {capa.sym} 2400 -270 0 1 {name=Cwire_decn value=3f}
C {capa.sym} 150 -30 0 1 {name=Cwire_clka value=3f}
C {capa.sym} 2690 -320 0 0 {name=Cwire_q value=5f}
C {lab_pin.sym} -110 -340 0 0 {name=l1 lab=avss}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 610 -340 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 540 -200 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 250 -200 0 0 {name=l5 lab=avss}
C {lab_pin.sym} 90 -60 0 0 {name=l6 lab=clka}
C {lab_pin.sym} -210 -520 0 1 {name=l7 lab=clka}
C {lab_pin.sym} -470 -520 0 1 {name=l8 lab=clka}
C {lab_pin.sym} 710 -520 0 0 {name=l9 lab=clka}
C {lab_pin.sym} 970 -520 0 0 {name=l10 lab=clka}
C {lab_pin.sym} -140 -380 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 640 -380 0 0 {name=l12 lab=avss}
C {lab_pin.sym} -460 -210 0 1 {name=l13 lab=avss}
C {lab_pin.sym} 960 -210 0 0 {name=l14 lab=avss}
C {lab_wire.sym} -40 -440 0 0 {name=l15 lab=outn}
C {lab_wire.sym} 540 -440 0 1 {name=l16 lab=outp}
C {lab_wire.sym} -40 -270 0 0 {name=l17 lab=xn}
C {lab_wire.sym} 540 -270 0 1 {name=l18 lab=xp}
C {lab_wire.sym} 210 -130 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1450 -340 0 0 {name=l20 lab=avss}
C {lab_pin.sym} 2230 -340 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 1420 -520 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1520 -200 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 2260 -520 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 2160 -200 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1760 -320 0 1 {name=l26 lab=avss}
C {lab_wire.sym} 1660 -380 0 1 {name=l27 lab=decp}
C {lab_wire.sym} 2240 -420 0 1 {name=l28 lab=decn}
C {lab_wire.sym} 1560 -280 0 1 {name=l29 lab=stackp}
C {lab_wire.sym} 2120 -280 0 0 {name=l30 lab=stackn}
C {lab_pin.sym} 2400 -240 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 2690 -290 0 1 {name=l32 lab=dvss}
N 0 -550 0 -640 {lab=avdd}
N 0 -520 0 -550 {lab=avdd}
N 0 -490 0 -460 {lab=outn}
N 0 -460 0 -440 {lab=outn}
N 0 -440 0 -370 {lab=outn}
N 0 -310 0 -270 {lab=xn}
N 0 -270 0 -230 {lab=xn}
N 0 -340 -110 -340 {lab=avss}
N 500 -550 500 -640 {lab=avdd}
N 500 -520 500 -550 {lab=avdd}
N 500 -490 500 -440 {lab=outp}
N 500 -440 500 -420 {lab=outp}
N 500 -420 500 -370 {lab=outp}
N 500 -310 500 -270 {lab=xp}
N 500 -270 500 -230 {lab=xp}
N 500 -340 610 -340 {lab=avss}
N 40 -520 80 -520 {lab=outp}
N 80 -520 80 -420 {lab=outp}
N 80 -420 80 -340 {lab=outp}
N 80 -340 40 -340 {lab=outp}
N 460 -520 420 -520 {lab=outn}
N 420 -520 420 -460 {lab=outn}
N 420 -460 420 -340 {lab=outn}
N 420 -340 460 -340 {lab=outn}
N 0 -460 420 -460 {lab=outn}
N 500 -420 80 -420 {lab=outp}
N 0 -200 250 -200 {lab=avss}
N 250 -200 500 -200 {lab=avss}
N 0 -170 0 -130 {lab=tail}
N 0 -130 210 -130 {lab=tail}
N 210 -130 250 -130 {lab=tail}
N 250 -130 500 -130 {lab=tail}
N 500 -130 500 -170 {lab=tail}
N 250 -90 250 -130 {lab=tail}
N 250 -60 250 -30 {lab=avss}
N 250 -30 250 0 {lab=avss}
N 210 -60 150 -60 {lab=clka}
N 150 -60 90 -60 {lab=clka}
N -250 -550 -250 -640 {lab=avdd}
N -250 -520 -250 -550 {lab=avdd}
N -510 -550 -510 -640 {lab=avdd}
N -510 -520 -510 -550 {lab=avdd}
N 750 -550 750 -640 {lab=avdd}
N 750 -520 750 -550 {lab=avdd}
N 1010 -550 1010 -640 {lab=avdd}
N 1010 -520 1010 -550 {lab=avdd}
N -250 -490 -250 -440 {lab=outn}
N -250 -440 -140 -440 {lab=outn}
N -140 -440 -40 -440 {lab=outn}
N -40 -440 0 -440 {lab=outn}
N 750 -490 750 -440 {lab=outp}
N 750 -440 640 -440 {lab=outp}
N 640 -440 540 -440 {lab=outp}
N 540 -440 500 -440 {lab=outp}
N -510 -490 -510 -270 {lab=xn}
N -510 -270 -460 -270 {lab=xn}
N -460 -270 -40 -270 {lab=xn}
N -40 -270 0 -270 {lab=xn}
N 1010 -490 1010 -270 {lab=xp}
N 1010 -270 960 -270 {lab=xp}
N 960 -270 540 -270 {lab=xp}
N 540 -270 500 -270 {lab=xp}
N 1460 -550 1460 -640 {lab=avdd}
N 1460 -520 1460 -550 {lab=avdd}
N 1660 -550 1660 -640 {lab=avdd}
N 1660 -520 1660 -550 {lab=avdd}
N 1460 -490 1460 -460 {lab=decp}
N 1460 -460 1560 -460 {lab=decp}
N 1560 -460 1660 -460 {lab=decp}
N 1660 -460 1660 -490 {lab=decp}
N 1560 -460 1560 -380 {lab=decp}
N 1560 -380 1560 -370 {lab=decp}
N 1560 -310 1560 -280 {lab=stackp}
N 1560 -280 1560 -230 {lab=stackp}
N 1560 -200 1560 -170 {lab=avss}
N 1560 -170 1560 0 {lab=avss}
N 1560 -340 1450 -340 {lab=avss}
N 1700 -520 1730 -520 {lab=decn}
N 1730 -520 1730 -400 {lab=decn}
N 1730 -400 1730 -340 {lab=decn}
N 1730 -340 1600 -340 {lab=decn}
N 2220 -550 2220 -640 {lab=avdd}
N 2220 -520 2220 -550 {lab=avdd}
N 2020 -550 2020 -640 {lab=avdd}
N 2020 -520 2020 -550 {lab=avdd}
N 2220 -490 2220 -460 {lab=decn}
N 2220 -460 2120 -460 {lab=decn}
N 2120 -460 2020 -460 {lab=decn}
N 2020 -460 2020 -490 {lab=decn}
N 2120 -460 2120 -420 {lab=decn}
N 2120 -420 2120 -400 {lab=decn}
N 2120 -400 2120 -370 {lab=decn}
N 2120 -310 2120 -280 {lab=stackn}
N 2120 -280 2120 -230 {lab=stackn}
N 2120 -200 2120 -170 {lab=avss}
N 2120 -170 2120 0 {lab=avss}
N 2120 -340 2230 -340 {lab=avss}
N 1980 -520 1950 -520 {lab=decp}
N 1950 -520 1950 -380 {lab=decp}
N 1950 -380 1950 -340 {lab=decp}
N 1950 -340 2080 -340 {lab=decp}
N 1560 -380 1660 -380 {lab=decp}
N 1660 -380 1760 -380 {lab=decp}
N 1760 -380 1950 -380 {lab=decp}
N 2120 -400 1730 -400 {lab=decn}
N 2120 -420 2240 -420 {lab=decn}
N 2240 -420 2480 -420 {lab=decn}
N 2540 -520 2540 -550 {lab=dvdd}
N 2540 -200 2540 -170 {lab=dvss}
N 2540 -550 2540 -600 {lab=dvdd}
N 2540 -170 2540 -40 {lab=dvss}
N 2500 -520 2480 -520 {lab=decn}
N 2480 -520 2480 -420 {lab=decn}
N 2480 -420 2480 -300 {lab=decn}
N 2480 -300 2480 -200 {lab=decn}
N 2480 -200 2500 -200 {lab=decn}
N 2480 -300 2400 -300 {lab=decn}
N 2540 -490 2540 -350 {lab=q}
N 2540 -350 2540 -230 {lab=q}
N 2540 -350 2690 -350 {lab=q}
N 2690 -350 2840 -350 {lab=q}
N 2420 -600 2540 -600 {lab=dvdd}
N 2540 -600 2660 -600 {lab=dvdd}
N 2420 -40 2540 -40 {lab=dvss}
N 2540 -40 2660 -40 {lab=dvss}
N -780 -640 -510 -640 {lab=avdd}
N -510 -640 -250 -640 {lab=avdd}
N -250 -640 0 -640 {lab=avdd}
N 0 -640 500 -640 {lab=avdd}
N 500 -640 750 -640 {lab=avdd}
N 750 -640 1010 -640 {lab=avdd}
N 1010 -640 1460 -640 {lab=avdd}
N 1460 -640 1660 -640 {lab=avdd}
N 1660 -640 2020 -640 {lab=avdd}
N 2020 -640 2220 -640 {lab=avdd}
N 2220 -640 2380 -640 {lab=avdd}
N -780 0 150 0 {lab=avss}
N 150 0 250 0 {lab=avss}
N 250 0 1560 0 {lab=avss}
N 1560 0 2120 0 {lab=avss}
N 2120 0 2380 0 {lab=avss}
T {4/0.45 x2: starts the integration hard on the clock edge} 350 -66 0 0 0.2 0.2 {}
T {3/0.5 x2: 1.5 um2 per side for an 8 mV pair sigma} -90 -206 0 1 0.2 0.2 {}
T {matched to Minp, common-centroid} 590 -206 0 0 0.2 0.2 {}
T {2/0.45: regeneration gm below the input pair} 100 -370 0 0 0.2 0.2 {}
T {matched to Mcrossn_n} 400 -332 0 1 0.2 0.2 {}
T {2/0.4: restores the full swing} 100 -550 0 0 0.2 0.2 {}
T {matched to Mcrossp_n} 400 -512 0 1 0.2 0.2 {}
T {1/0.4: precharge within 0.5 ns at tt} -234 -600 0 0 0.2 0.2 {}
T {matched} 734 -600 0 1 0.2 0.2 {}
T {1/0.4: clears the integration nodes} -494 -600 0 0 0.2 0.2 {}
T {matched} 994 -600 0 1 0.2 0.2 {}
T {2/0.4: decp rises 0.3 ns after outn falls at tt} 1350 -526 0 1 0.2 0.2 {}
T {3/0.45: the later input drives the top device} 1380 -346 0 1 0.2 0.2 {}
T {same as the decp gate} 2310 -346 0 0 0.2 0.2 {}
T {4/0.4 x2: 0.25 V overdrive at ss_cold and 1.08 V} 2640 -526 0 0 0.2 0.2 {}
T {1/0.45: its gate swings to avdd} 2640 -206 0 0 0.2 0.2 {}
T {inp above inn pulls outn low first, so decp rises, decn falls and q rises} 1360 40 0 0 0.2 0.2 {}
T {q rising is the slower edge, through both NAND gates and the dvdd PMOS} 1360 70 0 0 0.2 0.2 {}
