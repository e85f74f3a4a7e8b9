.subckt tspc_div8 ck d16 vdd vss

* STAGE 1, 3.2 GHZ IN
xap1 a_s1 a_ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; data pull-up, sized for 3.6 GHz at slow
xap2 a_x ck a_s1 vdd sg13_lv_pmos w=1.5u l=0.13u    ; clocked, in series with the data pull-up
xan3 a_x a_ob vss vss sg13_lv_nmos w=1u l=0.13u      ; data pull-down
xap4 a_y ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u      ; precharge
xan5 a_y a_x a_s5 vss sg13_lv_nmos w=1u l=0.13u      ; evaluate
xan6 a_s5 ck vss vss sg13_lv_nmos w=1u l=0.13u       ; clocked foot
xap7 a_ob a_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u    ; output pull-up
xan8 a_ob ck a_s8 vss sg13_lv_nmos w=1u l=0.13u      ; output pull-down, clocked
xan9 a_s8 a_y vss vss sg13_lv_nmos w=1u l=0.13u      ; output pull-down
xabn c2 a_ob vss vss sg13_lv_nmos w=0.6u l=0.13u     ; buffer, keeps the next clock load off the dynamic node
xabp c2 a_ob vdd vdd sg13_lv_pmos w=0.9u l=0.13u     ; buffer, 1.5x the nmos

* STAGE 2, 1.6 GHZ IN
xbp1 b_s1 b_ob vdd vdd sg13_lv_pmos w=0.9u l=0.13u   ; data pull-up, half speed of stage 1
xbp2 b_x c2 b_s1 vdd sg13_lv_pmos w=0.9u l=0.13u     ; clocked
xbn3 b_x b_ob vss vss sg13_lv_nmos w=0.6u l=0.13u    ; data pull-down
xbp4 b_y c2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u      ; precharge
xbn5 b_y b_x b_s5 vss sg13_lv_nmos w=0.6u l=0.13u    ; evaluate
xbn6 b_s5 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u     ; clocked foot
xbp7 b_ob b_y vdd vdd sg13_lv_pmos w=0.9u l=0.13u    ; output pull-up
xbn8 b_ob c2 b_s8 vss sg13_lv_nmos w=0.6u l=0.13u    ; output pull-down, clocked
xbn9 b_s8 b_y vss vss sg13_lv_nmos w=0.6u l=0.13u    ; output pull-down
xbbn c3 b_ob vss vss sg13_lv_nmos w=0.5u l=0.13u     ; buffer
xbbp c3 b_ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u    ; buffer

* STAGE 3, 800 MHZ IN
xcp1 c_s1 c_ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u  ; data pull-up, small at 800 MHz
xcp2 c_x c3 c_s1 vdd sg13_lv_pmos w=0.75u l=0.13u    ; clocked
xcn3 c_x c_ob vss vss sg13_lv_nmos w=0.5u l=0.13u    ; data pull-down
xcp4 c_y c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u     ; precharge
xcn5 c_y c_x c_s5 vss sg13_lv_nmos w=0.5u l=0.13u    ; evaluate
xcn6 c_s5 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u     ; clocked foot
xcp7 c_ob c_y vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; output pull-up
xcn8 c_ob c3 c_s8 vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down, clocked
xcn9 c_s8 c_y vss vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down
xcbn c4 c_ob vss vss sg13_lv_nmos w=0.5u l=0.13u     ; buffer
xcbp c4 c_ob vdd vdd sg13_lv_pmos w=1u l=0.13u       ; buffer, 2x for equal edges into the driver

* OUTPUT DRIVER
xdn d16 c4 vss vss sg13_lv_nmos w=2u l=0.13u         ; 55 fF of wire and logic, 30 ps edges
xdp d16 c4 vdd vdd sg13_lv_pmos w=4u l=0.13u         ; 2x the nmos

.ends tspc_div8
