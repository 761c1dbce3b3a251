v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6/0.4 x2: drives the 34 um driver gate} 50 -310 0 0 0.2 0.2 {}
T {3/0.45} 50 -160 0 0 0.2 0.2 {}
T {24/0.4 x8: 15 latches and the array wire in 0.3 ns} 1050 -310 0 0 0.2 0.2 {}
T {10/0.45 x4} 1050 -160 0 0 0.2 0.2 {}
T {8/0.4 x4: 0.25 V overdrive at ss_cold and 1.08 V} 2050 -310 0 0 0.2 0.2 {}
T {2/0.45: its gate swings to avdd} 2050 -160 0 0 0.2 0.2 {}
T {Cwire_clka is the clock line along the array, Cwire_clkd the line to the output register} 0 140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -870 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -840 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -810 0 0 {name=p4 lab=dvss}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=clk}
C {iopin.sym} -400 -750 0 0 {name=p6 lab=clka}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=clkd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Minputp l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l0 lab=avdd}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=Minputn l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=clkb}
C {lab_pin.sym} 20 -120 0 0 {name=l5 lab=avss}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=Mdrivep l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -330 0 0 {name=l8 lab=avdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l9 lab=clka}
C {lab_pin.sym} 980 -300 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1020 -300 0 0 {name=l11 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=Mdriven l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=2.65p ad=1.9p ps=17.12u pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -180 0 0 {name=l12 lab=clka}
C {lab_pin.sym} 1020 -120 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 980 -150 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1020 -150 0 0 {name=l15 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=Mshiftp l=0.4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -330 0 0 {name=l16 lab=dvdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 1980 -300 0 0 {name=l18 lab=clka}
C {lab_pin.sym} 2020 -300 0 0 {name=l19 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -150 0 0 {name=Mshiftn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -180 0 0 {name=l20 lab=clkd}
C {lab_pin.sym} 2020 -120 0 0 {name=l21 lab=dvss}
C {lab_pin.sym} 1980 -150 0 0 {name=l22 lab=clka}
C {lab_pin.sym} 2020 -150 0 0 {name=l23 lab=dvss}
C {capa.sym} 0 50 0 0 {name=Cwire_clkb value=3f}
C {lab_pin.sym} 0 20 0 0 {name=l24 lab=clkb}
C {lab_pin.sym} 0 80 0 0 {name=l25 lab=avss}
C {capa.sym} 200 50 0 0 {name=Cwire_clka value=100f}
C {lab_pin.sym} 200 20 0 0 {name=l26 lab=clka}
C {lab_pin.sym} 200 80 0 0 {name=l27 lab=avss}
C {capa.sym} 400 50 0 0 {name=Cwire_clkd value=20f}
C {lab_pin.sym} 400 20 0 0 {name=l28 lab=clkd}
C {lab_pin.sym} 400 80 0 0 {name=l29 lab=dvss}
