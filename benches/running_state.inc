* Starting guesses near the running state
* Taken from the operating point at tt and 27 C. They help an analysis that solves its
* operating point from scratch (noise, dc temp) to converge without gmin stepping, and
* fix no node, so each bench still checks that the loop runs.
.nodeset v(xdut.vp)={vdd-1.53} v(xdut.vpc)={vdd-2.16} v(xdut.vn)=1.68 v(xdut.vnc)=2.48 v(vref)=1.21
.nodeset v(xdut.xcore.na)=0.68 v(xdut.xcore.nb)=0.68 v(xdut.xcore.e1)=0.64 v(xdut.xcore.a1)=1.17
.nodeset v(xdut.xbias.ng)=1.08 v(xdut.xstartup.s)=0.62 v(xdut.xstartup.ns)=0.61
.nodeset v(xdut.xstartup.nb)=0.88 v(xdut.xstartup.pm)={vdd-1.22}
