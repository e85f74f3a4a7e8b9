.subckt afl va vb vgb ib1 ib2 vdd vss

* DETECTOR BUFFER
xbuf va vab vab ib1 vdd vss opamp_rr

* SUBTRACTOR, vout = 2 vab - vb
xsub vab sm vout ib2 vdd vss opamp_rr
xr1 vb sm vss rppd w=0.5u l=189u  ; 100 kohm, under 7 uA from vb
xr2 vout sm vss rppd w=0.5u l=189u  ; equal to xr1 for a gain of two

* LOW-PASS ONTO THE GATE BIAS
* With the pair gate network the pole sits near 1.5 MHz, low enough to dominate the amplitude
* loop at the fast corner, because the subtractor, the detector and the tank envelope all add
* lag above 10 MHz.
xrf vout vgb vss rppd w=0.5u l=76u  ; 40 kohm
xcf vgb vss cap_cmim w=26u l=26u  ; 1 pF, 2.6 pF with the pair gate network

* START-UP PULL-UP
* With no swing the detector's hold node rises to vdd, and only then does va sit within about
* 0.4 V of vdd. The pull-up holds vgb at vdd until the first swing pulls va down, so the start
* does not wait about 120 ns for vbias and the op-amps to wake.
xmss sd va vss vss sg13_hv_nmos w=1u l=1u  ; thick oxide, trips at va 0.8 to 0.9 V over corners, under 0.1 nA at the settled 0.7 V
xrss vdd sd vss rppd w=0.5u l=192u  ; 100 kohm, sd falls once xmss passes a few uA
xmsu vgb sd vdd vdd sg13_lv_pmos w=4u l=1u  ; 20 to 70 uA with no swing, against the subtractor through xrf

* WIRES
cwva va vss 12f  ; 80 um from the detector
cwvb vb vss 45f  ; 300 um from the bias block
cwvgb vgb vss 12f  ; 80 um to the pair gate resistors
.ends afl
