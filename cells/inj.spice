.subckt inj ref inj_en injp sck_c sck_e refo vdd vss

* REFERENCE RECEIVER
xrx1n rxb ref vss vss sg13_lv_nmos w=1u l=0.13u                  ; small input load on the 50 ohm source
xrx1p rxb ref vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; balanced with 1u nmos
xrx2n rx rxb vss vss sg13_lv_nmos w=3u l=0.13u ng=2              ; drives t1, the latch, refo and the centre delay
xrx2p rx rxb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3              ; balanced with 3u nmos

* REFO BUFFER
xro1n rob rx vss vss sg13_lv_nmos w=1u l=0.13u                   ; fanout 3 into the next stage
xro1p rob rx vdd vdd sg13_lv_pmos w=2u l=0.13u                   ; balanced with 1u nmos
xro2n rob2 rob vss vss sg13_lv_nmos w=3u l=0.13u ng=2            ; fanout 3 into the output stage
xro2p rob2 rob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3            ; balanced with 3u nmos
xro3n refo rob2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4           ; 55 fF of divider and wire in about 30 ps
xro3p refo rob2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8          ; balanced with 8u nmos

* ENABLE LATCH
* Transparent while the reference is low, so off never changes during a pulse.
xenin enb inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u             ; restores the slow edge of the 300 um route
xenip enb inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u               ; balanced with 0.5u nmos
xtgin enb rxb latch vss sg13_lv_nmos w=0.5u l=0.13u              ; input gate, open while ref is low
xtgip enb rx latch vdd sg13_lv_pmos w=1u l=0.13u                 ; input gate, open while ref is low
xlan enl latch vss vss sg13_lv_nmos w=0.5u l=0.13u               ; latch inverter
xlap enl latch vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; balanced with 0.5u nmos
xlbn fb enl vss vss sg13_lv_nmos w=0.3u l=0.13u                  ; weak keeper
xlbp fb enl vdd vdd sg13_lv_pmos w=0.6u l=0.13u                  ; weak keeper
xtgfn fb rx latch vss sg13_lv_nmos w=0.3u l=0.13u                ; feedback gate, closed while ref is high
xtgfp fb rxb latch vdd sg13_lv_pmos w=0.6u l=0.13u               ; feedback gate, closed while ref is high
xcl latch vss cap_cmim w=2.6u l=2.6u                             ; 10 fF, damps the kick of the clocked gates on latch
xlcn off enl vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; off is high while injection is disabled
xlcp off enl vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; balanced with 0.5u nmos

* PULSE EDGES
* injp is high while both x and y are high: x rises one stage after t1 falls, y falls four
* stages after it, about 55 ps later. Each stage is skewed toward the edge that forms the pulse,
* and its small device only resets the line while the reference is low.
xt1n t1 rx vss vss sg13_lv_nmos w=28u l=0.13u ng=14              ; fast fall into 61 um of gates in x and y1
xt1p t1 rx vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2                ; reset only
xxn x t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2                  ; reset, pulls x low before y rises again
xxp x t1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20                ; x rises in 20 ps, and holds x near vdd when pg rises under xgx
xy1n y1 t1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2                ; reset
xy1p y1 t1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8               ; sets the pulse width, about 1.8 ps narrower for each um
xy2n y2 y1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8               ; drives the 62 um of yb
xy2p y2 y1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2                ; reset
xybn yb y2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3                ; reset
xybp yb y2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28              ; fanout under 2 into the y driver
xyn y yb vss vss sg13_lv_nmos w=80u l=0.13u ng=40                ; y falls in about 20 ps into 170 um of NAND gates
xyo y off vss vss sg13_lv_nmos w=2u l=0.13u                      ; holds y low while disabled, so pg stays high
xyp y yb ym vdd sg13_lv_pmos w=12u l=0.13u ng=6                  ; slow reset, so y rises well after x has fallen
xyq ym off vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6               ; series with xyp, open while enabled

* PULSE NAND
* x is the late input at the pulse start, so it sits next to pg. With y low, gm floats, and the
* falling x pulled it to -0.16 V, 1.42 V below pg at fast. Two weak devices hold it at vss.
xgx pg x gm vss sg13_lv_nmos w=48u l=0.13u ng=24                 ; series pair pulls about 300 fF of pg down in 40 ps
xgy gm y vss vss sg13_lv_nmos w=48u l=0.13u ng=24                ; as xgx
xgp pg y vdd vdd sg13_lv_pmos w=124u l=0.13u ng=62               ; ends the pulse, lifts pg in about 20 ps
xgq pg x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4                  ; holds pg between pulses and against the kick of x
xgh gm yb vss vss sg13_lv_nmos w=0.3u l=2u                       ; weak, holds gm from the pulse end until y rises again
xgo gm off vss vss sg13_lv_nmos w=0.5u l=0.5u                    ; holds gm while disabled, when x still falls every cycle

* OUTPUT DRIVER
* About 350 fF on injp: 265 fF through the 1.7 pF coupling into the lifted pair, plus drains.
xon injp pg vss vss sg13_lv_nmos w=48u l=0.13u ng=24             ; ends the pulse in about 20 ps, holds injp at 0 between pulses
xop injp pg vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55            ; about 40 ohm, needed for a 0.9 vdd lift of injg in a 40 ps pulse

* EARLY SAMPLING CLOCK
* One stage from rx, beside t1, so sck_e falls two stages ahead of the pulse start at every corner.
xen sck_e rx vss vss sg13_lv_nmos w=1.2u l=0.13u                 ; weak, its slow fall into 60 fF of sampler and route sets the early aperture
xep sck_e rx vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2              ; track edge, 1 ns before it is needed

* CENTRE SAMPLING CLOCK
* ca falls slowly through the resistor after rx rises and is recharged at once when rx falls,
* so sck_c rises late and falls with the reference.
xcap ca rx vdd vdd sg13_lv_pmos w=2u l=0.13u                     ; recharges ca quickly when rx falls
xcan car rx vss vss sg13_lv_nmos w=3u l=0.13u ng=2               ; small beside the resistor
xcr ca car vss rppd w=0.5u l=5.8u                                ; 3 kohm, with xcc puts sck_c 128 ps after the pulse at typical
xcc ca vss cap_cmim w=4.1u l=4.1u                                ; 25 fF
xc0n c0 ca vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; small load on the slow ramp
xc0p c0 ca vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; balanced with 0.5u nmos
xc1n c1 c0 vss vss sg13_lv_nmos w=1u l=0.13u                     ; fanout 3
xc1p c1 c0 vdd vdd sg13_lv_pmos w=2u l=0.13u                     ; balanced with 1u nmos
xc2n sck_c c1 vss vss sg13_lv_nmos w=2u l=0.13u                  ; 16 fF of detector clock and route in about 20 ps
xc2p sck_c c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2             ; balanced with 2u nmos

.ends inj
