pucbandgap supply step from 5.5 V to 3.0 V
.include $ROOT/spice/pucbandgap.spice

* Ramp to 5.5 V, run, then fall to 3.0 V in 1 us at 150 us.
* The levels are the ends of the supply range, so this bench does not use the corner's vdd.
vsupply supply 0 pwl(0 0 10u 5.5 150u 5.5 151u 3.0)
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

.save v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 400u 0 0.1u

* running before the step
meas tran i1_before find i(vsense1) at=149u
meas tran vref_before find v(vref) at=149u

* final value over the last 50 us
meas tran final avg v(vref) from=350u to=400u
meas tran i1_end find i(vsense1) at=400u
meas tran vref_end find v(vref) at=400u
meas tran i1_low min i(vsense1) from=150u to=400u

* settle time after the step: last sample outside 1 % of final, from 150 us
let outside = ((v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)) and (time gt 150u)
let settle = vecmax(time * outside) * 1e6 - 150
if settle < 0
  let settle = 0
end
echo "before the step: vref $&vref_before V, I1 $&i1_before A"
echo "after the step: lowest I1 $&i1_low A; at 400 us vref $&vref_end V, I1 $&i1_end A"

* the figure stands only for a loop that ran before the step and runs in range at the end
if (i1_before > 0.5e-6) and (i1_end > 0.5e-6) and (vref_end > 1.10) and (vref_end < 1.30)
  echo "step_settle_us = $&settle"
else
  echo "step_settle_us = failed"
end
.endc
.end
