// Control block of the sarcap power amplifier.
//
// We hold the amplifier in power-down while en or rst_n is low, and clear every flop
// asynchronously there, so shutdown works without a clock. When both go high the receiver
// is enabled at once, en is synchronised on sclk and sixteen more sclk cycles are counted
// with the code held at zero before ready rises. From then on the code is registered on
// every rising sclk edge, the upper nibble as a 15-bit thermometer and the lower nibble as
// is, so u and b come straight from flops and never glitch.

module sarcap_ctrl (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [7:0]  code,
    output logic [14:0] u,
    output logic [3:0]  b,
    output logic        rx_en,
    output logic        ready
);

    logic        awake;
    logic [1:0]  sync;
    logic [4:0]  count;
    logic [3:0]  upper;
    logic [14:0] unary;

    assign awake = en & rst_n;
    assign rx_en = awake;

    // en synchroniser
    always_ff @(posedge sclk or negedge awake) begin
        if (!awake) sync <= '0;
        else        sync <= {sync[0], 1'b1};
    end

    // Wake-up count, saturating with ready in its top bit
    always_ff @(posedge sclk or negedge awake) begin
        if (!awake)                  count <= '0;
        else if (sync[1] && !ready)  count <= count + 5'd1;
    end

    assign ready = count[4];

    // Thermometer decode
    assign upper = code[7:4];

    always_comb begin
        for (int k = 0; k < 15; k++) unary[k] = upper > k;
    end

    // Code register
    always_ff @(posedge sclk or negedge awake) begin
        if (!awake) begin
            u <= '0;
            b <= '0;
        end else if (ready) begin
            u <= unary;
            b <= code[3:0];
        end else begin
            u <= '0;
            b <= '0;
        end
    end

endmodule
