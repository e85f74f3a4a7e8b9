.subckt cp_lpf sc se up_acq dn_acq acq cp_en pre vmid ib vt vdd vss

* INPUT INVERTERS
xscn scb sc vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic, min size
xscp scb sc vdd vdd sg13_lv_pmos w=1u l=0.13u    ; logic, twice the nmos
xsen seb se vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic, min size
xsep seb se vdd vdd sg13_lv_pmos w=1u l=0.13u    ; logic, twice the nmos
xacn acqb acq vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic, min size
xacp acqb acq vdd vdd sg13_lv_pmos w=1u l=0.13u    ; logic, twice the nmos
xprn preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u  ; logic, also drives the preset pmos
xprp preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u    ; logic, twice the nmos

* EARLY FLAG, early = sc xor se
* early = not (sc.se + scb.seb)
xe1 early sc e1 vss sg13_lv_nmos w=1u l=0.13u    ; two in series, double width
xe2 e1 se vss vss sg13_lv_nmos w=1u l=0.13u      ; two in series, double width
xe3 early scb e3 vss sg13_lv_nmos w=1u l=0.13u   ; two in series, double width
xe4 e3 seb vss vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xe5 early sc e5 vdd sg13_lv_pmos w=2u l=0.13u    ; two in series, double width
xe6 early se e5 vdd sg13_lv_pmos w=2u l=0.13u    ; two in series, double width
xe7 e5 scb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xe8 e5 seb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width

* late = not (sc.seb + scb.se), same gate so both flags switch together
xl1 late sc l1 vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xl2 l1 seb vss vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xl3 late scb l3 vss sg13_lv_nmos w=1u l=0.13u    ; two in series, double width
xl4 l3 se vss vss sg13_lv_nmos w=1u l=0.13u      ; two in series, double width
xl5 late sc l5 vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xl6 late seb l5 vdd sg13_lv_pmos w=2u l=0.13u    ; two in series, double width
xl7 l5 scb vdd vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xl8 l5 se vdd vdd sg13_lv_pmos w=2u l=0.13u      ; two in series, double width

* PUMP ENABLE, enb = not (cp_en . preb)
xn1 enb cp_en n1 vss sg13_lv_nmos w=1u l=0.13u   ; two in series, double width
xn2 n1 preb vss vss sg13_lv_nmos w=1u l=0.13u    ; two in series, double width
xn3 enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; parallel pair, single width
xn4 enb preb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; parallel pair, single width

* MODE MUX, upreqb = not (acq.up_acq + acqb.early)
xu1 upreqb acq u1 vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xu2 u1 up_acq vss vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xu3 upreqb acqb u3 vss sg13_lv_nmos w=1u l=0.13u    ; two in series, double width
xu4 u3 early vss vss sg13_lv_nmos w=1u l=0.13u      ; two in series, double width
xu5 upreqb acq u5 vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xu6 upreqb up_acq u5 vdd sg13_lv_pmos w=2u l=0.13u  ; two in series, double width
xu7 u5 acqb vdd vdd sg13_lv_pmos w=2u l=0.13u       ; two in series, double width
xu8 u5 early vdd vdd sg13_lv_pmos w=2u l=0.13u      ; two in series, double width

* dnreqb = not (acq.dn_acq + acqb.late)
xd1 dnreqb acq d1 vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xd2 d1 dn_acq vss vss sg13_lv_nmos w=1u l=0.13u     ; two in series, double width
xd3 dnreqb acqb d3 vss sg13_lv_nmos w=1u l=0.13u    ; two in series, double width
xd4 d3 late vss vss sg13_lv_nmos w=1u l=0.13u       ; two in series, double width
xd5 dnreqb acq d5 vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xd6 dnreqb dn_acq d5 vdd sg13_lv_pmos w=2u l=0.13u  ; two in series, double width
xd7 d5 acqb vdd vdd sg13_lv_pmos w=2u l=0.13u       ; two in series, double width
xd8 d5 late vdd vdd sg13_lv_pmos w=2u l=0.13u       ; two in series, double width

