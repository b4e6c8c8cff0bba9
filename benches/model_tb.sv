// Model bench: every code once, in order
module model_tb;

    logic [14:0] u;
    logic [3:0]  b;
    real         amplitude, phase;

    sarcap_model model (.u(u), .b(b), .amplitude(amplitude), .phase(phase));

    initial begin
        u = '0;
        b = '0;
        #1;
        for (int code = 0; code < 256; code++) begin
            for (int k = 0; k < 15; k++) u[k] = code[7:4] > k;
            b = code[3:0];
            #1 $display("code %0d %.9e %.9e %.9e", code, amplitude, phase, model.supply);
            $display("plate0 %0d %.9e", code, model.plate0);
        end
        $display("capacitance %.9e", model.capacitance);
        $display("power at code 255: load %.4e network %.4e sharing %.4e plates %.4e drive %.4e W",
                 model.pload, model.pnetwork, model.psharing, model.pplates, model.pdrive);
        $finish;
    end

endmodule
