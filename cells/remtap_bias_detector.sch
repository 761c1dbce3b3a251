v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -700 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1500 -650 0 1 {name=p2 lab=avss}
C {iopin.sym} -1500 -600 0 1 {name=p3 lab=dvdd}
C {iopin.sym} -1500 -550 0 1 {name=p4 lab=dvss}
C {iopin.sym} -1500 -500 0 1 {name=p5 lab=ibias}
C {iopin.sym} -1500 -450 0 1 {name=p6 lab=vbn}
C {iopin.sym} -1500 -400 0 1 {name=p7 lab=vbp}
C {iopin.sym} 1780 -350 0 0 {name=p8 lab=bias_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -500 0 0 {name=Mpin_source l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 -580 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -640 -500 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -760 -500 0 0 {name=l3 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -300 0 0 {name=Mpin_copy l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -640 -300 0 1 {name=l4 lab=avss}
C {lab_pin.sym} -760 -300 0 0 {name=l5 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -120 0 0 {name=Mpin_diode l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 -40 0 1 {name=l6 lab=avss}
C {lab_pin.sym} -640 -120 0 1 {name=l7 lab=avss}
C {lab_wire.sym} -680 -210 0 1 {name=l8 lab=pin_diode}
C {lab_wire.sym} -680 -400 0 1 {name=l9 lab=pin_sense}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -500 0 0 {name=Mpin_inverter_p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -200 0 0 {name=Mpin_inverter_n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -580 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} -440 -500 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} -480 -120 0 1 {name=l12 lab=avss}
C {lab_pin.sym} -440 -200 0 1 {name=l13 lab=avss}
C {lab_wire.sym} -400 -640 0 0 {name=l14 lab=pin_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Mreference l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -580 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 60 -500 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} -60 -500 0 0 {name=l17 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mline_copy l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -120 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 60 -200 0 1 {name=l19 lab=avss}
C {lab_pin.sym} -60 -200 0 0 {name=l20 lab=vbn}
C {lab_wire.sym} 20 -350 0 1 {name=l21 lab=line_sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=Mline_inverter_p l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=Mline_inverter_n l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -580 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 260 -500 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 220 -120 0 1 {name=l24 lab=avss}
C {lab_pin.sym} 260 -200 0 1 {name=l25 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=Mnand_line_p l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -500 0 1 {name=Mnand_pin_p l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -580 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 620 -580 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 460 -500 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} 580 -500 0 0 {name=l29 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -320 0 1 {name=Mnand_pin_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Mnand_line_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -320 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 560 -200 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 520 -120 0 1 {name=l32 lab=avss}
C {lab_wire.sym} 280 -350 0 1 {name=l33 lab=line_ok}
C {lab_wire.sym} 740 -440 0 1 {name=l34 lab=lost}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=Mpresent_p l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=Mpresent_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -580 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 860 -500 0 1 {name=l36 lab=avdd}
C {lab_pin.sym} 820 -120 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 860 -200 0 1 {name=l38 lab=avss}
C {lab_wire.sym} 900 -350 0 1 {name=l39 lab=present}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -500 0 0 {name=Mshift_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=Mshift_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -580 0 1 {name=l40 lab=dvdd}
C {lab_pin.sym} 1100 -500 0 1 {name=l41 lab=dvdd}
C {lab_pin.sym} 1060 -120 0 1 {name=l42 lab=dvss}
C {lab_pin.sym} 1100 -200 0 1 {name=l43 lab=dvss}
C {lab_wire.sym} 1140 -350 0 1 {name=l44 lab=absent}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -500 0 0 {name=Moutput_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -200 0 0 {name=Moutput_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -580 0 1 {name=l45 lab=dvdd}
C {lab_pin.sym} 1340 -500 0 1 {name=l46 lab=dvdd}
C {lab_pin.sym} 1300 -120 0 1 {name=l47 lab=dvss}
C {lab_pin.sym} 1340 -200 0 1 {name=l48 lab=dvss}
T {0.6/2 on vbp: a twentieth of a P line source, 0.55 to 0.6 uA while vbp holds} -780 -546 0 1 0.2 0.2 {}
T {0.5/2 on ibias: 2.7 to 3 uA with Mpin_diode at the nominal bias} -780 -346 0 1 0.2 0.2 {}
T {4/2: wide, so pin_sense sits at 0.54 to 0.76 V and the pin inverter draws 0.16 to 0.27 uA} -780 -166 0 1 0.2 0.2 {}
T {0.3/1 pair: a small load on pin_sense} -560 -60 0 0 0.2 0.2 {}
T {0.3/60 at avss: 0.29 to 0.81 uA over the corners, so bias_ok trips at 0.22 to 0.47 of ibias} -40 -626 0 0 0.2 0.2 {}
T {0.5/2: a tenth of the N line replica, 1 uA at the nominal bias} -40 -96 0 0 0.2 0.2 {}
T {0.3/1 pair: a small load on line_sense} 160 -60 0 0 0.2 0.2 {}
T {0.5/0.4 and 0.5/0.45: logic at avdd} 380 -60 0 0 0.2 0.2 {}
T {0.5/0.4 and 0.5/0.45} 780 -60 0 0 0.2 0.2 {}
T {2/0.4: about 0.25 V of overdrive at ss_cold and 1.08 V} 1000 -616 0 0 0.2 0.2 {}
T {0.5/0.45: its gate swings to avdd} 1000 -60 0 0 0.2 0.2 {}
T {2/0.4 and 1/0.45: edges of 1 ns into 10 fF at 1.08 V} 1240 -60 0 0 0.2 0.2 {}
T {bias_ok is high while the vbn copy beats Mreference and the ibias copy beats the vbp copy.} -1500 40 0 0 0.2 0.2 {}
T {The pin path drops bias_ok about 25 ns after ibias stops. The vbn copy alone would hold it high for 420 to 530 ns, because vbp and vbn relax only through their own replica diodes.} -1500 70 0 0 0.2 0.2 {}
T {The two inverters on dvdd keep bias_ok low while avdd is off.} -1500 100 0 0 0.2 0.2 {}
T {No hysteresis: a fall only restarts the ready count, and the lines move slowly.} -1500 130 0 0 0.2 0.2 {}
N -680 -530 -680 -580 {lab=avdd}
N -680 -500 -640 -500 {lab=avdd}
N -720 -500 -760 -500 {lab=vbp}
N -680 -300 -640 -300 {lab=avss}
N -720 -300 -760 -300 {lab=ibias}
N -680 -90 -680 -40 {lab=avss}
N -680 -120 -640 -120 {lab=avss}
N -680 -270 -680 -210 {lab=pin_diode}
N -680 -210 -680 -150 {lab=pin_diode}
N -720 -120 -740 -120 {lab=pin_diode}
N -740 -120 -740 -210 {lab=pin_diode}
N -740 -210 -680 -210 {lab=pin_diode}
N -680 -470 -680 -400 {lab=pin_sense}
N -680 -400 -680 -330 {lab=pin_sense}
N -480 -530 -480 -580 {lab=avdd}
N -480 -500 -440 -500 {lab=avdd}
N -480 -170 -480 -120 {lab=avss}
N -480 -200 -440 -200 {lab=avss}
N -520 -500 -540 -500 {lab=pin_sense}
N -540 -500 -540 -400 {lab=pin_sense}
N -540 -400 -540 -200 {lab=pin_sense}
N -540 -200 -520 -200 {lab=pin_sense}
N -680 -400 -540 -400 {lab=pin_sense}
N -480 -470 -480 -350 {lab=pin_ok}
N -480 -350 -480 -230 {lab=pin_ok}
N -480 -350 -400 -350 {lab=pin_ok}
N -400 -350 -400 -640 {lab=pin_ok}
N -400 -640 700 -640 {lab=pin_ok}
N 700 -640 700 -500 {lab=pin_ok}
N 700 -500 660 -500 {lab=pin_ok}
N 700 -500 700 -320 {lab=pin_ok}
N 700 -320 560 -320 {lab=pin_ok}
N 20 -530 20 -580 {lab=avdd}
N 20 -500 60 -500 {lab=avdd}
N -20 -500 -60 -500 {lab=avss}
N 20 -170 20 -120 {lab=avss}
N 20 -200 60 -200 {lab=avss}
N -20 -200 -60 -200 {lab=vbn}
N 20 -470 20 -350 {lab=line_sense}
N 20 -350 20 -230 {lab=line_sense}
N 220 -530 220 -580 {lab=avdd}
N 220 -500 260 -500 {lab=avdd}
N 220 -170 220 -120 {lab=avss}
N 220 -200 260 -200 {lab=avss}
N 180 -500 160 -500 {lab=line_sense}
N 160 -500 160 -350 {lab=line_sense}
N 160 -350 160 -200 {lab=line_sense}
N 160 -200 180 -200 {lab=line_sense}
N 20 -350 160 -350 {lab=line_sense}
N 220 -470 220 -350 {lab=line_ok}
N 220 -350 220 -230 {lab=line_ok}
N 420 -530 420 -580 {lab=avdd}
N 620 -530 620 -580 {lab=avdd}
N 420 -500 460 -500 {lab=avdd}
N 620 -500 580 -500 {lab=avdd}
N 420 -470 420 -440 {lab=lost}
N 420 -440 520 -440 {lab=lost}
N 520 -440 620 -440 {lab=lost}
N 620 -440 620 -470 {lab=lost}
N 520 -440 520 -350 {lab=lost}
N 520 -320 480 -320 {lab=avss}
N 520 -290 520 -230 {lab=stack}
N 520 -200 560 -200 {lab=avss}
N 520 -170 520 -120 {lab=avss}
N 220 -350 280 -350 {lab=line_ok}
N 280 -350 340 -350 {lab=line_ok}
N 380 -500 340 -500 {lab=line_ok}
N 340 -500 340 -350 {lab=line_ok}
N 340 -350 340 -200 {lab=line_ok}
N 340 -200 480 -200 {lab=line_ok}
N 620 -440 740 -440 {lab=lost}
N 740 -440 760 -440 {lab=lost}
N 820 -530 820 -580 {lab=avdd}
N 820 -500 860 -500 {lab=avdd}
N 820 -170 820 -120 {lab=avss}
N 820 -200 860 -200 {lab=avss}
N 780 -500 760 -500 {lab=lost}
N 760 -500 760 -440 {lab=lost}
N 760 -440 760 -200 {lab=lost}
N 760 -200 780 -200 {lab=lost}
N 820 -470 820 -350 {lab=present}
N 820 -350 820 -230 {lab=present}
N 820 -350 900 -350 {lab=present}
N 900 -350 1000 -350 {lab=present}
N 1060 -530 1060 -580 {lab=dvdd}
N 1060 -500 1100 -500 {lab=dvdd}
N 1060 -170 1060 -120 {lab=dvss}
N 1060 -200 1100 -200 {lab=dvss}
N 1020 -500 1000 -500 {lab=present}
N 1000 -500 1000 -350 {lab=present}
N 1000 -350 1000 -200 {lab=present}
N 1000 -200 1020 -200 {lab=present}
N 1060 -470 1060 -350 {lab=absent}
N 1060 -350 1060 -230 {lab=absent}
N 1060 -350 1140 -350 {lab=absent}
N 1140 -350 1240 -350 {lab=absent}
N 1300 -530 1300 -580 {lab=dvdd}
N 1300 -500 1340 -500 {lab=dvdd}
N 1300 -170 1300 -120 {lab=dvss}
N 1300 -200 1340 -200 {lab=dvss}
N 1260 -500 1240 -500 {lab=absent}
N 1240 -500 1240 -350 {lab=absent}
N 1240 -350 1240 -200 {lab=absent}
N 1240 -200 1260 -200 {lab=absent}
N 1300 -470 1300 -350 {lab=bias_ok}
N 1300 -350 1300 -230 {lab=bias_ok}
N 1300 -350 1780 -350 {lab=bias_ok}
