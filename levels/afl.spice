.subckt afl va vb vgb vls ib1 ib2 vdd vss

* REFERENCES
* The detector's output sits about 0.62 V below vdd at the 1.65 V target at every corner. A
* fraction of vdd alone would put fast 6 % high, and vb, one threshold below vdd, alone 7 % low,
* so vref is a weighted sum of vdd, vb and vss that lands within 5 mV of the measured level at
* all three corners.
xrrd vdd vref vss rppd w=0.5u l=535u  ; 283 kohm, weight 0.354
xrrb vb vref vss rppd w=0.5u l=510u  ; 270 kohm, weight 0.371, under 1 uA from vb
xrrs vref vss vss rppd w=0.5u l=688u  ; 364 kohm, weight 0.275
xcref vref vss cap_cmim w=10u l=10u  ; 150 fF, filters the divider at the integrator's input
xrst vdd vst vss rppd w=0.5u l=176u  ; 93 kohm, vst at 0.535 vdd, about 0.93 of the target
xrsm vst vby vss rppd w=0.5u l=30u  ; 16 kohm, vby at 0.455 vdd, about 1.1 of the target
xrsb vby vss vss rppd w=0.5u l=172u  ; 91 kohm

* BIAS
xmbi ib1 ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA diode, the reference of every tail below
xmbn ibm ib1 vss vss sg13_lv_nmos w=2u l=1u ng=2  ; 20 uA
xmbd ibm ibm vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; PMOS diode of that current, wide for headroom at slow

* INTEGRATOR
* A degenerated transconductor into a grounded capacitor, so the preset is one switch and the
* clamp and pull-up override a 5 uA output. Gain and zero from the measured slope of amplitude
* against vgb (about 5 V/V at typical, 2.6 V/V at fast) and the detector's 0.30 V/V: crossover
* near 1.5 MHz at typical, below the detector's 83 ns recovery.
xmia oa va sa vss sg13_lv_nmos w=8u l=1u ng=2  ; wide, so the sources stay above the tails at va near 0.55 V
xmib vint vref sb vss sg13_lv_nmos w=8u l=1u ng=2  ; matched to xmia
xrdg sa sb vss rppd w=0.5u l=113u  ; 60 kohm, transconductance about 13 uS
xmta sa ib1 vss vss sg13_lv_nmos w=0.5u l=1u  ; 5 uA
xmtb sb ib1 vss vss sg13_lv_nmos w=0.5u l=1u  ; 5 uA
xmpa oa oa vdd vdd sg13_lv_pmos w=2u l=1u  ; mirror diode
xmpb vint oa vdd vdd sg13_lv_pmos w=2u l=1u  ; vint rises while va sits above vref
xrz vint nz vss rppd w=0.5u l=113u  ; 60 kohm, zero at 2.7 MHz
xci nz vss cap_cmim w=26u l=26u  ; 1 pF
xrf vint vgb vss rppd w=0.5u l=38u  ; 20 kohm, lets the pull-up and the clamp switches override the integrator
xpsn vint sdb vclamp vss sg13_lv_nmos w=1u l=0.13u  ; preset: vint held at the clamp, the typical bias, during the start
xpsp vint sd vclamp vdd sg13_lv_pmos w=2u l=0.13u  ; with xpsn a full-range switch

* CLAMP
* A thick-oxide replica of the pair at a fixed current density, so the clamp follows the
* threshold rather than vdd. A comparator connects vgb to it while vint sits below it.
xmcs vclamp ibm vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; 20 uA, equal to xmbd, saturated down to about 0.1 V
xmcl vclamp vclamp vss vss sg13_hv_nmos w=1u l=0.45u  ; 20 uA/um, about 90 mV above the collapse bias at typical
xccl vclamp vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, holds the clamp while a switch shares charge with vgb
xmfa fa vclamp ft vss sg13_lv_nmos w=2u l=0.5u  ; clamp side
xmfb fon vint ft vss sg13_lv_nmos w=2u l=0.5u  ; integrator side
xmft ft ib1 vss vss sg13_lv_nmos w=1u l=1u  ; 10 uA tail
xmfc fa fa vdd vdd sg13_lv_pmos w=2u l=0.5u  ; mirror load
xmfd fon fa vdd vdd sg13_lv_pmos w=2u l=0.5u  ; fon high while vint sits below the clamp
xrfo fon vss vss rppd w=0.5u l=1890u  ; 1 Mohm, clamp switch off while the bias is off
xmfi1 flb fon vss vss sg13_lv_nmos w=0.5u l=0.13u  ; flb low while the clamp holds vgb
xmfi2 flb fon vdd vdd sg13_lv_pmos w=1u l=0.13u  ; as xmfi1
xmfs vclamp flb cs vdd sg13_lv_pmos w=8u l=0.13u  ; about 1 kohm from vgb to the clamp
xmfe cs sdb vgb vdd sg13_lv_pmos w=8u l=0.13u  ; the clamp and bypass act only once the pull-up has let go

