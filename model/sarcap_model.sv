// Real-number model of the sarcap amplifier: the u and b lines to the fundamental at the 50-ohm load.
//
// Each switching plate makes a trapezoid between vss and vddpa whose edges follow its own load: its
// unit against the part of the array that does not follow it (AM-PM term 1), and its wiring to every
// plate that is held (term 2). The array sums the plates' phasors at rf through each cell's complex
// admittance, so the held cells' on-resistance turns the Thevenin voltage (term 3), and the series
// inductor and L-match, off resonance at the corner's capacitance, carry the load current (term 4).
// Parameters come from +params=FILE, written by the model bench from block runs at one corner, and
// +terms=MASK (bit 0 for term 1 to bit 3 for term 4) leaves terms out for the agree bench's breakdown.

module sarcap_model (
    input  logic [14:0] u,
    input  logic [3:0]  b,
    output real         amplitude,
    output real         phase
);

    localparam real PI = 3.141592653589793;
    localparam int  UNARY = 15;
    localparam int  PLATES = 20;    // p0..p14 unary, p15..p18 b0..b3, p19 the termination
    localparam int  RF = 3;         // node index of rf after the series nodes n0..n2
    localparam int  LEVELS = 49;    // edge table: 2% to 98% of the swing in steps of 2%
    localparam real LEVEL_STEP = 0.02;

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

    // every other capacitance on each plate, and the part of it that goes to each other plate
    real cplate [PLATES];
    real cpp [PLATES * PLATES];

    // finals' on-resistance; the b3 and termination finals are half size
    real rn    = 17.0;
    real rp    = 33.0;

    // plates and clock path, from the run of unary cell 0 switching alone
    real cnode       = 500.0e-15; // its plate to AC ground: unit, wiring, junctions and overlaps
    real duty0       = 0.5;
    real rise_edge [LEVELS];      // from its tree leaf's edge to each level of its plate's edges
    real fall_edge [LEVELS];
    real trunk       = 20.0e-12;  // trunk delay with every load on
    real pclock      = 10.0e-3;   // receiver, tree and the cells' clock inputs from vdd
    real pclock_full = 11.0e-3;   // the same with every trunk load on
    real pcell       = 1.5e-3;    // one switching cell and its final's gate from vdd

    // network
    real ls = 7.21e-9;
    real lm = 4.35e-9;
    real cm = 3.48e-12;
    real q  = 15.0;

    // AM-PM terms in use
    logic [3:0] terms = 4'b1111;

    // Derived once: cell 0's lone load and its edges' step times, each plate's share of the array and
    // the swing of its own node when it switches alone, and the junctions of a full final
    real load0, rise0, fall0, junction;
    real weight [PLATES];
    real lone [PLATES];

    // Swing of n0, n1, n2 and rf for 1 V on the switching plates, left by top_plate
    real swing [4];

    // Figures of the present code, read by the benches
    real duty, thevenin, capacitance, resistance, delay, plate0, pload, supply;
    real pnetwork, psharing, pplates, pdrive;

    event loaded;

    initial begin
        string path;
        logic [8*16-1:0] name;
        int    file, count, index, mask;
        real   value;

        for (int k = 0; k < UNARY; k++) cu[k] = 250.0e-15;
        for (int k = 0; k < 4; k++) cb[k] = 125.0e-15;
        for (int k = 0; k < 3; k++) begin
            cs[k] = 250.0e-15;
            cn[k] = 20.0e-15;
        end
        for (int k = 0; k < PLATES; k++) cplate[k] = 150.0e-15;
        for (int k = 0; k < PLATES * PLATES; k++) cpp[k] = 0.0;
        for (int k = 0; k < LEVELS; k++) begin
            rise_edge[k] = 240.0e-12 + 100.0e-12 * LEVEL_STEP * (k + 1);
            fall_edge[k] = 250.0e-12 + 75.0e-12 * LEVEL_STEP * (k + 1);
        end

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
        if ($value$plusargs("terms=%d", mask)) terms = mask[3:0];

        for (int k = 0; k < PLATES; k++) begin
            weight[k] = share(k);
            lone[k] = swing[node(k)];
        end
        junction = cnode - cu[0] - cplate[0];
        if (junction < 0.0) $fatal(1, "sarcap_model: cnode is less than plate 0's capacitances");
        load0 = cnode - cu[0] * weight[0];
        rise0 = step_time(1'b0, 1.0);
        fall0 = step_time(1'b1, 1.0);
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
            "cpp":         cpp[index] = value;
            "rn":          rn = value;
            "rp":          rp = value;
            "cnode":       cnode = value;
            "duty0":       duty0 = value;
            "rise_edge":   rise_edge[index] = value;
            "fall_edge":   fall_edge[index] = value;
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

    // Plate layout
    function automatic int node(input int plate);
        if (plate < UNARY || plate == UNARY + 3) return RF;
        if (plate == PLATES - 1) return 0;
        return plate - UNARY;
    endfunction

    function automatic real unit(input int plate);
        if (plate < UNARY) return cu[plate];
        if (plate < PLATES - 1) return cb[plate - UNARY];
        return ct;
    endfunction

    function automatic real size(input int plate);
        return plate >= UNARY + 3 ? 0.5 : 1.0;
    endfunction

    // Delay of the lone plate's edge to a fraction of its swing, the table carried on in straight
    // lines beyond its ends
    function automatic real edge_at(input logic falling, input real fraction);
        real position, early, late;
        int index;
        position = fraction / LEVEL_STEP - 1.0;
        if (position < 0.0) index = 0;
        else if (position >= LEVELS - 2) index = LEVELS - 2;
        else index = $rtoi(position);
        early = falling ? fall_edge[index] : rise_edge[index];
        late = falling ? fall_edge[index + 1] : rise_edge[index + 1];
        return early + (late - early) * (position - index);
    endfunction

    // Delay to a fraction of its swing of the edge of a plate whose load is `scale` times the lone
    // plate's. Up to half the swing the final is saturated and its current is taken as a function of
    // time alone, so that plate reaches a fraction a when the lone plate reached scale x a. Beyond
    // half the swing the final is a resistance, and the rest of the edge scales with the load.
    function automatic real plate_at(input logic falling, input real scale, input real fraction);
        if (fraction <= 0.5) return edge_at(falling, scale * fraction);
        return edge_at(falling, 0.5 * scale) + scale * (edge_at(falling, fraction) - edge_at(falling, 0.5));
    endfunction

    // Time of the ideal step with the same fundamental as that edge
    function automatic real step_time(input logic falling, input real scale);
        real sum;
        sum = 0.0;
        for (int j = 0; j < 25; j++) sum += plate_at(falling, scale, (j + 0.5) / 25.0);
        return sum / 25.0;
    endfunction

    // Series combination of two capacitances
    function automatic real series(input real a, input real c);
        return a * c / (a + c);
    endfunction

    // Complex arithmetic on (real, imaginary) pairs
    task automatic cmul(input real a_re, input real a_im, input real b_re, input real b_im,
                        output real re, output real im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    task automatic cdiv(input real a_re, input real a_im, input real b_re, input real b_im,
                        output real re, output real im);
        real d;
        d = b_re * b_re + b_im * b_im;
        re = (a_re * b_re + a_im * b_im) / d;
        im = (a_im * b_re - a_re * b_im) / d;
    endtask

    // Top-plate voltage of the array for 1 V on the plates that switch, the rest at vss. The
    // segment is reduced from its LSB end: each series node is a Thevenin source behind its
    // capacitance to ground, seen one series capacitor further up. Leaves the top plate's whole
    // capacitance in `capacitance` and every node's swing in `swing`.
    function automatic real top_plate(input logic [PLATES-1:0] on);
        real source [3];
        real ground [3];
        real above, charge;
        above = 0.0;
        for (int k = 0; k < 3; k++) begin
            ground[k] = above + cb[k] + cn[k] + (k == 0 ? ct : 0.0);
            charge = (k == 0 ? ct * on[PLATES - 1] : above * source[k - 1]) + cb[k] * on[UNARY + k];
            source[k] = charge / ground[k];
            above = series(cs[k], ground[k]);
        end
        capacitance = above + cb[3] + ctop;
        charge = above * source[2] + cb[3] * on[UNARY + 3];
        for (int k = 0; k < UNARY; k++) begin
            capacitance += cu[k];
            charge += cu[k] * on[k];
        end
        swing[RF] = charge / capacitance;
        for (int k = 2; k >= 0; k--)
            swing[k] = (ground[k] * source[k] + cs[k] * swing[k + 1]) / (ground[k] + cs[k]);
        return swing[RF];
    endfunction

    // Share of the array that one plate moves
    function automatic real share(input int plate);
        return top_plate(PLATES'(1) << plate);
    endfunction

    // Admittance of a plate's unit to its node. A switching plate is the source itself, because
    // its own final's resistance already sets its edges (terms 1 and 2); a held one reaches vss
    // through its NMOS, which turns the array's Thevenin voltage (term 3).
    task automatic admittance(input int plate, input logic on, input real omega, output real re, output real im);
        real r;
        r = on || !terms[2] ? 0.0 : rn / size(plate);
        cdiv(0.0, omega * unit(plate), 1.0, omega * unit(plate) * r, re, im);
    endtask

    // Each plate's fundamental against its leaf, and the rf node's swing beyond the plates' own steps
    real src_re [PLATES];
    real src_im [PLATES];
    real swell_re, swell_im;
    real plates, cells, mean_delay;

    // Plate edges. Each switching plate moves the charge on its unit less the part that its own node
    // follows (term 1), on its junctions and wiring, and on its coupling to every plate that is held
    // (term 2), with its final's edge current. Off resonance the network also moves rf during the
    // edges, which speeds them or slows them both (term 4).
    task automatic plate_edges(input logic [PLATES-1:0] on, input real omega);
        real load, scale, rise, fall, ramp, wave, centre, half;
        plates = 0.0;
        cells = 0.0;
        mean_delay = 0.0;
        for (int k = 0; k < PLATES; k++) begin
            src_re[k] = 0.0;
            src_im[k] = 0.0;
            if (!on[k]) continue;
            load = junction * size(k) + unit(k) * (1.0 - (terms[0] ? swing[node(k)] : lone[k])) + cplate[k];
            for (int j = 0; j < PLATES; j++)
                if (j != k && on[j]) begin
                    if (terms[1]) load -= cpp[k * PLATES + j];
                    plates -= cpp[k * PLATES + j];
                end
            scale = load / size(k) / load0;
            rise = step_time(1'b0, scale);
            fall = step_time(1'b1, scale);
            if (node(k) == RF) begin
                // rf's swing over each edge, against the edge's own sense
                centre = 0.5 * (rise + fall);
                half = (duty0 + (fall - fall0 - rise + rise0) * fc) / (2.0 * fc);
                rise -= edge_shift(1'b0, scale, centre - half, unit(k) / size(k), load / size(k), omega);
                fall += edge_shift(1'b1, scale, centre + half, unit(k) / size(k), load / size(k), omega);
            end
            ramp = 0.5 * (plate_at(1'b0, scale, 0.9) - plate_at(1'b0, scale, 0.1)
                          + plate_at(1'b1, scale, 0.9) - plate_at(1'b1, scale, 0.1));
            duty = duty0 + (fall - fall0 - rise + rise0) * fc;
            wave = 2.0 / PI * vdd * $sin(PI * duty) * edge_factor(ramp / 0.8, fc);
            src_re[k] = wave * $cos(omega * 0.5 * (rise + fall));
            src_im[k] = -wave * $sin(omega * 0.5 * (rise + fall));
            plates += cplate[k];
            cells += 1.0;
            mean_delay += weight[k] * 0.5 * (rise + fall);
        end

        // A held plate carries the current of its couplings to the switching plates through its
        // NMOS, so it moves with them and drives its unit as a small source of its own (term 3)
        for (int k = 0; k < PLATES; k++) begin
            if (on[k] || !terms[2]) continue;
            for (int j = 0; j < PLATES; j++)
                if (on[j]) begin
                    src_re[k] -= omega * rn / size(k) * cpp[k * PLATES + j] * src_im[j];
                    src_im[k] += omega * rn / size(k) * cpp[k * PLATES + j] * src_re[j];
                end
        end
    endtask

    // Shift of a plate's half-swing crossing when rf's swing beyond the plates' steps moves its unit
    // between the edge's start and that crossing. `at` is the edge's step time.
    function automatic real edge_shift(input logic falling, input real scale, input real at,
                                       input real capacitance, input real load, input real omega);
        real step, start, middle, rate;
        step = step_time(falling, scale);
        start = plate_at(falling, scale, 0.0);
        middle = plate_at(falling, scale, 0.5);
        rate = (plate_at(falling, scale, 0.5) - plate_at(falling, scale, 0.48)) / 0.02;
        return capacitance * (swell_at(omega, at + middle - step) - swell_at(omega, at + start - step))
               * rate / (load * vdd);
    endfunction

    // rf's swing beyond the plates' steps at time t
    function automatic real swell_at(input real omega, input real t);
        return swell_re * $cos(omega * t) - swell_im * $sin(omega * t);
    endfunction

    always @(u, b, loaded) begin
        real omega, switched, trunk_share, r_series;
        real y_re, y_im, ya_re, ya_im, yn_re, yn_im, j_re, j_im, t_re, t_im, s_re, s_im;
        real za_re, za_im, z_re, z_im, shunt_re, shunt_im, i_re, i_im, v_re, v_im, r_ls, r_lm, r_cm;
        logic [PLATES-1:0] on;

        omega = 2.0 * PI * fc;
        on = {1'b0, b, u};
        switched = top_plate(on);

        // Trunk loads: one a thermometer line, a half on b3 and a quarter on b2
        trunk_share = ($countones(u) + 0.5 * b[3] + 0.25 * b[2]) / 15.75;

        // Network: Ls and Lm in series into Cm across the load, every element at Q
        r_ls = omega * ls / q;
        r_lm = omega * lm / q;
        r_cm = 1.0 / (omega * cm * q);
        cdiv(1.0, 0.0, r_cm, -1.0 / (omega * cm), y_re, y_im);
        cdiv(1.0, 0.0, y_re + 1.0 / rload, y_im, shunt_re, shunt_im);

        // The edges need rf's swing, which needs the edges: a second pass takes the first one's swing
        swell_re = 0.0;
        swell_im = 0.0;
        for (int pass = 0; pass < (terms[3] ? 2 : 1); pass++) begin
            plate_edges(on, omega);

            // Array: the segment reduced from its LSB end as in top_plate, now with each cell's
            // complex admittance, then the unary units and b3 at rf
            ya_re = 0.0;
            ya_im = 0.0;
            s_re = 0.0;
            s_im = 0.0;
            for (int k = 0; k < 3; k++) begin
                admittance(UNARY + k, on[UNARY + k], omega, y_re, y_im);
                cmul(ya_re, ya_im, s_re, s_im, j_re, j_im);
                cmul(y_re, y_im, src_re[UNARY + k], src_im[UNARY + k], t_re, t_im);
                j_re += t_re;
                j_im += t_im;
                yn_re = ya_re + y_re;
                yn_im = ya_im + y_im + omega * cn[k];
                if (k == 0) begin
                    admittance(PLATES - 1, 1'b0, omega, y_re, y_im);
                    cmul(y_re, y_im, src_re[PLATES - 1], src_im[PLATES - 1], t_re, t_im);
                    j_re += t_re;
                    j_im += t_im;
                    yn_re += y_re;
                    yn_im += y_im;
                end
                cdiv(j_re, j_im, yn_re, yn_im, s_re, s_im);
                // the node's admittance seen through the series capacitor
                cmul(0.0, omega * cs[k], yn_re, yn_im, t_re, t_im);
                cdiv(t_re, t_im, yn_re, yn_im + omega * cs[k], ya_re, ya_im);
            end
            cmul(ya_re, ya_im, s_re, s_im, j_re, j_im);
            yn_re = ya_re;
            yn_im = ya_im + omega * ctop;
            for (int k = 0; k < PLATES; k++) begin
                if (node(k) != RF) continue;
                admittance(k, on[k], omega, y_re, y_im);
                cmul(y_re, y_im, src_re[k], src_im[k], t_re, t_im);
                j_re += t_re;
                j_im += t_im;
                yn_re += y_re;
                yn_im += y_im;
            end
            cdiv(j_re, j_im, yn_re, yn_im, v_re, v_im);
            thevenin = $sqrt(v_re * v_re + v_im * v_im);

            // Source impedance: the array's admittance, and each final's on-resistance times the
            // square of its plate's share for the load current, a switching one through PMOS and
            // NMOS in turn. A held one is in the admittance already, unless term 3 is left out.
            r_series = 0.0;
            for (int k = 0; k < PLATES; k++)
                if (on[k]) r_series += 0.5 * (rn + rp) / size(k) * weight[k] * weight[k];
                else if (!terms[2]) r_series += rn / size(k) * weight[k] * weight[k];
            cdiv(1.0, 0.0, yn_re, yn_im, za_re, za_im);
            resistance = za_re + r_series;

            // Load current. Without term 4 the series inductor is retuned to the array at every
            // code, so the network is resonant and the source resistance can't turn the phase.
            z_re = resistance + r_ls + r_lm + shunt_re;
            z_im = terms[3] ? za_im + omega * (ls + lm) + shunt_im : 0.0;
            cdiv(v_re, v_im, z_re, z_im, i_re, i_im);
            cmul(-za_re, -za_im, i_re, i_im, swell_re, swell_im);
        end
        cmul(i_re, i_im, shunt_re, shunt_im, v_re, v_im);

        // Plate 0 at its node, with its share of the load current through its final
        t_re = src_re[0] - 0.5 * (rn + rp) * weight[0] * i_re;
        t_im = src_im[0] - 0.5 * (rn + rp) * weight[0] * i_im;
        plate0 = on[0] ? $atan2(t_im, t_re) * 180.0 / PI : 0.0;

        amplitude = $sqrt(v_re * v_re + v_im * v_im);
        delay = (switched > 0.0 ? mean_delay / switched : 0.0) + trunk * trunk_share;
        phase = $atan2(v_im, v_re) * 180.0 / PI - 360.0 * fc * trunk * trunk_share;
        plate0 -= 360.0 * fc * trunk * trunk_share;

        // Supply power: what the source delivers into the network, the charge shared between
        // switching and held capacitance, each switching plate's own wiring less its coupling to
        // other switching plates, and the clock path
        pload = amplitude * amplitude / (2.0 * rload);
        pnetwork = 0.5 * (i_re * i_re + i_im * i_im) * z_re;
        psharing = switched * (1.0 - switched) * capacitance * vdd * vdd * fc;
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
