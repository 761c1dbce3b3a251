v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segments 4 x 7.42 um rppd, 500 ohm each, 30 um2 keeps the mismatch under the ladder's share of the error budget} 120 -620 0 0 0.25 0.25 {}
T {end dummies keep the first and last segments in the same surroundings as the rest} 120 -590 0 0 0.25 0.25 {}
T {wire load per tap: about 5 fF of metal to the comparator unit} 120 -560 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=avss}
C {iopin.sym} -300 -600 0 0 {name=p4 lab=tap15}
C {iopin.sym} -300 -570 0 0 {name=p5 lab=tap14}
C {iopin.sym} -300 -540 0 0 {name=p6 lab=tap13}
C {iopin.sym} -300 -510 0 0 {name=p7 lab=tap12}
C {iopin.sym} -300 -480 0 0 {name=p8 lab=tap11}
C {iopin.sym} -300 -450 0 0 {name=p9 lab=tap10}
C {iopin.sym} -300 -420 0 0 {name=p10 lab=tap9}
C {iopin.sym} -300 -390 0 0 {name=p11 lab=tap8}
C {iopin.sym} -300 -360 0 0 {name=p12 lab=tap7}
C {iopin.sym} -300 -330 0 0 {name=p13 lab=tap6}
C {iopin.sym} -300 -300 0 0 {name=p14 lab=tap5}
C {iopin.sym} -300 -270 0 0 {name=p15 lab=tap4}
C {iopin.sym} -300 -240 0 0 {name=p16 lab=tap3}
C {iopin.sym} -300 -210 0 0 {name=p17 lab=tap2}
C {iopin.sym} -300 -180 0 0 {name=p18 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 -1020 0 0 {name=Rdummy_top w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1050 0 0 {name=l0 lab=vrefp}
C {lab_pin.sym} 0 -990 0 0 {name=l1 lab=vrefp}
C {sg13g2_pr/rppd.sym} 0 -930 0 0 {name=R16 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -960 0 0 {name=l2 lab=vrefp}
C {lab_pin.sym} 0 -900 0 0 {name=l3 lab=tap15}
C {sg13g2_pr/rppd.sym} 0 -840 0 0 {name=R15 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -810 0 0 {name=l4 lab=tap14}
C {sg13g2_pr/rppd.sym} 0 -750 0 0 {name=R14 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -720 0 0 {name=l5 lab=tap13}
C {sg13g2_pr/rppd.sym} 0 -660 0 0 {name=R13 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l6 lab=tap12}
C {sg13g2_pr/rppd.sym} 0 -570 0 0 {name=R12 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -540 0 0 {name=l7 lab=tap11}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R11 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 0 {name=l8 lab=tap10}
C {sg13g2_pr/rppd.sym} 0 -390 0 0 {name=R10 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -360 0 0 {name=l9 lab=tap9}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R9 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l10 lab=tap8}
C {sg13g2_pr/rppd.sym} 0 -210 0 0 {name=R8 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l11 lab=tap7}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R7 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l12 lab=tap6}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=R6 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 0 0 0 {name=l13 lab=tap5}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R5 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l14 lab=tap4}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R4 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 180 0 0 {name=l15 lab=tap3}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R3 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=tap2}
C {sg13g2_pr/rppd.sym} 0 330 0 0 {name=R2 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 360 0 0 {name=l17 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R1 w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l18 lab=vrefn}
C {sg13g2_pr/rppd.sym} 0 510 0 0 {name=Rdummy_bottom w=4e-6 l=7.42e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 480 0 0 {name=l19 lab=vrefn}
C {lab_pin.sym} 0 540 0 0 {name=l20 lab=vrefn}
C {lab_pin.sym} 0 -870 0 0 {name=l115 lab=tap15}
C {lab_pin.sym} 0 -780 0 0 {name=l114 lab=tap14}
C {lab_pin.sym} 0 -690 0 0 {name=l113 lab=tap13}
C {lab_pin.sym} 0 -600 0 0 {name=l112 lab=tap12}
C {lab_pin.sym} 0 -510 0 0 {name=l111 lab=tap11}
C {lab_pin.sym} 0 -420 0 0 {name=l110 lab=tap10}
C {lab_pin.sym} 0 -330 0 0 {name=l109 lab=tap9}
C {lab_pin.sym} 0 -240 0 0 {name=l108 lab=tap8}
C {lab_pin.sym} 0 -150 0 0 {name=l107 lab=tap7}
C {lab_pin.sym} 0 -60 0 0 {name=l106 lab=tap6}
C {lab_pin.sym} 0 30 0 0 {name=l105 lab=tap5}
C {lab_pin.sym} 0 120 0 0 {name=l104 lab=tap4}
C {lab_pin.sym} 0 210 0 0 {name=l103 lab=tap3}
C {lab_pin.sym} 0 300 0 0 {name=l102 lab=tap2}
C {lab_pin.sym} 0 390 0 0 {name=l101 lab=tap1}
C {capa.sym} 200 -870 0 0 {name=Cwire15 value=5f}
C {lab_pin.sym} 200 -900 0 0 {name=l21 lab=tap15}
C {lab_pin.sym} 200 -840 0 0 {name=l22 lab=avss}
C {capa.sym} 200 -780 0 0 {name=Cwire14 value=5f}
C {lab_pin.sym} 200 -810 0 0 {name=l23 lab=tap14}
C {lab_pin.sym} 200 -750 0 0 {name=l24 lab=avss}
C {capa.sym} 200 -690 0 0 {name=Cwire13 value=5f}
C {lab_pin.sym} 200 -720 0 0 {name=l25 lab=tap13}
C {lab_pin.sym} 200 -660 0 0 {name=l26 lab=avss}
C {capa.sym} 200 -600 0 0 {name=Cwire12 value=5f}
C {lab_pin.sym} 200 -630 0 0 {name=l27 lab=tap12}
C {lab_pin.sym} 200 -570 0 0 {name=l28 lab=avss}
C {capa.sym} 200 -510 0 0 {name=Cwire11 value=5f}
C {lab_pin.sym} 200 -540 0 0 {name=l29 lab=tap11}
C {lab_pin.sym} 200 -480 0 0 {name=l30 lab=avss}
C {capa.sym} 200 -420 0 0 {name=Cwire10 value=5f}
C {lab_pin.sym} 200 -450 0 0 {name=l31 lab=tap10}
C {lab_pin.sym} 200 -390 0 0 {name=l32 lab=avss}
C {capa.sym} 200 -330 0 0 {name=Cwire9 value=5f}
C {lab_pin.sym} 200 -360 0 0 {name=l33 lab=tap9}
C {lab_pin.sym} 200 -300 0 0 {name=l34 lab=avss}
C {capa.sym} 200 -240 0 0 {name=Cwire8 value=5f}
C {lab_pin.sym} 200 -270 0 0 {name=l35 lab=tap8}
C {lab_pin.sym} 200 -210 0 0 {name=l36 lab=avss}
C {capa.sym} 200 -150 0 0 {name=Cwire7 value=5f}
C {lab_pin.sym} 200 -180 0 0 {name=l37 lab=tap7}
C {lab_pin.sym} 200 -120 0 0 {name=l38 lab=avss}
C {capa.sym} 200 -60 0 0 {name=Cwire6 value=5f}
C {lab_pin.sym} 200 -90 0 0 {name=l39 lab=tap6}
C {lab_pin.sym} 200 -30 0 0 {name=l40 lab=avss}
C {capa.sym} 200 30 0 0 {name=Cwire5 value=5f}
C {lab_pin.sym} 200 0 0 0 {name=l41 lab=tap5}
C {lab_pin.sym} 200 60 0 0 {name=l42 lab=avss}
C {capa.sym} 200 120 0 0 {name=Cwire4 value=5f}
C {lab_pin.sym} 200 90 0 0 {name=l43 lab=tap4}
C {lab_pin.sym} 200 150 0 0 {name=l44 lab=avss}
C {capa.sym} 200 210 0 0 {name=Cwire3 value=5f}
C {lab_pin.sym} 200 180 0 0 {name=l45 lab=tap3}
C {lab_pin.sym} 200 240 0 0 {name=l46 lab=avss}
C {capa.sym} 200 300 0 0 {name=Cwire2 value=5f}
C {lab_pin.sym} 200 270 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} 200 330 0 0 {name=l48 lab=avss}
C {capa.sym} 200 390 0 0 {name=Cwire1 value=5f}
C {lab_pin.sym} 200 360 0 0 {name=l49 lab=tap1}
C {lab_pin.sym} 200 420 0 0 {name=l50 lab=avss}
