.subckt vco_core tp tn vgb va vt b5 b4 b3 b2 b1 b0 injp hp hn vdd vss

* CROSS-COUPLED PAIR
xmp tp gp vss vss sg13_hv_nmos w=120u l=0.45u ng=24           ; narrowest pair that holds 1.2 V differential at the loop's 1.0 V bias
xmn tn gn vss vss sg13_hv_nmos w=120u l=0.45u ng=24           ; matched to xmp
xccp tn gp cap_cmim w=20u l=20u                               ; 600 fF, 3x the gate, passes 0.8 of the swing
xccn tp gn cap_cmim w=20u l=20u                               ; as xccp
xrgp vgb gp vss rppd w=0.5u l=9.6u                            ; 5 kohm, 3 ns with xccp, well inside the loop bandwidth
xrgn vgb gn vss rppd w=0.5u l=9.6u                            ; as xrgp

* FIXED TANK CAPACITANCE
xcf tp tn cap_cmim w=11.7u l=11.7u                            ; 207 fF differential, puts code 32 near 6.4 GHz

* INJECTION PAIR
* Across the tank, so at the zero crossing, where both nodes sit near vdd, the pair is a
* differential short in deep triode. Its gates rest at vdd and the pulse lifts them by about vdd.
xip tp injg tn vss sg13_hv_nmos w=50u l=0.45u ng=10           ; 100 um in all, about 200 ohm across the tank at a 1.0 V lift
xin tn injg tp vss sg13_hv_nmos w=50u l=0.45u ng=10           ; mirror of xip, so neither tank node is the source
xcinj injp injg cap_cmim w=34u l=34u                          ; 1.7 pF, eight times the lifted pair's gate, lift 0.93 of the pulse
xrinj vdd injg vss rppd w=2u l=5.6u                           ; 750 ohm, 1.4 ns with xcinj, 3 % droop over a 40 ps pulse

* WINDOW SWITCHES
* Same gate node as the pair, so each hold node integrates its tank node over the pair's own
* conduction window. The detector's input, about 31 fF, is most of the hold capacitance.
xwp tp injg hp vss sg13_hv_nmos w=10u l=0.45u ng=5            ; about 1.7 kohm at a 1.06 V lift, Rs Ch of 85 ps, 2.5 pulse widths
xwn tn injg hn vss sg13_hv_nmos w=10u l=0.45u ng=5            ; as xwp
xchp hp vss cap_cmim w=2.6u l=2.6u                            ; 10 fF, with the detector's input and the route about 50 fF of hold
xchn hn vss cap_cmim w=2.6u l=2.6u                            ; as xchp
xrhp vdd hp vss rppd w=0.5u l=96u                             ; 50 kohm, holds the idle node at vdd
xrhn vdd hn vss rppd w=0.5u l=96u                             ; as xrhp

* AMPLITUDE DETECTOR
xdp tn tp vh vss sg13_hv_nmos w=2u l=0.45u                    ; samples tn at its trough, 2 fF on the tank
xdn tp tn vh vss sg13_hv_nmos w=2u l=0.45u                    ; as xdp, samples tp at its trough
xch vh vss cap_cmim w=18.2u l=18.2u                           ; 0.5 pF hold, ripple under 1 mV
xrdb vh va vss rppd w=0.5u l=38.5u                            ; 20 kohm, with xrdt lifts va by 0.12 of vdd - vh
xrdt vdd va vss rppd w=0.5u l=283u                            ; 147 kohm, also pulls va to vdd with no swing

* VARACTOR
* Plates sit at vlow, so a tank-coupled terminal stays well under the thin-oxide limit.
xcvp tp vcp cap_cmim w=11.4u l=11.4u                          ; 200 fF, 3x the varactor, plate swing under 0.45 V
xcvn tn vcn cap_cmim w=11.4u l=11.4u                          ; as xcvp
xvp vcp vt vcp vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1    ; 15 to 72 fF over vt, about 20 fF differential of tuning
xvn vcn vt vcn vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1    ; as xvp
xrvp vcp vlow vss rppd w=0.5u l=96u                           ; 50 kohm to vlow, 16 MHz corner with xcvp
xrvn vcn vlow vss rppd w=0.5u l=96u                           ; as xrvp
xrlt vdd vlow vss rppd w=0.5u l=192u                          ; 100 kohm, 10 uA divider
xrlb vlow vss vss rppd w=0.5u l=38.5u                         ; 20 kohm, vlow at vdd / 6 puts the inversion edge mid-range
xclw vlow vss cap_cmim w=18u l=18u                            ; 0.5 pF decoupling

