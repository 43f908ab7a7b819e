* pucbandgap top level

.subckt pucbandgap vdd vss vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en
* core, with MN1's gate joined to vn
xcore vdd vss vp vpc vn vn vnc vref iptat1 iptat2 b4 b3 b2 b1 b0 pd pucbandgap_core

* cascode bias
xbias vdd vss vp vpc vnc pucbandgap_bias

* start-up and power-down switches
xstartup vdd vss vn vp vpc vnc pd pdb pucbandgap_startup

* trim inverters
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 b4 b3 b2 b1 b0 pucbandgap_trim

* enable buffer
xenable vdd vss en pd pdb pucbandgap_enable

* estimated wire loads between the blocks
* No extraction covers the top-level wiring, so each net gets about 0.13 fF/um of
* metal2: 150 um from the core to the bias and start-up blocks, 80 um to the trim
* block and the vref pin, and 150 um from the enable buffer to the core and the
* start-up.
cwvp vp vss 20f
cwvpc vpc vss 20f
cwvn vn vss 20f
cwvnc vnc vss 20f
cwb4 b4 vss 10f
cwb3 b3 vss 10f
cwb2 b2 vss 10f
cwb1 b1 vss 10f
cwb0 b0 vss 10f
cwvref vref vss 10f
cwpd pd vss 20f
cwpdb pdb vss 20f
.ends
