.subckt outbuf tp tn ib op on vdd vss

* INPUT COUPLING
* The input gates are biased at half the supply, never above 0.63 V, because a tank
* swinging 0.6 to 1.8 V would otherwise overstress the thin oxide.
xcp tp gp cap_cmim w=8.1u l=8.1u                   ; 100 fF, 5x the pair's gate, so 0.9 of the tank swing reaches it
xcn tn gn cap_cmim w=8.1u l=8.1u                   ; 100 fF, as xcp
xrp gp vcm vss rppd w=0.5u l=38u                   ; 20 kohm, high-pass corner near 60 MHz
xrn gn vcm vss rppd w=0.5u l=38u                   ; 20 kohm, as xrp
xdt vdd vcm vss rppd w=0.5u l=58u                  ; 30 kohm, top of the vdd/2 divider, 20 uA
xdb vcm vss vss rppd w=0.5u l=58u                  ; 30 kohm, bottom of the divider
xcb vcm vss cap_cmim w=10u l=10u                   ; 150 fF, holds vcm against the pair's kickback

* TAIL MIRROR
xbd ib ib vss vss sg13_lv_nmos w=1u l=0.26u        ; 20 uA diode, one unit
xt1 t1 ib vss vss sg13_lv_nmos w=40u l=0.26u ng=40 ; 0.8 mA first tail, 40 units
xt2 t2 ib vss vss sg13_lv_nmos w=80u l=0.26u ng=80 ; 1.6 mA second tail, 80 units

* FIRST STAGE
xm1p n1 gp t1 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; 0.8 mA switched by the 0.5 V gate swing, 15 fF gate
xm1n p1 gn t1 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; as xm1p
xl1p vdd p1 vss rppd w=2u l=2.8u                   ; 375 ohm, 0.3 V swing a side
xl1n vdd n1 vss rppd w=2u l=2.8u                   ; as xl1p

* OUTPUT STAGE
xm2p on p1 t2 vss sg13_lv_nmos w=16u l=0.13u ng=8  ; 1.6 mA switched by the 0.3 V swing a side
xm2n op n1 t2 vss sg13_lv_nmos w=16u l=0.13u ng=8  ; as xm2p
xl2p vdd op vss rppd w=4u l=3.8u                   ; 250 ohm, 400 mV pp differential at ss, 100 C with low-side resistors
xl2n vdd on vss rppd w=4u l=3.8u                   ; as xl2p

.ends outbuf