* SWITCH DRIVE, upon = not (upreqb + enb), dnon likewise
xo1 upon upreqb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; parallel pair, min size
xo2 upon enb vss vss sg13_lv_nmos w=0.5u l=0.13u     ; parallel pair, min size
xo3 upon upreqb o3 vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xo4 o3 enb vdd vdd sg13_lv_pmos w=2u l=0.13u         ; two in series, double width
xo5 dnon dnreqb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; parallel pair, min size
xo6 dnon enb vss vss sg13_lv_nmos w=0.5u l=0.13u     ; parallel pair, min size
xo7 dnon dnreqb o7 vdd sg13_lv_pmos w=2u l=0.13u     ; two in series, double width
xo8 o7 enb vdd vdd sg13_lv_pmos w=2u l=0.13u         ; two in series, double width
xo9 uponb upon vss vss sg13_lv_nmos w=0.5u l=0.13u   ; logic, min size
xo10 uponb upon vdd vdd sg13_lv_pmos w=1u l=0.13u    ; logic, twice the nmos

* BIAS MIRROR
xbd ib ib vss vss sg13_lv_nmos w=20u l=2u ng=40      ; 20 uA diode, 40 fingers of the 0.5u pump unit
xbp pc ib vss vss sg13_lv_nmos w=2u l=2u ng=4        ; 2 uA for the pmos diode, 4 units
xbc pg vc pc vss sg13_lv_nmos w=8u l=1u ng=4         ; cascode, 4 units of the down cascode
xpd pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=4        ; 2 uA pmos diode, 4 fingers of the 1u up unit

* CASCODE BIAS
* vc comes from a resistor, not from the mirror, so the bias has no zero-current state to start from.
xrc vdd vc vss rppd w=0.5u l=130u                   ; 68 kohm, about 10 uA into the cascode diode
xcd vc vc vss vss sg13_lv_nmos w=2.5u l=4u         ; 10 uA diode, vc about 0.52 V

* PUMP
* The switches sit at the sources, so the output devices never leave vt and no charge
* is shared onto the filter when the pump changes direction.
* Keep the up source small. A 2u x 2u device coupled enough charge through its gate, as its
* source node moved, to make up 20 % stronger than down when the sign flipped every cycle.
xup vt pg su vdd sg13_lv_pmos w=1u l=1u             ; 0.5 uA up source, one pmos unit, weak inversion for headroom at vt 0.95 V
xsu su uponb vdd vdd sg13_lv_pmos w=1u l=0.13u      ; up switch, a few mV at 0.5 uA
xdc vt vc dcas vss sg13_lv_nmos w=2u l=1u           ; down cascode, weak inversion, flat current down to vt 0.25 V
xdn dcas ib sd vss sg13_lv_nmos w=0.5u l=2u         ; 0.5 uA down source, one nmos unit of the 20 uA diode
xsd sd dnon vss vss sg13_lv_nmos w=1u l=0.13u       ; down switch, a few mV at 0.5 uA

* PRESET SWITCH
* The preset gate drives the filter capacitor directly, so the filter resistor does not slow it.
* Both halves of the gate are barely on at 0.6 V with ss, 1.14 V and -40 C, where a 10u/20u
* gate measured 5.9 kohm and missed the preset time. This size gives 0.9 kohm there.
xpn fc pre vmid vss sg13_lv_nmos w=30u l=0.13u ng=6    ; 0.9 kohm with the pmos at the slow, cold crossing
xpp fc preb vmid vdd sg13_lv_pmos w=60u l=0.13u ng=12  ; pmos half, twice the nmos

* LOOP FILTER
xr vt fc vss rppd w=1u l=5.5u                       ; 1.5 kohm, 0.7 mV proportional step at 0.48 uA
xc1 fc vss cap_cmim w=48.8u l=48.8u                 ; 3.6 pF, four make 14.3 pF, 32 mV/us at 0.48 uA with the shunt
xc2 fc vss cap_cmim w=48.8u l=48.8u                 ; 3.6 pF
xc3 fc vss cap_cmim w=48.8u l=48.8u                 ; 3.6 pF
xc4 fc vss cap_cmim w=48.8u l=48.8u                 ; 3.6 pF
xcs vt vss cap_cmim w=18.2u l=18.2u                 ; 0.5 pF shunt, smooths the step over 0.75 ns

.ends cp_lpf
