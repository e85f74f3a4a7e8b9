.subckt opamp_rr inp inn out ib vdd vss

* BIAS
xmnb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA in, about 0.5 V
xmnp pb ib vss vss sg13_lv_nmos w=1u l=1u  ; half of ib feeds the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 10 uA PMOS reference
xmnrf vref ib vss vss sg13_lv_nmos w=0.5u l=1u  ; 5 uA for the switch reference
xmprf vref vref vdd vdd sg13_lv_pmos w=2u l=1u  ; vref one PMOS Vsg below vdd, about 0.6 V

* CASCODE BIAS
* The PMOS cascode gate is a cascode replica under a resistor drop, so the fold nodes sit I R
* below vdd and track the bias current. This keeps the NMOS pair saturated up to vdd.
xmncp vcp ib vss vss sg13_lv_nmos w=0.5u l=1u  ; 5 uA through the PMOS cascode bias
xrcp vdd xcp vss rppd w=0.5u l=57u  ; 30 kohm, 0.15 V at 5 uA
xmpcp vcp vcp xcp vdd sg13_lv_pmos w=2u l=0.5u  ; cascode current density at 5 uA
xmpcn vcn pb vdd vdd sg13_lv_pmos w=4u l=2u  ; 5 uA through the NMOS cascode bias
xmncn vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u  ; weak diode puts vcn near 0.65 V

* PMOS INPUT PAIR
xmpt sp pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 10 uA tail shared by both pairs
xmp1 fb1 inn sp sp sg13_lv_pmos w=8u l=0.5u ng=4  ; weak inversion, gm near I/(n Vt)
xmp2 fb2 inp sp sp sg13_lv_pmos w=8u l=0.5u ng=4  ; matched to xmp1

* Above vref the switch steals the tail from the PMOS pair and the NMOS pair gets it, so the
* total input current stays 10 uA and gm stays flat in weak inversion.
xmsw nsw vref sp sp sg13_lv_pmos w=8u l=0.5u ng=4  ; same size as a pair device
xmnsd nsw nsw vss vss sg13_lv_nmos w=1u l=1u  ; switch current into the NMOS tail mirror
xmnst sn nsw vss vss sg13_lv_nmos w=1u l=1u  ; 1:1 NMOS tail

* NMOS INPUT PAIR
xmn1 ft1 inn sn vss sg13_lv_nmos w=4u l=0.5u ng=2  ; weak inversion, gm near I/(n Vt)
xmn2 ft2 inp sn vss sg13_lv_nmos w=4u l=0.5u ng=2  ; matched to xmn1

* FOLDED CASCODE SUMMING STAGE
xmps1 ft1 pb vdd vdd sg13_lv_pmos w=12u l=2u ng=3  ; 15 uA, above the full NMOS tail
xmps2 ft2 pb vdd vdd sg13_lv_pmos w=12u l=2u ng=3  ; matched to xmps1
xmpc1 mg vcp ft1 vdd sg13_lv_pmos w=4u l=0.5u ng=2  ; cascode, 5 to 15 uA
xmpc2 o1 vcp ft2 vdd sg13_lv_pmos w=4u l=0.5u ng=2  ; matched to xmpc1
xmnc1 mg vcn fb1 vss sg13_lv_nmos w=4u l=1u ng=2  ; cascode of the summing mirror
xmnc2 o1 vcn fb2 vss sg13_lv_nmos w=4u l=1u ng=2  ; matched to xmnc1
xmnm1 fb1 mg vss vss sg13_lv_nmos w=4u l=2u ng=2  ; 10 to 20 uA summing mirror
xmnm2 fb2 mg vss vss sg13_lv_nmos w=4u l=2u ng=2  ; matched to xmnm1

* OUTPUT STAGE
xmpo out o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8  ; 40 uA at Vsg near 0.53 V, sets o1
xmno out ib vss vss sg13_lv_nmos w=4u l=1u ng=4  ; 40 uA sink, 2x ib

* COMPENSATION
xrz o1 cz vss rppd w=1u l=28u  ; 8 kohm, left-half-plane zero near the output pole
xcc cz out cap_cmim w=11.5u l=11.5u  ; 0.2 pF Miller
.ends opamp_rr
