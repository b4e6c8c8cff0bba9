* Output network fixture: series inductor and low-pass L-match to the 50-ohm load, Q of 15 at fc on every element
* The load resistor stays in the bench so that its node can be probed by name.

.subckt network rf load vss ls=7.21n
.param fc=915meg q=15 twopi=6.283185307
* resonates the drawn core's top-plate capacitance at fc, 4.20 pF at tt as extracted
lser rf ser {ls}
rser ser match {twopi*fc*ls/q}
* L-match: 50 ohm seen as 25 ohm from the array side
lmat match mid 4.35n
rmat mid load {twopi*fc*4.35n/q}
cmat load shunt 3.48p
rcmat shunt vss {1/(twopi*fc*3.48p*q)}
.ends network
