* The injection pair and window switches of vco_core, for the loop's fitted oscillator and the
* injector's load. Bench aid, never part of the IP: its sizes follow the core's schematic.

.subckt injection_network tp tn injp hp hn vdd vss
xip tp injg tn vss sg13_hv_nmos w=50u l=0.45u ng=10
xin tn injg tp vss sg13_hv_nmos w=50u l=0.45u ng=10
xcinj injp injg cap_cmim w=34u l=34u
xrinj vdd injg vss rppd w=2u l=5.6u
xwp tp injg hp vss sg13_hv_nmos w=10u l=0.45u ng=5
xwn tn injg hn vss sg13_hv_nmos w=10u l=0.45u ng=5
xchp hp vss cap_cmim w=2.6u l=2.6u
xchn hn vss cap_cmim w=2.6u l=2.6u
xrhp vdd hp vss rppd w=0.5u l=96u
xrhn vdd hn vss rppd w=0.5u l=96u
.ends injection_network
