v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -140 -755 0 1 {name=p1 lab=vrefp}
C {iopin.sym} -140 685 0 1 {name=p2 lab=vrefn}
C {iopin.sym} -300 785 0 1 {name=p3 lab=avss}
C {iopin.sym} -140 -665 0 1 {name=p4 lab=tap15}
C {iopin.sym} -140 -575 0 1 {name=p5 lab=tap14}
C {iopin.sym} -140 -485 0 1 {name=p6 lab=tap13}
C {iopin.sym} -140 -395 0 1 {name=p7 lab=tap12}
C {iopin.sym} -140 -305 0 1 {name=p8 lab=tap11}
C {iopin.sym} -140 -215 0 1 {name=p9 lab=tap10}
C {iopin.sym} -140 -125 0 1 {name=p10 lab=tap9}
C {iopin.sym} -140 -35 0 1 {name=p11 lab=tap8}
C {iopin.sym} -140 55 0 1 {name=p12 lab=tap7}
C {iopin.sym} -140 145 0 1 {name=p13 lab=tap6}
C {iopin.sym} -140 235 0 1 {name=p14 lab=tap5}
C {iopin.sym} -140 325 0 1 {name=p15 lab=tap4}
C {iopin.sym} -140 415 0 1 {name=p16 lab=tap3}
C {iopin.sym} -140 505 0 1 {name=p17 lab=tap2}
C {iopin.sym} -140 595 0 1 {name=p18 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=Rdummy_top w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -710 0 0 {name=R16 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -620 0 0 {name=R15 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -530 0 0 {name=R14 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R13 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R12 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R11 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -170 0 0 {name=R10 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R9 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 10 0 0 {name=R8 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R7 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 190 0 0 {name=R6 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R5 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 370 0 0 {name=R4 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R3 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R2 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R1 w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 730 0 0 {name=Rdummy_bottom w=8e-6 l=3.71e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {capa.sym} -60 -635 0 1 {name=Cwire15 value=5f}
C {capa.sym} -60 -545 0 1 {name=Cwire14 value=5f}
C {capa.sym} -60 -455 0 1 {name=Cwire13 value=5f}
C {capa.sym} -60 -365 0 1 {name=Cwire12 value=5f}
C {capa.sym} -60 -275 0 1 {name=Cwire11 value=5f}
C {capa.sym} -60 -185 0 1 {name=Cwire10 value=5f}
C {capa.sym} -60 -95 0 1 {name=Cwire9 value=5f}
C {capa.sym} -60 -5 0 1 {name=Cwire8 value=5f}
C {capa.sym} -60 85 0 1 {name=Cwire7 value=5f}
C {capa.sym} -60 175 0 1 {name=Cwire6 value=5f}
C {capa.sym} -60 265 0 1 {name=Cwire5 value=5f}
C {capa.sym} -60 355 0 1 {name=Cwire4 value=5f}
C {capa.sym} -60 445 0 1 {name=Cwire3 value=5f}
C {capa.sym} -60 535 0 1 {name=Cwire2 value=5f}
C {capa.sym} -60 625 0 1 {name=Cwire1 value=5f}
N 0 -770 0 -755 {lab=vrefp}
N 0 -755 0 -740 {lab=vrefp}
N 0 -680 0 -665 {lab=tap15}
N 0 -665 0 -650 {lab=tap15}
N 0 -590 0 -575 {lab=tap14}
N 0 -575 0 -560 {lab=tap14}
N 0 -500 0 -485 {lab=tap13}
N 0 -485 0 -470 {lab=tap13}
N 0 -410 0 -395 {lab=tap12}
N 0 -395 0 -380 {lab=tap12}
N 0 -320 0 -305 {lab=tap11}
N 0 -305 0 -290 {lab=tap11}
N 0 -230 0 -215 {lab=tap10}
N 0 -215 0 -200 {lab=tap10}
N 0 -140 0 -125 {lab=tap9}
N 0 -125 0 -110 {lab=tap9}
N 0 -50 0 -35 {lab=tap8}
N 0 -35 0 -20 {lab=tap8}
N 0 40 0 55 {lab=tap7}
N 0 55 0 70 {lab=tap7}
N 0 130 0 145 {lab=tap6}
N 0 145 0 160 {lab=tap6}
N 0 220 0 235 {lab=tap5}
N 0 235 0 250 {lab=tap5}
N 0 310 0 325 {lab=tap4}
N 0 325 0 340 {lab=tap4}
N 0 400 0 415 {lab=tap3}
N 0 415 0 430 {lab=tap3}
N 0 490 0 505 {lab=tap2}
N 0 505 0 520 {lab=tap2}
N 0 580 0 595 {lab=tap1}
N 0 595 0 610 {lab=tap1}
N 0 670 0 685 {lab=vrefn}
N 0 685 0 700 {lab=vrefn}
N 0 -830 0 -850 {lab=vrefp}
N 0 -850 -40 -850 {lab=vrefp}
N -40 -850 -40 -755 {lab=vrefp}
N -40 -755 0 -755 {lab=vrefp}
N 0 760 0 780 {lab=vrefn}
N 0 780 -40 780 {lab=vrefn}
N -40 780 -40 685 {lab=vrefn}
N -40 685 0 685 {lab=vrefn}
N -40 -755 -140 -755 {lab=vrefp}
N -40 685 -140 685 {lab=vrefn}
N 0 -665 -60 -665 {lab=tap15}
N -60 -665 -140 -665 {lab=tap15}
N -60 -605 -300 -605 {lab=avss}
N 0 -575 -60 -575 {lab=tap14}
N -60 -575 -140 -575 {lab=tap14}
N -60 -515 -300 -515 {lab=avss}
N 0 -485 -60 -485 {lab=tap13}
N -60 -485 -140 -485 {lab=tap13}
N -60 -425 -300 -425 {lab=avss}
N 0 -395 -60 -395 {lab=tap12}
N -60 -395 -140 -395 {lab=tap12}
N -60 -335 -300 -335 {lab=avss}
N 0 -305 -60 -305 {lab=tap11}
N -60 -305 -140 -305 {lab=tap11}
N -60 -245 -300 -245 {lab=avss}
N 0 -215 -60 -215 {lab=tap10}
N -60 -215 -140 -215 {lab=tap10}
N -60 -155 -300 -155 {lab=avss}
N 0 -125 -60 -125 {lab=tap9}
N -60 -125 -140 -125 {lab=tap9}
N -60 -65 -300 -65 {lab=avss}
N 0 -35 -60 -35 {lab=tap8}
N -60 -35 -140 -35 {lab=tap8}
N -60 25 -300 25 {lab=avss}
N 0 55 -60 55 {lab=tap7}
N -60 55 -140 55 {lab=tap7}
N -60 115 -300 115 {lab=avss}
N 0 145 -60 145 {lab=tap6}
N -60 145 -140 145 {lab=tap6}
N -60 205 -300 205 {lab=avss}
N 0 235 -60 235 {lab=tap5}
N -60 235 -140 235 {lab=tap5}
N -60 295 -300 295 {lab=avss}
N 0 325 -60 325 {lab=tap4}
N -60 325 -140 325 {lab=tap4}
N -60 385 -300 385 {lab=avss}
N 0 415 -60 415 {lab=tap3}
N -60 415 -140 415 {lab=tap3}
N -60 475 -300 475 {lab=avss}
N 0 505 -60 505 {lab=tap2}
N -60 505 -140 505 {lab=tap2}
N -60 565 -300 565 {lab=avss}
N 0 595 -60 595 {lab=tap1}
N -60 595 -140 595 {lab=tap1}
N -60 655 -300 655 {lab=avss}
N -300 -605 -300 -515 {lab=avss}
N -300 -515 -300 -425 {lab=avss}
N -300 -425 -300 -335 {lab=avss}
N -300 -335 -300 -245 {lab=avss}
N -300 -245 -300 -155 {lab=avss}
N -300 -155 -300 -65 {lab=avss}
N -300 -65 -300 25 {lab=avss}
N -300 25 -300 115 {lab=avss}
N -300 115 -300 205 {lab=avss}
N -300 205 -300 295 {lab=avss}
N -300 295 -300 385 {lab=avss}
N -300 385 -300 475 {lab=avss}
N -300 475 -300 565 {lab=avss}
N -300 565 -300 655 {lab=avss}
N -300 655 -300 785 {lab=avss}
T {segments 8 x 3.71 um rppd, 125 ohm each, a quarter of the first ladder's resistance, which cuts the input pairs' kick on the taps by four} -360 -950 0 0 0.25 0.25 {}
T {end dummies keep the first and last segments in the same surroundings as the rest} 150 -822 0 0 0.25 0.25 {}
T {wire load per tap: about 5 fF of metal to the comparator unit} -360 -910 0 0 0.25 0.25 {}
