* Gated sampling transconductor into vtune.

.subckt crobit_gm_pair vdd ga gb sa sb da db
Npa da ga sa vdd pmos_lvt l=21n nfin=1 ; gm/ID 31.5 at 173nA, input pair unit of side A
Npb db gb sb vdd pmos_lvt l=21n nfin=1 ; gm/ID 31.5 at 173nA, input pair unit of side B
.ends crobit_gm_pair

.subckt crobit_gm_tail vdd vss vdde vbp sa sb
Rta vdde ua {400k*rscale}
Nta sa vbp ua vdd pmos_lvt l=42n nfin=1 ; gm/ID 29 at 173nA, tail unit of side A, degenerated for matching
Rtb vdde ub {400k*rscale}
Ntb sb vbp ub vdd pmos_lvt l=42n nfin=1 ; gm/ID 29 at 173nA, tail unit of side B, degenerated for matching
Cw_ua ua vss {cwire*wire_scale*cscale}
Cw_ub ub vss {cwire*wire_scale*cscale}
.ends crobit_gm_tail

.subckt crobit_gm_load vss da db
Rla ua vss {150k*rscale}
Nla da da ua vss nmos_lvt l=42n nfin=2 ; gm/ID 36.1 at 173nA, load diode unit of side A, two mirror units wide
Rlb ub vss {150k*rscale}
Nlb db db ub vss nmos_lvt l=42n nfin=2 ; gm/ID 36.1 at 173nA, load diode unit of side B, two mirror units wide
Cw_ua ua vss {cwire*wire_scale*cscale}
Cw_ub ub vss {cwire*wire_scale*cscale}
.ends crobit_gm_load

.subckt crobit_gm_nunit vss d g rail
Rs rail u {300k*rscale}
N1 d g u vss nmos_lvt l=42n nfin=1 ; gm/ID 36.1 at 87nA, NMOS mirror unit, half a load unit
Cw_u u vss {cwire*wire_scale*cscale}
.ends crobit_gm_nunit

.subckt crobit_gm_punit vdd vss d g rail
Rs rail u {300k*rscale}
N1 d g u vdd pmos_lvt l=42n nfin=1 ; gm/ID 32.8 at 81nA, PMOS mirror unit
Cw_u u vss {cwire*wire_scale*cscale}
.ends crobit_gm_punit

.subckt crobit_gm vdd vss vs vr gate en ibn g0 g1 g2 g3 out

* ENABLE AND WINDOW
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1 ; gm/ID 4 at 20uA, enable inverter
Nenn enb en vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, enable inverter
Ngp1 geb gate vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 4 at 80uA, window NAND
Ngp2 geb en vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 4 at 80uA, window NAND
Ngn1 geb gate gm1 vss nmos_lvt l=21n nfin=4 ; gm/ID 4 at 96uA, window NAND
Ngn2 gm1 en vss vss nmos_lvt l=21n nfin=4 ; gm/ID 4 at 96uA, window NAND
Ngip ge geb vdd vdd pmos_lvt l=21n nfin=4 ; gm/ID 4 at 80uA, window driver
Ngin ge geb vss vss nmos_lvt l=21n nfin=4 ; gm/ID 4 at 96uA, window driver
Nsen vdde enb vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 40uA, enable switch of the core
Nden vdde enb vss vss nmos_lvt l=21n nfin=1 ; gm/ID 4 at 24uA, holds vdde low while disabled

* INPUT COUPLING
* Between windows ta sits on vr and tb on vs, and both gates are reset to vb. In the window the plates swap, so
* each gate moves by half the coupled (vr - vs) in opposite directions around vb. The reset switches turn off as
* geb falls, before the plate switches on ge turn on, so the gates are floating when the plates move.
Ntawn ta ge vs vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, ta to vs in the window
Ntawp ta geb vs vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, ta to vs in the window
Ntapn ta geb vr vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, ta to vr between windows
Ntapp ta ge vr vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, ta to vr between windows
Ntbwn tb ge vr vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, tb to vr in the window
Ntbwp tb geb vr vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, tb to vr in the window
Ntbpn tb geb vs vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, tb to vs between windows
Ntbpp tb ge vs vdd pmos_lvt l=21n nfin=1 ; gm/ID 5 at 8uA, tb to vs between windows
Cca ta ga {0.6f*cscale}
Ccb tb gb {0.6f*cscale}
Cda ga vss {0.3f*cscale}
Cdb gb vss {0.3f*cscale}
Nra ga geb vb vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, reset of gate A
Nrb gb geb vb vss nmos_lvt l=21n nfin=1 ; gm/ID 5 at 10uA, reset of gate B
* The bleed resistors only give the floating gates a DC path; in a window they move a gate by under 0.3 %.
Rga ga vb {1g*rscale}
Rgb gb vb {1g*rscale}

