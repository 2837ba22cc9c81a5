* Gated sampling transconductor into vtune.

.subckt crobit_gm_slice vdd vss vdde vbp da db dp x

* BIAS DIODE
Rb vdde sb {700k*rscale}
Nb vbp vbp sb vdd pmos_lvt l=42n nfin=1 ; gm/ID 34 at 55nA, bias diode unit, matched to the tail units

* MIRRORS
* Each mirror device is a stack of two, which holds the mirror ratio against the drain voltage. A single device
* at l = 42 nm copied 25 to 40 % high at ss_hot at code 1, where the outputs sit 0.2 to 0.4 V above the diodes.
Rda sda vss {1.2meg*rscale}
Nda1 ia da sda vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 47nA, degenerated diode of side A, lower
Nda2 da da ia vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 47nA, degenerated diode of side A, upper
Roa soa vss {1.2meg*rscale}
Noa1 ja da soa vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 48nA, mirror of side A into the source mirror, lower
Noa2 dp da ja vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 48nA, mirror of side A into the source mirror, upper
Rdp vdd sdp {800k*rscale}
Ndp1 ip dp sdp vdd pmos_lvt l=42n nfin=1 ; gm/ID 35 at 48nA, degenerated diode of the source mirror, lower
Ndp2 dp dp ip vdd pmos_lvt l=42n nfin=1 ; gm/ID 35 at 48nA, degenerated diode of the source mirror, upper
Rop vdd sop {800k*rscale}
Nop1 jp dp sop vdd pmos_lvt l=42n nfin=1 ; gm/ID 35 at 49nA, source mirror output into x, lower
Nop2 x dp jp vdd pmos_lvt l=42n nfin=1 ; gm/ID 35 at 49nA, source mirror output into x, upper
Rdb sdb vss {800k*rscale}
Ndb1 ib db sdb vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 49nA, degenerated diode of side B, lower
Ndb2 db db ib vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 49nA, degenerated diode of side B, upper
Rob sob vss {800k*rscale}
Nob1 jb db sob vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 50nA, sink mirror output from x, lower
Nob2 x db jb vss nmos_lvt l=42n nfin=1 ; gm/ID 37 at 50nA, sink mirror output from x, upper

* WIRE LOADS
Cw_sb sb vss {cwire*wire_scale*cscale}
Cw_sda sda vss {cwire*wire_scale*cscale}
Cw_ia ia vss {cwire*wire_scale*cscale}
Cw_soa soa vss {cwire*wire_scale*cscale}
Cw_ja ja vss {cwire*wire_scale*cscale}
Cw_sdp sdp vss {cwire*wire_scale*cscale}
Cw_ip ip vss {cwire*wire_scale*cscale}
Cw_sop sop vss {cwire*wire_scale*cscale}
Cw_jp jp vss {cwire*wire_scale*cscale}
Cw_sdb sdb vss {cwire*wire_scale*cscale}
Cw_ib ib vss {cwire*wire_scale*cscale}
Cw_sob sob vss {cwire*wire_scale*cscale}
Cw_jb jb vss {cwire*wire_scale*cscale}
.ends crobit_gm_slice

.subckt crobit_gm_pair vdd ts ga gb da db
Npa da ga ts vdd pmos_lvt l=42n nfin=1 ; gm/ID 36 at 29nA, input pair unit on vs, weak inversion for gm per current
Npb db gb ts vdd pmos_lvt l=42n nfin=1 ; gm/ID 36 at 29nA, input pair unit on vr
.ends crobit_gm_pair

.subckt crobit_gm_follow_p vdd d g s
N1 d g s vdd pmos_lvt l=42n nfin=1 ; gm/ID 34 at 50nA, follower input, one of four
N2 d g s vdd pmos_lvt l=42n nfin=1 ; gm/ID 34 at 50nA, follower input, one of four
N3 d g s vdd pmos_lvt l=42n nfin=1 ; gm/ID 34 at 50nA, follower input, one of four
N4 d g s vdd pmos_lvt l=42n nfin=1 ; gm/ID 34 at 50nA, follower input, one of four
.ends crobit_gm_follow_p

.subckt crobit_gm_follow_n vss d g s
N1 d g s vss nmos_lvt l=42n nfin=1 ; gm/ID 30 at 125nA, follower input, one of four
N2 d g s vss nmos_lvt l=42n nfin=1 ; gm/ID 30 at 125nA, follower input, one of four
N3 d g s vss nmos_lvt l=42n nfin=1 ; gm/ID 30 at 125nA, follower input, one of four
N4 d g s vss nmos_lvt l=42n nfin=1 ; gm/ID 30 at 125nA, follower input, one of four
.ends crobit_gm_follow_n

