* Stand-in that holds vt while the oscillator runs free.
* Bench aids for the loop's oscillator fit, never part of the IP.


.subckt cp_hold sc se up_acq dn_acq acq cp_en pre vmid ib vt vdd vss vhold=0.6
vhold held vss {vhold}
rhold held vt 1k
rib ib vss 25k
.ends cp_hold
