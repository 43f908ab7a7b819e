v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pucbandgap start-up} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -100 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 160 -100 0 0 {name=p3 lab=vn}
C {devices/iopin.sym} 240 -100 0 0 {name=p4 lab=vp}
C {devices/iopin.sym} 320 -100 0 0 {name=p5 lab=vpc}
C {devices/iopin.sym} 400 -100 0 0 {name=p6 lab=vnc}
T {weak pull-up, about 0.1 uA at 3.3 V} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l14 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MU5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 20 530 0 0 {name=l18 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MU6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MU7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} 20 730 0 0 {name=l26 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} -20 700 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MU8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l29 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} 20 830 0 0 {name=l30 sig_type=std_logic lab=u8}
C {devices/lab_pin.sym} -20 800 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MU9 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l33 sig_type=std_logic lab=u8}
C {devices/lab_pin.sym} 20 930 0 0 {name=l34 sig_type=std_logic lab=u9}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MU10 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l37 sig_type=std_logic lab=u9}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l38 sig_type=std_logic lab=u10}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MU11 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l41 sig_type=std_logic lab=u10}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l42 sig_type=std_logic lab=u11}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MU12 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l45 sig_type=std_logic lab=u11}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l46 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {Six stacked devices left the injector on above 4 V, so the stack is twelve long.} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MSa W=60 L=7.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 530 0 0 {name=l50 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 380 500 0 0 {name=l51 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {replica of MN2, trips near the running vn at every corner} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MSb W=60 L=7.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l53 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 530 0 0 {name=l54 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 780 500 0 0 {name=l55 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {second replica unit} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 700 0 0 {name=QS model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l57 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 380 700 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 730 0 0 {name=l59 sig_type=std_logic lab=vss}
T {own pnp unit, as Q2 under MN2} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MI1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l60 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l61 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 380 200 0 0 {name=l62 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {injector on vp, source on ns so its gate drive is zero once running} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MI2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l64 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 200 0 0 {name=l67 sig_type=std_logic lab=vss}
T {injector on vpc, opens the cascodes when vpc starts at vdd} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MI3 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l69 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l71 sig_type=std_logic lab=vss}
T {follower lifts vnc, whose large MN1C gate the bias stack charges too slowly} 1260 180 0 0 0.2 0.2 {}
