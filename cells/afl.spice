.subckt afl va vb inj_en vgb vls ib1 ib2 vdd vss

* REFERENCE
* The loop settles with the detector's output about 1.2 mV above vref, the transconductor's
* offset at both speeds. A fraction of vdd alone puts fast 3 % high at a 1.8 V swing, so vref is
* a weighted sum of vdd, vb and vss. The tail's step on a change of speed kicks both pair
* gates, and each kick lasts as long as the resistance behind its gate, so the divider is kept
* near 15 kohm and va's gate gets about the same resistance and capacitance as vref's.
xrrd vdd vref vss rppd w=0.5u l=45.9u  ; 23.9 kohm, weight 0.619
xrrb vb vref vss rppd w=0.5u l=219.7u  ; 114 kohm and vb's own 7 kohm, weight 0.123, about 3 uA into vb
xrrs vref vss vss rppd w=0.5u l=110.6u  ; 57.5 kohm, weight 0.258
xcref vref vss cap_cmim w=11.8u l=11.8u  ; 0.21 pF, filters the divider, pole near 45 MHz

* BIAS
xmbi ib1 ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA diode, the reference of every NMOS tail below
xmbn ibm ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA into the PMOS reference
xmbd ibm ibm vdd vdd sg13_lv_pmos w=16u l=1u ng=4  ; PMOS diode of that current, wide for headroom at slow
xmbl ib2 ib2 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA diode, the reference of the loss drive

* SPEED
xmen inj_enb inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, drives only the tail switch
xmep inj_enb inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; twice the nmos

* INTEGRATOR
* A transconductor into a capacitor to vdd, so the output starts at the rail with the supply
* and no swing reads as a large error that holds it there. The pair runs in weak inversion, so
* its tail caps the slew at 6 mV/ns and a 60 mV error already steers most of it, and the PMOS
* mirrors too, so that the output reaches within about 20 mV of vdd at slow's rail.
* While inj_en is high xmis opens and xmil alone feeds the pair, about a fortieth of the tail,
* so the slew falls about 38 times and the transconductance about 28 times at typical.
xrva va vag vss rppd w=0.5u l=12.9u  ; 6.85 kohm, with the detector's 4.8 kohm near vref's 15 kohm, trimmed on the bumps at the three corners
xcva vag vss cap_cmim w=11.8u l=11.8u  ; as xcref, also the transconductor's roll-off that the loop was set with (14 deg at 7 MHz)
xmia da vag st vss sg13_lv_nmos w=9u l=1u ng=2  ; weak inversion, about 70 uS with the full tail
xmib db vref st vss sg13_lv_nmos w=9u l=1u ng=2  ; matched to xmia
xmit sf ib1 vss vss sg13_lv_nmos w=0.6u l=1u  ; 6 uA, 6 mV/ns into xci, so K times it stays near 30 mV/ns on vls
xmis st inj_enb sf vss sg13_lv_nmos w=1u l=0.13u  ; opens while injection is on
xmil st ib1 vss vss sg13_lv_nmos w=0.15u l=18u  ; 0.15 uA, the tail alone while injection is on
xmpa da da vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; weak inversion, near full current 30 mV from the rail; 20 um keeps xmpd's overlap, which dx's swing couples, small
xmpb u da vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; u rises while va sits above vref
xmpc db db vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; as xmpa
xmpd dx db vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; copy of the reference side

* NMOS MIRROR
* A follower drives the mirror's gates, so their charge does not pass through xmnc into u when
* the tail changes, and cascodes hold both lower devices at one drain voltage, so the mirror's
* error and the offset stay the same at both speeds. Only dx's own charge still reaches u.
xmce dx dx yc vss sg13_lv_nmos w=0.5u l=0.3u  ; small, its gate sits on dx
xmnc yc dc vss vss sg13_lv_nmos w=4u l=2u  ; reference side, about 0.3 V of Vgs at full speed
xmde u dx yd vss sg13_lv_nmos w=0.5u l=0.3u  ; as xmce
xmnd yd dc vss vss sg13_lv_nmos w=4u l=2u  ; u falls while va sits below vref
xmhf vdd dx dc vss sg13_lv_nmos w=0.5u l=1u  ; follower, dx about 0.45 V above dc
xmhs dc ib1 vss vss sg13_lv_nmos w=0.5u l=2.5u  ; 2 uA sink, long so dc's swing hardly moves it

