* The PDK has no inductor model, so this cell alone is built from L, R and C elements.
.subckt coil_pi tp tn ct

* SERIES BRANCH
lp tp xp 0.75n          ; half of 1.5 nH differential
rp xp ct 2.38           ; Q of 11.0 at 6.4 GHz together with the shunt loss
ln tn xn 0.75n          ; as lp
rn xn ct 2.38           ; as rp

* OXIDE AND SUBSTRATE
cop tp sp 25f           ; oxide under the outer turn, longer than on the 1.0 nH coil
rsp sp 0 330            ; substrate under it, wider footprint
con tn sn 25f           ; as cop
rsn sn 0 330            ; as rsp

.ends coil_pi
