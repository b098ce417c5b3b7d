blk_lvlup: lvlup delays, energy per transition and static current
vdv  dvdd 0 {dvdd}
vav1 avd1 0 {vdd}
* x2 runs at 3.6 V whatever the corner: 1.08 V nmos gates against a 3.6 V pmos is the worst fight at slow
vav2 avd2 0 3.6
vld1 ald1 0 {vdd}
vld2 ald2 0 3.6
vsrc src 0 pulse(0 {dvdd} 20n 0.2n 0.2n 124.8n 250n)
rsrc src in 500
x1 in o1 ob1 dvdd avd1 0 lvlup
x2 in o2 ob2 dvdd avd2 0 lvlup
* loads: the input inverter of a switch driver, on its own supply so that vav1 and vav2 carry the shifters alone
xl1p l1  o1  ald1 ald1 sg13_hv_pmos w=2u l=0.4u
xl1n l1  o1  0    0    sg13_hv_nmos w=1u l=0.45u
xl2p l2  ob1 ald1 ald1 sg13_hv_pmos w=2u l=0.4u
xl2n l2  ob1 0    0    sg13_hv_nmos w=1u l=0.45u
xl3p l3  o2  ald2 ald2 sg13_hv_pmos w=2u l=0.4u
xl3n l3  o2  0    0    sg13_hv_nmos w=1u l=0.45u
xl4p l4  ob2 ald2 ald2 sg13_hv_pmos w=2u l=0.4u
xl4n l4  ob2 0    0    sg13_hv_nmos w=1u l=0.45u
.control
tran 0.02n 520n
* thresholds from the supplies themselves (a .param is not visible here)
let vdv = v(dvdd)
let av1 = v(avd1)
let hin = vdv[0]/2
let h1 = av1[0]/2
meas tran m_tlh  trig v(in) val=$&hin rise=1 targ v(o1)  val=$&h1 rise=1
meas tran m_thl  trig v(in) val=$&hin fall=1 targ v(o1)  val=$&h1 fall=1
meas tran m_tblh trig v(in) val=$&hin fall=1 targ v(ob1) val=$&h1 rise=1
meas tran m_tbhl trig v(in) val=$&hin rise=1 targ v(ob1) val=$&h1 fall=1
meas tran m36_tlh  trig v(in) val=$&hin rise=1 targ v(o2)  val=1.8 rise=1
meas tran m36_thl  trig v(in) val=$&hin fall=1 targ v(o2)  val=1.8 fall=1
meas tran m36_tblh trig v(in) val=$&hin fall=1 targ v(ob2) val=1.8 rise=1
meas tran m36_tbhl trig v(in) val=$&hin rise=1 targ v(ob2) val=1.8 fall=1
* charge from each supply over one whole period (two transitions), static current in both states
meas tran q_av1 integ i(vav1) from=270n to=520n
meas tran q_av2 integ i(vav2) from=270n to=520n
meas tran q_dv  integ i(vdv)  from=270n to=520n
meas tran i_lo  avg i(vav2) from=255n to=265n
meas tran i_hi  avg i(vav2) from=380n to=390n
let lvl_tlh_ns = m_tlh*1e9
let lvl_thl_ns = m_thl*1e9
let lvl_tblh_ns = m_tblh*1e9
let lvl_tbhl_ns = m_tbhl*1e9
let lvl36_tlh_ns = m36_tlh*1e9
let lvl36_thl_ns = m36_thl*1e9
let lvl36_tblh_ns = m36_tblh*1e9
let lvl36_tbhl_ns = m36_tbhl*1e9
let lvl_tmax_ns = max(max(lvl_tlh_ns,lvl_thl_ns),max(lvl_tblh_ns,lvl_tbhl_ns))
let lvl36_tmax_ns = max(max(lvl36_tlh_ns,lvl36_thl_ns),max(lvl36_tblh_ns,lvl36_tbhl_ns))
* energy per transition from AVDD (pJ); average AVDD current of one shifter toggled as a 4 MHz clock (uA)
let lvl_e_pj = -q_av1*av1[0]/2*1e12
let lvl36_e_pj = -q_av2*3.6/2*1e12
let lvl_i4m_ua = -q_av1/250e-9*1e6
let lvl36_i4m_ua = -q_av2/250e-9*1e6
let lvl_idv_ua = -q_dv/250e-9*1e6
let lvl36_istat_na = 1e9*max(abs(i_lo),abs(i_hi))
print lvl_tlh_ns lvl_thl_ns lvl_tblh_ns lvl_tbhl_ns
print lvl36_tlh_ns lvl36_thl_ns lvl36_tblh_ns lvl36_tbhl_ns
print lvl_tmax_ns lvl36_tmax_ns lvl_e_pj lvl36_e_pj lvl_i4m_ua lvl36_i4m_ua lvl_idv_ua lvl36_istat_na
.endc
.end
