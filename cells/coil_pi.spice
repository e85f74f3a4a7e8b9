* The PDK has no inductor model, so this cell alone is built from L, R and C elements.
.subckt coil_pi tp tn ct

* SERIES BRANCH
lp tp xp 0.5n           ; half of 1.0 nH differential
rp xp ct 1.70           ; Q of 11 at 6.4 GHz together with the shunt loss
ln tn xn 0.5n           ; as lp
rn xn ct 1.70           ; as rp

* OXIDE AND SUBSTRATE
cop tp sp 20f           ; oxide under the outer turn
rsp sp 0 400            ; substrate under it
con tn sn 20f           ; as cop
rsn sn 0 400            ; as rsp

.ends coil_pi
