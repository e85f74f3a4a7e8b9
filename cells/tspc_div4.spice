.subckt tspc_div4 ck d4 vdd vss

* STAGE 1, 400 MHZ IN
xap1 a_s1 a_ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u  ; data pull-up, small at 400 MHz
xap2 a_x ck a_s1 vdd sg13_lv_pmos w=0.75u l=0.13u    ; clocked
xan3 a_x a_ob vss vss sg13_lv_nmos w=0.5u l=0.13u    ; data pull-down
xap4 a_y ck vdd vdd sg13_lv_pmos w=0.75u l=0.13u     ; precharge
xan5 a_y a_x a_s5 vss sg13_lv_nmos w=0.5u l=0.13u    ; evaluate
xan6 a_s5 ck vss vss sg13_lv_nmos w=0.5u l=0.13u     ; clocked foot
xap7 a_ob a_y vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; output pull-up
xan8 a_ob ck a_s8 vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down, clocked
xan9 a_s8 a_y vss vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down
xabn c2 a_ob vss vss sg13_lv_nmos w=0.5u l=0.13u     ; buffer
xabp c2 a_ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u    ; buffer

* STAGE 2, 200 MHZ IN
xbp1 b_s1 b_ob vdd vdd sg13_lv_pmos w=0.75u l=0.13u  ; data pull-up
xbp2 b_x c2 b_s1 vdd sg13_lv_pmos w=0.75u l=0.13u    ; clocked
xbn3 b_x b_ob vss vss sg13_lv_nmos w=0.5u l=0.13u    ; data pull-down
xbp4 b_y c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u     ; precharge
xbn5 b_y b_x b_s5 vss sg13_lv_nmos w=0.5u l=0.13u    ; evaluate
xbn6 b_s5 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u     ; clocked foot
xbp7 b_ob b_y vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; output pull-up
xbn8 b_ob c2 b_s8 vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down, clocked
xbn9 b_s8 b_y vss vss sg13_lv_nmos w=0.5u l=0.13u    ; output pull-down
xbbn c3 b_ob vss vss sg13_lv_nmos w=0.5u l=0.13u     ; buffer
xbbp c3 b_ob vdd vdd sg13_lv_pmos w=1u l=0.13u       ; buffer, 2x for equal edges into the driver

* OUTPUT DRIVER
xdn d4 c3 vss vss sg13_lv_nmos w=1u l=0.13u          ; 55 fF of wire and logic at 100 MHz
xdp d4 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x the nmos

.ends tspc_div4
