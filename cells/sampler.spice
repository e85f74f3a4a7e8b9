.subckt sampler inp inn sck sign signb vdd vss

* INPUT COUPLING
* The tank swings 0.6 to 1.8 V, so thin oxide only sees it through cmim. Switch charge injection
* pulls the coupled node about 0.1 V below the 0.5 V divider, to near 0.4 V.
xccp inp ap cap_cmim w=2.8u l=2.8u  ; 12 fF, 0.3 of the tank swing reaches the hold node
xccn inn an cap_cmim w=2.8u l=2.8u  ; as xccp
xrbt vdd vcm vss rppd w=0.5u l=96u  ; divider top, 50 kohm
xrbb vcm vss vss rppd w=0.5u l=70u  ; divider bottom, 36 kohm, vcm 0.5 V
xrbp vcm ap vss rppd w=0.5u l=96u  ; 50 kohm, high-pass corner near 70 MHz
xrbn vcm an vss rppd w=0.5u l=96u  ; as xrbp

* TRACK AND HOLD
xswp ap sck hp vss sg13_lv_nmos w=6u l=0.13u ng=2  ; about 200 ohm at the crossing, 3.5 ps with the hold node
xswn an sck hn vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xswp
xchp hp vss cap_cmim w=2u l=2u  ; 6 fF, takes the comparator kickback
xchn hn vss cap_cmim w=2u l=2u  ; as xchp
xpad vss sck vss vss sg13_hv_nmos w=12u l=0.45u ng=6  ; thick-oxide gate load, brings sck to a quarter of injp

* COMPARATOR CLOCK
xk1n skb sck vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small load on sck
xk1p skb sck vdd vdd sg13_lv_pmos w=1u l=0.13u  ; balanced with 0.5u nmos
xk2n ckd skb vss vss sg13_lv_nmos w=1u l=0.13u  ; drives the tail and the resets
xk2p ckd skb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; balanced with 1u nmos

* STRONGARM
* PMOS input pair because the hold nodes sit near 0.4 V. Reset pulls every node to vss.
xtail tail ckd vdd vdd sg13_lv_pmos w=4u l=0.13u  ; tail, on while the switch holds
xinp xp hp tail vdd sg13_lv_pmos w=2u l=0.2u  ; input pair, longer than minimum for matching
xinn xn hn tail vdd sg13_lv_pmos w=2u l=0.2u  ; input pair, longer than minimum for matching
xlpp outm outp xp vdd sg13_lv_pmos w=1u l=0.13u  ; latch pmos
xlpn outp outm xn vdd sg13_lv_pmos w=1u l=0.13u  ; latch pmos
xlnp outm outp vss vss sg13_lv_nmos w=0.5u l=0.13u  ; latch nmos
xlnn outp outm vss vss sg13_lv_nmos w=0.5u l=0.13u  ; latch nmos
xrsxp xp ckd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset
xrsxn xn ckd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset
xrsop outp ckd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset
xrson outm ckd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset

* SR LATCH
* Both comparator outputs are low in reset, so the NOR latch holds the last decision.
xq1n q outm vss vss sg13_lv_nmos w=1u l=0.13u  ; NOR pull-down
xq2n q qb vss vss sg13_lv_nmos w=1u l=0.13u  ; NOR pull-down
xq1p qm outm vdd vdd sg13_lv_pmos w=2u l=0.13u  ; NOR series pull-up
xq2p q qb qm vdd sg13_lv_pmos w=2u l=0.13u  ; NOR series pull-up
xb1n qb outp vss vss sg13_lv_nmos w=1u l=0.13u  ; NOR pull-down
xb2n qb q vss vss sg13_lv_nmos w=1u l=0.13u  ; NOR pull-down
xb1p bm outp vdd vdd sg13_lv_pmos w=2u l=0.13u  ; NOR series pull-up
xb2p qb q bm vdd sg13_lv_pmos w=2u l=0.13u  ; NOR series pull-up

* OUTPUT BUFFERS
xosn sign qb vss vss sg13_lv_nmos w=2u l=0.13u  ; 50 fF of route and pump gates in about 60 ps
xosp sign qb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; balanced with 2u nmos
xobn signb q vss vss sg13_lv_nmos w=2u l=0.13u  ; matches the sign buffer
xobp signb q vdd vdd sg13_lv_pmos w=4u l=0.13u  ; matches the sign buffer

.ends sampler
