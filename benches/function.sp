pucbandgap function at code 16
.include $ROOT/spice/pucbandgap.spice

* supply ramp through the board resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 pucbandgap

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.option savecurrents=0
.save v(vref) v(vdd) i(vsense1) i(vsense2) v(xdut.xcore.p3) v(xdut.xcore.vref) v(xdut.xcore.pb1)
.save @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xcore.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set num_threads=1
tran 0.1u 150u
meas tran vref_mean avg v(vref) from=130u to=150u
meas tran i1 avg i(vsense1) from=130u to=150u
meas tran i2 avg i(vsense2) from=130u to=150u

* the loop must run: I1 copy above half its nominal 1 uA
if i1 > 0.5e-6
  echo "vref = $&vref_mean"
else
  echo "vref = failed"
end
let ua1 = i1 * 1e6
let ua2 = i2 * 1e6

echo "iptat_ua = $&ua1"
echo "iptat_ua = $&ua2"

* print headroom of the mirror and loop devices
meas tran mp3_vds avg @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vds] from=130u to=150u
meas tran mp3_vdsat avg @m.xdut.xcore.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=130u to=150u
meas tran mpb1a_vds avg @m.xdut.xcore.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[vds] from=130u to=150u
meas tran mpb1a_vdsat avg @m.xdut.xcore.xmpb1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=130u to=150u
meas tran mp2_vds avg @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds] from=130u to=150u
meas tran mp2_vdsat avg @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=130u to=150u
meas tran mp2c_vds avg @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_g5v0d10v5[vds] from=130u to=150u
meas tran mp2c_vdsat avg @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=130u to=150u
meas tran mn1a_vds avg @m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vds] from=130u to=150u
meas tran mn1a_vdsat avg @m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat] from=130u to=150u
meas tran mn1c_vds avg @m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_g5v0d10v5[vds] from=130u to=150u
meas tran mn1c_vdsat avg @m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_g5v0d10v5[vdsat] from=130u to=150u
.endc
.end
