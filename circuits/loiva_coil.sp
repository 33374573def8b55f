* Loiva tank coil

* The kit has no inductor model, so this pi model of ideal elements stands in for the drawn coil.
* The series resistors carry 2e-3/K, about half the DC coefficient of aluminium, because skin effect
* makes the loss follow the square root of resistivity at 6 GHz.
.subckt loiva_coil tp tn ct vss

* series branches
lplus tp tpi 0.5n $ half of 1.0 nH differential
rplus tpi ct 1.885 tc1=2e-3 $ Q = 10 at 6.0 GHz
lminus tn tni 0.5n $ half of 1.0 nH differential
rminus tni ct 1.885 tc1=2e-3 $ Q = 10 at 6.0 GHz

* oxide and substrate
coxplus tp tps 30f $ winding over oxide
rsubplus tps vss 300 $ substrate spreading
coxminus tn tns 30f $ winding over oxide
rsubminus tns vss 300 $ substrate spreading

.ends loiva_coil
