* One delay stage. The fall is limited by the foot: a fixed mirror from ibf and a tuning mirror from steer. The
* rise is left unstarved. Each band capacitor is removed by turning its switch off; a resistor to vdd then holds
* the floating plate high, so the swing never forward-biases the off switch.
.subckt crobit_ring_stage vdd vss in out steer ibf s0 s1 s2 s3 s4

* INVERTER
Npu out in vdd vdd pmos_lvt l=42n nfin=384 ; gm/ID 3 at 7.12mA, unstarved pull-up, strong so the rise adds little corner spread
Npd out in foot vss nmos_lvt l=42n nfin=384 ; gm/ID 20 at 676uA, pull-down, wide so that the foot sets the fall

* FOOT
* The fixed path sets most of the fall current, so it is split into four instances to average their offsets.
Nfix0 foot ibf vss vss nmos_lvt l=42n nfin=39 ; gm/ID 12 at 207uA, fixed starving path from the bias, one of four
Nfix1 foot ibf vss vss nmos_lvt l=42n nfin=39 ; gm/ID 12 at 207uA, fixed starving path from the bias, one of four
Nfix2 foot ibf vss vss nmos_lvt l=42n nfin=39 ; gm/ID 12 at 207uA, fixed starving path from the bias, one of four
Nfix3 foot ibf vss vss nmos_lvt l=42n nfin=39 ; gm/ID 12 at 207uA, fixed starving path from the bias, one of four
Ntune0 foot steer vss vss nmos_lvt l=42n nfin=12 ; gm/ID 18 at 27.6uA, tuning mirror, one of four
Ntune1 foot steer vss vss nmos_lvt l=42n nfin=12 ; gm/ID 18 at 27.6uA, tuning mirror, one of four
Ntune2 foot steer vss vss nmos_lvt l=42n nfin=12 ; gm/ID 18 at 27.6uA, tuning mirror, one of four
Ntune3 foot steer vss vss nmos_lvt l=42n nfin=12 ; gm/ID 18 at 27.6uA, tuning mirror, one of four

* BAND CAPACITORS
Cb0 out plate0 {4.35f*cscale}
Cb1 out plate1 {8.7f*cscale}
Cb2 out plate2 {17.4f*cscale}
Cb3 out plate3 {34.8f*cscale}
Cb4 out plate4 {69.6f*cscale}
Nsw0 plate0 s0 vss vss nmos_lvt l=21n nfin=6 ; gm/ID 4 at 145uA, band switch for 4.35 fF
Nsw1 plate1 s1 vss vss nmos_lvt l=21n nfin=12 ; gm/ID 4 at 290uA, band switch for 8.7 fF
Nsw2 plate2 s2 vss vss nmos_lvt l=21n nfin=23 ; gm/ID 4 at 556uA, band switch for 17.4 fF
Nsw3 plate3 s3 vss vss nmos_lvt l=21n nfin=46 ; gm/ID 4 at 1.11mA, band switch for 34.8 fF
Nsw4 plate4 s4 vss vss nmos_lvt l=21n nfin=93 ; gm/ID 4 at 2.25mA, band switch for 69.6 fF
* The plates' resistors give every plate 0.87 ns, so an off plate settles within a reference cycle after a start
* or a band change, and stay 16 times the plate's reactance at 3 GHz.
Rh0 plate0 vdd {200k*rscale}
Rh1 plate1 vdd {100k*rscale}
Rh2 plate2 vdd {50k*rscale}
Rh3 plate3 vdd {25k*rscale}
Rh4 plate4 vdd {12.5k*rscale}
Cfixed out vss {20f*cscale}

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
* ibn is a low-impedance diode line from crobit_bias, shared with the other blocks. This RC only keeps the ring's
* kick-back off it. Its resistor is small because nothing filters its thermal noise on the way to the feet.
Rfilt ibn ibf {20*rscale}
Cfilt ibf vss {4p*cscale}

