* known sinusoid for the measurement tests
* 0.7 V peak at 915 MHz, 30 degrees behind a 1 V reference, both from a 50-ohm source into 50 ohm
vref ref 0 sin(0 1 915meg 0 0 90)
vsig src 0 sin(0 1.4 915meg 0 0 60)
rsrc src sig 50
rload sig 0 50
.tran 5p 20n
.control
run
write sine.raw v(ref) v(sig)
.endc
.end
