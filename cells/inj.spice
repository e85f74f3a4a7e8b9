.subckt inj ref inj_en injp sck_c sck_e refo vdd vss

* REFERENCE RECEIVER
xrx1n rxb ref vss vss sg13_lv_nmos w=1u l=0.13u  ; small input load on the 50 ohm source
xrx1p rxb ref vdd vdd sg13_lv_pmos w=2u l=0.13u  ; balanced with 1u nmos
xrx2n rx rxb vss vss sg13_lv_nmos w=2u l=0.13u  ; drives the line, latch and refo buffer
xrx2p rx rxb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; balanced with 2u nmos

* REFO BUFFER
xro1n rob rx vss vss sg13_lv_nmos w=1u l=0.13u  ; fanout 3 into the output stage
xro1p rob rx vdd vdd sg13_lv_pmos w=2u l=0.13u  ; balanced with 1u nmos
xro2n rob2 rob vss vss sg13_lv_nmos w=3u l=0.13u  ; fanout 3 into the output stage
xro2p rob2 rob vdd vdd sg13_lv_pmos w=6u l=0.13u  ; balanced with 3u nmos
xro3n refo rob2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 55 fF of divider and wire in about 30 ps
xro3p refo rob2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; balanced with 8u nmos

* DELAY LINE
xs1n line1 rx vss vss sg13_lv_nmos w=2u l=0.13u  ; stage 1, output is the early tap
xs1p line1 rx vdd vdd sg13_lv_pmos w=4u l=0.13u  ; balanced with 2u nmos
xs2n line2 line1 vss vss sg13_lv_nmos w=2u l=0.13u  ; stage 2, output is the pulse and centre tap
xs2p line2 line1 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; balanced with 2u nmos

* ENABLE LATCH
* The latch is transparent while the reference is low, so inj_en never changes during a pulse.
xenin enb inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u  ; restores the slow edge of the 300 um route
xenip enb inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; balanced with 0.5u nmos
xtgin enb rxb latch vss sg13_lv_nmos w=0.5u l=0.13u  ; input gate, open while ref is low
xtgip enb rx latch vdd sg13_lv_pmos w=1u l=0.13u  ; input gate, open while ref is low
xlan enl latch vss vss sg13_lv_nmos w=0.5u l=0.13u  ; latch inverter, drives one NAND input
xlap enl latch vdd vdd sg13_lv_pmos w=1u l=0.13u  ; balanced with 0.5u nmos
xlbn fb enl vss vss sg13_lv_nmos w=0.3u l=0.13u  ; weak keeper
xlbp fb enl vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; weak keeper
xtgfn fb rx latch vss sg13_lv_nmos w=0.3u l=0.13u  ; feedback gate, closed while ref is high
xtgfp fb rxb latch vdd sg13_lv_pmos w=0.6u l=0.13u  ; feedback gate, closed while ref is high

* PULSE EDGES
* A pulse this short does not survive a buffer chain, so two edges travel separately and the
* output NOR forms the pulse: injp is high after A falls and before B rises. The weak delay
* stages (pw, half, e1) use long devices, because minimum-area ones moved the aperture
* further under mismatch.
xa1an a1 line2 a1m vss sg13_lv_nmos w=3u l=0.13u  ; NAND with the enable, about one 1.5u nmos
xa1bn a1m enl vss vss sg13_lv_nmos w=3u l=0.13u  ; NAND with the enable, about one 1.5u nmos
xa1ap a1 line2 vdd vdd sg13_lv_pmos w=3u l=0.13u  ; NAND pull-up
xa1bp a1 enl vdd vdd sg13_lv_pmos w=3u l=0.13u  ; NAND pull-up, holds A high while disabled
xa2n a2 a1 vss vss sg13_lv_nmos w=5u l=0.13u  ; fanout 3
xa2p a2 a1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; balanced with 5u nmos
xa3n edgea a2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4  ; fanout 2 into the NOR
xa3p edgea a2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  ; balanced with 16u nmos
xwn pw line2 vss vss sg13_lv_nmos w=1u l=0.5u  ; length sets the pulse width, 67 ps at half supply
xwp pw line2 vdd vdd sg13_lv_pmos w=2u l=0.5u  ; balanced with 1u nmos
xb1n b1 pw vss vss sg13_lv_nmos w=1.5u l=0.13u  ; same drive as the NAND
xb1p b1 pw vdd vdd sg13_lv_pmos w=3u l=0.13u  ; balanced with 1.5u nmos
xb2n b2 b1 vss vss sg13_lv_nmos w=5u l=0.13u  ; fanout 3
xb2p b2 b1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; balanced with 5u nmos
xb3n edgeb b2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4  ; fanout 2 into the NOR
xb3p edgeb b2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  ; balanced with 16u nmos

