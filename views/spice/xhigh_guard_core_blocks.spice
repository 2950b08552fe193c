* xhigh_guard_core_blocks, written by forge from the schematic of rosc_core; rebuilt by make views
* A clamp across every xhigh_po body, for the psrr bench, which instances rosc_core's blocks at its top level under their names in rosc_core
Bclamp_xbias_xr1_xr0 xbias.xr1.xr0.x0.t1 xbias.xr1.xr0.x0.t2 I = max(v(xbias.xr1.xr0.x0.t1,xbias.xr1.xr0.x0.t2)-20,0)+min(v(xbias.xr1.xr0.x0.t1,xbias.xr1.xr0.x0.t2)+20,0)
Bclamp_xbias_xr1_xr1 xbias.xr1.xr1.x0.t1 xbias.xr1.xr1.x0.t2 I = max(v(xbias.xr1.xr1.x0.t1,xbias.xr1.xr1.x0.t2)-20,0)+min(v(xbias.xr1.xr1.x0.t1,xbias.xr1.xr1.x0.t2)+20,0)
Bclamp_xbias_xr1_xr2 xbias.xr1.xr2.x0.t1 xbias.xr1.xr2.x0.t2 I = max(v(xbias.xr1.xr2.x0.t1,xbias.xr1.xr2.x0.t2)-20,0)+min(v(xbias.xr1.xr2.x0.t1,xbias.xr1.xr2.x0.t2)+20,0)
Bclamp_xbias_xr1_xr3 xbias.xr1.xr3.x0.t1 xbias.xr1.xr3.x0.t2 I = max(v(xbias.xr1.xr3.x0.t1,xbias.xr1.xr3.x0.t2)-20,0)+min(v(xbias.xr1.xr3.x0.t1,xbias.xr1.xr3.x0.t2)+20,0)
Bclamp_xbias_xr1_xr4 xbias.xr1.xr4.x0.t1 xbias.xr1.xr4.x0.t2 I = max(v(xbias.xr1.xr4.x0.t1,xbias.xr1.xr4.x0.t2)-20,0)+min(v(xbias.xr1.xr4.x0.t1,xbias.xr1.xr4.x0.t2)+20,0)
Bclamp_xbias_xr1_xr5 xbias.xr1.xr5.x0.t1 xbias.xr1.xr5.x0.t2 I = max(v(xbias.xr1.xr5.x0.t1,xbias.xr1.xr5.x0.t2)-20,0)+min(v(xbias.xr1.xr5.x0.t1,xbias.xr1.xr5.x0.t2)+20,0)
Bclamp_xbias_xr1_xdummy xbias.xr1.xdummy.x0.t1 xbias.xr1.xdummy.x0.t2 I = max(v(xbias.xr1.xdummy.x0.t1,xbias.xr1.xdummy.x0.t2)-20,0)+min(v(xbias.xr1.xdummy.x0.t1,xbias.xr1.xdummy.x0.t2)+20,0)
Bclamp_xrail_xrf xrail.xrf.x0.t1 xrail.xrf.x0.t2 I = max(v(xrail.xrf.x0.t1,xrail.xrf.x0.t2)-20,0)+min(v(xrail.xrf.x0.t1,xrail.xrf.x0.t2)+20,0)
Bclamp_xth_xrth_xr0 xth.xrth.xr0.x0.t1 xth.xrth.xr0.x0.t2 I = max(v(xth.xrth.xr0.x0.t1,xth.xrth.xr0.x0.t2)-20,0)+min(v(xth.xrth.xr0.x0.t1,xth.xrth.xr0.x0.t2)+20,0)
Bclamp_xth_xrth_xr1 xth.xrth.xr1.x0.t1 xth.xrth.xr1.x0.t2 I = max(v(xth.xrth.xr1.x0.t1,xth.xrth.xr1.x0.t2)-20,0)+min(v(xth.xrth.xr1.x0.t1,xth.xrth.xr1.x0.t2)+20,0)
Bclamp_xth_xrth_xr2 xth.xrth.xr2.x0.t1 xth.xrth.xr2.x0.t2 I = max(v(xth.xrth.xr2.x0.t1,xth.xrth.xr2.x0.t2)-20,0)+min(v(xth.xrth.xr2.x0.t1,xth.xrth.xr2.x0.t2)+20,0)
Bclamp_xth_xrth_xr3 xth.xrth.xr3.x0.t1 xth.xrth.xr3.x0.t2 I = max(v(xth.xrth.xr3.x0.t1,xth.xrth.xr3.x0.t2)-20,0)+min(v(xth.xrth.xr3.x0.t1,xth.xrth.xr3.x0.t2)+20,0)
Bclamp_xth_xrth_xr4 xth.xrth.xr4.x0.t1 xth.xrth.xr4.x0.t2 I = max(v(xth.xrth.xr4.x0.t1,xth.xrth.xr4.x0.t2)-20,0)+min(v(xth.xrth.xr4.x0.t1,xth.xrth.xr4.x0.t2)+20,0)
Bclamp_xth_xrth_xr5 xth.xrth.xr5.x0.t1 xth.xrth.xr5.x0.t2 I = max(v(xth.xrth.xr5.x0.t1,xth.xrth.xr5.x0.t2)-20,0)+min(v(xth.xrth.xr5.x0.t1,xth.xrth.xr5.x0.t2)+20,0)
Bclamp_xth_xrth_xr6 xth.xrth.xr6.x0.t1 xth.xrth.xr6.x0.t2 I = max(v(xth.xrth.xr6.x0.t1,xth.xrth.xr6.x0.t2)-20,0)+min(v(xth.xrth.xr6.x0.t1,xth.xrth.xr6.x0.t2)+20,0)
Bclamp_xth_xrth_xr7 xth.xrth.xr7.x0.t1 xth.xrth.xr7.x0.t2 I = max(v(xth.xrth.xr7.x0.t1,xth.xrth.xr7.x0.t2)-20,0)+min(v(xth.xrth.xr7.x0.t1,xth.xrth.xr7.x0.t2)+20,0)
Bclamp_xth_xrth_xr8 xth.xrth.xr8.x0.t1 xth.xrth.xr8.x0.t2 I = max(v(xth.xrth.xr8.x0.t1,xth.xrth.xr8.x0.t2)-20,0)+min(v(xth.xrth.xr8.x0.t1,xth.xrth.xr8.x0.t2)+20,0)
Bclamp_xth_xrth_xr9 xth.xrth.xr9.x0.t1 xth.xrth.xr9.x0.t2 I = max(v(xth.xrth.xr9.x0.t1,xth.xrth.xr9.x0.t2)-20,0)+min(v(xth.xrth.xr9.x0.t1,xth.xrth.xr9.x0.t2)+20,0)
Bclamp_xth_xrth_xdummy xth.xrth.xdummy.x0.t1 xth.xrth.xdummy.x0.t2 I = max(v(xth.xrth.xdummy.x0.t1,xth.xrth.xdummy.x0.t2)-20,0)+min(v(xth.xrth.xdummy.x0.t1,xth.xrth.xdummy.x0.t2)+20,0)