* RESET LEVEL
Rv1 vdde vb {300k*rscale}
Rv2 vb vss {180k*rscale}
Cvb vb vss {50f*cscale}

* TAIL BIAS
Nbl vbp ibn sbl vss nmos_lvt l=42n nfin=1 ; gm/ID 26.5 at 700nA, bias leg, degenerated so that it follows 1/R
Rbl sbl vss {150k*rscale}
Rbd0 vdde ubd0 {400k*rscale}
Nbd0 vbp vbp ubd0 vdd pmos_lvt l=42n nfin=1 ; gm/ID 29.4 at 175nA, tail bias diode, one of four
Rbd1 vdde ubd1 {400k*rscale}
Nbd1 vbp vbp ubd1 vdd pmos_lvt l=42n nfin=1 ; gm/ID 29.4 at 175nA, tail bias diode, one of four
Rbd2 vdde ubd2 {400k*rscale}
Nbd2 vbp vbp ubd2 vdd pmos_lvt l=42n nfin=1 ; gm/ID 29.4 at 175nA, tail bias diode, one of four
Rbd3 vdde ubd3 {400k*rscale}
Nbd3 vbp vbp ubd3 vdd pmos_lvt l=42n nfin=1 ; gm/ID 29.4 at 175nA, tail bias diode, one of four

* CORE, 16 UNITS A SIDE
* Each side has its own tail, so no bias current crosses Rdeg and the pair keeps its headroom at 0.665 V.
Rdeg sa sb {100k*rscale}
xt0 vdd vss vdde vbp sa sb crobit_gm_tail
xt1 vdd vss vdde vbp sa sb crobit_gm_tail
xt2 vdd vss vdde vbp sa sb crobit_gm_tail
xt3 vdd vss vdde vbp sa sb crobit_gm_tail
xt4 vdd vss vdde vbp sa sb crobit_gm_tail
xt5 vdd vss vdde vbp sa sb crobit_gm_tail
xt6 vdd vss vdde vbp sa sb crobit_gm_tail
xt7 vdd vss vdde vbp sa sb crobit_gm_tail
xt8 vdd vss vdde vbp sa sb crobit_gm_tail
xt9 vdd vss vdde vbp sa sb crobit_gm_tail
xt10 vdd vss vdde vbp sa sb crobit_gm_tail
xt11 vdd vss vdde vbp sa sb crobit_gm_tail
xt12 vdd vss vdde vbp sa sb crobit_gm_tail
xt13 vdd vss vdde vbp sa sb crobit_gm_tail
xt14 vdd vss vdde vbp sa sb crobit_gm_tail
xt15 vdd vss vdde vbp sa sb crobit_gm_tail
xp0 vdd ga gb sa sb da db crobit_gm_pair
xp1 vdd ga gb sa sb da db crobit_gm_pair
xp2 vdd ga gb sa sb da db crobit_gm_pair
xp3 vdd ga gb sa sb da db crobit_gm_pair
xp4 vdd ga gb sa sb da db crobit_gm_pair
xp5 vdd ga gb sa sb da db crobit_gm_pair
xp6 vdd ga gb sa sb da db crobit_gm_pair
xp7 vdd ga gb sa sb da db crobit_gm_pair
xp8 vdd ga gb sa sb da db crobit_gm_pair
xp9 vdd ga gb sa sb da db crobit_gm_pair
xp10 vdd ga gb sa sb da db crobit_gm_pair
xp11 vdd ga gb sa sb da db crobit_gm_pair
xp12 vdd ga gb sa sb da db crobit_gm_pair
xp13 vdd ga gb sa sb da db crobit_gm_pair
xp14 vdd ga gb sa sb da db crobit_gm_pair
xp15 vdd ga gb sa sb da db crobit_gm_pair
xl0 vss da db crobit_gm_load
xl1 vss da db crobit_gm_load
xl2 vss da db crobit_gm_load
xl3 vss da db crobit_gm_load
xl4 vss da db crobit_gm_load
xl5 vss da db crobit_gm_load
xl6 vss da db crobit_gm_load
xl7 vss da db crobit_gm_load
xl8 vss da db crobit_gm_load
xl9 vss da db crobit_gm_load
xl10 vss da db crobit_gm_load
xl11 vss da db crobit_gm_load
xl12 vss da db crobit_gm_load
xl13 vss da db crobit_gm_load
xl14 vss da db crobit_gm_load
xl15 vss da db crobit_gm_load

