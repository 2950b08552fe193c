* xhigh_guard_rosc, written by forge from the schematic of rosc; rebuilt by make views
* A clamp across every xhigh_po body, for the loop benches, which instance rosc as XDUT
Bclamp_xdut_xcore_xbias_xr1_xr0 xdut.xcore.xbias.xr1.xr0.x0.t1 xdut.xcore.xbias.xr1.xr0.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr0.x0.t1,xdut.xcore.xbias.xr1.xr0.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr1 xdut.xcore.xbias.xr1.xr1.x0.t1 xdut.xcore.xbias.xr1.xr1.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr1.x0.t1,xdut.xcore.xbias.xr1.xr1.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr1.x0.t1,xdut.xcore.xbias.xr1.xr1.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr2 xdut.xcore.xbias.xr1.xr2.x0.t1 xdut.xcore.xbias.xr1.xr2.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr2.x0.t1,xdut.xcore.xbias.xr1.xr2.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr2.x0.t1,xdut.xcore.xbias.xr1.xr2.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr3 xdut.xcore.xbias.xr1.xr3.x0.t1 xdut.xcore.xbias.xr1.xr3.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr3.x0.t1,xdut.xcore.xbias.xr1.xr3.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr3.x0.t1,xdut.xcore.xbias.xr1.xr3.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr4 xdut.xcore.xbias.xr1.xr4.x0.t1 xdut.xcore.xbias.xr1.xr4.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr4.x0.t1,xdut.xcore.xbias.xr1.xr4.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr4.x0.t1,xdut.xcore.xbias.xr1.xr4.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr5 xdut.xcore.xbias.xr1.xr5.x0.t1 xdut.xcore.xbias.xr1.xr5.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr5.x0.t1,xdut.xcore.xbias.xr1.xr5.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr5.x0.t1,xdut.xcore.xbias.xr1.xr5.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr6 xdut.xcore.xbias.xr1.xr6.x0.t1 xdut.xcore.xbias.xr1.xr6.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr6.x0.t1,xdut.xcore.xbias.xr1.xr6.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr6.x0.t1,xdut.xcore.xbias.xr1.xr6.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr7 xdut.xcore.xbias.xr1.xr7.x0.t1 xdut.xcore.xbias.xr1.xr7.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr7.x0.t1,xdut.xcore.xbias.xr1.xr7.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr7.x0.t1,xdut.xcore.xbias.xr1.xr7.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr8 xdut.xcore.xbias.xr1.xr8.x0.t1 xdut.xcore.xbias.xr1.xr8.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr8.x0.t1,xdut.xcore.xbias.xr1.xr8.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr8.x0.t1,xdut.xcore.xbias.xr1.xr8.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr9 xdut.xcore.xbias.xr1.xr9.x0.t1 xdut.xcore.xbias.xr1.xr9.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr9.x0.t1,xdut.xcore.xbias.xr1.xr9.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr9.x0.t1,xdut.xcore.xbias.xr1.xr9.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr10 xdut.xcore.xbias.xr1.xr10.x0.t1 xdut.xcore.xbias.xr1.xr10.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr10.x0.t1,xdut.xcore.xbias.xr1.xr10.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr10.x0.t1,xdut.xcore.xbias.xr1.xr10.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xr11 xdut.xcore.xbias.xr1.xr11.x0.t1 xdut.xcore.xbias.xr1.xr11.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xr11.x0.t1,xdut.xcore.xbias.xr1.xr11.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xr11.x0.t1,xdut.xcore.xbias.xr1.xr11.x0.t2)+20,0)
Bclamp_xdut_xcore_xbias_xr1_xdummy xdut.xcore.xbias.xr1.xdummy.x0.t1 xdut.xcore.xbias.xr1.xdummy.x0.t2 I = max(v(xdut.xcore.xbias.xr1.xdummy.x0.t1,xdut.xcore.xbias.xr1.xdummy.x0.t2)-20,0)+min(v(xdut.xcore.xbias.xr1.xdummy.x0.t1,xdut.xcore.xbias.xr1.xdummy.x0.t2)+20,0)
Bclamp_xdut_xcore_xrail_xrf xdut.xcore.xrail.xrf.x0.t1 xdut.xcore.xrail.xrf.x0.t2 I = max(v(xdut.xcore.xrail.xrf.x0.t1,xdut.xcore.xrail.xrf.x0.t2)-20,0)+min(v(xdut.xcore.xrail.xrf.x0.t1,xdut.xcore.xrail.xrf.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr0 xdut.xcore.xth.xrth.xr0.x0.t1 xdut.xcore.xth.xrth.xr0.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr0.x0.t1,xdut.xcore.xth.xrth.xr0.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr0.x0.t1,xdut.xcore.xth.xrth.xr0.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr1 xdut.xcore.xth.xrth.xr1.x0.t1 xdut.xcore.xth.xrth.xr1.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr1.x0.t1,xdut.xcore.xth.xrth.xr1.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr1.x0.t1,xdut.xcore.xth.xrth.xr1.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr2 xdut.xcore.xth.xrth.xr2.x0.t1 xdut.xcore.xth.xrth.xr2.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr2.x0.t1,xdut.xcore.xth.xrth.xr2.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr2.x0.t1,xdut.xcore.xth.xrth.xr2.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr3 xdut.xcore.xth.xrth.xr3.x0.t1 xdut.xcore.xth.xrth.xr3.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr3.x0.t1,xdut.xcore.xth.xrth.xr3.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr3.x0.t1,xdut.xcore.xth.xrth.xr3.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr4 xdut.xcore.xth.xrth.xr4.x0.t1 xdut.xcore.xth.xrth.xr4.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr4.x0.t1,xdut.xcore.xth.xrth.xr4.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr4.x0.t1,xdut.xcore.xth.xrth.xr4.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr5 xdut.xcore.xth.xrth.xr5.x0.t1 xdut.xcore.xth.xrth.xr5.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr5.x0.t1,xdut.xcore.xth.xrth.xr5.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr5.x0.t1,xdut.xcore.xth.xrth.xr5.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr6 xdut.xcore.xth.xrth.xr6.x0.t1 xdut.xcore.xth.xrth.xr6.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr6.x0.t1,xdut.xcore.xth.xrth.xr6.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr6.x0.t1,xdut.xcore.xth.xrth.xr6.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr7 xdut.xcore.xth.xrth.xr7.x0.t1 xdut.xcore.xth.xrth.xr7.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr7.x0.t1,xdut.xcore.xth.xrth.xr7.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr7.x0.t1,xdut.xcore.xth.xrth.xr7.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr8 xdut.xcore.xth.xrth.xr8.x0.t1 xdut.xcore.xth.xrth.xr8.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr8.x0.t1,xdut.xcore.xth.xrth.xr8.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr8.x0.t1,xdut.xcore.xth.xrth.xr8.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xr9 xdut.xcore.xth.xrth.xr9.x0.t1 xdut.xcore.xth.xrth.xr9.x0.t2 I = max(v(xdut.xcore.xth.xrth.xr9.x0.t1,xdut.xcore.xth.xrth.xr9.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xr9.x0.t1,xdut.xcore.xth.xrth.xr9.x0.t2)+20,0)
Bclamp_xdut_xcore_xth_xrth_xdummy xdut.xcore.xth.xrth.xdummy.x0.t1 xdut.xcore.xth.xrth.xdummy.x0.t2 I = max(v(xdut.xcore.xth.xrth.xdummy.x0.t1,xdut.xcore.xth.xrth.xdummy.x0.t2)-20,0)+min(v(xdut.xcore.xth.xrth.xdummy.x0.t1,xdut.xcore.xth.xrth.xdummy.x0.t2)+20,0)
