* altinject top level: oscillator, bias, injector, detectors, pump, dividers and buffer

.subckt altinject ref op on b5 b4 b3 b2 b1 b0 inj_en cp_en pre acq up_acq dn_acq
+ sign_c sign_e d16 d4 refo vdd vss

* OSCILLATOR AND BIAS
xvco tp tn vt b5 b4 b3 b2 b1 b0 injp inj_en hp hn vb ib_amp1 ib_amp2 vdd vss vco
xbias ib_amp1 ib_amp2 ib_div ib_buf ib_cp vb vmid vdd vss vbias

* INJECTION AND TRACKING
xinj ref inj_en injp sck_c sck_e refo vdd vss inj
xdetect hp hn sck_c sign_c sign_cb vdd vss detector
xsample_e tp tn sck_e sign_e sign_eb vdd vss sampler
xpump sign_c sign_e up_acq dn_acq acq cp_en pre vmid ib_cp vt vdd vss cp_lpf

* DIVIDERS AND OUTPUT
xdiv2 tp tn ib_div q qb vdd vss div2_cml
xdiv8 q d16 vdd vss tspc_div8
xdiv4 refo d4 vdd vss tspc_div4
xbuf tp tn ib_buf op on vdd vss outbuf

* WIRE LOADS
* tank to divider, early sampler and buffer, 80 um each at 0.15 fF/um
cw_tp tp vss 36f
cw_tn tn vss 36f
* hold nodes to the centre detector beside the core, 30 um
cw_hp hp vss 4.5f
cw_hn hn vss 4.5f
* injector to injection pair 20 um, sampling clocks 40 um
cw_injp injp vss 3f
cw_sck_c sck_c vss 6f
cw_sck_e sck_e vss 6f
* divider q to tspc_div8 30 um
cw_q q vss 4.5f
* logic to analog 300 um
cw_b5 b5 vss 45f
cw_b4 b4 vss 45f
cw_b3 b3 vss 45f
cw_b2 b2 vss 45f
cw_b1 b1 vss 45f
cw_b0 b0 vss 45f
cw_inj_en inj_en vss 45f
cw_cp_en cp_en vss 45f
cw_pre pre vss 45f
cw_acq acq vss 45f
cw_up_acq up_acq vss 45f
cw_dn_acq dn_acq vss 45f
cw_sign_c sign_c vss 45f
cw_sign_e sign_e vss 45f
cw_d16 d16 vss 45f
cw_d4 d4 vss 45f
cw_refo refo vss 45f
.ends altinject