* SIDE A TO THE SOURCE
xca0 vss dp da ra0 crobit_gm_nunit
xca1 vss dp da ra1 crobit_gm_nunit
xca2 vss dp da ra1 crobit_gm_nunit
xca3 vss dp da ra2 crobit_gm_nunit
xca4 vss dp da ra2 crobit_gm_nunit
xca5 vss dp da ra2 crobit_gm_nunit
xca6 vss dp da ra2 crobit_gm_nunit
xca7 vss dp da ra3 crobit_gm_nunit
xca8 vss dp da ra3 crobit_gm_nunit
xca9 vss dp da ra3 crobit_gm_nunit
xca10 vss dp da ra3 crobit_gm_nunit
xca11 vss dp da ra3 crobit_gm_nunit
xca12 vss dp da ra3 crobit_gm_nunit
xca13 vss dp da ra3 crobit_gm_nunit
xca14 vss dp da ra3 crobit_gm_nunit
xdp0 vdd vss dp dp vdd crobit_gm_punit
xdp1 vdd vss dp dp vdd crobit_gm_punit
xdp2 vdd vss dp dp vdd crobit_gm_punit
xdp3 vdd vss dp dp vdd crobit_gm_punit
xdp4 vdd vss dp dp vdd crobit_gm_punit
xdp5 vdd vss dp dp vdd crobit_gm_punit
xdp6 vdd vss dp dp vdd crobit_gm_punit
xdp7 vdd vss dp dp vdd crobit_gm_punit
xdp8 vdd vss dp dp vdd crobit_gm_punit
xdp9 vdd vss dp dp vdd crobit_gm_punit
xdp10 vdd vss dp dp vdd crobit_gm_punit
xdp11 vdd vss dp dp vdd crobit_gm_punit
xdp12 vdd vss dp dp vdd crobit_gm_punit
xdp13 vdd vss dp dp vdd crobit_gm_punit
xdp14 vdd vss dp dp vdd crobit_gm_punit
xdp15 vdd vss dp dp vdd crobit_gm_punit
xop0 vdd vss out gp vwp crobit_gm_punit
xop1 vdd vss out gp vwp crobit_gm_punit
xop2 vdd vss out gp vwp crobit_gm_punit
xop3 vdd vss out gp vwp crobit_gm_punit
xop4 vdd vss out gp vwp crobit_gm_punit
xop5 vdd vss out gp vwp crobit_gm_punit
xop6 vdd vss out gp vwp crobit_gm_punit
xop7 vdd vss out gp vwp crobit_gm_punit
xop8 vdd vss out gp vwp crobit_gm_punit
xop9 vdd vss out gp vwp crobit_gm_punit
xop10 vdd vss out gp vwp crobit_gm_punit
xop11 vdd vss out gp vwp crobit_gm_punit
xop12 vdd vss out gp vwp crobit_gm_punit
xop13 vdd vss out gp vwp crobit_gm_punit
xop14 vdd vss out gp vwp crobit_gm_punit
xop15 vdd vss out gp vwp crobit_gm_punit

* SIDE B TO THE SINK
xob0 vss out gn rb0 crobit_gm_nunit
xob1 vss out gn rb1 crobit_gm_nunit
xob2 vss out gn rb1 crobit_gm_nunit
xob3 vss out gn rb2 crobit_gm_nunit
xob4 vss out gn rb2 crobit_gm_nunit
xob5 vss out gn rb2 crobit_gm_nunit
xob6 vss out gn rb2 crobit_gm_nunit
xob7 vss out gn rb3 crobit_gm_nunit
xob8 vss out gn rb3 crobit_gm_nunit
xob9 vss out gn rb3 crobit_gm_nunit
xob10 vss out gn rb3 crobit_gm_nunit
xob11 vss out gn rb3 crobit_gm_nunit
xob12 vss out gn rb3 crobit_gm_nunit
xob13 vss out gn rb3 crobit_gm_nunit
xob14 vss out gn rb3 crobit_gm_nunit