* CAPACITOR BANK
* Plates of an off bit sit at vdd / 2, so the coupled swing keeps them between 0.1 and 1.1 V
* and inside the thin-oxide limit. An on bit pulls its plates to 0 V for a full gate drive.
* Each bit's capacitors are sized for a binary step against its own plate parasitics,
* so the small bits are larger than a binary scaling of the unit.

* BIT 0
xcp0 tp plp0 cap_cmim w=2.7u l=2.7u                           ; 11.4 fF, one 3.3 fF differential step with the plate parasitics
xcn0 tn pln0 cap_cmim w=2.7u l=2.7u                           ; as xcp0
xsw0 plp0 b0 pln0 vss sg13_lv_nmos w=4u l=0.13u ng=1          ; 172 ohm on, branch Q about 30
xinn0 h0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp0 h0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht0 h0b h0 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb0 h0 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra0 plp0 h0 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb0 pln0 h0 vss rppd w=0.5u l=96u                            ; as xra0

* BIT 1
xcp1 tp plp1 cap_cmim w=5.1u l=2.55u                          ; 20.1 fF, 2 units of 3.3 fF differential
xcn1 tn pln1 cap_cmim w=5.1u l=2.55u                          ; as xcp1
xsw1 plp1 b1 pln1 vss sg13_lv_nmos w=8u l=0.13u ng=2          ; 2x the unit switch
xinn1 h1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp1 h1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht1 h1b h1 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb1 h1 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra1 plp1 h1 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb1 pln1 h1 vss rppd w=0.5u l=96u                            ; as xra1

* BIT 2
xcp2 tp plp2 cap_cmim w=4.92u l=4.92u                         ; 37.1 fF, 4 units of 3.3 fF differential
xcn2 tn pln2 cap_cmim w=4.92u l=4.92u                         ; as xcp2
xsw2 plp2 b2 pln2 vss sg13_lv_nmos w=16u l=0.13u ng=4         ; 4x the unit switch
xinn2 h2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp2 h2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht2 h2b h2 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb2 h2 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra2 plp2 h2 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb2 pln2 h2 vss rppd w=0.5u l=96u                            ; as xra2

* BIT 3
xcp3 tp plp3 cap_cmim w=9.62u l=4.81u                         ; 70.6 fF, 8 units of 3.3 fF differential
xcn3 tn pln3 cap_cmim w=9.62u l=4.81u                         ; as xcp3
xsw3 plp3 b3 pln3 vss sg13_lv_nmos w=32u l=0.13u ng=8         ; 8x the unit switch
xinn3 h3b b3 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp3 h3b b3 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht3 h3b h3 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb3 h3 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra3 plp3 h3 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb3 pln3 h3 vss rppd w=0.5u l=96u                            ; as xra3

* BIT 4
xcp4 tp plp4 cap_cmim w=9.52u l=9.52u                         ; 137.5 fF, 16 units of 3.3 fF differential
xcn4 tn pln4 cap_cmim w=9.52u l=9.52u                         ; as xcp4
xsw4 plp4 b4 pln4 vss sg13_lv_nmos w=64u l=0.13u ng=16        ; 16x the unit switch
xinn4 h4b b4 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp4 h4b b4 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht4 h4b h4 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb4 h4 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra4 plp4 h4 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb4 pln4 h4 vss rppd w=0.5u l=96u                            ; as xra4

* BIT 5
xcp5 tp plp5 cap_cmim w=18.95u l=9.47u                        ; 271.5 fF, 32 units of 3.3 fF differential
xcn5 tn pln5 cap_cmim w=18.95u l=9.47u                        ; as xcp5
xsw5 plp5 b5 pln5 vss sg13_lv_nmos w=128u l=0.13u ng=32       ; 32x the unit switch
xinn5 h5b b5 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp5 h5b b5 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht5 h5b h5 vss rppd w=0.5u l=192u                           ; 100 kohm, 6 uA when off, plates at vdd / 2
xrhb5 h5 vss vss rppd w=0.5u l=192u                           ; 100 kohm, plates at 0 when on
xra5 plp5 h5 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb5 pln5 h5 vss rppd w=0.5u l=96u                            ; as xra5

.ends vco_core
