* pulse trains with known edges for the edge-phase tests
* ref crosses mid-swing rising at 100 ps and falling at 600 ps into every 915 MHz period, with 20 ps ramps.
* late has 60 ps ramps and crosses at 350 ps and 1080 ps, so its falling edge ends just past the period boundary.
.param period={1/915meg}
vref ref 0 pulse(0 1.8 90p 20p 20p 480p {period})
vlate late 0 pulse(0 1.8 320p 60p 60p 670p {period})
.tran 1p 20n
.control
run
write pulse.raw v(ref) v(late)
.endc
.end