* OUTPUT
* When the tail falls 40 times, dx falls about 0.2 V and gives up its charge through the mirror,
* mostly the overlap and drain junction of xmpd, while the pair's common source st rises about
* 0.11 V. xccs couples that rise into the integrating node and cancels the loss. On nz rather
* than u it adds no load ahead of xrz.
xccs nz st cap_cmim w=5.2u l=5.2u  ; 41 fF, set on the bump at the three corners
xrz u nz vss rppd w=0.5u l=19u  ; 10 kohm, zero at 16 MHz with xci and xccs, above the crossover
xci nz vdd cap_cmim w=25.2u l=25.2u  ; 0.95 pF, with xccs 1 pF, about 70 us^-1 of integrator gain, crossover near 7 MHz at typical

* BREAK POINT
* A thick-oxide replica of the pair at about 11 uA/um sets the lowest gate bias, at least 80 mV
* above fast's collapse bias and 40 mV under typical's operating point.
xmrs vbp ibm vdd vdd sg13_lv_pmos w=53u l=1u ng=15  ; 66 uA, 3.3 times xmbd
xmrd vbp vbp vss vss sg13_hv_nmos w=6u l=0.45u ng=3  ; replica, 11 uA/um, wide so its mismatch is a few mV
xcbp vbp vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, quiet break point

* GATE BIAS DRIVER
* Two followers, one on u and one on vbp, drive vgd through their own PMOS outputs against one
* sink, so vgd follows the higher input and the other follower's output device is off. Long input
* devices and wide loads keep each pair saturated with its input 20 mV under the rail at slow.
xmfa fxa u fsa vss sg13_lv_nmos w=1u l=1u  ; integrator input, about 0.55 V of Vgs
xmfc fya vgd fsa vss sg13_lv_nmos w=1u l=1u  ; feedback input
xmft fsa ib1 vss vss sg13_lv_nmos w=1u l=1u  ; 10 uA tail
xmfd fya fya vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; weak inversion, about 0.35 V of Vsg
xmfe fxa fya vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; fxa falls while u sits above vgd
xmfo vgd fxa vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24  ; output, wide so it holds the sink near the rail with the drive the first stage gives at slow
xrfz fxa fza vss rppd w=0.5u l=9.6u  ; 5 kohm, zero for the Miller capacitor
xcfc fza vgd cap_cmim w=11.5u l=11.5u  ; 0.2 pF Miller
xmga fxb vbp fsb vss sg13_lv_nmos w=1u l=1u  ; break point input
xmgc fyb vgd fsb vss sg13_lv_nmos w=1u l=1u  ; feedback input
xmgt fsb ib1 vss vss sg13_lv_nmos w=1u l=1u  ; 10 uA tail
xmgd fyb fyb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; as xmfd
xmge fxb fyb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; fxb falls while vbp sits above vgd
xmgo vgd fxb vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24  ; as xmfo
xrgz fxb fzb vss rppd w=0.5u l=9.6u  ; 5 kohm
xcgc fzb vgd cap_cmim w=11.5u l=11.5u  ; 0.2 pF Miller
xmfs vgd ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA sink, about 8 mV/ns into the filter and the pair's gates

* GATE BIAS FILTER
* Keeps the pair gates' ripple out of the follower, whose feedback is taken before it.
xrgf vgd vgb vss rppd w=0.5u l=3.8u  ; 2 kohm
xcgf vgb vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, 1 ns

* LOSS DRIVE
* vls = K (vbp - u), aimed at K = 5, the ratio of the amplitude's slopes against vgb and against
* vls at fast. A degenerated pair steers I_t + (vbp - u) / Reff into a mirror, a copy of I_t is
* taken off and the rest flows in xrll. In DC sweeps at typical and fast K came out near 4.3; vls
* rests at 0.1 to 0.15 V with the switch off above the break point, where the sink leaves
* saturation, rises from about 60 mV under it and reaches about 1 V 0.3 V under it.
xmla la vbp lsa vss sg13_lv_nmos w=40u l=0.5u ng=8  ; break point side
xmlb lb u lsb vss sg13_lv_nmos w=40u l=0.5u ng=8  ; integrator side
xrld lsa lsb vss rppd w=0.5u l=16.7u  ; 8.7 kohm, with the pair's 2/gm about 28 kohm of Reff
xmlt lsa ib2 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA tail
xmlu lsb ib2 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA tail
xmlc la la vdd vdd sg13_lv_pmos w=32u l=2u ng=8  ; mirror diode of the break point side, long so the copy holds over vls
xmlo vls la vdd vdd sg13_lv_pmos w=32u l=2u ng=8  ; copy into vls
xmls vls ib2 vss vss sg13_lv_nmos w=4u l=2u ng=2  ; takes I_t off, so vls rests at 0.1 to 0.15 V above the break point
xmld lb lb vdd vdd sg13_lv_pmos w=32u l=2u ng=8  ; load of the integrator side, matched to xmlc
xrll vls vss vss rppd w=0.5u l=231u  ; 120 kohm, K = 120 k / Reff; 5 ns with the switch's gate

.ends afl
