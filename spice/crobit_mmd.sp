* TSPC FLOP, NAND2 INPUT STAGE
* q takes nand(a, b) on the rising edge of ck. rst pulls y low, so q goes high without a clock.
.subckt crobit_mmd_flop vdd vss ck rst a b q
Npa na a vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, input stage pull-up
Npb na b vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, input stage pull-up
Npc x ck na vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, clock switch beside x against charge sharing
Nna x a nb vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, input stage pull-down
Nnb nb b vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, input stage pull-down
Npy y ck vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, precharge
Nny y x ny vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, evaluate
Nnc ny ck vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, evaluate clock
Nrs y rst vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, reset pull-down
Npq q y vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, output pull-up
Nnq q ck nq vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, output clock
Nnz nq y vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, output pull-down
Cw_na na vss {cwire*wire_scale*cscale}
Cw_nb nb vss {cwire*wire_scale*cscale}
Cw_x x vss {cwire*wire_scale*cscale}
Cw_y y vss {cwire*wire_scale*cscale}
Cw_ny ny vss {cwire*wire_scale*cscale}
Cw_nq nq vss {cwire*wire_scale*cscale}
.ends crobit_mmd_flop

* THE SAME FLOP FOR THE FULL-RATE CLOCK
.subckt crobit_mmd_fastflop vdd vss ck rst a b q
Npa na a vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, input stage pull-up
Npb na b vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, input stage pull-up
Npc x ck na vdd pmos_lvt l=21n nfin=3 ; gm/ID 3 at 73uA, clock switch beside x against charge sharing
Nna x a nb vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, input stage pull-down
Nnb nb b vss vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, input stage pull-down
Npy y ck vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, precharge
Nny y x ny vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, evaluate
Nnc ny ck vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, evaluate clock
Nrs y rst vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, reset pull-down
Npq q y vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, output pull-up
Nnq q ck nq vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, output clock
Nnz nq y vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, output pull-down
Cw_na na vss {cwire*wire_scale*cscale}
Cw_nb nb vss {cwire*wire_scale*cscale}
Cw_x x vss {cwire*wire_scale*cscale}
Cw_y y vss {cwire*wire_scale*cscale}
Cw_ny ny vss {cwire*wire_scale*cscale}
Cw_nq nq vss {cwire*wire_scale*cscale}
.ends crobit_mmd_fastflop

* 2/3 CELL
* a toggles on ck and holds low one extra ck cycle when mout and p are both high. mout is modin caught
* while a is high, one ck cycle long, and goes to the previous cell.
.subckt crobit_mmd_cell vdd vss ck rst p modin a mout
Xstate vdd vss ck rst ab gb ab crobit_mmd_flop
Xmod vdd vss ck rst a modin mb crobit_mmd_flop
Nan a ab vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, output clock inverter
Nap a ab vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, output clock inverter
Nmn mout mb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, modulus inverter
Nmp mout mb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, modulus inverter
Nga gb mout ng vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, swallow gate
Ngb ng p vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, swallow gate
Ngc gb mout vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, swallow gate
Ngd gb p vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, swallow gate
Cw_ab ab vss {cwire*wire_scale*cscale}
Cw_mb mb vss {cwire*wire_scale*cscale}
Cw_gb gb vss {cwire*wire_scale*cscale}
Cw_ng ng vss {cwire*wire_scale*cscale}
.ends crobit_mmd_cell

* FIRST 2/3 CELL, AT THE FULL INPUT RATE
.subckt crobit_mmd_fastcell vdd vss ck rst p modin a mout
Xstate vdd vss ck rst ab gb ab crobit_mmd_fastflop
Xmod vdd vss ck rst a modin mb crobit_mmd_fastflop
Nan a ab vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, output clock inverter
Nap a ab vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, output clock inverter
Nmn mout mb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, modulus inverter
Nmp mout mb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, modulus inverter
Nga gb mout ng vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, swallow gate
Ngb ng p vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, swallow gate
Ngc gb mout vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, swallow gate
Ngd gb p vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, swallow gate
Cw_ab ab vss {cwire*wire_scale*cscale}
Cw_mb mb vss {cwire*wire_scale*cscale}
Cw_gb gb vss {cwire*wire_scale*cscale}
Cw_ng ng vss {cwire*wire_scale*cscale}
.ends crobit_mmd_fastcell

