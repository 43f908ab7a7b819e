pucbandgap VREF at one trim code after a supply ramp
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice
.include $ROOT/spice/pucbandgap.spice

* supply ramp through the board resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* trim code, pins at the supply level through 10 kOhm
.param code=16
.include $ROOT/benches/trim_code.inc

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

.save v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 200u
meas tran vref_mean avg v(vref) from=180u to=200u
meas tran i1 avg i(vsense1) from=180u to=200u

* the loop must run: I1 copy above half its nominal 1 uA
echo "end of run: vref $&vref_mean V, I1 $&i1 A"
if i1 > 0.5e-6
  echo "vref = $&vref_mean"
else
  echo "vref = failed"
end
.endc
.end
