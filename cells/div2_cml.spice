.subckt div2_cml tp tn ib q qb vdd vss

* BIAS
xbias ib ib vss vss sg13_lv_nmos w=2u l=0.13u          ; 20 uA diode, 0.44 to 0.62 V over corners and crossings, under the 0.65 V stress limit
xrbp ib ckp vss rppd w=0.5u l=40u                      ; 21 kohm, high-pass corner near 130 MHz with the coupling cap and gates
xrbn ib ckn vss rppd w=0.5u l=40u                      ; 21 kohm, as xrbp

* INPUT COUPLING
* The coupling cap and the clock gates form the divider, so 0.46 (fast) to 0.53 (slow) of the tank
* swing reaches the thin gates: 0.06 to 0.91 V at fast with the tank at 0.33 to 2.19 V.
xccp tp ckp cap_cmim w=4u l=4u                         ; about the two clock gates, 14 fF on the tank
xccn tn ckn cap_cmim w=4u l=4u                         ; as xccp

* CLOCK SWITCHES
* No tail source, because a 0.6 V gate bias leaves no headroom under the switches.
* The bias diode sets the idle current, and the tank swing sets the running current.
xc1d s1d ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 4x the bias diode, 80 uA idle
xc1h s1h ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as xc1d
xc2d s2d ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as xc1d
xc2h s2h ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as xc1d

* LATCH SUPPLY
* Without this drop the tailless clock switches kicked the latch nodes up to 1.34 V at fast
* through the next latch's gates. The latches now rest about 60 mV under vdd.
xrl vdd vl vss rppd w=4u l=1.2u                        ; 95 ohm shared by both latches; 150 ohm lost 7.2 GHz at ss with bcs resistors
xcl vl vss cap_cmim w=11.5u l=11.5u                    ; 200 fF, holds vl over a clock cycle

* LATCH 1
* A bench must start the divider from an .ic on a_p and a_n, because the latches are exactly
* symmetric and a noiseless run that starts balanced can stay there.
xr1p vl a_p vss rppd w=1u l=8u                         ; 2.1 kohm, 0.5 V swing at slow
xr1n vl a_n vss rppd w=1u l=8u                         ; 2.1 kohm, equal to xr1p
xm1dp a_n b_n s1d vss sg13_lv_nmos w=2u l=0.13u        ; data pair
xm1dn a_p b_p s1d vss sg13_lv_nmos w=2u l=0.13u        ; data pair
xm1hp a_n a_p s1h vss sg13_lv_nmos w=2u l=0.13u        ; regeneration pair, equal to the data pair
xm1hn a_p a_n s1h vss sg13_lv_nmos w=2u l=0.13u        ; regeneration pair

* LATCH 2
xr2p vl b_p vss rppd w=1u l=8u                         ; 2.1 kohm, as xr1p
xr2n vl b_n vss rppd w=1u l=8u                         ; 2.1 kohm, equal to xr2p
xm2dp b_n a_p s2d vss sg13_lv_nmos w=2u l=0.13u        ; data pair
xm2dn b_p a_n s2d vss sg13_lv_nmos w=2u l=0.13u        ; data pair
xm2hp b_n b_p s2h vss sg13_lv_nmos w=2u l=0.13u        ; regeneration pair
xm2hn b_p b_n s2h vss sg13_lv_nmos w=2u l=0.13u        ; regeneration pair

* CML TO CMOS
xtp tq ib vss vss sg13_lv_nmos w=16u l=0.13u ng=4      ; 160 uA tail, 8x the bias diode, for 3.6 GHz at slow
xinp1 gq b_n tq vss sg13_lv_nmos w=2u l=0.13u          ; input pair
xinp2 oq b_p tq vss sg13_lv_nmos w=2u l=0.13u          ; input pair
xldp1 gq gq vdd vdd sg13_lv_pmos w=3u l=0.13u          ; mirror load
xldp2 oq gq vdd vdd sg13_lv_pmos w=3u l=0.13u          ; mirror load

* OUTPUT INVERTERS
xnmp mp oq vss vss sg13_lv_nmos w=1u l=0.13u           ; squares the amplifier output
xpmp mp oq vdd vdd sg13_lv_pmos w=2u l=0.13u           ; 2x the nmos, trip point at the amplifier mid-level
xnqp q mp vss vss sg13_lv_nmos w=2u l=0.13u            ; drives the divide-by-8 clock, about 10 fF
xpqp q mp vdd vdd sg13_lv_pmos w=4u l=0.13u            ; 2x the nmos
xnqn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u          ; qb has no load on the chip, so it follows q and spares a second converter
xpqn qb q vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2x the nmos, small so q's edge does not lift qb over vdd

.ends div2_cml