* DIVIDER
* N = p4..p0 in binary, 12 to 24. Cell 3 takes part only while p4 is high.
.subckt crobit_mmd vdd vss clk rst p0 p1 p2 p3 p4 div

* INPUT AND RESET BUFFERS
Nin1 clkb clk vss vss nmos_lvt l=21n nfin=2 ; gm/ID 3 at 59uA, ring node buffer, light load on the ring
Nip1 clkb clk vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, ring node buffer, light load on the ring
Nin2 ck clkb vss vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, clock driver
Nip2 ck clkb vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 3 at 97uA, clock driver
Nrn1 rstb rst vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, reset buffer
Nrp1 rstb rst vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, reset buffer
Nrn2 rsti rstb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, reset buffer
Nrp2 rsti rstb vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, reset buffer

* CELL CHAIN
Xc0 vdd vss ck rsti p0 m1 a0 m0 crobit_mmd_fastcell
Xc1 vdd vss a0 rsti p1 m2 a1 m1 crobit_mmd_cell
Xc2 vdd vss a1 rsti p2 mx a2 m2 crobit_mmd_cell
Xc3 vdd vss a2 rsti p3 vdd a3 m3 crobit_mmd_cell

* EXTENSION
* mx = m3 or not p4, so cell 2 ends the chain while p4 is low
Nxn1 m3b m3 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, extension inverter
Nxp1 m3b m3 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, extension inverter
Nxa mx m3b nx vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, extension gate
Nxb nx p4 vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, extension gate
Nxc mx m3b vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, extension gate
Nxd mx p4 vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, extension gate

* RETIMING ON THE INPUT CLOCK
* m0 is one input cycle long. div is m0 retimed or-ed with itself one cycle later, so it stays high for two
* input cycles and the counter downstream sees a wider clock pulse. Its rising edge comes from qr alone.
Xrt vdd vss ck rsti m0 vdd qr crobit_mmd_fastflop
Nr1n r1 qr vss vss nmos_lvt l=21n nfin=1 ; gm/ID 3 at 30uA, stretch inverter
Nr1p r1 qr vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 3 at 24uA, stretch inverter
Xst vdd vss ck rsti r1 vdd qs crobit_mmd_fastflop
Noa div qr no vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, output nand into the PFD
Nob no qs vss vss nmos_lvt l=21n nfin=4 ; gm/ID 3 at 120uA, output nand into the PFD
Noc div qr vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, output nand into the PFD
Nod div qs vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 3 at 49uA, output nand into the PFD

* WIRE LOADS
Cw_clkb clkb vss {cwire*wire_scale*cscale}
Cw_ck ck vss {cwire*wire_scale*cscale}
Cw_rstb rstb vss {cwire*wire_scale*cscale}
Cw_rsti rsti vss {cwire*wire_scale*cscale}
Cw_a0 a0 vss {cwire*wire_scale*cscale}
Cw_a1 a1 vss {cwire*wire_scale*cscale}
Cw_a2 a2 vss {cwire*wire_scale*cscale}
Cw_a3 a3 vss {cwire*wire_scale*cscale}
Cw_m0 m0 vss {cwire*wire_scale*cscale}
Cw_m1 m1 vss {cwire*wire_scale*cscale}
Cw_m2 m2 vss {cwire*wire_scale*cscale}
Cw_m3 m3 vss {cwire*wire_scale*cscale}
Cw_m3b m3b vss {cwire*wire_scale*cscale}
Cw_mx mx vss {cwire*wire_scale*cscale}
Cw_nx nx vss {cwire*wire_scale*cscale}
Cw_qr qr vss {cwire*wire_scale*cscale}
Cw_r1 r1 vss {cwire*wire_scale*cscale}
Cw_qs qs vss {cwire*wire_scale*cscale}
Cw_no no vss {cwire*wire_scale*cscale}
.ends crobit_mmd
