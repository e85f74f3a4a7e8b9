.subckt detector hp hn sck sign signb vdd vss

* BIAS
xrb vdd nb vss rppd w=0.5u l=750u                    ; 390 kohm, 2 uA into the diode
xbd nb nb vss vss sg13_lv_nmos w=1u l=2u             ; diode, the unit of both tail mirrors
xcb nb vss cap_cmim w=20u l=20u                      ; 0.6 pF, holds nb against the tails' drain kicks

* CLOCK PHASES
xk1n sckb sck vss vss sg13_lv_nmos w=0.6u l=0.13u    ; the only load on the injector's sck, drives the RC delay
xk1p sckb sck vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; balanced with 0.6u nmos
xck sckb vss cap_cmim w=1.5u l=1.5u                  ; 4 fF, damps the kick of the sck edge through xk1, which took sckb to 1.35 V at fast without it
xrd ka sckb vss rppd w=0.5u l=15u                    ; 8 kohm, about 0.15 ns from sck to sckd
xcd ka vss cap_cmim w=1.5u l=1.5u                    ; 4 fF, with xrd
xk3n sckd ka vss vss sg13_lv_nmos w=0.3u l=0.13u     ; receiver of the RC delay
xk3p sckd ka vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; balanced with 0.3u nmos
xk4n sckdb sckd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum
xk4p sckdb sckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; balanced with 0.3u nmos
xrl kb sckdb vss rppd w=0.5u l=15u                   ; 8 kohm, about 0.39 ns from sck to sckl at typical, so the reset ends 0.2 ns before the next window at slow
xcl kb vss cap_cmim w=2u l=2u                        ; 6.4 fF, with xrl
xk5n sckl kb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; receiver of the RC delay
xk5p sckl kb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; balanced with 0.3u nmos
xk6n scklb sckl vss vss sg13_lv_nmos w=1u l=0.13u    ; drives the reset chain, the clock nand and the storage switches, about 12 fF
xk6p scklb sckl vdd vdd sg13_lv_pmos w=2u l=0.13u    ; balanced with 1u nmos

* COMPARATOR CLOCK
* The comparator evaluates from the rising edge of sckd, once stage 1 has taken up the window's
* step, until sckl rises and the hold reset starts.
xc1n cab sckd cn vss sg13_lv_nmos w=2u l=0.13u       ; nand of sckd and scklb, fast on the rising sckd, which falls later so it sits on top
xc2n cn scklb vss vss sg13_lv_nmos w=2u l=0.13u      ; as xc1n
xc1p cab sckd vdd vdd sg13_lv_pmos w=1u l=0.13u      ; nand pull-up
xc2p cab scklb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; nand pull-up
xc3n cksa cab vss vss sg13_lv_nmos w=1.5u l=0.13u    ; drives the tail and four precharge gates, about 12 fF
xc3p cksa cab vdd vdd sg13_lv_pmos w=3u l=0.13u      ; balanced with 1.5u nmos

* HOLD RESET
* scklb opens the storage switches one gate after sckl falls, and rstb releases the hold nodes two
* gates later, so the offset is captured before the hold nodes move.
xri1n rst scklb vss vss sg13_lv_nmos w=2u l=0.13u    ; drives the last stage and 36 fF of compensation caps
xri1p rst scklb vdd vdd sg13_lv_pmos w=4u l=0.13u    ; balanced with 2u nmos
xri2n rstb rst vss vss sg13_lv_nmos w=2.5u l=0.13u   ; 100 fF of reset gates in about 60 ps
xri2p rstb rst vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2  ; balanced with 2.5u nmos
xhp hp rstb vdd vdd sg13_hv_pmos w=19u l=0.45u ng=4  ; thick oxide, the hold node reaches 1.8 V; clears 0.4 V in the 1.24 ns of reset at typical
xhn hn rstb vdd vdd sg13_hv_pmos w=19u l=0.45u ng=4  ; as xhp
* rst falls as rstb rises, so these take back the charge the switches leave on the hold nodes,
* which would otherwise start the next window about 0.1 V above vdd.
xkhp rst hp cap_cmim w=3.4u l=3.4u                   ; 18 fF, leaves a net step of a few mV when the switch opens
xkhn rst hn cap_cmim w=3.4u l=3.4u                   ; as xkhp

* STAGE 1
* Thick-oxide pair straight on the hold nodes, so any common mode from 0.6 to 1.8 V is safe.
* Its offset is stored on xcap and xcan with stage 2.
xa1 d1 hp t1 vss sg13_hv_nmos w=4u l=0.45u           ; 6 fF of input, gm/Id about 12 at 10 uA
xa2 d2 hn t1 vss sg13_hv_nmos w=4u l=0.45u           ; as xa1
xat t1 nb vss vss sg13_lv_nmos w=10u l=2u ng=10      ; 21 uA tail, ten units of xbd
xr1p vdd d1 vss rppd w=0.5u l=47u                    ; 24 kohm, 0.25 V drop, gain about 3
xr1n vdd d2 vss rppd w=0.5u l=47u                    ; as xr1p
xcap d1 e1 cap_cmim w=3u l=3u                        ; 14 fF, passes 0.75 of stage 1 on and loads it little while stored
xcan d2 e2 cap_cmim w=3u l=3u                        ; as xcap

