.subckt afl va vb inj_en vgb vls ib1 ib2 vdd vss

* REFERENCE
* The loop settles with the detector's output 6 mV above vref at typical and 3 mV above it at
* fast, the transconductor's offset. A fraction of vdd alone puts fast 3 % high at a 1.8 V swing,
* so vref is a weighted sum of vdd, vb and vss that meets both.
xrrd vdd vref vss rppd w=0.5u l=188u  ; 97.6 kohm, weight 0.615
xrrb vb vref vss rppd w=0.5u l=917u  ; 477 kohm and vb's own 7 kohm, weight 0.124, under 1 uA from vb
xrrs vref vss vss rppd w=0.5u l=442u  ; 230 kohm, weight 0.261
xcref vref vss cap_cmim w=10u l=10u  ; 150 fF, filters the divider at the integrator's input

* BIAS
xmbi ib1 ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA diode, the reference of every NMOS tail below
xmbn ibm ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA into the PMOS reference
xmbd ibm ibm vdd vdd sg13_lv_pmos w=16u l=1u ng=4  ; PMOS diode of that current, wide for headroom at slow
xmbl ib2 ib2 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA diode, the reference of the loss drive

* INTEGRATOR
* A transconductor into a capacitor to vdd, so the output starts at the rail with the supply
* and no swing reads as a large error that holds it there. The pair runs in weak inversion, so
* its tail caps the slew at 6 mV/ns and a 60 mV error already steers most of it, and the PMOS
* mirrors too, so that the output reaches within about 20 mV of vdd at slow's rail.
xmia da va st vss sg13_lv_nmos w=8u l=1u ng=2  ; weak inversion, about 90 uS with the tail
xmib db vref st vss sg13_lv_nmos w=8u l=1u ng=2  ; matched to xmia
xmit st ib1 vss vss sg13_lv_nmos w=0.6u l=1u  ; 6 uA tail, 6 mV/ns into xci, so K times it stays near 30 mV/ns on vls
xmpa da da vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; weak inversion, near full current 30 mV from the rail
xmpb u da vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; u rises while va sits above vref
xmpc db db vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; as xmpa
xmpd dc db vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; copy of the reference side
xmnc dc dc vss vss sg13_lv_nmos w=2u l=4u  ; NMOS mirror of the reference side, long against drain-voltage offset
xmnd u dc vss vss sg13_lv_nmos w=2u l=4u  ; u falls while va sits below vref
xrz u nz vss rppd w=0.5u l=19u  ; 10 kohm, zero at 16 MHz with xci, above the crossover
xci nz vdd cap_cmim w=25.8u l=25.8u  ; 1 pF, about 90 us^-1 of integrator gain, crossover near 7 MHz at typical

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
xmls vls ib2 vss vss sg13_lv_nmos w=4u l=2u ng=2  ; takes I_t off, holds vls at 0 V above the break point
xmld lb lb vdd vdd sg13_lv_pmos w=32u l=2u ng=8  ; load of the integrator side, matched to xmlc
xrll vls vss vss rppd w=0.5u l=231u  ; 120 kohm, K = 120 k / Reff; 5 ns with the switch's gate

.ends afl
