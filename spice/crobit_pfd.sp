* PHASE-FREQUENCY DETECTOR
* Kit flip-flops with a shared, delayed reset. The delay keeps up and dn high together for 70 to 130 ps
* on every comparison, so a small phase error still gives a full pulse and the PFD itself has no dead
* zone. The pump removes the common part.
.subckt crobit_pfd vdd vss ref div up dn

* FLIP-FLOPS
Xhigh vss vdd high TIEHIx1_ASAP7_75t_L
Xfref vss vdd ref high rstn high upb DFFASRHQNx1_ASAP7_75t_L
Xfdiv vss vdd div high rstn high dnb DFFASRHQNx1_ASAP7_75t_L

* OUTPUT DRIVERS
Xup vss vdd upb up INVx2_ASAP7_75t_L
Xdn vss vdd dnb dn INVx2_ASAP7_75t_L

* RESET PATH
Xboth vss vdd upb dnb both NOR2xp33_ASAP7_75t_L
Xd1 vss vdd both d1 INVx1_ASAP7_75t_L
Xd2 vss vdd d1 d2 INVx1_ASAP7_75t_L
Xd3 vss vdd d2 rstn INVx1_ASAP7_75t_L

* WIRE LOADS
Cw_high high vss {cwire*wire_scale*cscale}
Cw_upb upb vss {cwire*wire_scale*cscale}
Cw_dnb dnb vss {cwire*wire_scale*cscale}
Cw_both both vss {cwire*wire_scale*cscale}
Cw_d1 d1 vss {cwire*wire_scale*cscale}
Cw_d2 d2 vss {cwire*wire_scale*cscale}
Cw_rstn rstn vss {cwire*wire_scale*cscale}
.ends crobit_pfd
