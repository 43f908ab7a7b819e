pucbandgap supply edges between 3.0 V and 5.5 V
.include $ROOT/spice/pucbandgap.spice

* Ramp to 3.0 V, rise to 5.5 V in 1 us at 100 us, fall back to 3.0 V in 1 us at 250 us.
* The levels are the ends of the supply range, so this bench does not use the corner's vdd.
vsupply supply 0 pwl(0 0 10u 3.0 100u 3.0 101u 5.5 250u 5.5 251u 3.0)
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

.save v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 450u 0 0.1u

* running before each edge
meas tran i1_before find i(vsense1) at=99u
meas tran vref_before find v(vref) at=99u
meas tran i1_high find i(vsense1) at=249u

* settled levels before the fall and at the end
meas tran final_high avg v(vref) from=200u to=250u
meas tran final avg v(vref) from=400u to=450u
meas tran i1_end find i(vsense1) at=450u
meas tran vref_end find v(vref) at=450u
meas tran i1_low min i(vsense1) from=250u to=450u

* largest excursion from the settled level after each edge
let rising = (time ge 100u) and (time lt 250u)
let falling = time ge 250u
let rise_mv = vecmax(abs(v(vref) - final_high) * rising) * 1000
let fall_mv = vecmax(abs(v(vref) - final) * falling) * 1000

* settle time after each edge: last sample outside 1 % of the settled level
let out_high = ((v(vref) gt final_high * 1.01) or (v(vref) lt final_high * 0.99)) and rising
let out_low = ((v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)) and falling
let rise_settle = vecmax(time * out_high) * 1e6 - 100
let fall_settle = vecmax(time * out_low) * 1e6 - 250
if rise_settle < 0
  let rise_settle = 0
end
if fall_settle < 0
  let fall_settle = 0
end
echo "before the rise: vref $&vref_before V, I1 $&i1_before A"
echo "rise: excursion $&rise_mv mV, settled $&final_high V after $&rise_settle us"
echo "fall: excursion $&fall_mv mV, lowest I1 $&i1_low A, at 450 us vref $&vref_end V, I1 $&i1_end A"

* the figures stand only for a loop that runs before each edge and in range at the end
if (i1_before > 0.5e-6) and (i1_high > 0.5e-6) and (i1_end > 0.5e-6) and (vref_end > 1.10) and (vref_end < 1.30)
  echo "step_settle_us = $&rise_settle"
  echo "step_settle_us = $&fall_settle"
  echo "edge_mv = $&rise_mv"
  echo "edge_mv = $&fall_mv"
else
  echo "step_settle_us = failed"
  echo "edge_mv = failed"
end
.endc
.end
