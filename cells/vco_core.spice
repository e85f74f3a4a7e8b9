.subckt vco_core tp tn vgb vls va vt b5 b4 b3 b2 b1 b0 injp hp hn vdd vss

* CROSS-COUPLED PAIR
xmp tp gp vss vss sg13_hv_nmos w=150u l=0.45u ng=30           ; holds 1.57 V at slow, 0.87 of the 1.8 V target, with vgb at its rail 30 mV under the supply
xmn tn gn vss vss sg13_hv_nmos w=150u l=0.45u ng=30           ; matched to xmp
xccp tn gp cap_cmim w=20u l=20u                               ; 600 fF, keeps typical's vgb 80 mV over its collapse bias at 0.74 mW less than 750 fF
xccn tp gn cap_cmim w=20u l=20u                               ; as xccp
xrgp vgb gp vss rppd w=0.5u l=9.6u                            ; 5 kohm, 3 ns with xccp, well above the loop's crossover
xrgn vgb gn vss rppd w=0.5u l=9.6u                            ; as xrgp

* LOSS ACTUATOR
* A bank-like bit whose switch the amplitude loop drives partly on at the strong corners. The
* thick switch at vls = vdd still sits above the resistance of peak loss, 1 / (w C) of the
* branch, so the loss rises with vls over the whole range and the loop cannot pass the peak.
* At fast it holds the tank at 2.05 V off and 1.39 V at vls = 1.1 V, and collapses it only at
* vls = vdd, which the loss drive, near 1.0 V at most in DC sweeps, does not reach.
* A thick NMOS straight across the tank was tried and dropped: its gate overdrive at a trough
* is about half the amplitude less its threshold, near zero at the target amplitude.
xlcp tp lsp cap_cmim w=10u l=10u                              ; 150 fF, with plates at vlow the switch needs it to hold fast at the target
xlcn tn lsn cap_cmim w=10u l=10u                              ; as xlcp
xlsw lsp vls lsn vss sg13_hv_nmos w=12u l=0.45u ng=3          ; its overdrive falls by vlow, so wider than the 8 um that plates at 0 V needed
xlrp lsp vlow vss rppd w=0.5u l=96u                           ; 50 kohm to vlow, so a trough no longer takes the plate under ground (0.5 mW at 0 V)
xlrn lsn vlow vss rppd w=0.5u l=96u                           ; as xlrp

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
xch vh vdd cap_cmim w=12.9u l=12.9u                           ; 0.25 pF hold to vdd, so va follows the supply ramp and reads no swing at once
xrdb vh va vss rppd w=0.5u l=15.4u                            ; 8 kohm, with xrdt lifts va by 0.4 of vdd - vh, into the integrator pair's input range
xrdt vdd va vss rppd w=0.5u l=23.1u                           ; 12 kohm, also pulls va to vdd with no swing; 5 ns release with xch

* VARACTOR
* Plates sit at vlow, about 0.35 V, and the coupling passes about 0.6 of the node's swing at
* the varactor's largest capacitance, so gate to plate stays under 1.2 V at vt = 0.95 V and a
* tank node of 0.4 to 2.15 V.
xcvp tp vcp cap_cmim w=8.5u l=8.5u                            ; 110 fF, 1.5x the varactor's largest capacitance
xcvn tn vcn cap_cmim w=8.5u l=8.5u                            ; as xcvp
xvp vcp vt vcp vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1    ; 15 to 72 fF over vt, about 20 fF differential of tuning
xvn vcn vt vcn vss sg13_lv_nmos w=10u l=0.5u ng=5 rfmode=1    ; as xvp
xrvp vcp vlow vss rppd w=0.5u l=96u                           ; 50 kohm to vlow, 16 MHz corner with xcvp
xrvn vcn vlow vss rppd w=0.5u l=96u                           ; as xrvp
xrlt vdd vlow vss rppd w=0.5u l=192u                          ; 100 kohm, 10 uA divider
xrlb vlow vss vss rppd w=0.5u l=77u                           ; 40 kohm, vlow near 0.35 V
xclw vlow vss cap_cmim w=18u l=18u                            ; 0.5 pF decoupling

* CAPACITOR BANK
* Each switch is two thin-oxide devices in series, so an off switch splits the plates' swing,
* about twice the coupled swing, between them. Plates and the middle node of an off bit sit near
* 0.43 of vdd, so with a coupled swing of about 0.72 V a drain stays within 1.3 V of its gate at
* 0 V and dips at most 0.25 V below the bulk. An on bit pulls every node to 0 V.
* Each bit's capacitors are sized for a binary step against its own plate parasitics,
* so the small bits are larger than a binary scaling of the unit.

* BIT 0
xcp0 tp plp0 cap_cmim w=2.35u l=2.35u                         ; 8.7 fF, one 2.5 fF differential step with the plate parasitics
xcn0 tn pln0 cap_cmim w=2.35u l=2.35u                         ; as xcp0
xsap0 plp0 b0 mid0 vss sg13_lv_nmos w=6u l=0.13u ng=1         ; 6 um, twice the single switch's resistance against 0.76 of its capacitance
xsan0 mid0 b0 pln0 vss sg13_lv_nmos w=6u l=0.13u ng=1         ; as xsap0, the stack's second half
xgd0 b0 vss cap_cmim w=6.3u l=6.3u                            ; 60 fF, as xgd5, scaled with the switch
xinn0 h0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp0 h0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht0 h0b h0 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb0 h0 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra0 plp0 h0 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb0 pln0 h0 vss rppd w=0.5u l=96u                            ; as xra0
xrm0 mid0 h0 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

