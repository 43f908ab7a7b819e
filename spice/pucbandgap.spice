* pucbandgap top level

.subckt pucbandgap vdd vss vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0
* core, with MN1's gate joined to vn
xcore vdd vss vp vpc vn vn vnc vref iptat1 iptat2 b4 b3 b2 b1 b0 pucbandgap_core

* cascode bias
xbias vdd vss vp vpc vnc pucbandgap_bias

* start-up
xstartup vdd vss vn vp vpc vnc pucbandgap_startup

* trim inverters
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 b4 b3 b2 b1 b0 pucbandgap_trim
.ends