* TUNING PAIR
* vtune steers a tail current from the bias against mid-supply, so the fine range follows the bias and not the
* devices. The pair runs in weak inversion to leave the tails their headroom at 0.665 V, and Rdegen spreads its
* steering over most of the vtune range.
Rcentre_top vdd centre {20k*rscale}
Rcentre_bottom centre vss {20k*rscale}
Ccentre centre vss {2p*cscale}
Nsource0 pbias ibf vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, tail reference from the bias, one of four
Nsource1 pbias ibf vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, tail reference from the bias, one of four
Nsource2 pbias ibf vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, tail reference from the bias, one of four
Nsource3 pbias ibf vss vss nmos_lvt l=42n nfin=1 ; gm/ID 12 at 5.3uA, tail reference from the bias, one of four
Npdiode0 pbias pbias vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 20 at 5.03uA, PMOS diode for the tails, one of four
Npdiode1 pbias pbias vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 20 at 5.03uA, PMOS diode for the tails, one of four
Npdiode2 pbias pbias vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 20 at 5.03uA, PMOS diode for the tails, one of four
Npdiode3 pbias pbias vdd vdd pmos_lvt l=42n nfin=6 ; gm/ID 20 at 5.03uA, PMOS diode for the tails, one of four
Ntail_a0 tail_a pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side a, weak inversion for headroom, one of four
Ntail_a1 tail_a pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side a, weak inversion for headroom, one of four
Ntail_a2 tail_a pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side a, weak inversion for headroom, one of four
Ntail_a3 tail_a pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side a, weak inversion for headroom, one of four
Ntail_b0 tail_b pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side b, weak inversion for headroom, one of four
Ntail_b1 tail_b pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side b, weak inversion for headroom, one of four
Ntail_b2 tail_b pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side b, weak inversion for headroom, one of four
Ntail_b3 tail_b pbias vdd vdd pmos_lvt l=42n nfin=3 ; gm/ID 20 at 2.52uA, tail of side b, weak inversion for headroom, one of four
Rdegen tail_a tail_b {4k*rscale}
Npair_a0 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a1 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a2 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a3 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a4 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a5 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a6 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_a7 vss vtune tail_a vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, vtune side, one of eight
Npair_b0 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b1 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b2 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b3 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b4 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b5 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b6 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Npair_b7 steer centre tail_b vdd pmos_lvt l=21n nfin=16 ; gm/ID 34 at 1.28uA, mid-supply side into the mirror, one of eight
Nsteer0 steer steer vss vss nmos_lvt l=42n nfin=1 ; gm/ID 18 at 2.3uA, tuning mirror diode, one of four
Nsteer1 steer steer vss vss nmos_lvt l=42n nfin=1 ; gm/ID 18 at 2.3uA, tuning mirror diode, one of four
Nsteer2 steer steer vss vss nmos_lvt l=42n nfin=1 ; gm/ID 18 at 2.3uA, tuning mirror diode, one of four
Nsteer3 steer steer vss vss nmos_lvt l=42n nfin=1 ; gm/ID 18 at 2.3uA, tuning mirror diode, one of four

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
Xstage0 vdd vss ph2 ph0 steer ibf s0 s1 s2 s3 s4 crobit_ring_stage
Xstage1 vdd vss ph0 ph1 steer ibf s0 s1 s2 s3 s4 crobit_ring_stage
Xstage2 vdd vss ph1 ph2 steer ibf s0 s1 s2 s3 s4 crobit_ring_stage

* WIRE LOADS
Cw_ibf ibf vss {cwire*wire_scale*cscale}
Cw_centre centre vss {cwire*wire_scale*cscale}
Cw_pbias pbias vss {cwire*wire_scale*cscale}
Cw_tail_a tail_a vss {cwire*wire_scale*cscale}
Cw_tail_b tail_b vss {cwire*wire_scale*cscale}
Cw_steer steer vss {cwire*wire_scale*cscale}
Cw_s0 s0 vss {cwire*wire_scale*cscale}
Cw_s1 s1 vss {cwire*wire_scale*cscale}
Cw_s2 s2 vss {cwire*wire_scale*cscale}
Cw_s3 s3 vss {cwire*wire_scale*cscale}
Cw_s4 s4 vss {cwire*wire_scale*cscale}
.ends crobit_ring