* BIT 1
xcp1 tp plp1 cap_cmim w=4.45u l=2.22u                         ; 15.3 fF, 2 units
xcn1 tn pln1 cap_cmim w=4.45u l=2.22u                         ; as xcp1
xsap1 plp1 b1 mid1 vss sg13_lv_nmos w=12u l=0.13u ng=3        ; 2x the unit
xsan1 mid1 b1 pln1 vss sg13_lv_nmos w=12u l=0.13u ng=3        ; as xsap1, the stack's second half
xgd1 b1 vss cap_cmim w=6.3u l=6.3u                            ; 60 fF, as xgd5, scaled with the switch
xinn1 h1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp1 h1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht1 h1b h1 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb1 h1 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra1 plp1 h1 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb1 pln1 h1 vss rppd w=0.5u l=96u                            ; as xra1
xrm1 mid1 h1 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

* BIT 2
xcp2 tp plp2 cap_cmim w=4.29u l=4.29u                         ; 28.2 fF, 4 units
xcn2 tn pln2 cap_cmim w=4.29u l=4.29u                         ; as xcp2
xsap2 plp2 b2 mid2 vss sg13_lv_nmos w=24u l=0.13u ng=6        ; 4x the unit
xsan2 mid2 b2 pln2 vss sg13_lv_nmos w=24u l=0.13u ng=6        ; as xsap2, the stack's second half
xgd2 b2 vss cap_cmim w=6.3u l=6.3u                            ; 60 fF, as xgd5, scaled with the switch
xinn2 h2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp2 h2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht2 h2b h2 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb2 h2 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra2 plp2 h2 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb2 pln2 h2 vss rppd w=0.5u l=96u                            ; as xra2
xrm2 mid2 h2 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

* BIT 3
xcp3 tp plp3 cap_cmim w=8.39u l=4.19u                         ; 53.7 fF, 8 units
xcn3 tn pln3 cap_cmim w=8.39u l=4.19u                         ; as xcp3
xsap3 plp3 b3 mid3 vss sg13_lv_nmos w=48u l=0.13u ng=12       ; 8x the unit
xsan3 mid3 b3 pln3 vss sg13_lv_nmos w=48u l=0.13u ng=12       ; as xsap3, the stack's second half
xgd3 b3 vss cap_cmim w=9.1u l=9.1u                            ; 0.12 pF, as xgd5, scaled with the switch
xinn3 h3b b3 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp3 h3b b3 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht3 h3b h3 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb3 h3 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra3 plp3 h3 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb3 pln3 h3 vss rppd w=0.5u l=96u                            ; as xra3
xrm3 mid3 h3 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

* BIT 4
xcp4 tp plp4 cap_cmim w=8.30u l=8.30u                         ; 104.5 fF, 16 units
xcn4 tn pln4 cap_cmim w=8.30u l=8.30u                         ; as xcp4
xsap4 plp4 b4 mid4 vss sg13_lv_nmos w=96u l=0.13u ng=24       ; 16x the unit
xsan4 mid4 b4 pln4 vss sg13_lv_nmos w=96u l=0.13u ng=24       ; as xsap4, the stack's second half
xgd4 b4 vss cap_cmim w=12.9u l=12.9u                          ; 0.25 pF, as xgd5, scaled with the switch
xinn4 h4b b4 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp4 h4b b4 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht4 h4b h4 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb4 h4 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra4 plp4 h4 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb4 pln4 h4 vss rppd w=0.5u l=96u                            ; as xra4
xrm4 mid4 h4 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

* BIT 5
xcp5 tp plp5 cap_cmim w=16.52u l=8.26u                        ; 206 fF, 32 units
xcn5 tn pln5 cap_cmim w=16.52u l=8.26u                        ; as xcp5
xsap5 plp5 b5 mid5 vss sg13_lv_nmos w=192u l=0.13u ng=48      ; 32x the unit
xsan5 mid5 b5 pln5 vss sg13_lv_nmos w=192u l=0.13u ng=48      ; as xsap5, the stack's second half
xgd5 b5 vss cap_cmim w=18.2u l=18.2u                          ; 0.5 pF, holds the gate against the channel's swing, which rode 78 mV over vdd at fast
xinn5 h5b b5 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum, drives only the plate bias divider
xinp5 h5b b5 vdd vdd sg13_lv_pmos w=1u l=0.13u                ; minimum, drives only the plate bias divider
xrht5 h5b h5 vss rppd w=0.5u l=192u                           ; 100 kohm, 7 uA when off
xrhb5 h5 vss vss rppd w=0.5u l=144u                           ; 75 kohm, plates at 0.43 vdd off and 0 on
xra5 plp5 h5 vss rppd w=0.5u l=96u                            ; 50 kohm, 2 fF of parasitic on the plate
xrb5 pln5 h5 vss rppd w=0.5u l=96u                            ; as xra5
xrm5 mid5 h5 vss rppd w=0.5u l=96u                            ; 50 kohm, holds the stack's middle at the plate bias

.ends vco_core
