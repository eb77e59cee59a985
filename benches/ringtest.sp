ring test
Vdd vdd 0 {vdd}
x1 n1 n2 vdd 0 inv_test
x2 n2 n3 vdd 0 inv_test
x3 n3 n4 vdd 0 inv_test
x4 n4 n5 vdd 0 inv_test
x5 n5 n1 vdd 0 inv_test
.ic v(n1)=0 v(n2)=0.7
.tran 1p 500p 0 1p
.meas tran tper trig v(n1) val={vdd/2} rise=3 targ v(n1) val={vdd/2} rise=4
.end
