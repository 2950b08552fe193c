* xhigh_guard_core_blocks, written by forge from the schematic of rosc_core and the layouts of bias_core and threshold; rebuilt by make views
* A clamp across every xhigh_po body or laid-out segment, for the psrr bench and the extracted bias study, which instance rosc_core's blocks at their top level under their names in rosc_core
Bclamp_xrail_xrf xrail.xrf.x0.t1 xrail.xrf.x0.t2 I = max(v(xrail.xrf.x0.t1,xrail.xrf.x0.t2)-20,0)+min(v(xrail.xrf.x0.t1,xrail.xrf.x0.t2)+20,0)
Bclamp_xbias_xr1_xr0 xbias.r1top xbias.r1t1 I = max(v(xbias.r1top,xbias.r1t1)-20,0)+min(v(xbias.r1top,xbias.r1t1)+20,0)
Bclamp_xbias_xr1_xr1 xbias.r1t1 xbias.r1t2 I = max(v(xbias.r1t1,xbias.r1t2)-20,0)+min(v(xbias.r1t1,xbias.r1t2)+20,0)
Bclamp_xbias_xr1_xr2 xbias.r1t2 xbias.r1t3 I = max(v(xbias.r1t2,xbias.r1t3)-20,0)+min(v(xbias.r1t2,xbias.r1t3)+20,0)
Bclamp_xbias_xr1_xr3 xbias.r1t3 xbias.r1t4 I = max(v(xbias.r1t3,xbias.r1t4)-20,0)+min(v(xbias.r1t3,xbias.r1t4)+20,0)
Bclamp_xbias_xr1_xr4 xbias.r1t4 xbias.r1t5 I = max(v(xbias.r1t4,xbias.r1t5)-20,0)+min(v(xbias.r1t4,xbias.r1t5)+20,0)
Bclamp_xbias_xr1_xr5 xbias.r1t5 xbias.r1t6 I = max(v(xbias.r1t5,xbias.r1t6)-20,0)+min(v(xbias.r1t5,xbias.r1t6)+20,0)
Bclamp_xbias_xr1_xr6 xbias.r1t6 xbias.r1t7 I = max(v(xbias.r1t6,xbias.r1t7)-20,0)+min(v(xbias.r1t6,xbias.r1t7)+20,0)
Bclamp_xbias_xr1_xr7 xbias.r1t7 xbias.r1t8 I = max(v(xbias.r1t7,xbias.r1t8)-20,0)+min(v(xbias.r1t7,xbias.r1t8)+20,0)
Bclamp_xbias_xr1_xr8 xbias.r1t8 xbias.r1t9 I = max(v(xbias.r1t8,xbias.r1t9)-20,0)+min(v(xbias.r1t8,xbias.r1t9)+20,0)
Bclamp_xbias_xr1_xr9 xbias.r1t9 xbias.r1t10 I = max(v(xbias.r1t9,xbias.r1t10)-20,0)+min(v(xbias.r1t9,xbias.r1t10)+20,0)
Bclamp_xbias_xr1_xr10 xbias.r1t10 xbias.r1t11 I = max(v(xbias.r1t10,xbias.r1t11)-20,0)+min(v(xbias.r1t10,xbias.r1t11)+20,0)
Bclamp_xbias_xr1_xr11 xbias.r1t11 xbias.e8 I = max(v(xbias.r1t11,xbias.e8)-20,0)+min(v(xbias.r1t11,xbias.e8)+20,0)
Bclamp_xth_xrth_xr0 vth xth.rt1 I = max(v(vth,xth.rt1)-20,0)+min(v(vth,xth.rt1)+20,0)
Bclamp_xth_xrth_xr1 xth.rt1 xth.rt2 I = max(v(xth.rt1,xth.rt2)-20,0)+min(v(xth.rt1,xth.rt2)+20,0)
Bclamp_xth_xrth_xr2 xth.rt2 xth.rt3 I = max(v(xth.rt2,xth.rt3)-20,0)+min(v(xth.rt2,xth.rt3)+20,0)
Bclamp_xth_xrth_xr3 xth.rt3 xth.rt4 I = max(v(xth.rt3,xth.rt4)-20,0)+min(v(xth.rt3,xth.rt4)+20,0)
Bclamp_xth_xrth_xr4 xth.rt4 xth.rt5 I = max(v(xth.rt4,xth.rt5)-20,0)+min(v(xth.rt4,xth.rt5)+20,0)
Bclamp_xth_xrth_xr5 xth.rt5 xth.rt6 I = max(v(xth.rt5,xth.rt6)-20,0)+min(v(xth.rt5,xth.rt6)+20,0)
Bclamp_xth_xrth_xr6 xth.rt6 xth.rt7 I = max(v(xth.rt6,xth.rt7)-20,0)+min(v(xth.rt6,xth.rt7)+20,0)
Bclamp_xth_xrth_xr7 xth.rt7 xth.rt8 I = max(v(xth.rt7,xth.rt8)-20,0)+min(v(xth.rt7,xth.rt8)+20,0)
Bclamp_xth_xrth_xr8 xth.rt8 xth.rt9 I = max(v(xth.rt8,xth.rt9)-20,0)+min(v(xth.rt8,xth.rt9)+20,0)
Bclamp_xth_xrth_xr9 xth.rt9 0 I = max(v(xth.rt9,0)-20,0)+min(v(xth.rt9,0)+20,0)
