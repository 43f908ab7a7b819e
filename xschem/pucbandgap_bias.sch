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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MPS1 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=f1a}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {three 4/20 in series, a quarter of one 5/20, about 0.28 uA} 60 80 0 0 0.2 0.2 {}
T {in the mirror units' model bin, so the copy tracks I1} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPS2 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=f1a}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {second of three} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MPS3 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l10 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {third of three} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MPSC W=1.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l13 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 730 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 700 0 0 {name=l15 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 20 700 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cascode, W/L cut to a quarter with the current} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNS W=1 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l17 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 930 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l19 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 900 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror input, W/L cut to a quarter with the current} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=MNM W=1 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l21 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 930 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l23 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sinks the feed of the vpc diode} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MPD1 W=0.5 L=9.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l26 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l27 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {four in series hold the density of a 0.5/10 diode} 660 80 0 0 0.2 0.2 {}
T {at a quarter of its current, so vpc stays put} 660 100 0 0 0.2 0.2 {}
T {9.5 um takes back the lower three's body effect} 660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MPD2 W=0.5 L=9.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l30 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l31 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {second of four} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=MPD3 W=0.5 L=9.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l33 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 620 530 0 0 {name=l34 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 580 500 0 0 {name=l35 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {third of four} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=MPD4 W=0.5 L=9.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l37 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 620 730 0 0 {name=l38 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 580 700 0 0 {name=l39 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 700 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {fourth of four} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=MPN1 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l42 sig_type=std_logic lab=f2a}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l43 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {vnc copy, same as MPS1 to MPS3} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPN2 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=f2a}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l46 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l47 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {second of three} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 500 0 0 {name=MPN3 W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l49 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l50 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l51 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {third of three} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=MPNC W=1.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l53 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l54 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l55 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {cascode, as MPSC} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MND1 W=0.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l57 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l58 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l59 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {four in series hold the density of a 0.5/12 diode} 1260 880 0 0 0.2 0.2 {}
T {at a quarter of its current, so vnc stays put} 1260 900 0 0 0.2 0.2 {}
T {and MN1 keeps its headroom at ss_cold} 1260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1100 0 0 {name=MND2 W=0.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l61 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l62 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l63 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {second of four} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1300 0 0 {name=MND3 W=0.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l65 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l66 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l67 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {third of four} 1260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MND4 W=0.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l69 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l70 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l71 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {fourth of four} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1700 0 0 {name=QN model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l73 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l75 sig_type=std_logic lab=vss}
T {one pnp unit under the vnc diode} 1260 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=DMPa W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {mirror row end} 1860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 100 0 0 {name=DMPb W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {mirror row end} 2460 80 0 0 0.2 0.2 {}
