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

.save v(vref) v(vdd) i(vsense1) i(vsense2) v(xdut.vp) v(xdut.vpc) v(xdut.vn) v(xdut.vnc)
.save v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.pb1) v(xdut.xcore.a1) v(xdut.xcore.na)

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

* Print the headroom from net voltages, because the extracted core has no device probes.
* Saturation voltages are compared in a schematic run.
let mp3_vsd = v(vdd) - v(xdut.xcore.p3)
let mpb1_vsd = v(vdd) - v(xdut.xcore.pb1)
let mp2_vsd = v(vdd) - v(xdut.xcore.p2)
let mp2c_vsd = v(xdut.xcore.p2) - v(xdut.vn)
let mn1_vds = v(xdut.xcore.a1) - v(xdut.xcore.na)
let mn1c_vds = v(xdut.vp) - v(xdut.xcore.a1)
meas tran mp3_vsd_avg avg mp3_vsd from=130u to=150u
meas tran mpb1_vsd_avg avg mpb1_vsd from=130u to=150u
meas tran mp2_vsd_avg avg mp2_vsd from=130u to=150u
meas tran mp2c_vsd_avg avg mp2c_vsd from=130u to=150u
meas tran mn1_vds_avg avg mn1_vds from=130u to=150u
meas tran mn1c_vds_avg avg mn1c_vds from=130u to=150u
meas tran vpc_avg avg v(xdut.vpc) from=130u to=150u
meas tran vnc_avg avg v(xdut.vnc) from=130u to=150u

* mirror and pair headroom, for a running loop only
if i1 > 0.5e-6
  echo "mirror_vsd = $&mp2_vsd_avg"
  echo "mirror_vsd = $&mp3_vsd_avg"
  echo "mn1_vds = $&mn1_vds_avg"
else
  echo "mirror_vsd = failed"
  echo "mn1_vds = failed"
end
.endc
.end
