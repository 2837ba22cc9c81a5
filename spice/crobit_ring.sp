* One delay stage. The fall is limited by the foot: a fixed mirror from ibf, an NMOS on vtune beside it, and a
* PMOS on vtune that feeds current into the foot at low vtune, so the gain does not vanish below the NMOS
* threshold. The rise is left unstarved. Each band capacitor is removed by turning its switch off; a resistor to
* vdd then holds the floating plate high, so the swing never forward-biases the off switch.
.subckt crobit_ring_stage vdd vss in out vtune ibf s0 s1 s2 s3 s4

* INVERTER
Npu out in vdd vdd pmos_lvt l=42n nfin=256 ; gm/ID 3 at 4.75mA, unstarved pull-up, kept strong for a fast rise
Npd out in foot vss nmos_lvt l=42n nfin=384 ; gm/ID 20 at 676uA, pull-down, wide so that the foot sets the fall

* FOOT
* The fixed path sets most of the fall current, so it is split into four instances to average their offsets.
Nfix0 foot ibf vss vss nmos_lvt l=42n nfin=33 ; gm/ID 12 at 175uA, fixed starving path from the bias, one of four
Nfix1 foot ibf vss vss nmos_lvt l=42n nfin=33 ; gm/ID 12 at 175uA, fixed starving path from the bias, one of four
Nfix2 foot ibf vss vss nmos_lvt l=42n nfin=33 ; gm/ID 12 at 175uA, fixed starving path from the bias, one of four
Nfix3 foot ibf vss vss nmos_lvt l=42n nfin=33 ; gm/ID 12 at 175uA, fixed starving path from the bias, one of four
Ntune foot vtune vss vss nmos_lvt l=42n nfin=12 ; gm/ID 13 at 55uA, fine tuning at mid vtune
Nsteal foot vtune vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 6 at 58.4uA, fine tuning at low vtune

* BAND CAPACITORS
Cb0 out plate0 {4.5f*cscale}
Cb1 out plate1 {9f*cscale}
Cb2 out plate2 {18f*cscale}
Cb3 out plate3 {36f*cscale}
Cb4 out plate4 {72f*cscale}
Nsw0 plate0 s0 vss vss nmos_lvt l=21n nfin=6 ; gm/ID 4 at 145uA, band switch for 4.5 fF
Nsw1 plate1 s1 vss vss nmos_lvt l=21n nfin=12 ; gm/ID 4 at 290uA, band switch for 9 fF
Nsw2 plate2 s2 vss vss nmos_lvt l=21n nfin=24 ; gm/ID 4 at 580uA, band switch for 18 fF
Nsw3 plate3 s3 vss vss nmos_lvt l=21n nfin=48 ; gm/ID 4 at 1.16mA, band switch for 36 fF
Nsw4 plate4 s4 vss vss nmos_lvt l=21n nfin=96 ; gm/ID 4 at 2.32mA, band switch for 72 fF
Rh0 plate0 vdd {2meg*rscale}
Rh1 plate1 vdd {1meg*rscale}
Rh2 plate2 vdd {500k*rscale}
Rh3 plate3 vdd {250k*rscale}
Rh4 plate4 vdd {125k*rscale}

* WIRE LOADS
Cw_foot foot vss {cwire*wire_scale*cscale}
Cw_plate0 plate0 vss {cwire*wire_scale*cscale}
Cw_plate1 plate1 vss {cwire*wire_scale*cscale}
Cw_plate2 plate2 vss {cwire*wire_scale*cscale}
Cw_plate3 plate3 vss {cwire*wire_scale*cscale}
Cw_plate4 plate4 vss {cwire*wire_scale*cscale}
.ends crobit_ring_stage

.subckt crobit_ring vdd vss vtune ibn b0 b1 b2 b3 b4 ph0 ph1 ph2

* BIAS FILTER
* The RC keeps the ring's kick-back off the shared ibn line and the bias noise above 8 MHz off the ring. The
* capacitor is large next to the feet's gate capacitance, so the start of oscillation barely moves ibf.
Rfilt ibn ibf {10k*rscale}
Cfilt ibf vss {2p*cscale}

* BAND DECODE
Npb0 s0 b0 vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 39.4uA, band decode
Nnb0 s0 b0 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48.3uA, band decode
Npb1 s1 b1 vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 39.4uA, band decode
Nnb1 s1 b1 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48.3uA, band decode
Npb2 s2 b2 vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 39.4uA, band decode
Nnb2 s2 b2 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48.3uA, band decode
Npb3 s3 b3 vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 39.4uA, band decode
Nnb3 s3 b3 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48.3uA, band decode
Npb4 s4 b4 vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 39.4uA, band decode
Nnb4 s4 b4 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48.3uA, band decode

* STAGES
Xstage0 vdd vss ph2 ph0 vtune ibf s0 s1 s2 s3 s4 crobit_ring_stage
Xstage1 vdd vss ph0 ph1 vtune ibf s0 s1 s2 s3 s4 crobit_ring_stage
Xstage2 vdd vss ph1 ph2 vtune ibf s0 s1 s2 s3 s4 crobit_ring_stage

* WIRE LOADS
Cw_ibf ibf vss {cwire*wire_scale*cscale}
Cw_s0 s0 vss {cwire*wire_scale*cscale}
Cw_s1 s1 vss {cwire*wire_scale*cscale}
Cw_s2 s2 vss {cwire*wire_scale*cscale}
Cw_s3 s3 vss {cwire*wire_scale*cscale}
Cw_s4 s4 vss {cwire*wire_scale*cscale}
.ends crobit_ring
