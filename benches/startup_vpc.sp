pucbandgap start-up with the cascode bias held at the supply
.include $ROOT/spice/pucbandgap.spice

* supply already up, through the board resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

* enable pin held high through 10 kOhm
ren vdd en 10k

xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

* Start from the off state in which vp and vpc sit at the supply, so every mirror
* unit is cut off by its cascode. Every other node starts at 0 V, the start-up's
* sense node too, which adds the time its pull-up needs.
.ic v(vdd)={vdd} v(supply)={vdd} v(xdut.vp)={vdd} v(xdut.vpc)={vdd} v(xdut.vn)=0 v(xdut.vnc)=0 v(vref)=0

.save v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 400u 0 0.1u uic

* final value over the last 50 us
meas tran final avg v(vref) from=350u to=400u
meas tran i1_end find i(vsense1) at=400u
meas tran vref_end find v(vref) at=400u

* settle time: last sample outside 1 % of final
let outside = (v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)
let settle = vecmax(time * outside) * 1e6
echo "vref at 400 us $&vref_end V, I1 $&i1_end A"

* the figure stands only for a running loop in range
if (i1_end > 0.5e-6) and (vref_end > 1.10) and (vref_end < 1.30)
  echo "vpc_settle_us = $&settle"
else
  echo "vpc_settle_us = failed"
end
.endc
.end
