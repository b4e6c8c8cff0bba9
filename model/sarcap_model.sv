// Real-number model of the sarcap amplifier: the u and b lines to the fundamental at the 50-ohm load.
//
// The switching plates' square wave, scaled by their duty and edges, drives the array, whose unary
// units and C-2C segment give a Thevenin voltage at rf behind the finals' code-dependent resistance,
// and the series inductor and L-match carry the load current. The phase follows the finals' edge
// delay and the trunk loads' opposite delay. Parameters come from +params=FILE, written by the model
// bench from block runs at one corner; the defaults are rough typical figures.

module sarcap_model (
    input  logic [14:0] u,
    input  logic [3:0]  b,
    output real         amplitude,
    output real         phase
);

    localparam real PI = 3.141592653589793;
    localparam int  UNARY = 15;

    // supply, carrier and load
    real vdd   = 1.8;
    real fc    = 915.0e6;
    real rload = 50.0;

    // array, farads: unary units, segment shunts b0..b3, termination, series (with trims),
    // series-node parasitics, and the rest of rf to ground
    real cu [UNARY];
    real cb [4];
    real ct    = 250.0e-15;
    real cs [3];
    real cn [3];
    real ctop  = 100.0e-15;

    // finals' on-resistance; the b3 and dummy finals are half size
    real rn    = 17.0;
    real rp    = 33.0;

    // each plate's own wiring and junctions, charged from vddpa as it switches
    real cplate [UNARY + 4];

    // plates and clock path, from the run of unary cell 0 switching alone
    real cnode       = 500.0e-15; // its plate to AC ground: unit, wiring, junctions and overlaps
    real duty0       = 0.5;
    real ramp_rise0  = 77.0e-12;  // 10 to 90%
    real ramp_fall0  = 60.0e-12;
    real delay_rise0 = 240.0e-12; // from its tree leaf
    real delay_fall0 = 250.0e-12;
    real trunk       = 20.0e-12;  // trunk delay with every load on
    real pclock      = 10.0e-3;   // receiver, tree and the cells' clock inputs from vdd
    real pclock_full = 11.0e-3;   // the same with every trunk load on
    real pcell       = 1.5e-3;    // one switching cell and its final's gate from vdd

    // network
    real ls = 7.21e-9;
    real lm = 4.35e-9;
    real cm = 3.48e-12;
    real q  = 15.0;

    // Share of the array that unary cell 0 moves alone, and the finals' current on its edges
    real share0, irise, ifall;

    // Figures of the present code, read by the benches
    real duty, thevenin, capacitance, resistance, delay, pload, supply;
    real pnetwork, psharing, pplates, pdrive;

    event loaded;

    initial begin
        string path;
        logic [8*16-1:0] name;
        int    file, count, index;
        real   value;

        for (int k = 0; k < UNARY; k++) cu[k] = 250.0e-15;
        for (int k = 0; k < 4; k++) cb[k] = 125.0e-15;
        for (int k = 0; k < 3; k++) begin
            cs[k] = 250.0e-15;
            cn[k] = 20.0e-15;
        end
        for (int k = 0; k < UNARY + 4; k++) cplate[k] = 150.0e-15;

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "sarcap_model: can't open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", name, index, value);
                if (count == 3) set(name, index, value);
                else if (count > 0) $fatal(1, "sarcap_model: unreadable line in %s", path);
            end
            $fclose(file);
        end
        share0 = share(0);
        irise = (cnode - cu[0] * share0) * 0.8 * vdd / ramp_rise0;
        ifall = (cnode - cu[0] * share0) * 0.8 * vdd / ramp_fall0;
        -> loaded;
    end

    task automatic set(input logic [8*16-1:0] name, input int index, input real value);
        case (name)
            "vdd":         vdd = value;
            "fc":          fc = value;
            "cu":          cu[index] = value;
            "cb":          cb[index] = value;
            "ct":          ct = value;
            "cs":          cs[index] = value;
            "cn":          cn[index] = value;
            "ctop":        ctop = value;
            "cplate":      cplate[index] = value;
            "rn":          rn = value;
            "rp":          rp = value;
            "cnode":       cnode = value;
            "duty0":       duty0 = value;
            "ramp_rise0":  ramp_rise0 = value;
            "ramp_fall0":  ramp_fall0 = value;
            "delay_rise0": delay_rise0 = value;
            "delay_fall0": delay_fall0 = value;
            "trunk":       trunk = value;
            "pclock":      pclock = value;
            "pclock_full": pclock_full = value;
            "pcell":       pcell = value;
            "ls":          ls = value;
            "lm":          lm = value;
            "cm":          cm = value;
            "q":           q = value;
            default:       $fatal(1, "sarcap_model: unknown parameter %s", name);
        endcase
    endtask

    // Series combination of two capacitances
    function automatic real series(input real a, input real c);
        return a * c / (a + c);
    endfunction

    // Top-plate voltage of the array for 1 V on the plates that switch, the rest and the
    // termination at vss. The segment is reduced from its LSB end: each series node is a
    // Thevenin source behind its capacitance to ground, seen one series capacitor further up.
    // Leaves the top plate's whole capacitance in `capacitance`.
    function automatic real top_plate(input logic [14:0] units, input logic [3:0] bits);
        real source, node, above, charge;
        source = 0.0;
        above = 0.0;
        for (int k = 0; k < 3; k++) begin
            node = above + cb[k] + cn[k] + (k == 0 ? ct : 0.0);
            source = (above * source + cb[k] * bits[k]) / node;
            above = series(cs[k], node);
        end
        capacitance = above + cb[3] + ctop;
        charge = above * source + cb[3] * bits[3];
        for (int k = 0; k < UNARY; k++) begin
            capacitance += cu[k];
            charge += cu[k] * units[k];
        end
        return charge / capacitance;
    endfunction

    // Share of the array that one plate moves
    function automatic real share(input int plate);
        return top_plate(UNARY'(1) << plate, 4'(1) << (plate - UNARY));
    endfunction

    always @(u, b, loaded) begin
        real switched, total, weight, r_plate, wave, plates, cells;
        real omega, r_ls, r_lm, r_cm;
        real z_re, z_im, y_re, y_im, shunt_re, shunt_im, d, i_re, i_im, v_re, v_im;
        real delay_rise, delay_fall, trunk_share, plate, ramp;
        logic on;

        omega = 2.0 * PI * fc;

        switched = top_plate(u, b);
        total = capacitance;

        // Plate edges: a switching plate drives its unit against the part of the array held at
        // vss, so its edges come earlier and faster as more of the array switches
        plate = cnode - cu[0] * switched;
        delay_rise = delay_rise0 - cu[0] * (switched - share0) * 0.5 * vdd / irise;
        delay_fall = delay_fall0 - cu[0] * (switched - share0) * 0.5 * vdd / ifall;
        ramp = 0.4 * vdd * plate * (1.0 / irise + 1.0 / ifall);
        duty = duty0 + (delay_fall - delay_fall0 - delay_rise + delay_rise0) * fc;

        // Trunk loads: one a thermometer line, a half on b3 and a quarter on b2
        trunk_share = ($countones(u) + 0.5 * b[3] + 0.25 * b[2]) / 15.75;
        delay = 0.5 * (delay_rise + delay_fall) + trunk * trunk_share;

        // Fundamental of the plate square wave, with its duty and edges
        wave = 2.0 / PI * vdd * $sin(PI * duty) * edge_factor(ramp / 0.8, fc);
        thevenin = wave * switched;

        // Source resistance: each final carries its plate's share of the array current,
        // a switching one through PMOS and NMOS in turn, a held one through its NMOS
        resistance = 0.0;
        plates = 0.0;
        cells = 0.0;
        for (int k = 0; k < UNARY + 4; k++) begin
            on = k < UNARY ? u[k] : b[k - UNARY];
            weight = share(k);
            r_plate = on ? 0.5 * (rn + rp) : rn;
            if (k == UNARY + 3) r_plate = 2.0 * r_plate;
            resistance += r_plate * weight * weight;
            if (on) begin
                plates += cplate[k];
                cells += 1.0;
            end
        end

        // Network: Ls and Lm in series into Cm across the load, every element at Q
        r_ls = omega * ls / q;
        r_lm = omega * lm / q;
        r_cm = 1.0 / (omega * cm * q);
        d = r_cm * r_cm + 1.0 / (omega * cm) ** 2;
        y_re = r_cm / d + 1.0 / rload;
        y_im = (1.0 / (omega * cm)) / d;
        d = y_re * y_re + y_im * y_im;
        shunt_re = y_re / d;
        shunt_im = -y_im / d;

        // Load current from the Thevenin source, and the load voltage
        z_re = resistance + r_ls + r_lm + shunt_re;
        z_im = -1.0 / (omega * total) + omega * (ls + lm) + shunt_im;
        d = z_re * z_re + z_im * z_im;
        i_re = thevenin * z_re / d;
        i_im = -thevenin * z_im / d;
        v_re = i_re * shunt_re - i_im * shunt_im;
        v_im = i_re * shunt_im + i_im * shunt_re;

        amplitude = $sqrt(v_re * v_re + v_im * v_im);
        phase = $atan2(v_im, v_re) * 180.0 / PI - 360.0 * fc * delay;

        // Supply power: what the source delivers into the network, the charge shared between
        // switching and held capacitance, each switching plate's own parasitics, and the clock path
        pload = amplitude * amplitude / (2.0 * rload);
        pnetwork = 0.5 * (i_re * i_re + i_im * i_im) * z_re;
        psharing = switched * (1.0 - switched) * total * vdd * vdd * fc;
        pplates = plates * vdd * vdd * fc;
        pdrive = pclock + trunk_share * (pclock_full - pclock) + cells * pcell;
        supply = pnetwork + psharing + pplates + pdrive;
    end

    // Fundamental of a trapezoid against a square wave, for linear edges of one duration
    function automatic real edge_factor(input real duration, input real frequency);
        real x;
        x = PI * frequency * duration;
        return x == 0.0 ? 1.0 : $sin(x) / x;
    endfunction

endmodule
