.subckt vbias ib_amp1 ib_amp2 ib_div ib_buf ib_cp vb vmid vdd vss

* Each output sums 4 uA from the beta multiplier, which rises with temperature, and 16 uA
* from a Vgs/R reference, which falls with it, so the sum stays near 20 uA from -40 to 100 C.

* BETA MULTIPLIER
xmn1 nb nb vss vss sg13_lv_nmos w=1u l=1u  ; 4 uA diode
xmn2 pb nb rs vss sg13_lv_nmos w=4u l=1u ng=4  ; four times xmn1
xrs rs vss vss rppd w=1u l=90u  ; 24 kohm sets the 4 uA core current
xmp1 pb pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA diode, long for supply rejection
xmp2 nb pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 1:1 with xmp1

* VGS/R REFERENCE
xmc1 cb ca vss vss sg13_lv_nmos w=1u l=1u  ; its Vgs at 4 uA sits across xrc
xmc2 pc cb ca vss sg13_lv_nmos w=2u l=1u  ; follower closes the loop onto ca
xrc ca vss vss rppd w=0.5u l=188u  ; 100 kohm, 4 uA at 0.42 V
xmp3 pc pc vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA diode
xmp4 cb pc vdd vdd sg13_lv_pmos w=2u l=2u  ; 1:1 with xmp3

* START-UP
xmsp st vss vdd vdd sg13_lv_pmos w=0.5u l=20u  ; weak pull-up, about 1 uA once running
xmsd st nb vss vss sg13_lv_nmos w=2u l=0.5u  ; pulls st low when the core conducts
xmsi pb st nb vss sg13_lv_nmos w=1u l=0.5u  ; kicks current into nb while st is high
xmtp sc vss vdd vdd sg13_lv_pmos w=0.5u l=20u  ; weak pull-up, about 1 uA once running
xmtd sc ca vss vss sg13_lv_nmos w=2u l=0.5u  ; pulls sc low when the reference conducts
xmti pc sc ca vss sg13_lv_nmos w=1u l=0.5u  ; kicks current into ca while sc is high

* BIAS CURRENT OUTPUTS
xmo1 ib_amp1 pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA, equal to the beta multiplier
xmq1 ib_amp1 pc vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 16 uA, four times the Vgs/R reference
xmo2 ib_amp2 pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA
xmq2 ib_amp2 pc vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 16 uA
xmo3 ib_div pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA
xmq3 ib_div pc vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 16 uA
xmo4 ib_buf pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA
xmq4 ib_buf pc vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 16 uA
xmo5 ib_cp pb vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 uA
xmq5 ib_cp pc vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; 16 uA

* GATE BIAS REFERENCE
* The replica's bulk is on vss, so its threshold includes the body effect at vb and vb sits
* about 70 mV below what a grounded-source pair device would give.
xmvb vdd vdd vb vss sg13_hv_nmos w=6u l=0.45u ng=3  ; oscillator pair device at 2 uA/um
xmvs vb nb vss vss sg13_lv_nmos w=3u l=1u ng=3  ; 12 uA, about 7 kohm seen at vb

* TUNING PRESET
* The divider is kept at 4.5 kohm Thevenin, because it alone charges the 14.8 pF loop filter
* through the preset switch (time constant near 70 ns).
xrt vdd vmid vss rppd w=1u l=34u  ; 9 kohm
xrb vmid vss vss rppd w=1u l=34u  ; 9 kohm
.ends vbias
