* ck and ckb come from complementary sources through equal chains, so their skew is only that of their loads
.subckt bench_tx_clock ck ckb vdd vss params: delay=0
vck srcp vss pulse(0 {vdd} {delay} 40p 40p 1.21n 2.5n)
vckb srcn vss pulse({vdd} 0 {delay} 40p 40p 1.21n 2.5n)
xip mid_p srcp vdd vss sg13g2_inv_4
xin mid_n srcn vdd vss sg13g2_inv_4
xop ck mid_p vdd vss sg13g2_inv_16
xon ckb mid_n vdd vss sg13g2_inv_16
.ends bench_tx_clock