* LOSS ACTUATOR DRIVE
* Valve position: a slow integrator raises vls while vint sits below the clamp, so at the strong
* corners the loss rises until vint settles on the clamp, and elsewhere vls rests at 0 V.
xvp vclamp nv vls ib2 vdd vss opamp_rr
xrv vint nv vss rppd w=0.5u l=756u  ; 400 kohm, 0.2 us with xcv, about three times slower than the integrator at fast
xcv vls nv cap_cmim w=18.2u l=18.2u  ; 0.5 pF
xmkn nv byp nkk vss sg13_lv_nmos w=1u l=0.13u  ; kick: while the bypass is on, vls rises at about 10 mV/ns
xmke nkk sd nk vss sg13_lv_nmos w=1u l=0.13u  ; only once the pull-up has let go
xrk nk vss vss rppd w=0.5u l=302u  ; 160 kohm, about 5 uA; 20 uA drove fast into collapse
xmwd nw sd vdd vdd sg13_lv_pmos w=1u l=0.13u  ; during the start vls winds down to 0 V
xrwd nw nv vss rppd w=0.5u l=76u  ; 40 kohm
xmlz vls sdb vss vss sg13_lv_nmos w=2u l=0.13u  ; holds vls at 0 V before the op-amp's bias is up

* START-UP PULL-UP
* The comparator's tail comes from ib1, and with no bias xrso keeps the pull-up on, so vgb stays
* at vdd until both the bias and about 0.9 of the target amplitude are there. The latch then
* releases the pull-up for good; a tank that dies afterwards restarts through the integrator.
xmsa sa2 vst st vss sg13_lv_nmos w=2u l=0.5u  ; threshold side
xmsb sw va st vss sg13_lv_nmos w=2u l=0.5u  ; detector side
xmst st ib1 vss vss sg13_lv_nmos w=1u l=1u  ; 10 uA tail
xmsc sa2 sa2 vdd vdd sg13_lv_pmos w=2u l=0.5u  ; mirror load
xmsd sw sa2 vdd vdd sg13_lv_pmos w=2u l=0.5u  ; sw high once va falls below vst
xrsw sw vss vss rppd w=0.5u l=1890u  ; 1 Mohm, no release while the bias is off
xmss sdb sw vss vss sg13_lv_nmos w=1u l=0.13u  ; sets the latch
xmli1 sd sdb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; latch, forward inverter
xmli2 sd sdb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; as xmli1
xmli3 sdb sd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; latch, feedback inverter
xmli4 sdb sd vdd vdd sg13_lv_pmos w=0.5u l=2u  ; weak, so xmss overrides it
csdb sdb vdd 20f  ; sdb powers up high with the supply, so sd starts low, pull-up on
xmsu vgb sd vdd vdd sg13_lv_pmos w=4u l=0.5u  ; about 100 uA, wins over the integrator through xrf

* BYPASS
* Above about 1.1 of the target a second comparator connects vgb to the clamp and kicks vls up,
* which the integrator, slow enough for the small-signal loop, would reach only after some
* 200 ns.
xmba ba vby bt vss sg13_lv_nmos w=2u l=0.5u  ; threshold side
xmbb bo va bt vss sg13_lv_nmos w=2u l=0.5u  ; detector side
xmbt bt ib1 vss vss sg13_lv_nmos w=1u l=1u  ; 10 uA tail
xmbc ba ba vdd vdd sg13_lv_pmos w=2u l=0.5u  ; mirror load
xmbe bo ba vdd vdd sg13_lv_pmos w=2u l=0.5u  ; bo high while va sits below vby
xrbo bo vss vss rppd w=0.5u l=1890u  ; 1 Mohm, bypass off while the bias is off
xmbi1 byb bo vss vss sg13_lv_nmos w=1u l=0.13u  ; byb low while the bypass is on
xmbi2 byb bo vdd vdd sg13_lv_pmos w=2u l=0.13u  ; as xmbi1
xmbi3 byp byb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; byp for the actuator's kick
xmbi4 byp byb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; as xmbi3
xmbs vclamp byb cs vdd sg13_lv_pmos w=8u l=0.13u  ; about 1 kohm from vgb to the clamp, through xmfe

* WIRES
cwva va vss 12f  ; 80 um from the detector
cwvb vb vss 45f  ; 300 um from the bias block
cwvgb vgb vss 12f  ; 80 um to the pair gate resistors
cwvls vls vss 12f  ; 80 um to the loss actuator
.ends afl
