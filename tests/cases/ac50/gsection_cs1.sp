* gsection_cs1.sp  stand-in for cs1: an ideal complex section tuned by IBB
* Behavioural transconductors, each side carrying G v_d / 2 into its own
* grounded capacitor. The Kb conductance is kb times the IBB pin voltage, and
* the pin reads 10 kOhm times IBB, so fc = kb 10k IBB / (2 pi C): 50 MHz at
* 22 uA. sign = -1 inverts the cross-coupling.
.subckt cs1 iip iin iqp iqn oip oin oqp oqn iba ibb iref vdd vss
.param c=1p ga=69.115u go=69.115u kb=1.428e-3 sign=1
rba iba vss 10k
rbb ibb vss 10k
rre iref vss 10k
cip iip vss {c}
cin iin vss {c}
cqp iqp vss {c}
cqn iqn vss {c}
rip iip vss 1e12
rin iin vss 1e12
rqp iqp vss 1e12
rqn iqn vss 1e12
bkaip iip vss I = {ga / 2} * (v(iip) - v(iin))
bkain iin vss I = {ga / 2} * (v(iin) - v(iip))
bkaqp iqp vss I = {ga / 2} * (v(iqp) - v(iqn))
bkaqn iqn vss I = {ga / 2} * (v(iqn) - v(iqp))
bkbip iip vss I = {sign * kb / 2} * v(ibb) * (v(iqp) - v(iqn))
bkbin iin vss I = {-sign * kb / 2} * v(ibb) * (v(iqp) - v(iqn))
bkbqp iqp vss I = {-sign * kb / 2} * v(ibb) * (v(iip) - v(iin))
bkbqn iqn vss I = {sign * kb / 2} * v(ibb) * (v(iip) - v(iin))
boip oip vss I = {go / 2} * (v(iip) - v(iin))
boin oin vss I = {-go / 2} * (v(iip) - v(iin))
boqp oqp vss I = {go / 2} * (v(iqp) - v(iqn))
boqn oqn vss I = {-go / 2} * (v(iqp) - v(iqn))
.ends
