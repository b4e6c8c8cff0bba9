// Self-checking testbench of the control block around the amplifier model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 4.37;
    localparam real SETTLE = 0.1;
    localparam real MODEL_SETTLE = 1.2;
    localparam int  RANDOM_CODES = 64;

    // Two synchroniser flops, then 16 counted cycles: ready rises on the 18th rising
    // sclk edge after en and rst_n are both high.
    localparam int  WAKE_EDGES = 18;

    logic        sclk = 1'b0;
    logic        rst_n;
    logic        en;
    logic [7:0]  code;
    logic [14:0] u;
    logic [3:0]  b;
    logic        rx_en;
    logic        ready;
    real         amplitude;
    real         phase;

    logic        clock_running = 1'b0;
    bit          scanning = 1'b0;
    int          edges = 0;
    int          failures = 0;
    int          unknown_outputs = 0;
    logic [7:0]  registered = 8'd0;
    real         amplitude_of [256];

    sarcap_ctrl dut (
        .sclk(sclk), .rst_n(rst_n), .en(en), .code(code),
        .u(u), .b(b), .rx_en(rx_en), .ready(ready)
    );

    sarcap_model model (.u(u), .b(b), .amplitude(amplitude), .phase(phase));

    // sclk on a fixed 4.37 ns grid, held low while stopped
    always begin
        #(PERIOD / 2);
        sclk = clock_running ? ~sclk : 1'b0;
    end

    always @(posedge sclk) edges++;

    // Checks

    task automatic check(input bit ok, input string name);
        if (!ok) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, name);
        end
    endtask

    function automatic logic [14:0] thermometer(input logic [7:0] value);
        return 15'((1 << value[7:4]) - 1);
    endfunction

    function automatic int unknown_bits();
        logic [20:0] outputs;
        int count;
        outputs = {u, b, rx_en, ready};
        count = 0;
        for (int i = 0; i < 21; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check_powered_down(input string name);
        check(rx_en === 1'b0, {name, ": rx_en low"});
        check(ready === 1'b0, {name, ": ready low"});
        check(u === '0 && b === '0, {name, ": u and b cleared"});
    endtask

    task automatic check_code_path(input logic [7:0] value, input string name);
        check(u === thermometer(value),
              $sformatf("%s: u = %h for code %0d, expected %h", name, u, value, thermometer(value)));
        check(b === value[3:0],
              $sformatf("%s: b = %h for code %0d, expected %h", name, b, value, value[3:0]));
    endtask

    // Unknown outputs and invariants, at every sclk edge and every stimulus change
    always @(sclk or en or rst_n or code) begin
        #SETTLE;
        if (scanning) begin
            unknown_outputs += unknown_bits();
            check(rx_en === (en & rst_n), "rx_en follows en and rst_n");
            check(ready === 1'b1 || (u === '0 && b === '0), "u and b zero while ready is low");
        end
    end

    // Stimulus

    // Waits for up to a few edges past WAKE_EDGES and checks that ready rises exactly on
    // edge WAKE_EDGES, with u, b and the amplitude held at zero until then.
    task automatic expect_wake(input string name);
        int ready_edge;
        ready_edge = 0;
        for (int edge_number = 1; edge_number <= WAKE_EDGES + 4 && ready_edge == 0; edge_number++) begin
            @(posedge sclk);
            #SETTLE;
            if (ready === 1'b1) ready_edge = edge_number;
            check(u === '0 && b === '0,
                  $sformatf("%s: u and b held at zero at wake-up edge %0d", name, edge_number));
            #MODEL_SETTLE;
            check(amplitude == 0.0,
                  $sformatf("%s: amplitude %g at wake-up edge %0d, expected 0", name, amplitude, edge_number));
        end
        check(ready_edge == WAKE_EDGES,
              $sformatf("%s: ready rose at edge %0d, expected edge %0d", name, ready_edge, WAKE_EDGES));
        registered = 8'd0;
    endtask

    // Applies a code after a falling edge and returns the amplitude it gives once registered
    task automatic apply_code(input logic [7:0] value, input string name, output real result);
        @(negedge sclk);
        code = value;
        #SETTLE;
        check_code_path(registered, {name, ": before the edge"});

        @(posedge sclk);
        #SETTLE;
        registered = value;
        check_code_path(value, {name, ": after the edge"});

        #MODEL_SETTLE;
        result = amplitude;
    endtask

    task automatic run_code(input logic [7:0] value, input string name);
        real ignored;
        apply_code(value, name, ignored);
    endtask

    task automatic enter_run(input logic [7:0] value, input string name);
        clock_running = 1'b1;
        @(negedge sclk);
        #1.0;
        en = 1'b1;
        expect_wake(name);
        run_code(value, name);
    endtask

    task automatic sweep_codes();
        real value;
        int seed;
        int picked;

        for (int c = 0; c < 256; c++) begin
            apply_code(8'(c), "code sweep", value);
            amplitude_of[c] = value;
            if (c == 0)
                check(value == 0.0, $sformatf("code sweep: amplitude %g at code 0", value));
            else
                check(value > amplitude_of[c - 1],
                      $sformatf("code sweep: amplitude %g at code %0d, not above %g at code %0d",
                                value, c, amplitude_of[c - 1], c - 1));
        end

        seed = 915;
        for (int i = 0; i < RANDOM_CODES; i++) begin
            picked = $random(seed) & 255;
            apply_code(8'(picked), "random codes", value);
            check(value >= amplitude_of[picked] - 1e-9 * amplitude_of[255] &&
                  value <= amplitude_of[picked] + 1e-9 * amplitude_of[255],
                  $sformatf("random codes: amplitude %g at code %0d, %g in the sweep",
                            value, picked, amplitude_of[picked]));
        end
    endtask

    task automatic en_falls_without_clock();
        int edges_before;

        run_code(8'hff, "en falling, sclk stopped");
        @(negedge sclk);
        clock_running = 1'b0;
        #(2 * PERIOD + 0.7);
        edges_before = edges;

        en = 1'b0;
        #SETTLE;
        check_powered_down("en falling, sclk stopped");
        #MODEL_SETTLE;
        check(amplitude == 0.0, "en falling, sclk stopped: amplitude 0");

        #(3 * PERIOD);
        check(edges == edges_before, "en falling, sclk stopped: no sclk edge");
        check_powered_down("en falling, sclk stopped, later");

        // Restart as the divider would, with sclk after en
        #0.6;
        en = 1'b1;
        #SETTLE;
        check(rx_en === 1'b1 && ready === 1'b0, "restart after en falling: rx_en high, ready low");
        clock_running = 1'b1;
        expect_wake("restart after en falling");
        run_code(8'hff, "restart after en falling");
    endtask

    task automatic reset_mid_run();
        run_code(8'ha5, "rst_n mid-run");
        @(negedge sclk);
        #1.0;
        rst_n = 1'b0;
        #SETTLE;
        check_powered_down("rst_n mid-run");
        #MODEL_SETTLE;
        check(amplitude == 0.0, "rst_n mid-run: amplitude 0");

        repeat (3) begin
            @(posedge sclk);
            #SETTLE;
            check_powered_down("rst_n held low with sclk running");
        end

        #0.4;
        rst_n = 1'b1;
        #SETTLE;
        check(rx_en === 1'b1 && ready === 1'b0, "rst_n released: rx_en high, ready low");
        expect_wake("rst_n released");
        run_code(8'ha5, "rst_n released");
    endtask

    // A low glitch shorter than one sclk period, placed inside one sclk cycle or across
    // a rising edge
    task automatic low_glitch(input real start, input real width, input string name);
        run_code(8'h5a, name);
        @(negedge sclk);
        #(start);
        en = 1'b0;
        #SETTLE;
        check_powered_down(name);

        #(width - SETTLE);
        en = 1'b1;
        #SETTLE;
        check(rx_en === 1'b1 && ready === 1'b0, {name, ": rx_en back at once, ready low"});
        expect_wake({name, ", after"});
        run_code(8'h5a, {name, ", after"});
    endtask

    task automatic high_glitch(input real start, input real width, input string name);
        @(negedge sclk);
        en = 1'b0;
        repeat (4) @(posedge sclk);

        @(negedge sclk);
        #(start);
        en = 1'b1;
        #SETTLE;
        check(rx_en === 1'b1, {name, ": rx_en high at once"});
        check(ready === 1'b0, {name, ": ready low"});

        #(width - SETTLE);
        en = 1'b0;
        #SETTLE;
        check(rx_en === 1'b0, {name, ": rx_en low at once"});

        repeat (WAKE_EDGES + 8) begin
            @(posedge sclk);
            #SETTLE;
            check_powered_down({name, ": no wake-up"});
            #MODEL_SETTLE;
            check(amplitude == 0.0, {name, ": amplitude 0"});
        end
    endtask

    // Sequence

    initial begin
        // Nonblocking at time zero, so the flops already wait on their clear when awake falls
        rst_n <= 1'b0;
        en <= 1'b0;
        code <= 8'hff;

        #5.0;
        rst_n = 1'b1;
        scanning = 1'b1;
        #SETTLE;
        check_powered_down("after reset");
        #MODEL_SETTLE;
        check(amplitude == 0.0, "after reset: amplitude 0");

        // Wake with a nonzero code from the start, sclk starting after en as from the divider
        #3.7;
        en = 1'b1;
        #SETTLE;
        check(rx_en === 1'b1, "first wake-up: rx_en high at once");
        clock_running = 1'b1;
        expect_wake("first wake-up");
        @(posedge sclk);
        #SETTLE;
        registered = 8'hff;
        check_code_path(8'hff, "first code after ready");

        sweep_codes();
        en_falls_without_clock();
        reset_mid_run();
        low_glitch(0.5, 1.5, "en low glitch inside a cycle");
        low_glitch(1.0, 3.0, "en low glitch across an edge");
        high_glitch(0.5, 1.5, "en high glitch inside a cycle");
        high_glitch(1.0, 3.0, "en high glitch across an edge");

        // Nothing of the glitches is left behind
        enter_run(8'h3c, "wake-up after the glitches");

        #(2 * PERIOD);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // A hung sequence counts as a failure
    initial begin
        #50000;
        failures++;
        $display("FAIL at %.3f ns: sequence did not finish", $realtime);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