* INJECTION DRIVER
xnan injp edgea vss vss sg13_lv_nmos w=16u l=0.13u ng=4  ; holds injp low before the pulse
xnbn injp edgeb vss vss sg13_lv_nmos w=16u l=0.13u ng=4  ; ends the pulse, 150 fF in about 15 ps
xnap nm edgea vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18  ; series pull-up, 40 ohm with its partner
xnbp injp edgeb nm vdd sg13_lv_pmos w=72u l=0.13u ng=18  ; series pull-up, 40 ohm with its partner

* CENTRE SAMPLING CLOCK
* Replica of the B chain and the NOR at a quarter of their size, loaded by a quarter of injp.
* The half stage puts the falling edge of sck_c at the pulse centre instead of its end.
xhn half line2 vss vss sg13_lv_nmos w=0.5u l=0.335u  ; length trimmed so the aperture meets the pulse centre
xhp half line2 vdd vdd sg13_lv_pmos w=1u l=0.335u  ; balanced with 0.5u nmos
xc1n c1 half vss vss sg13_lv_nmos w=0.4u l=0.13u  ; quarter of the B chain
xc1p c1 half vdd vdd sg13_lv_pmos w=0.8u l=0.13u  ; quarter of the B chain
xc2n c2 c1 vss vss sg13_lv_nmos w=1.25u l=0.13u  ; quarter of the B chain
xc2p c2 c1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u  ; quarter of the B chain
xc3n c3 c2 vss vss sg13_lv_nmos w=4u l=0.13u  ; quarter of the B chain
xc3p c3 c2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; quarter of the B chain
xcan sck_c vss vss vss sg13_lv_nmos w=4u l=0.13u  ; off, output junction of the replica NOR
xcbn sck_c c3 vss vss sg13_lv_nmos w=4u l=0.13u  ; quarter of the NOR
xcap cm vss vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6  ; always on, quarter of the NOR
xcbp sck_c c3 cm vdd sg13_lv_pmos w=18u l=0.13u ng=6  ; quarter of the NOR

* EARLY SAMPLING CLOCK
* Same replica one stage and a half stage earlier, near a quarter tank period.
xe1n e1 line1 vss vss sg13_lv_nmos w=0.6u l=0.31u  ; length trimmed for 39 ps before the centre aperture
xe1p e1 line1 vdd vdd sg13_lv_pmos w=1.2u l=0.31u  ; balanced with 0.6u nmos
xe2n e2 e1 vss vss sg13_lv_nmos w=1.25u l=0.13u  ; quarter of the B chain
xe2p e2 e1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u  ; quarter of the B chain
xe3n e3 e2 vss vss sg13_lv_nmos w=4u l=0.13u  ; quarter of the B chain
xe3p e3 e2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; quarter of the B chain
xean sck_e vss vss vss sg13_lv_nmos w=4u l=0.13u  ; off, output junction of the replica NOR
xebn sck_e e3 vss vss sg13_lv_nmos w=4u l=0.13u  ; quarter of the NOR
xeap em vss vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6  ; always on, quarter of the NOR
xebp sck_e e3 em vdd sg13_lv_pmos w=18u l=0.13u ng=6  ; quarter of the NOR

.ends inj
