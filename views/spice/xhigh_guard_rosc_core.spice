* xhigh_guard_rosc_core, written by forge from the schematic of rosc_core; rebuilt by make views
* A clamp across every xhigh_po body, for the bias bench, which instances rosc_core as XDUT
Bclamp_xdut_xbias_xr1_xr0 xdut.xbias.xr1.xr0.x0.t1 xdut.xbias.xr1.xr0.x0.t2 I = max(v(xdut.xbias.xr1.xr0.x0.t1,xdut.xbias.xr1.xr0.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr0.x0.t1,xdut.xbias.xr1.xr0.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr1 xdut.xbias.xr1.xr1.x0.t1 xdut.xbias.xr1.xr1.x0.t2 I = max(v(xdut.xbias.xr1.xr1.x0.t1,xdut.xbias.xr1.xr1.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr1.x0.t1,xdut.xbias.xr1.xr1.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr2 xdut.xbias.xr1.xr2.x0.t1 xdut.xbias.xr1.xr2.x0.t2 I = max(v(xdut.xbias.xr1.xr2.x0.t1,xdut.xbias.xr1.xr2.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr2.x0.t1,xdut.xbias.xr1.xr2.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr3 xdut.xbias.xr1.xr3.x0.t1 xdut.xbias.xr1.xr3.x0.t2 I = max(v(xdut.xbias.xr1.xr3.x0.t1,xdut.xbias.xr1.xr3.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr3.x0.t1,xdut.xbias.xr1.xr3.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr4 xdut.xbias.xr1.xr4.x0.t1 xdut.xbias.xr1.xr4.x0.t2 I = max(v(xdut.xbias.xr1.xr4.x0.t1,xdut.xbias.xr1.xr4.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr4.x0.t1,xdut.xbias.xr1.xr4.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr5 xdut.xbias.xr1.xr5.x0.t1 xdut.xbias.xr1.xr5.x0.t2 I = max(v(xdut.xbias.xr1.xr5.x0.t1,xdut.xbias.xr1.xr5.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr5.x0.t1,xdut.xbias.xr1.xr5.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr6 xdut.xbias.xr1.xr6.x0.t1 xdut.xbias.xr1.xr6.x0.t2 I = max(v(xdut.xbias.xr1.xr6.x0.t1,xdut.xbias.xr1.xr6.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr6.x0.t1,xdut.xbias.xr1.xr6.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr7 xdut.xbias.xr1.xr7.x0.t1 xdut.xbias.xr1.xr7.x0.t2 I = max(v(xdut.xbias.xr1.xr7.x0.t1,xdut.xbias.xr1.xr7.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr7.x0.t1,xdut.xbias.xr1.xr7.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr8 xdut.xbias.xr1.xr8.x0.t1 xdut.xbias.xr1.xr8.x0.t2 I = max(v(xdut.xbias.xr1.xr8.x0.t1,xdut.xbias.xr1.xr8.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr8.x0.t1,xdut.xbias.xr1.xr8.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr9 xdut.xbias.xr1.xr9.x0.t1 xdut.xbias.xr1.xr9.x0.t2 I = max(v(xdut.xbias.xr1.xr9.x0.t1,xdut.xbias.xr1.xr9.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr9.x0.t1,xdut.xbias.xr1.xr9.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr10 xdut.xbias.xr1.xr10.x0.t1 xdut.xbias.xr1.xr10.x0.t2 I = max(v(xdut.xbias.xr1.xr10.x0.t1,xdut.xbias.xr1.xr10.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr10.x0.t1,xdut.xbias.xr1.xr10.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xr11 xdut.xbias.xr1.xr11.x0.t1 xdut.xbias.xr1.xr11.x0.t2 I = max(v(xdut.xbias.xr1.xr11.x0.t1,xdut.xbias.xr1.xr11.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xr11.x0.t1,xdut.xbias.xr1.xr11.x0.t2)+20,0)
Bclamp_xdut_xbias_xr1_xdummy xdut.xbias.xr1.xdummy.x0.t1 xdut.xbias.xr1.xdummy.x0.t2 I = max(v(xdut.xbias.xr1.xdummy.x0.t1,xdut.xbias.xr1.xdummy.x0.t2)-20,0)+min(v(xdut.xbias.xr1.xdummy.x0.t1,xdut.xbias.xr1.xdummy.x0.t2)+20,0)
Bclamp_xdut_xrail_xrf xdut.xrail.xrf.x0.t1 xdut.xrail.xrf.x0.t2 I = max(v(xdut.xrail.xrf.x0.t1,xdut.xrail.xrf.x0.t2)-20,0)+min(v(xdut.xrail.xrf.x0.t1,xdut.xrail.xrf.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr0 xdut.xth.xrth.xr0.x0.t1 xdut.xth.xrth.xr0.x0.t2 I = max(v(xdut.xth.xrth.xr0.x0.t1,xdut.xth.xrth.xr0.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr0.x0.t1,xdut.xth.xrth.xr0.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr1 xdut.xth.xrth.xr1.x0.t1 xdut.xth.xrth.xr1.x0.t2 I = max(v(xdut.xth.xrth.xr1.x0.t1,xdut.xth.xrth.xr1.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr1.x0.t1,xdut.xth.xrth.xr1.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr2 xdut.xth.xrth.xr2.x0.t1 xdut.xth.xrth.xr2.x0.t2 I = max(v(xdut.xth.xrth.xr2.x0.t1,xdut.xth.xrth.xr2.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr2.x0.t1,xdut.xth.xrth.xr2.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr3 xdut.xth.xrth.xr3.x0.t1 xdut.xth.xrth.xr3.x0.t2 I = max(v(xdut.xth.xrth.xr3.x0.t1,xdut.xth.xrth.xr3.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr3.x0.t1,xdut.xth.xrth.xr3.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr4 xdut.xth.xrth.xr4.x0.t1 xdut.xth.xrth.xr4.x0.t2 I = max(v(xdut.xth.xrth.xr4.x0.t1,xdut.xth.xrth.xr4.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr4.x0.t1,xdut.xth.xrth.xr4.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr5 xdut.xth.xrth.xr5.x0.t1 xdut.xth.xrth.xr5.x0.t2 I = max(v(xdut.xth.xrth.xr5.x0.t1,xdut.xth.xrth.xr5.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr5.x0.t1,xdut.xth.xrth.xr5.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr6 xdut.xth.xrth.xr6.x0.t1 xdut.xth.xrth.xr6.x0.t2 I = max(v(xdut.xth.xrth.xr6.x0.t1,xdut.xth.xrth.xr6.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr6.x0.t1,xdut.xth.xrth.xr6.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr7 xdut.xth.xrth.xr7.x0.t1 xdut.xth.xrth.xr7.x0.t2 I = max(v(xdut.xth.xrth.xr7.x0.t1,xdut.xth.xrth.xr7.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr7.x0.t1,xdut.xth.xrth.xr7.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr8 xdut.xth.xrth.xr8.x0.t1 xdut.xth.xrth.xr8.x0.t2 I = max(v(xdut.xth.xrth.xr8.x0.t1,xdut.xth.xrth.xr8.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr8.x0.t1,xdut.xth.xrth.xr8.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xr9 xdut.xth.xrth.xr9.x0.t1 xdut.xth.xrth.xr9.x0.t2 I = max(v(xdut.xth.xrth.xr9.x0.t1,xdut.xth.xrth.xr9.x0.t2)-20,0)+min(v(xdut.xth.xrth.xr9.x0.t1,xdut.xth.xrth.xr9.x0.t2)+20,0)
Bclamp_xdut_xth_xrth_xdummy xdut.xth.xrth.xdummy.x0.t1 xdut.xth.xrth.xdummy.x0.t2 I = max(v(xdut.xth.xrth.xdummy.x0.t1,xdut.xth.xrth.xdummy.x0.t2)-20,0)+min(v(xdut.xth.xrth.xdummy.x0.t1,xdut.xth.xrth.xdummy.x0.t2)+20,0)
