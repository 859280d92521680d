* drift_cs1.sp  stand-in for cs1: every input node charges from VDD through rt ct
* With rt ct = 2 us the nodes still move after the 1.7 us start window opens.
.subckt cs1 iip iin iqp iqn oip oin oqp oqn iba ibb iref vdd vss
.param rt=200k ct=10p
rip vdd iip {rt}
cip iip vss {ct}
rin vdd iin {rt}
cin iin vss {ct}
rqp vdd iqp {rt}
cqp iqp vss {ct}
rqn vdd iqn {rt}
cqn iqn vss {ct}
rba iba vss 100k
rbb ibb vss 100k
rre iref vss 100k
.ends