* STAGE 2
* While the hold nodes are reset, each input device is tied gate to drain, so the coupling caps
* store both stages' offsets and stage 2 restarts from its own balance point.
xb1 sp e1 t2 vss sg13_lv_nmos w=2u l=0.26u           ; twice minimum length against mismatch after storage
xb2 sn e2 t2 vss sg13_lv_nmos w=2u l=0.26u           ; as xb1
xbt t2 nb vss vss sg13_lv_nmos w=10u l=2u ng=10      ; 21 uA tail, ten units of xbd
xr2p vdd sp vss rppd w=0.5u l=56u                    ; 29 kohm, outputs near 0.9 V for the comparator gates
xr2n vdd sn vss rppd w=0.5u l=56u                    ; as xr2p
xsa1 e1 scklb sp vdd sg13_lv_pmos w=0.5u l=0.13u     ; pmos, the stored gates sit near 0.9 V; small, for little charge on release
xsa2 e2 scklb sn vdd sg13_lv_pmos w=0.5u l=0.13u     ; as xsa1

* STRONGARM
xtail tail cksa vss vss sg13_lv_nmos w=4u l=0.13u    ; tail, as wide as each input device
xinp xp sp tail vss sg13_lv_nmos w=4u l=0.4u         ; input pair, 1.6 um2 for matching
xinn xn sn tail vss sg13_lv_nmos w=4u l=0.4u         ; as xinp
xlnp outm outp xp vss sg13_lv_nmos w=1u l=0.26u      ; latch nmos, twice minimum length against mismatch
xlnn outp outm xn vss sg13_lv_nmos w=1u l=0.26u      ; as xlnp
xlpp outm outp vdd vdd sg13_lv_pmos w=1u l=0.13u     ; latch pmos
xlpn outp outm vdd vdd sg13_lv_pmos w=1u l=0.13u     ; as xlpp
xpcxp xp cksa vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; precharge, minimum
xpcxn xn cksa vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; precharge, minimum
xpcop outp cksa vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; precharge, minimum
xpcom outm cksa vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; precharge, minimum

* SR LATCH
* Inverters in front of the latch give both comparator outputs the same load whatever the held state.
* Each decision pulls one latch node down and the other up, so neither edge waits for the weak
* latch, and no stacked node can float past the rails.
xipn clr outp vss vss sg13_lv_nmos w=0.3u l=0.13u    ; minimum
xipp clr outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; balanced with 0.3u nmos
ximn set outm vss vss sg13_lv_nmos w=0.3u l=0.13u    ; minimum
ximp set outm vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; balanced with 0.3u nmos
xibn setb set vss vss sg13_lv_nmos w=0.3u l=0.13u    ; minimum
xibp setb set vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; balanced with 0.3u nmos
xicn clrb clr vss vss sg13_lv_nmos w=0.3u l=0.13u    ; minimum
xicp clrb clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; balanced with 0.3u nmos
xsetn qb set vss vss sg13_lv_nmos w=0.5u l=0.13u     ; set, pulls qb down
xsetp q setb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; set, pulls q up
xclrn q clr vss vss sg13_lv_nmos w=0.5u l=0.13u      ; clear, as xsetn
xclrp qb clrb vdd vdd sg13_lv_pmos w=1u l=0.13u      ; clear, as xsetp
xl1n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; latch inverter
xl1p q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u        ; weak, so a set or clear wins
xl2n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u        ; latch inverter
xl2p qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u        ; weak, as xl1p

* OUTPUT BUFFERS
* Each output is taken from the latch node that its own pull-down drives, so both edges are fast.
xo1n sb1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; small load on the latch
xo1p sb1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; balanced with 0.3u nmos
xo2n sb2 sb1 vss vss sg13_lv_nmos w=0.8u l=0.13u     ; fanout 3
xo2p sb2 sb1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u     ; balanced with 0.8u nmos
xo3n sign sb2 vss vss sg13_lv_nmos w=2u l=0.13u      ; 50 fF of route and pump gates in about 80 ps
xo3p sign sb2 vdd vdd sg13_lv_pmos w=4u l=0.13u      ; balanced with 2u nmos
xo4n s1 q vss vss sg13_lv_nmos w=0.3u l=0.13u        ; matches xo1n
xo4p s1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; matches xo1p
xo5n s2 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u       ; matches xo2n
xo5p s2 s1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u       ; matches xo2p
xo6n signb s2 vss vss sg13_lv_nmos w=2u l=0.13u      ; matches xo3n
xo6p signb s2 vdd vdd sg13_lv_pmos w=4u l=0.13u      ; matches xo3p

.ends detector