.subckt crobit_gm_tail vdd vss rail vbp ts
Rt rail st {700k*rscale}
Nt ts vbp st vdd pmos_lvt l=42n nfin=1 ; gm/ID 35 at 41nA, tail unit, degenerated for current matching
Cw_st st vss {cwire*wire_scale*cscale}
.ends crobit_gm_tail

.subckt crobit_gm vdd vss vs vr gate en ibn g0 g1 g2 g3 out

* ENABLE AND GATE
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, enable inverter
Nenn enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, enable inverter
Ngp1 geb gate vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, gate and enable NAND
Ngp2 geb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, gate and enable NAND
Ngn1 geb gate gm1 vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, gate and enable NAND
Ngn2 gm1 en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, gate and enable NAND
Ngip ge geb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, switch driver
Ngin ge geb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, switch driver

* CODE
Nc0p g0b g0 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, code inverter
Nc0n g0b g0 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, code inverter
Nc1p g1b g1 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, code inverter
Nc1n g1b g1 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, code inverter
Nc2p g2b g2 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, code inverter
Nc2n g2b g2 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, code inverter
Nc3p g3b g3 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, code inverter
Nc3n g3b g3 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, code inverter

* SUPPLY SWITCHES
Nsen vdde enb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 2.8uA, enable switch of bias and tail
Nsr0 rail0 g0b vdde vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 80nA, code switch
Nsr1 rail1 g1b vdde vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 170nA, code switch
Nsr2 rail2 g2b vdde vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 330nA, code switch
Nsr3 rail3 g3b vdde vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 660nA, code switch

* DISABLED STATE
* While en is low every core node is held at a rail, so the operating point has a DC path everywhere. A keeper
* of about 5 nA does the same at code 0.
Nden vdde enb vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 20uA, holds vdde low while disabled
Nhbp vbp en vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 15uA, holds vbp high while disabled
Nhts ts enb vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 20uA, holds the pair source low while disabled
Nhda da enb vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 20uA, holds da low while disabled
Nhdb db enb vss vss nmos_lvt l=42n nfin=1 ; gm/ID 4 at 20uA, holds db low while disabled
Nhdp dp en vdd vdd pmos_lvt l=42n nfin=1 ; gm/ID 4 at 15uA, holds dp high while disabled
Rk vdde sk {20meg*rscale}
Nk ts vbp sk vdd pmos_lvt l=42n nfin=1 ; gm/ID 37 at 5nA, keeper of the tail at code 0

* BIAS FROM IBN
* The tail needs 40 nA units from a line that sets 5 uA per fin, so four degenerated legs drop the current
* and average their own offsets. The leg current then follows 1/R like the filter resistor.
Nsw vbp en dw vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 660nA, enable switch of the bias legs
Nw1 dw ibn sw1 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 165nA, degenerated bias leg
Nw2 dw ibn sw2 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 165nA, degenerated bias leg
Nw3 dw ibn sw3 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 165nA, degenerated bias leg
Nw4 dw ibn sw4 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 165nA, degenerated bias leg
Rw1 sw1 vss {650k*rscale}
Rw2 sw2 vss {650k*rscale}
Rw3 sw3 vss {650k*rscale}
Rw4 sw4 vss {650k*rscale}

* TAIL, TWO UNITS PER CODE STEP
xt0 vdd vss rail0 vbp ts crobit_gm_tail
xt1 vdd vss rail0 vbp ts crobit_gm_tail
xt2 vdd vss rail1 vbp ts crobit_gm_tail
xt3 vdd vss rail1 vbp ts crobit_gm_tail
xt4 vdd vss rail1 vbp ts crobit_gm_tail
xt5 vdd vss rail1 vbp ts crobit_gm_tail
xt6 vdd vss rail2 vbp ts crobit_gm_tail
xt7 vdd vss rail2 vbp ts crobit_gm_tail
xt8 vdd vss rail2 vbp ts crobit_gm_tail
xt9 vdd vss rail2 vbp ts crobit_gm_tail
xt10 vdd vss rail2 vbp ts crobit_gm_tail
xt11 vdd vss rail2 vbp ts crobit_gm_tail
xt12 vdd vss rail2 vbp ts crobit_gm_tail
xt13 vdd vss rail2 vbp ts crobit_gm_tail
xt14 vdd vss rail3 vbp ts crobit_gm_tail
xt15 vdd vss rail3 vbp ts crobit_gm_tail
xt16 vdd vss rail3 vbp ts crobit_gm_tail
xt17 vdd vss rail3 vbp ts crobit_gm_tail
xt18 vdd vss rail3 vbp ts crobit_gm_tail
xt19 vdd vss rail3 vbp ts crobit_gm_tail
xt20 vdd vss rail3 vbp ts crobit_gm_tail
xt21 vdd vss rail3 vbp ts crobit_gm_tail
xt22 vdd vss rail3 vbp ts crobit_gm_tail
xt23 vdd vss rail3 vbp ts crobit_gm_tail
xt24 vdd vss rail3 vbp ts crobit_gm_tail
xt25 vdd vss rail3 vbp ts crobit_gm_tail
xt26 vdd vss rail3 vbp ts crobit_gm_tail
xt27 vdd vss rail3 vbp ts crobit_gm_tail
xt28 vdd vss rail3 vbp ts crobit_gm_tail
xt29 vdd vss rail3 vbp ts crobit_gm_tail

