v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} -240 0 0 1 {name=p2 lab=avss}
C {iopin.sym} 1900 -370 0 0 {name=p3 lab=dvdd}
C {iopin.sym} 1900 -30 0 0 {name=p4 lab=dvss}
C {iopin.sym} -180 -200 0 1 {name=p5 lab=clk}
C {iopin.sym} 1180 -250 0 0 {name=p6 lab=clka}
C {iopin.sym} 1940 -200 0 0 {name=p7 lab=clkd}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -300 0 0 {name=Minputp l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=Minputn l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=Mdrivep l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=5.46p ad=4.56p ps=33.64u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Mdriven l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=2.65p ad=1.9p ps=17.12u pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 0 0 {name=Mshiftp l=0.4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -100 0 0 {name=Mshiftn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} 300 -170 0 0 {name=Cwire_clkb value=3f}
C {capa.sym} 1020 -170 0 0 {name=Cwire_clka value=100f}
C {capa.sym} 1800 -170 0 0 {name=Cwire_clkd value=20f}
C {lab_wire.sym} 200 -200 0 0 {name=l1 lab=clkb}
N 0 -300 0 -330 {lab=avdd}
N 0 -330 0 -400 {lab=avdd}
N 0 -100 0 -70 {lab=avss}
N 0 -70 0 0 {lab=avss}
N 0 -270 0 -200 {lab=clkb}
N 0 -200 0 -130 {lab=clkb}
N -40 -300 -60 -300 {lab=clk}
N -60 -300 -60 -200 {lab=clk}
N -60 -200 -60 -100 {lab=clk}
N -60 -100 -40 -100 {lab=clk}
N 620 -300 620 -330 {lab=avdd}
N 620 -330 620 -400 {lab=avdd}
N 620 -100 620 -70 {lab=avss}
N 620 -70 620 0 {lab=avss}
N 620 -270 620 -200 {lab=clka}
N 620 -200 620 -130 {lab=clka}
N 580 -300 560 -300 {lab=clkb}
N 560 -300 560 -200 {lab=clkb}
N 560 -200 560 -100 {lab=clkb}
N 560 -100 580 -100 {lab=clkb}
N 1500 -300 1500 -330 {lab=dvdd}
N 1500 -330 1500 -370 {lab=dvdd}
N 1500 -100 1500 -70 {lab=dvss}
N 1500 -70 1500 -30 {lab=dvss}
N 1500 -270 1500 -200 {lab=clkd}
N 1500 -200 1500 -130 {lab=clkd}
N 1460 -300 1440 -300 {lab=clka}
N 1440 -300 1440 -200 {lab=clka}
N 1440 -200 1440 -100 {lab=clka}
N 1440 -100 1460 -100 {lab=clka}
N -180 -200 -60 -200 {lab=clk}
N 0 -200 200 -200 {lab=clkb}
N 200 -200 300 -200 {lab=clkb}
N 300 -200 560 -200 {lab=clkb}
N 300 -140 300 0 {lab=avss}
N 620 -200 1020 -200 {lab=clka}
N 1020 -200 1180 -200 {lab=clka}
N 1180 -200 1440 -200 {lab=clka}
N 1020 -140 1020 0 {lab=avss}
N 1180 -200 1180 -250 {lab=clka}
N 1500 -200 1800 -200 {lab=clkd}
N 1800 -200 1940 -200 {lab=clkd}
N 1800 -140 1800 -30 {lab=dvss}
N -240 -400 0 -400 {lab=avdd}
N 0 -400 620 -400 {lab=avdd}
N 620 -400 1260 -400 {lab=avdd}
N -240 0 0 0 {lab=avss}
N 0 0 300 0 {lab=avss}
N 300 0 620 0 {lab=avss}
N 620 0 1020 0 {lab=avss}
N 1020 0 1260 0 {lab=avss}
N 1360 -370 1500 -370 {lab=dvdd}
N 1500 -370 1900 -370 {lab=dvdd}
N 1360 -30 1500 -30 {lab=dvss}
N 1500 -30 1800 -30 {lab=dvss}
N 1800 -30 1900 -30 {lab=dvss}
T {6/0.4 x2: drives the 34 um driver gate} 100 -306 0 0 0.2 0.2 {}
T {3/0.45} 100 -106 0 0 0.2 0.2 {}
T {24/0.4 x8: 15 latches and the array wire in 0.3 ns} 720 -306 0 0 0.2 0.2 {}
T {10/0.45 x4} 720 -106 0 0 0.2 0.2 {}
T {8/0.4 x4: 0.25 V overdrive at ss_cold and 1.08 V} 1600 -306 0 0 0.2 0.2 {}
T {2/0.45: its gate swings to avdd} 1600 -106 0 0 0.2 0.2 {}
T {Cwire_clka is the clock line along the array, Cwire_clkd the line to the output register} -240 40 0 0 0.2 0.2 {}