* WINDOW
* Between windows the output units are off at their gates and at their rails. Rail switches alone leaked 48 nA into
* out at ss_hot through the biased units, and gates alone 28 nA. Together they leave about 13 nA.
Npg gp geb dp vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 40uA, connects the source gates to dp in the window
Npu gp ge vdd vdd pmos_lvt l=21n nfin=2 ; gm/ID 4 at 40uA, holds the source gates high between windows
Nng gn ge db vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, connects the sink gates to db in the window
Nnd gn geb vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, holds the sink gates low between windows
Nwp vwp geb vdd vdd pmos_lvt l=42n nfin=16 ; gm/ID 4 at 237uA, window switch of the source rail, at l = 42 nm for lower leakage
Nwn vwn ge vss vss nmos_lvt l=42n nfin=16 ; gm/ID 4 at 326uA, window switch of the sink rail, at l = 42 nm for lower leakage

* CODE SWITCHES
* Each switch is sized to its group's current, because its drop adds to the 26 mV across a unit's resistor and
* sets the mirror ratio.
Nsa0 ra0 g0 vss vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, code switch of the side A copy
Nsa1 ra1 g1 vss vss nmos_lvt l=21n nfin=4 ; gm/ID 4 at 96uA, code switch of the side A copy
Nsa2 ra2 g2 vss vss nmos_lvt l=21n nfin=8 ; gm/ID 4 at 192uA, code switch of the side A copy
Nsa3 ra3 g3 vss vss nmos_lvt l=21n nfin=16 ; gm/ID 4 at 384uA, code switch of the side A copy
Nsb0 rb0 g0 vwn vss nmos_lvt l=21n nfin=2 ; gm/ID 4 at 48uA, code switch of the sink
Nsb1 rb1 g1 vwn vss nmos_lvt l=21n nfin=4 ; gm/ID 4 at 96uA, code switch of the sink
Nsb2 rb2 g2 vwn vss nmos_lvt l=21n nfin=8 ; gm/ID 4 at 192uA, code switch of the sink
Nsb3 rb3 g3 vwn vss nmos_lvt l=21n nfin=16 ; gm/ID 4 at 384uA, code switch of the sink

* WIRE LOADS
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_geb geb vss {cwire*wire_scale*cscale}
Cw_gm1 gm1 vss {cwire*wire_scale*cscale}
Cw_ge ge vss {cwire*wire_scale*cscale}
Cw_vdde vdde vss {cwire*wire_scale*cscale}
Cw_ta ta vss {cwire*wire_scale*cscale}
Cw_tb tb vss {cwire*wire_scale*cscale}
Cw_ga ga vss {cwire*wire_scale*cscale}
Cw_gb gb vss {cwire*wire_scale*cscale}
Cw_vb vb vss {cwire*wire_scale*cscale}
Cw_vbp vbp vss {cwire*wire_scale*cscale}
Cw_sbl sbl vss {cwire*wire_scale*cscale}
Cw_sa sa vss {cwire*wire_scale*cscale}
Cw_sb sb vss {cwire*wire_scale*cscale}
Cw_da da vss {cwire*wire_scale*cscale}
Cw_db db vss {cwire*wire_scale*cscale}
Cw_dp dp vss {cwire*wire_scale*cscale}
Cw_gp gp vss {cwire*wire_scale*cscale}
Cw_gn gn vss {cwire*wire_scale*cscale}
Cw_vwp vwp vss {cwire*wire_scale*cscale}
Cw_vwn vwn vss {cwire*wire_scale*cscale}
Cw_ra0 ra0 vss {cwire*wire_scale*cscale}
Cw_ra1 ra1 vss {cwire*wire_scale*cscale}
Cw_ra2 ra2 vss {cwire*wire_scale*cscale}
Cw_ra3 ra3 vss {cwire*wire_scale*cscale}
Cw_rb0 rb0 vss {cwire*wire_scale*cscale}
Cw_rb1 rb1 vss {cwire*wire_scale*cscale}
Cw_rb2 rb2 vss {cwire*wire_scale*cscale}
Cw_rb3 rb3 vss {cwire*wire_scale*cscale}
Cw_ubd0 ubd0 vss {cwire*wire_scale*cscale}
Cw_ubd1 ubd1 vss {cwire*wire_scale*cscale}
Cw_ubd2 ubd2 vss {cwire*wire_scale*cscale}
Cw_ubd3 ubd3 vss {cwire*wire_scale*cscale}
.ends crobit_gm
