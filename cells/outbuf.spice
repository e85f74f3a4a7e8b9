.subckt outbuf tp tn ib op on vdd vss

* INPUT COUPLING
* The coupling cap and the pair's own gate form the divider, so about 0.65 of the tank swing
* reaches the thin gates: 0.04 to 1.23 V at fast, under 1.32 V to the drain at vdd and to bulk.
xcp tp gp cap_cmim w=4.4u l=4.4u                   ; about twice the pair's gate, 0.65 of the tank swing, 10 fF on the tank
xcn tn gn cap_cmim w=4.4u l=4.4u                   ; as xcp
xrp gp vcm vss rppd w=0.5u l=38u                   ; 20 kohm, high-pass corner near 200 MHz
xrn gn vcm vss rppd w=0.5u l=38u                   ; 20 kohm, as xrp
xdt vdd vcm vss rppd w=0.5u l=58u                  ; 30 kohm, top of the vdd/2 divider, 20 uA
xdb vcm vss vss rppd w=0.5u l=58u                  ; 30 kohm, bottom of the divider
xcb vcm vss cap_cmim w=10u l=10u                   ; 150 fF, holds vcm against the pair's kickback

* TAIL MIRROR
* The tail node sits at 0.03 to 0.26 V, so the tail runs in triode and the gate bias, not the
* mirror, sets the current: 0.8 mA at slow, 1.15 mA typical, 1.55 mA at fast.
xbd ib ib vss vss sg13_lv_nmos w=1u l=0.26u        ; 20 uA diode, one unit
xt t ib vss vss sg13_lv_nmos w=85u l=0.26u ng=85   ; 85 units, low resistance in triode

* OUTPUT PAIR
* One stage: the attenuated tank still switches the pair fully at slow (0.85 V differential peak).
xmp on gp t vss sg13_lv_nmos w=10u l=0.13u ng=5    ; 457 mV pp at slow with bcs resistors, gate small enough for 10 fF on the tank
xmn op gn t vss sg13_lv_nmos w=10u l=0.13u ng=5    ; as xmp
xlp vdd op vss rppd w=4u l=3.8u                    ; 250 ohm, 400 mV pp differential at slow into 60 fF
xln vdd on vss rppd w=4u l=3.8u                    ; as xlp

.ends outbuf
