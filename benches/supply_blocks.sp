pucbandgap supply current by block
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice

* supply ramp through the board resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k
ren vdd en 10k

* the top level's blocks, each fed through a sense source of its own
vcore vdd vdd_core 0
vbias vdd vdd_bias 0
vstartup vdd vdd_startup 0
vtrim vdd vdd_trim 0
venable vdd vdd_enable 0
xcore vdd_core 0 vp vpc vn vn vnc vref iptat1 iptat2 b4 b3 b2 b1 b0 pd pucbandgap_core
xbias vdd_bias 0 vp vpc vnc pucbandgap_bias
xstartup vdd_startup 0 vn vp vpc vnc pd pdb pucbandgap_startup
xtrim vdd_trim 0 trim4 trim3 trim2 trim1 trim0 b4 b3 b2 b1 b0 pucbandgap_trim
xenable vdd_enable 0 en pd pdb pucbandgap_enable

* estimated wire loads, as in the top level
cwvp vp 0 20f
cwvpc vpc 0 20f
cwvn vn 0 20f
cwvnc vnc 0 20f
cwvref vref 0 10f
cwpd pd 0 20f
cwpdb pdb 0 20f

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.save i(vsupply) i(vcore) i(vbias) i(vstartup) i(vtrim) i(venable) i(vsense1) i(vsense2) v(vref)

.control
set num_threads=1
tran 0.1u 200u

* average each block over the settled tail, PTAT outputs out of the core's share
meas tran total avg i(vsupply) from=150u to=200u
meas tran core avg i(vcore) from=150u to=200u
meas tran bias avg i(vbias) from=150u to=200u
meas tran startup avg i(vstartup) from=150u to=200u
meas tran trim avg i(vtrim) from=150u to=200u
meas tran enable avg i(venable) from=150u to=200u
meas tran i1 avg i(vsense1) from=150u to=200u
meas tran i2 avg i(vsense2) from=150u to=200u
meas tran vref_end avg v(vref) from=150u to=200u

* print the shares in uA, for a running loop only
let loop_ua = (core - i1 - i2) * 1e6
let bias_ua = bias * 1e6
let startup_ua = startup * 1e6
let trim_ua = trim * 1e6
let enable_ua = enable * 1e6
let total_ua = (-total - i1 - i2) * 1e6
echo "vref $&vref_end V, I1 copy $&i1 A"
if i1 > 0.5e-6
  echo "block_loop_ua = $&loop_ua"
  echo "block_bias_ua = $&bias_ua"
  echo "block_startup_ua = $&startup_ua"
  echo "block_trim_ua = $&trim_ua"
  echo "block_enable_ua = $&enable_ua"
  echo "block_total_ua = $&total_ua"
else
  echo "block_total_ua = failed"
end
.endc
.end
