v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pucbandgap cascode bias} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -100 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 160 -100 0 0 {name=p3 lab=vp}
C {devices/iopin.sym} 240 -100 0 0 {name=p4 lab=vpc}
C {devices/iopin.sym} 320 -100 0 0 {name=p5 lab=vnc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MPS W=5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {half a stacked unit, so about 1 uA, which places vpc} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPSC W=6 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, same VSD as the core units} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MNS W=2 L=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 530 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {mirror input} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MNM W=2 L=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l13 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 420 530 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 500 0 0 {name=l15 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 500 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sinks the feed current from the vpc diode} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MPD W=0.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 380 100 0 0 {name=l19 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak diode, places vpc for the stacked mirror's headroom at ss_cold} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MPN W=5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l22 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {half a stacked unit, about 1 uA into the vnc stack} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MPNC W=6 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {cascode} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MND W=0.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l29 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 820 530 0 0 {name=l30 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l32 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 820 500 0 0 {name=l33 sig_type=std_logic lab=vss}
T {weak device lifts vnc so MN1 keeps 0.15 V under MN1C at ss_cold} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 700 0 0 {name=QN model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 700 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 730 0 0 {name=l36 sig_type=std_logic lab=vss}
T {one pnp unit under the vnc diode} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=DMPa W=5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {mirror row end} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=DMPb W=5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror row end} 1660 80 0 0 0.2 0.2 {}
