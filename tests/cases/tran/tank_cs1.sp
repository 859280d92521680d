* tank_cs1.sp  stand-in for cs1: a parallel RLC tank on every input node
* The tank rings at 10 MHz and decays as exp(-t / (2 rt ct)); the test sets rt.
.subckt cs1 iip iin iqp iqn oip oin oqp oqn iba ibb iref vdd vss
.param rt=188k lt=253u ct=1p
rip iip vss {rt}
lip iip vss {lt}
cip iip vss {ct}
rin iin vss {rt}
lin iin vss {lt}
cin iin vss {ct}
rqp iqp vss {rt}
lqp iqp vss {lt}
cqp iqp vss {ct}
rqn iqn vss {rt}
lqn iqn vss {lt}
cqn iqn vss {ct}
rba iba vss 100k
rbb ibb vss 100k
rre iref vss 100k
.ends
