* AMPLITUDE LOOP LEVEL

.subckt vco tp tn vt b5 b4 b3 b2 b1 b0 injp inj_en hp hn vb ib1 ib2 vdd vss

* CORE, COIL AND AMPLITUDE LOOP
xcore tp tn vgb vls va vt b5 b4 b3 b2 b1 b0 injp hp hn vdd vss vco_core
xcoil tp tn vdd coil_pi
xafl va vb inj_en vgb vls ib1 ib2 vdd vss afl

* WIRE LOADS
* tank to coil 40 um a side, bank and tune nets 150 um, amplitude loop nets 80 um, bias 300 um,
* at 0.15 fF/um
cw_coil_p tp vss 6f
cw_coil_n tn vss 6f
cw_vt vt vss 22.5f
cw_b5 b5 vss 22.5f
cw_b4 b4 vss 22.5f
cw_b3 b3 vss 22.5f
cw_b2 b2 vss 22.5f
cw_b1 b1 vss 22.5f
cw_b0 b0 vss 22.5f
cw_va va vss 12f
cw_vb vb vss 45f
cw_vgb vgb vss 12f
cw_vls vls vss 12f

.ends vco
