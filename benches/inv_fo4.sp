* eg_inv_1 fanout-of-four delays, driven through two eg_inv_1 stages
xd1 in n1 vdd 0 eg_inv_1
xd2 n1 a vdd 0 eg_inv_1
xdut a y vdd 0 eg_inv_1
xl1 y l1 vdd 0 eg_inv_1
xl2 y l2 vdd 0 eg_inv_1
xl3 y l3 vdd 0 eg_inv_1
xl4 y l4 vdd 0 eg_inv_1
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
.tran 1p 12n
.meas tran fall_s trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_s trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_ps param='fall_s*1e12'
.meas tran rise_ps param='rise_s*1e12'
.meas tran rise_over_fall param='rise_s/fall_s'
.end