* INPUT SWITCHES
* The pair sees vs only while ge is high and vr otherwise, so it carries no signal current between windows and
* its output node stays at vtune. Switching the tail instead would leave both mirror paths to restart each cycle.
Nias ga ge vs vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, connects vs to the pair in the window
Nibs ga geb vs vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, connects vs to the pair in the window
Niar ga geb vr vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, parks the pair on vr between windows
Nibr ga ge vr vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, parks the pair on vr between windows

* OUTPUT SWITCH
Nxn x ge out vss nmos_lvt l=42n nfin=1 ; gm/ID 5 at 8uA, output switch
Nxp x geb out vdd pmos_lvt l=42n nfin=1 ; gm/ID 5 at 6uA, output switch

* PARKING BUFFER
* Between windows x is parked on a follower of out. The mirrors keep carrying the offset current there, and x
* left open would store it and hand it to out at the next window, doubling the offset. Each half follows out
* over part of the range, so together they cover the compliance range.
Nyn x geb p vss nmos_lvt l=42n nfin=1 ; gm/ID 5 at 8uA, parking switch
Nyp x ge p vdd pmos_lvt l=42n nfin=1 ; gm/ID 5 at 6uA, parking switch
Nbpt tbp vbp vdde vdd pmos_lvt l=42n nfin=2 ; gm/ID 28 at 400nA, tail of the PMOS-input follower
xbp1 vdd b1 out tbp crobit_gm_follow_p
xbp2 vdd p p tbp crobit_gm_follow_p
Rbm1 sbm1 vss {150k*rscale}
Nbm1 b1 b1 sbm1 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 200nA, PMOS-input follower load, degenerated
Rbm2 sbm2 vss {150k*rscale}
Nbm2 p b1 sbm2 vss nmos_lvt l=42n nfin=1 ; gm/ID 34 at 200nA, PMOS-input follower load, degenerated
Nbnt tbn ibn sbn vss nmos_lvt l=42n nfin=1 ; gm/ID 20 at 1uA, tail of the NMOS-input follower
Rbn sbn vss {130k*rscale}
xbn1 vss b2 out tbn crobit_gm_follow_n
xbn2 vss p p tbn crobit_gm_follow_n
Rbq1 vdd sbq1 {60k*rscale}
Nbq1 b2 b2 sbq1 vdd pmos_lvt l=42n nfin=1 ; gm/ID 25 at 500nA, NMOS-input follower load, degenerated
Rbq2 vdd sbq2 {60k*rscale}
Nbq2 p b2 sbq2 vdd pmos_lvt l=42n nfin=1 ; gm/ID 25 at 500nA, NMOS-input follower load, degenerated

* INPUT PAIR, 32 UNITS A SIDE
xp0 vdd ts ga vr da db crobit_gm_pair
xp1 vdd ts ga vr da db crobit_gm_pair
xp2 vdd ts ga vr da db crobit_gm_pair
xp3 vdd ts ga vr da db crobit_gm_pair
xp4 vdd ts ga vr da db crobit_gm_pair
xp5 vdd ts ga vr da db crobit_gm_pair
xp6 vdd ts ga vr da db crobit_gm_pair
xp7 vdd ts ga vr da db crobit_gm_pair
xp8 vdd ts ga vr da db crobit_gm_pair
xp9 vdd ts ga vr da db crobit_gm_pair
xp10 vdd ts ga vr da db crobit_gm_pair
xp11 vdd ts ga vr da db crobit_gm_pair
xp12 vdd ts ga vr da db crobit_gm_pair
xp13 vdd ts ga vr da db crobit_gm_pair
xp14 vdd ts ga vr da db crobit_gm_pair
xp15 vdd ts ga vr da db crobit_gm_pair
xp16 vdd ts ga vr da db crobit_gm_pair
xp17 vdd ts ga vr da db crobit_gm_pair
xp18 vdd ts ga vr da db crobit_gm_pair
xp19 vdd ts ga vr da db crobit_gm_pair
xp20 vdd ts ga vr da db crobit_gm_pair
xp21 vdd ts ga vr da db crobit_gm_pair
xp22 vdd ts ga vr da db crobit_gm_pair
xp23 vdd ts ga vr da db crobit_gm_pair
xp24 vdd ts ga vr da db crobit_gm_pair
xp25 vdd ts ga vr da db crobit_gm_pair
xp26 vdd ts ga vr da db crobit_gm_pair
xp27 vdd ts ga vr da db crobit_gm_pair
xp28 vdd ts ga vr da db crobit_gm_pair
xp29 vdd ts ga vr da db crobit_gm_pair
xp30 vdd ts ga vr da db crobit_gm_pair
xp31 vdd ts ga vr da db crobit_gm_pair

