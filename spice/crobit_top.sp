* Crobit sub-sampling PLL, analog top level

.subckt crobit_top vdd vss ref en b0 b1 b2 b3 b4 g0 g1 g2 g3 i0 i1 p0 p1 p2 p3 p4
+ preset gmen pumpen dzw divrst clr out div act

* BIAS AND OSCILLATOR
xbias vdd vss en ibn ibp vmid crobit_bias
xring vdd vss vtune ibn b0 b1 b2 b3 b4 ph0 ph1 ph2 crobit_ring
xbuffer vdd vss ph0 out crobit_buffer

* SAMPLING LOOP
xsspd vdd vss ref ph1 vs vr gate crobit_sspd
xgm vdd vss vs vr gate gmen ibn g0 g1 g2 g3 vtune crobit_gm
xfilter vdd vss vtune vmid preset crobit_filter

* FREQUENCY-LOCKED HELPER
xmmd vdd vss ph2 divrst p0 p1 p2 p3 p4 div crobit_mmd
xpfd vdd vss ref div up dn crobit_pfd
xpump vdd vss up dn pumpen dzw ibn i0 i1 vtune act clr crobit_pump

* WIRE LOADS
cw_ibn ibn vss {cwire*wire_scale*cscale}
cw_ibp ibp vss {cwire*wire_scale*cscale}
cw_vmid vmid vss {cwire*wire_scale*cscale}
cw_ph0 ph0 vss {cwire*wire_scale*cscale}
cw_ph1 ph1 vss {cwire*wire_scale*cscale}
cw_ph2 ph2 vss {cwire*wire_scale*cscale}
cw_vs vs vss {cwire*wire_scale*cscale}
cw_vr vr vss {cwire*wire_scale*cscale}
cw_gate gate vss {cwire*wire_scale*cscale}
cw_vtune vtune vss {cwire*wire_scale*cscale}
cw_up up vss {cwire*wire_scale*cscale}
cw_dn dn vss {cwire*wire_scale*cscale}
.ends crobit_top
