.subckt sampler inp inn sck sign signb vdd vss

* INPUT COUPLING
* A capacitive divider passes about 0.6 of the tank swing (0.57 at fast, where a tank node spans
* 0.32 to 2.2 V), so the coupled node stays within -0.03 to 1.05 V.
xccp inp ap cap_cmim w=2.3u l=2.3u  ; 8 fF, with xcsp about 0.6 of the tank swing, 5 to 6.5 fF on the tank
xccn inn an cap_cmim w=2.3u l=2.3u  ; as xccp
xcsp ap vss cap_cmim w=1.4u l=1.4u  ; 3 fF, fixes the division while the switch is open
xcsn an vss cap_cmim w=1.4u l=1.4u  ; as xcsp
xrbp vcm ap vss rppd w=0.5u l=96u   ; 50 kohm, high-pass corner near 300 MHz
xrbn vcm an vss rppd w=0.5u l=96u   ; as xrbp

* INPUT BIAS
* The switch's turn-off on the slow sck edge moves the aperture by about 0.2 ps/mV of bias. A
* fixed 0.5 V divider put it 10 ps earlier at slow than the first cut on the 1.2 V tank, and
* the early edge's trim has only a few ps at slow and fast. The bias therefore follows the supply
* less one PMOS threshold: 0.44 V at slow, 0.48 V typical, 0.54 V at fast, under the 0.65 V rule.
xbd bt bt vdd vdd sg13_lv_pmos w=4u l=0.5u  ; diode at about 10 uA, moderate inversion
xrbt bt vcm vss rppd w=0.5u l=32u   ; 17 kohm, top of the divider, vcm at 0.73 of bt
xrbb vcm vss vss rppd w=0.5u l=86u  ; 45 kohm, bottom of the divider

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
