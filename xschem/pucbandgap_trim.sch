v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pucbandgap trim inverters} 0 -200 0 0 0.5 0.5 {}
T {A 1 on a trim pin pulls its bypass gate low, so its R2 segment is in series.} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -100 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 160 -100 0 0 {name=p3 lab=trim4}
C {devices/iopin.sym} 240 -100 0 0 {name=p4 lab=trim3}
C {devices/iopin.sym} 320 -100 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} 400 -100 0 0 {name=p6 lab=trim1}
C {devices/iopin.sym} 480 -100 0 0 {name=p7 lab=trim0}
C {devices/iopin.sym} 560 -100 0 0 {name=p8 lab=b4}
C {devices/iopin.sym} 640 -100 0 0 {name=p9 lab=b3}
C {devices/iopin.sym} 720 -100 0 0 {name=p10 lab=b2}
C {devices/iopin.sym} 800 -100 0 0 {name=p11 lab=b1}
C {devices/iopin.sym} 880 -100 0 0 {name=p12 lab=b0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MP4 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {static logic, so drive is uncritical; the other four inverters are the same} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN4 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {L=4 keeps its thermal noise positive when fully on (the kit reads negative below L=2)} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MP3 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l10 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MN3 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l13 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l15 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MP2 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l19 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 820 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MN2 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l21 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l23 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=MP1 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l27 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MN1 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=MP0 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l34 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l35 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MN0 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l39 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=vss}
