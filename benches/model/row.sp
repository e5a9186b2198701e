retbit model parameters of the row path: decode, replica trip, row close, sae, write pulse
.csparam vsup={vdd}

* extracted wire of one column on each row and control line, from the model bench
.param wire_w = 2.3f
.param wire_f = 2.9f
.param wire_rwl = 1.4f
.param wire_pre_b = 2.7f
.param wire_wden = 2.9f
.param wire_sae = 2.8f

vdd vdd 0 {vdd}

* read row 15 at the 1.5 ns edge, write it at 11.5 ns; inputs change once a cycle, mid low phase
vclk clk_s 0 pwl(0 0 1.45n 0 1.55n {vdd} 6.45n {vdd} 6.55n 0 11.45n 0 11.55n {vdd} 16.45n {vdd} 16.55n 0)
rclk clk_s clk 500
ven en_s 0 {vdd}
ren en_s en 500
vwen wen_s 0 pwl(0 0 8.95n 0 9.05n {vdd})
rwen wen_s wen 500
va a_s 0 {vdd}
ra0 a_s a0 500
ra1 a_s a1 500
ra2 a_s a2 500
ra3 a_s a3 500

* input latches, predecode, row 15's driver, the replica rows and control, as in the macro
xlen en clk enl vdd 0 input_latch
xlwen wen clk wenl vdd 0 input_latch
xla0 a0 clk al0 vdd 0 input_latch
xla1 a1 clk al1 vdd 0 input_latch
xla2 a2 clk al2 vdd 0 input_latch
xla3 a3 clk al3 vdd 0 input_latch
xpre al0 al1 al2 al3 wr low0 low1 low2 low3 high0 high1 high2 high3 wr_b vdd 0 predecode
xrow15 row_en low3 high3 wr w15 f15 vdd 0 row_driver
xreplicas row_en wr wr_b rwl frep vdd 0 row_replicas
xctl clk enl wenl rwl frep row_en wr pre_b wden sae vdd 0 control

* the 15 other row drivers as gate loads; their rows stay closed
.subckt gate_load in vdd vss wn=1u wp=1u
xn vss in vss vss sg13_lv_nmos w={wn} l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends
xlrow_en row_en vdd 0 gate_load wn={15*0.90u} wp={15*0.60u}
xlwr wr vdd 0 gate_load wn={15*1.60u} wp={15*1.60u}
xllow0 low0 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow1 low1 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow2 low2 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow3 low3 vdd 0 gate_load wn={3*0.90u} wp={3*0.60u}
xlhigh0 high0 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xlhigh1 high1 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xlhigh2 high2 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xlhigh3 high3 vdd 0 gate_load wn={3*0.90u} wp={3*0.60u}

* the 16 columns as the gates they put on the row, rwl and the column controls, with their wire
.subckt column_gates w f rwl pre_b wden sae vdd vss
xa1 vdd w vdd vss sg13_lv_nmos w={16*0.15u} l=0.25u
xa3 vss f vss vss sg13_lv_nmos w={16*0.70u} l=0.13u
xa2 vdd f vdd vdd sg13_lv_pmos w={16*0.20u} l=0.13u
xr1 vdd rwl vdd vss sg13_lv_nmos w={16*0.15u} l=0.25u
xr2 vdd rwl vdd vss sg13_lv_nmos w={16*0.15u} l=0.25u
xpre vdd pre_b vdd vdd sg13_lv_pmos w={16*1.80u} l=0.13u
xwdp vdd wden vdd vdd sg13_lv_pmos w={16*0.45u} l=0.13u
xwdn vss wden vss vss sg13_lv_nmos w={16*0.55u} l=0.13u
xsap vdd sae vdd vdd sg13_lv_pmos w={16*0.40u} l=0.13u
xsan vss sae vss vss sg13_lv_nmos w={16*0.30u} l=0.50u
.ends
xcolumns w15 f15 rwl pre_b wden sae vdd 0 column_gates
cw w15 0 {16*wire_w}
cf f15 0 {16*wire_f}
crwl rwl 0 {16*wire_rwl}
cpre_b pre_b 0 {16*wire_pre_b}
cwden wden 0 {16*wire_wden}
csae sae 0 {16*wire_sae}

.control
set num_threads=1
tran 10p 18n 0 100p
let half = vsup / 2
meas tran clk_read when v(clk)=$&half rise=1
meas tran w_rise when v(w15)=$&half rise=1
meas tran trip when v(row_en)=$&half fall=1
meas tran w_fall when v(w15)=$&half fall=1
meas tran rwl_fall when v(rwl)=$&half fall=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran w_10 when v(w15)=$&vsup*0.1 rise=1
meas tran w_90 when v(w15)=$&vsup*0.9 rise=1
meas tran sae_10 when v(sae)=$&vsup*0.1 rise=1
meas tran sae_90 when v(sae)=$&vsup*0.9 rise=1
meas tran clk_write when v(clk)=$&half rise=2
meas tran f_fall when v(f15)=$&half fall=1
meas tran f_rise when v(f15)=$&half rise=1
let closed = w_fall
if rwl_fall > closed
  let closed = rwl_fall
end
let t_decode_ns = (w_rise - clk_read) * 1e9
let t_trip_ns = (trip - w_rise) * 1e9
let t_wl_off_ns = (closed - trip) * 1e9
let t_sae_ns = (sae_rise - closed) * 1e9
let t_sae_edge_ns = (sae_90 - sae_10) * 1e9
let t_w_edge_ns = (w_90 - w_10) * 1e9
let t_write_ns = (f_rise - clk_write) * 1e9
let t_wpulse_ns = (f_rise - f_fall) * 1e9
echo "t_decode_ns = $&t_decode_ns"
echo "t_trip_ns = $&t_trip_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_sae_edge_ns = $&t_sae_edge_ns"
echo "t_w_edge_ns = $&t_w_edge_ns"
echo "t_write_ns = $&t_write_ns"
echo "t_wpulse_ns = $&t_wpulse_ns"
.endc
.end
