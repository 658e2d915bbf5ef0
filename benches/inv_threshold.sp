* eg_inv_1 switching threshold
xdut a y vdd 0 eg_inv_1
vdd vdd 0 {vdd}
vin a 0 0
.dc vin 0 {vdd} 0.001
.meas dc vm_v when v(y)=v(a)
.end
