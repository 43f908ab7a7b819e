v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pucbandgap enable buffer} 0 -200 0 0 0.5 0.5 {}
T {pd is high in power-down and pdb is the buffered en.} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -100 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 160 -100 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 240 -100 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} 320 -100 0 0 {name=p5 lab=pdb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MP1 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {trim inverter size, raises the 1 pF of kick-chain gates on pd in tens of ns} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN1 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {trim inverter size, pulls pd down within about 0.1 us and holds it low while running} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=MP2 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {trim inverter size, pdb carries only about 50 fF of PMOS gate} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MN2 W=0.84 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same as the first stage} 460 280 0 0 0.2 0.2 {}