* SLICES
xs0 vdd vss vdde vbp da db dp x crobit_gm_slice
xs1 vdd vss vdde vbp da db dp x crobit_gm_slice
xs2 vdd vss vdde vbp da db dp x crobit_gm_slice
xs3 vdd vss vdde vbp da db dp x crobit_gm_slice
xs4 vdd vss vdde vbp da db dp x crobit_gm_slice
xs5 vdd vss vdde vbp da db dp x crobit_gm_slice
xs6 vdd vss vdde vbp da db dp x crobit_gm_slice
xs7 vdd vss vdde vbp da db dp x crobit_gm_slice
xs8 vdd vss vdde vbp da db dp x crobit_gm_slice
xs9 vdd vss vdde vbp da db dp x crobit_gm_slice
xs10 vdd vss vdde vbp da db dp x crobit_gm_slice
xs11 vdd vss vdde vbp da db dp x crobit_gm_slice
xs12 vdd vss vdde vbp da db dp x crobit_gm_slice
xs13 vdd vss vdde vbp da db dp x crobit_gm_slice
xs14 vdd vss vdde vbp da db dp x crobit_gm_slice
xs15 vdd vss vdde vbp da db dp x crobit_gm_slice

* WIRE LOADS
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_geb geb vss {cwire*wire_scale*cscale}
Cw_gm1 gm1 vss {cwire*wire_scale*cscale}
Cw_ge ge vss {cwire*wire_scale*cscale}
Cw_g0b g0b vss {cwire*wire_scale*cscale}
Cw_g1b g1b vss {cwire*wire_scale*cscale}
Cw_g2b g2b vss {cwire*wire_scale*cscale}
Cw_g3b g3b vss {cwire*wire_scale*cscale}
Cw_vdde vdde vss {cwire*wire_scale*cscale}
Cw_rail0 rail0 vss {cwire*wire_scale*cscale}
Cw_rail1 rail1 vss {cwire*wire_scale*cscale}
Cw_rail2 rail2 vss {cwire*wire_scale*cscale}
Cw_rail3 rail3 vss {cwire*wire_scale*cscale}
Cw_dw dw vss {cwire*wire_scale*cscale}
Cw_sk sk vss {cwire*wire_scale*cscale}
Cw_sw1 sw1 vss {cwire*wire_scale*cscale}
Cw_sw2 sw2 vss {cwire*wire_scale*cscale}
Cw_sw3 sw3 vss {cwire*wire_scale*cscale}
Cw_sw4 sw4 vss {cwire*wire_scale*cscale}
Cw_vbp vbp vss {cwire*wire_scale*cscale}
Cw_ts ts vss {cwire*wire_scale*cscale}
Cw_ga ga vss {cwire*wire_scale*cscale}
Cw_da da vss {cwire*wire_scale*cscale}
Cw_db db vss {cwire*wire_scale*cscale}
Cw_dp dp vss {cwire*wire_scale*cscale}
Cw_x x vss {cwire*wire_scale*cscale}
Cw_p p vss {cwire*wire_scale*cscale}
Cw_tbp tbp vss {cwire*wire_scale*cscale}
Cw_b1 b1 vss {cwire*wire_scale*cscale}
Cw_tbn tbn vss {cwire*wire_scale*cscale}
Cw_sbn sbn vss {cwire*wire_scale*cscale}
Cw_b2 b2 vss {cwire*wire_scale*cscale}
Cw_sbm1 sbm1 vss {cwire*wire_scale*cscale}
Cw_sbm2 sbm2 vss {cwire*wire_scale*cscale}
Cw_sbq1 sbq1 vss {cwire*wire_scale*cscale}
Cw_sbq2 sbq2 vss {cwire*wire_scale*cscale}
.ends crobit_gm
